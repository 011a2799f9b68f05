import json
import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout_rules"
SCRIPT = ROOT / "scripts" / "layout_rules.py"
LAYERS = {"Activ": 1, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Metal3": 30, "NWell": 31, "TopMetal2": 134}


def write_gds(case, folder):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("case")
    for layer, boxes in case["layers"].items():
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer]))
    path = folder / "case.gds"
    library.write_gds(path)
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("name", sorted(path.stem for path in CASES.glob("*.json")))
def test_case(name, tmp_path):
    case = json.loads((CASES / f"{name}.json").read_text())
    done = run(write_gds(case, tmp_path))
    if case["expect"] == "clean":
        assert done.returncode == 0, done.stdout + done.stderr
        assert "0 violations" in done.stdout
    else:
        assert done.returncode == 1, done.stdout + done.stderr
        assert f"{case['expect']}:" in done.stdout


def test_garbled_input(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes((CASES / "garbled.txt").read_bytes())
    done = run(path)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "layout_rules:" in done.stderr


def test_truncated_input(tmp_path):
    path = write_gds(json.loads((CASES / "lu_near.json").read_text()), tmp_path)
    path.write_bytes(path.read_bytes()[:100])
    done = run(path)
    assert done.returncode == 2, done.stdout + done.stderr


def test_missing_input(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "does not exist" in done.stderr
