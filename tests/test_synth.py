# ------------------------------------------------------------------------------
# test_synth.py : synthesis of dll_logic and its checks
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches import synth

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOGIC = [ROOT / "rtl" / f"{name}.sv" for name in
         ("dll_reset_sync", "dll_tdc_encode", "dll_ctrl", "dll_regs", "dll_logic")]


def synthesise(folder, sources, top):
    log, stat, generic = synth.run(folder, sources, top)
    return synth.figures(log, stat, generic, top)


def test_logic_maps_without_latch_or_open_net(tmp_path):
    values = synthesise(tmp_path, LOGIC, "dll_logic")
    assert synth.problems(values) == []
    assert 250 <= values["flops"] <= 350
    assert 500 <= values["cells"] <= 2000
    assert 4000 <= values["area_um2"] <= 20000
    assert (tmp_path / "dll_logic.v").read_text().count("sky130_fd_sc_hd__") == values["cells"]


def test_latch_fails(tmp_path):
    values = synthesise(tmp_path, [CASES / "synth_latch.sv"], "synth_latch")
    assert values["latches"] == 1
    assert synth.problems(values) == ["1 latches"]


def test_undriven_output_fails(tmp_path):
    values = synthesise(tmp_path, [CASES / "synth_undriven.sv"], "synth_undriven")
    assert values["undriven"] >= 1
    assert any("undriven" in problem for problem in synth.problems(values))


def test_missing_source_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="missing sources"):
        synth.run(tmp_path, [tmp_path / "nokit.sv"], "dll_logic")


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(synth.SynthError, match="no Liberty"):
        synth.liberty()


def test_report_without_module_fails():
    with pytest.raises(synth.SynthError, match="no module"):
        synth.figures("Found and reported 0 problems.", {"modules": {}}, "0 objects.")


def test_log_without_check_pass_fails():
    stat = {"modules": {"\\dll_logic": {"num_cells": 3, "area": 1.0,
                                        "num_cells_by_type": {}}}}
    with pytest.raises(synth.SynthError, match="check pass"):
        synth.figures("", stat, "0 objects.")


def test_main_prints_figures_and_exit_code(tmp_path, capsys):
    code = synth.main(["synth.py", str(tmp_path)] + [str(source) for source in LOGIC])
    output = capsys.readouterr().out
    assert code == 0 and "synth_latches = 0" in output and "synth_area_um2 = " in output
    code = synth.main(["synth.py", str(tmp_path / "latch"), str(CASES / "synth_latch.sv")])
    assert code == 1
