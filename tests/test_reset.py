# ------------------------------------------------------------------------------
# test_reset.py : reset test of dll_logic
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from tb import reset_test

CASES = Path(__file__).resolve().parent / "cases"


def test_logic_has_no_unknown_output_after_reset(tmp_path):
    assert reset_test.run(tmp_path) == 0
    log = (tmp_path / "reset_test_1.log").read_text()
    assert "reset_unknown_outputs = 0" in log and "41 samples" in log


def test_unreset_flops_are_counted(tmp_path):
    assert reset_test.run(tmp_path, [CASES / "reset_unknown_logic.sv"]) == 2


def test_missing_source_fails(tmp_path):
    with pytest.raises(reset_test.ResetError, match="iverilog"):
        reset_test.run(tmp_path, [CASES / "nokit.sv"])


def test_main_exit_code(tmp_path, capsys):
    assert reset_test.main(["reset_test.py", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "reset_unknown_outputs = 0"
