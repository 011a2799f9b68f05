import pathlib
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def spice_raw(tmp_path):
    """Run a deck from tests/cases in plain ngspice and return its raw file."""
    def run(deck, binary=True):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        raw = tmp_path / (deck + ".raw")
        text = (CASES / deck).read_text().replace("$rawfile", str(raw))
        if not binary:
            text = text.replace(".control", ".control\nset filetype=ascii")
        work = tmp_path / deck
        work.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(work)], cwd=tmp_path,
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
        return raw
    return run


def load_script(name):
    """A script of scripts/ as a module, for the tests of its functions."""
    import importlib.util
    path = pathlib.Path(__file__).resolve().parent.parent / "scripts" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
