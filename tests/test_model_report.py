"""The model's figures are held against the rows of a signoff run's values.csv at the model's corner."""
from flovra.model_report import row_values

VALUES = """row,where,value,unit,netlist
gain32,tt_3v3_27 vcm=1.1 sample 1,0.5,%,schematic
gain32,tt_3v3_27 vcm=1.4 sample 1,0.7,%,schematic
gain32,ss_3v0_m40 vcm=1.4 sample 1,1.5,%,schematic
offset32,"tt_3v3_27, sigma of 30 samples",1.16,mV,schematic
idd_powerdown,tt_3v3_27 temp=105,0.012,uA,schematic
"""


def test_row_values_by_corner_and_temperature(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert row_values(path, "gain32", "tt_3v3_27", 27.0) == [0.5, 0.7]
    # a statistic's where has a comma after the corner
    assert row_values(path, "offset32", "tt_3v3_27", 27.0) == [1.16]
    assert row_values(path, "offset32", "ss_3v0_m40", -40.0) == []
    # rows run at another temperature than the model's are not compared
    assert row_values(path, "idd_powerdown", "tt_3v3_27", 27.0) == []
    assert row_values(path, "idd_powerdown", "tt_3v3_27", 105.0) == [0.012]
