import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))


@pytest.fixture
def ngspice_case(tmp_path):
    """Run a deck from tests/cases in a temporary folder and return the folder."""
    def run(deck):
        shutil.copy(ROOT / "tests" / "cases" / deck, tmp_path)
        result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path
    return run
