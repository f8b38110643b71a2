# ------------------------------------------------------------------------------
# test_main_report.py : verdict of the main job
# ------------------------------------------------------------------------------
import pytest

from benches import main_report

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(text)
    return tmp_path


def test_locked(tmp_path, capsys):
    folder = write(tmp_path, HEADER + "lock_typical,tt,1.0,,schematic\n"
                   "one_period,tt,1.0058,periods,schematic\npower,tt,3.93,mW,schematic\n")
    assert main_report.main(folder) == 0
    out = capsys.readouterr().out
    assert "loop at tt: LOCKED" in out
    assert "line 1.006 periods" in out and "power 3.93 mW" in out


def test_not_locked(tmp_path, capsys):
    folder = write(tmp_path, HEADER + "lock_typical,tt,0.0,,schematic\n")
    assert main_report.main(folder) == 1
    assert "NOT LOCKED" in capsys.readouterr().out


def test_missing_row(tmp_path, capsys):
    folder = write(tmp_path, HEADER + "power,tt,3.93,mW,schematic\n")
    assert main_report.main(folder) == 1
    assert "NOT MEASURED" in capsys.readouterr().out


def test_missing_file(tmp_path, capsys):
    assert main_report.main(tmp_path) == 1
    assert "did not finish" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "row,value\nlock_typical,1\n",
    HEADER + "lock_typical,tt,yes,,schematic\n",
    HEADER + "lock_typical,tt,1.0\n",
])
def test_garbled(tmp_path, text):
    with pytest.raises(main_report.ReportError):
        main_report.read_values(write(tmp_path, text))
