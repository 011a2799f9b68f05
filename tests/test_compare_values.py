"""The comparison of two runs' values.csv."""
import pathlib

import pytest

from conftest import load_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/compare"


def load():
    return load_script("compare_values")


def test_largest_change_of_each_row_and_unpaired_places():
    cmp = load()
    changes, only = cmp.compare(cmp.read(CASES / "before.csv"), cmp.read(CASES / "after.csv"))
    change, where, old, new = changes["gain8"]
    assert change == pytest.approx(0.05)
    assert where == "tt_3v3_27 vcm=1.1 sample 2" and (old, new) == (-0.25, -0.2)
    assert changes["bw8"][0] == 0
    assert only == [("bw8", "ss_3v0_m40")]


def test_unpaired_place_fails_the_comparison(capsys):
    cmp = load()
    assert cmp.main(["compare", str(CASES / "before.csv"), str(CASES / "after.csv")]) == 1
    assert "only after: bw8 at ss_3v0_m40" in capsys.readouterr().out
    assert cmp.main(["compare", str(CASES / "before.csv"), str(CASES / "before.csv")]) == 0


def test_a_value_that_is_no_number_stops(tmp_path):
    cmp = load()
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\ngain8,tt_3v3_27,nan?,%,schematic\n")
    with pytest.raises(SystemExit, match="unreadable"):
        cmp.read(bad)
