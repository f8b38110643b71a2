# ------------------------------------------------------------------------------
# test_logic_software.py : bring-up software of the logic cases
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import logic_cases  # noqa: E402
from model import fpc as fpc_rule  # noqa: E402
from model.control import MODE_CALIBRATE, MODE_SEARCH  # noqa: E402

ROWS = [(2, 400, 533, 18, 21), (3, 400, 533, 24, 19)]


class Bus:
    """Registers as software reads them, and the writes it makes."""

    def __init__(self, mode, coarse):
        self.values = {"mode": mode, "coarse": coarse}
        self.accesses = []

    def read(self, name):
        self.accesses.append(("read", name))
        return self.values[name]

    def write(self, name, value):
        self.accesses.append(("write", name, value))


def slots(software, count):
    for _ in range(count):
        software.slot()


def test_pair_comes_from_the_table_for_the_code_read():
    for coarse, pair in ((2, (18, 21)), (3, (24, 19))):
        bus = Bus(MODE_SEARCH, coarse)
        software = logic_cases.Software(bus, 533e6, ROWS)
        slots(software, 5)
        assert bus.accesses == [("read", "mode"), ("read", "coarse"), ("write", "fpc", pair)]
        assert software.code == coarse and software.fpc == pair


def test_nothing_is_written_before_search():
    bus = Bus(MODE_CALIBRATE, 2)
    software = logic_cases.Software(bus, 533e6, ROWS)
    slots(software, 4)
    assert bus.accesses == [("read", "mode")] * 4 and software.fpc is None


def test_restart_writes_again():
    bus = Bus(MODE_SEARCH, 2)
    software = logic_cases.Software(bus, 533e6, ROWS)
    slots(software, 3)
    bus.values["coarse"] = 3
    software.restart()
    slots(software, 3)
    assert [access for access in bus.accesses if access[0] == "write"] == [
        ("write", "fpc", (18, 21)), ("write", "fpc", (24, 19))]


def test_default_table_is_read(monkeypatch):
    taken = []
    monkeypatch.setattr(fpc_rule, "load_table", lambda: taken.append(1) or ROWS)
    logic_cases.Software(Bus(MODE_SEARCH, 2), 533e6)
    assert taken == [1]


def test_garbled_table_fails(tmp_path, monkeypatch):
    path = tmp_path / "fpc_table.json"
    path.write_text(json.dumps({"rows": [[2, 400, 533, 18]]}))
    reader = fpc_rule.load_table
    monkeypatch.setattr(fpc_rule, "load_table", lambda: reader(path))
    with pytest.raises(fpc_rule.FpcError):
        logic_cases.Software(Bus(MODE_SEARCH, 2), 533e6)
