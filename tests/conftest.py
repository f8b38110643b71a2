# ------------------------------------------------------------------------------
# conftest.py : fixtures shared by the bring-up tests
# ------------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

from model.analog import Analog
from sw import livqs

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def library():
    built = subprocess.run(["make", "-s", "sw"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return livqs.Library()


@pytest.fixture(scope="module")
def tt():
    return Analog.from_json(ROOT / "model" / "tt_table.json")
