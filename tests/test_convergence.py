# ------------------------------------------------------------------------------
# test_convergence.py : solver study deck edits and convergence judgement
# ------------------------------------------------------------------------------
import os

import pytest

from benches import loop
from studies import convergence as study

DECK = """* title
vdd vpwr 0 1.8
.options method=trap klu reltol=2e-3
.save v(a)
.tran 2.000e-11 2.523077e-08 uic
.control
run
quit
.endc
"""

LOG = """Total analysis time (seconds) = 123.5
Maximum ngspice program size =   2210.500 MB.
Transient iterations = 15530
Circuit Equations = 20193
Accepted timepoints = 5021
Rejected timepoints = 17
"""


# ------------------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------------------

def test_retime_sets_options_and_step_and_keeps_stop_and_uic():
    text = study.retime(DECK, study.Setting(2.5e-12, (("trtol", "1"),)))
    lines = text.splitlines()
    assert ".options method=trap klu reltol=1e-3 bypass=1 trtol=1" in lines
    tran = [line for line in lines if line.startswith(".tran")]
    assert tran == [".tran 2.5000e-12 2.523077e-08 0 2.5000e-12 uic"]


def test_retime_drops_uic_where_the_deck_has_none():
    text = study.retime(DECK.replace(" uic", ""), study.Setting(5e-12))
    assert ".tran 2.5000e-12 2.523077e-08 0 5.0000e-12" in text.splitlines()


def test_retime_turns_klu_off_and_changes_the_method():
    setting = study.Setting(5e-12, (("klu", False), ("method", "gear")))
    assert setting.options() == ".options method=gear reltol=1e-3 bypass=1"


def test_with_usage_replaces_a_short_rusage_line():
    short = DECK.replace("run\n", "run\nrusage time traniter tranpoints\n")
    lines = study.with_usage(short).splitlines()
    assert [line for line in lines if line.startswith("rusage")] == ["rusage everything"]
    assert lines[lines.index("run") + 1] == "rusage everything"
    lines = study.with_usage(DECK).splitlines()
    assert lines[lines.index("run") + 1] == "rusage everything"
    assert lines[lines.index("run") + 2] == "quit"
    with pytest.raises(study.StudyError):
        study.with_usage(DECK.replace("run\n", ""))


def preset_deck(bits):
    lines = [f".ic v(xcore.xreg.xbit{k}.mq)={1.8 * bit} v(xcore.xreg.xbit{k}.mx)={1.8 - 1.8 * bit} "
             f"v(xcore.xreg.xbit{k}.s13b)={1.8 - 1.8 * bit} v(xcore.a{k})={1.8 * bit}"
             for k, bit in enumerate(bits)]
    return DECK.replace(".save", "\n".join(lines) + "\n.save")


def test_snapshot_preset_sets_both_nodes_of_each_slave():
    bits = [1, 0] + [0] * 38
    text = study.snapshot_preset(preset_deck(bits), 1.8)
    lines = [line for line in text.splitlines() if line.startswith(".ic")]
    assert lines[0] == (".ic v(xcore.xreg.xbit0.mq)=1.8 v(xcore.xreg.xbit0.mx)=0.0 "
                        "v(xcore.xreg.xbit0.s13)=1.8 v(xcore.xreg.xbit0.s13b)=0.0 "
                        "v(xcore.xreg.xbit0.s24)=1.8 v(xcore.xreg.xbit0.s24b)=0.0")
    assert lines[1] == (".ic v(xcore.xreg.xbit1.mq)=0.0 v(xcore.xreg.xbit1.mx)=1.8 "
                        "v(xcore.xreg.xbit1.s13)=0.0 v(xcore.xreg.xbit1.s13b)=1.8 "
                        "v(xcore.xreg.xbit1.s24)=0.0 v(xcore.xreg.xbit1.s24b)=1.8")
    assert "xcore.a0" not in text and "vdd vpwr 0 1.8" in text


def test_snapshot_preset_fails_without_forty_register_lines():
    with pytest.raises(study.StudyError):
        study.snapshot_preset(preset_deck([1] * 39), 1.8)
    with pytest.raises(study.StudyError):
        study.snapshot_preset(DECK, 1.8)


def test_run_times_come_from_the_setup_file_and_the_log(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.log").write_text(LOG)
    os.utime(tmp_path / ".spiceinit", (1798200000, 1798200000))
    os.utime(tmp_path / "run.log", (1798201500, 1798201500))
    assert study.run_times(tmp_path, "run") == ["2026-12-25 12:00:00", "2026-12-25 12:25:00"]
    with pytest.raises(study.StudyError):
        study.run_times(tmp_path, "other")


def test_retime_fails_on_a_deck_without_one_tran_line():
    with pytest.raises(study.StudyError):
        study.retime(DECK.replace(".tran", "* tran"), study.Setting(5e-12))
    with pytest.raises(study.StudyError):
        study.retime(DECK + ".tran 1p 2n\n", study.Setting(5e-12))


def test_spice_numbers_take_their_scale():
    assert study.spice_number("2.5n") == pytest.approx(2.5e-9)
    assert study.spice_number("3meg") == pytest.approx(3e6)
    assert study.spice_number("1e-12") == pytest.approx(1e-12)
    with pytest.raises(study.StudyError):
        study.spice_number("fast")


def test_usage_reads_cpu_time_and_points():
    found = study.usage(LOG)
    assert found["cpu_s"] == pytest.approx(123.5)
    assert found["points"] == 5021 and found["rejected"] == 17
    assert found["size_mb"] == pytest.approx(2210.5)
    assert found["iterations"] == 15530 and found["equations"] == 20193


def test_usage_fails_on_a_log_with_two_sets_of_statistics():
    with pytest.raises(study.StudyError):
        study.usage(LOG + "Total analysis time (seconds) = 9.5\n")


def test_usage_fails_on_a_log_without_statistics():
    with pytest.raises(study.StudyError):
        study.usage("ngspice-45 done\n")


def test_names_are_unique_over_the_plan():
    plan = study.plan()
    runs = list(plan.values())
    assert len(set(runs)) == len(runs)
    assert "core_tt_2p5ps" in plan and "cell_ss_hot_1p25ps" in plan
    assert plan["cost_bare_tdc"][3] == "bare_tdc"
    assert plan["cost_lean"] == ("core", "tt", study.COST_SETTING, "lean")


# ------------------------------------------------------------------------------
# Margins and shifts
# ------------------------------------------------------------------------------

def test_margins_answer_to_the_right_side_of_each_limit():
    period = loop.period() * 1e12
    assert study.margin("line_delay_ps", period) == pytest.approx(0.05 * period)
    assert study.margin("line_delay_ps", 1.04 * period) == pytest.approx(0.01 * period)
    assert study.margin("clk90_error_ps", 5.0) == pytest.approx(20.0)
    assert study.margin("fine_step_max_ps", 7.3) == pytest.approx(4.7)
    assert study.margin("delay_min_ps", 257.0) == pytest.approx(173.0)
    assert study.margin("delay_max_ps", 811.8) == pytest.approx(121.8)
    assert study.margin("fine_range_coarse", 1.4) == pytest.approx(0.2)


def test_phase_margin_is_the_distance_to_the_judged_band():
    assert study.margin("phase_ps", -22.0) == pytest.approx(12.0)
    assert study.margin("phase_ps", 22.0) == pytest.approx(12.0)
    assert study.margin("phase_ps", 4.0) == pytest.approx(6.0)


def test_margin_fails_on_an_unknown_figure_or_a_bad_value():
    with pytest.raises(study.StudyError):
        study.margin("jitter_ps", 1.0)
    with pytest.raises(study.StudyError):
        study.margin("clk90_error_ps", float("nan"))


def test_shifts_take_the_worst_cycle_in_either_order():
    coarse = {"phase_ps": [-16.0, -20.0, -30.0], "clk90_error_ps": 6.0}
    fine = {"phase_ps": [-21.0, -21.0, -30.5], "clk90_error_ps": 5.0}
    moves = study.shifts(coarse, fine)
    assert moves["phase_ps"][0] == pytest.approx(5.0)
    assert moves["phase_ps"][1] == pytest.approx(5.0 / 11.0)
    assert moves["clk90_error_ps"] == pytest.approx((1.0, 0.05))
    backwards = study.shifts(fine, coarse)
    assert backwards["phase_ps"][0] == pytest.approx(5.0)


def test_converged_needs_every_figure_inside_a_tenth_of_its_margin():
    assert study.converged({"a": (0.1, 0.09), "b": (0.0, 0.0)})
    assert not study.converged({"a": (0.1, 0.09), "b": (2.0, 0.11)})
    assert not study.converged({"a": (2.0, 0.11), "b": (0.1, 0.09)})
    with pytest.raises(study.StudyError):
        study.converged({})


def test_shifts_fail_on_mismatched_or_missing_figures():
    with pytest.raises(study.StudyError):
        study.shifts({"phase_ps": [1.0, 2.0]}, {"phase_ps": [1.0]})
    with pytest.raises(study.StudyError):
        study.shifts({"phase_ps": [1.0]}, {"power_mw": 3.0})
    with pytest.raises(study.StudyError):
        study.shifts({"clk90_error_ps": 30.0}, {"clk90_error_ps": 26.0})


# ------------------------------------------------------------------------------
# Netlist edits and device counts
# ------------------------------------------------------------------------------

NETLIST = """* cells
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends inv
.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss
+ inv
cw mid vss 1f
.ends pair
.subckt top a y vdd vss
xa a b vdd vss pair
xb b y vdd vss pair
xc b c vdd vss inv
.ends top
"""


def test_device_count_goes_through_every_level():
    assert study.device_count(NETLIST, "inv") == 2
    assert study.device_count(NETLIST, "pair") == 4
    assert study.device_count(NETLIST, "top") == 10


def test_device_count_counts_a_multiplied_device_once_or_m_times():
    text = NETLIST.replace("pd=4.54 ps=4.54\n", "pd=4.54 ps=4.54 m=3\n")
    assert study.device_count(text, "top") == 10
    assert study.device_count(text, "top", multiplied=True) == 20


def test_device_count_fails_on_a_missing_or_recursive_subcircuit():
    with pytest.raises(study.StudyError):
        study.device_count(NETLIST, "line")
    looped = NETLIST + ".subckt self a\nx1 a self\n.ends self\n"
    with pytest.raises(study.StudyError):
        study.device_count(looped, "self")


def test_swap_instance_replaces_continuation_lines_too():
    text = study.swap_instance(NETLIST, "x2", ["x2 mid y vdd vss pair"])
    assert "+ inv" not in text
    assert "x2 mid y vdd vss pair" in text
    assert study.device_count(text.replace(".subckt pair", ".subckt pair"), "inv") == 2
    with pytest.raises(study.StudyError):
        study.swap_instance(NETLIST, "x9", [])


def test_swap_instance_fails_on_a_name_used_twice():
    with pytest.raises(study.StudyError):
        study.swap_instance(NETLIST + "x1 a b c inv\n", "x1", [])


def test_splice_replaces_one_subcircuit_and_keeps_the_others():
    new = ".subckt inv a y vdd vss\nxn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends inv\n"
    spliced = study.splice_subckt(NETLIST, "inv", "* banner\n" + new)
    assert study.device_count(spliced, "inv") == 1
    assert study.device_count(spliced, "top") == 5
    with pytest.raises(study.StudyError):
        study.splice_subckt(NETLIST, "nand", new.replace("inv", "nand"))
    with pytest.raises(study.StudyError):
        study.splice_subckt(NETLIST, "inv", "* no subcircuit here\n")


def test_splice_appends_a_new_subcircuit_only_when_asked():
    new = ".subckt latch a y vdd vss\nx1 a y vdd vss inv\n.ends latch\n"
    spliced = study.splice_subckt(NETLIST, "latch", new, add=True)
    assert study.device_count(spliced, "latch") == 2
    assert study.device_count(spliced, "top") == 10
    with pytest.raises(study.StudyError):
        study.splice_subckt(NETLIST, "latch", new)


def core_files(tmp_path, core="top"):
    (tmp_path / "header.spice").write_text("* models\nxcore a b vdd vss nothing\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* title\n.include {tmp_path / 'header.spice'}\n"
                    f".include {tmp_path / 'cells.spice'}\n"
                    f"xdrv a y vdd vss inv\nxcore a b vdd vss\n+ {core}\n.end\n")
    return deck, tmp_path / "header.spice"


def test_core_devices_count_the_core_instance_alone(tmp_path):
    deck, header = core_files(tmp_path)
    assert study.core_devices(deck, header) == (10, 10)
    deck, header = core_files(tmp_path, "pair")
    assert study.core_devices(deck, header) == (4, 4)
    text = NETLIST.replace("pd=4.54 ps=4.54\n", "pd=4.54 ps=4.54 m=3\n")
    (tmp_path / "cells.spice").write_text(text)
    assert study.core_devices(deck, header) == (4, 8)


def test_core_devices_fail_on_a_missing_include_or_core(tmp_path):
    deck, header = core_files(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(study.StudyError):
        study.core_devices(deck, header)
    deck, header = core_files(tmp_path)
    deck.write_text(deck.read_text().replace("xcore", "xtop"))
    with pytest.raises(study.StudyError):
        study.core_devices(deck, header)


# ------------------------------------------------------------------------------
# Cost
# ------------------------------------------------------------------------------

def test_cost_rows_give_each_block_its_share_of_the_rate():
    span = study.core_nanoseconds()
    assert span == pytest.approx(25.23, abs=0.01)
    whole = study.name_of("core", "tt", study.COST_SETTING)
    done = {whole: {"cpu_s": 100.0 * span}, "cost_bare_tdc": {"cpu_s": 80.0 * span},
            "cost_bare_codereg": {"cpu_s": 60.0 * span}}
    rows = {label: (rate, share) for label, rate, share in study.cost_rows(done)}
    assert rows["whole deck, study run"] == (pytest.approx(100.0), None)
    assert rows["bare_tdc"] == (pytest.approx(80.0), None)
    assert rows["bare_codereg"][1] == pytest.approx(0.4)
    assert "bare_div8" not in rows


def test_cost_rows_take_the_whole_run_made_beside_a_variant():
    span = study.core_nanoseconds()
    whole = study.name_of("core", "tt", study.COST_SETTING)
    done = {whole: {"cpu_s": 100.0 * span}, "cost_whole": {"cpu_s": 160.0 * span},
            "cost_whole_again": {"cpu_s": 140.0 * span},
            "cost_bare_codereg": {"cpu_s": 128.0 * span}, "cost_current": {"cpu_s": 112.0 * span}}
    rows = {label: (rate, share) for label, rate, share in study.cost_rows(done)}
    assert rows["bare_codereg"][1] == pytest.approx(0.2)
    assert rows["current"][1] == pytest.approx(0.2)
    assert rows["whole_again"] == (pytest.approx(140.0), None)


def test_lean_core_is_judged_against_the_whole_run_beside_it():
    span = study.core_nanoseconds()
    done = {"cost_whole": {"cpu_s": 90.0 * span}, "cost_whole_again": {"cpu_s": 80.0 * span},
            "cost_lean": {"cpu_s": 30.0 * span}, "cost_current": {"cpu_s": 50.0 * span}}
    rows = {label: (rate, share) for label, rate, share in study.cost_rows(done)}
    assert rows["lean"] == (pytest.approx(30.0), pytest.approx(0.625))
    assert rows["current"][1] == pytest.approx(0.375)


def test_lean_swaps_take_the_lean_run_beside_them_and_no_other():
    span = study.core_nanoseconds()
    whole = study.name_of("core", "tt", study.COST_SETTING)
    done = {whole: {"cpu_s": 100.0 * span}, "cost_lean_bare_codereg": {"cpu_s": 18.0 * span}}
    rows = {label: (rate, share) for label, rate, share in study.cost_rows(done)}
    assert "lean_bare_codereg" not in rows
    done["cost_lean_again"] = {"cpu_s": 20.0 * span}
    rows = {label: (rate, share) for label, rate, share in study.cost_rows(done)}
    assert rows["lean_bare_codereg"] == (pytest.approx(18.0), pytest.approx(0.1))
    assert rows["lean_again"] == (pytest.approx(20.0), None)


def core_result(cpu, phase, line=1850.0, power=3.1):
    return {"cpu_s": cpu, "figures": {"line_delay_ps": line, "phase_ps": phase,
                                      "clk90_error_ps": 5.0, "power_mw": power}}


def test_variant_moves_judge_timing_against_the_whole_run_beside():
    done = {"cost_whole": core_result(90.0, [-30.0, -31.0]),
            "cost_whole_again": core_result(80.0, [-22.0, -22.5]),
            "cost_lean": core_result(30.0, [-22.1, -22.4], power=2.0),
            "cost_current": core_result(50.0, [-22.0, -24.0])}
    moves = dict(study.variant_moves(done))
    assert set(moves) == {"lean", "current"}
    assert "power_mw" not in moves["lean"]
    assert moves["lean"]["phase_ps"][0] == pytest.approx(0.1)
    assert study.converged(moves["lean"])
    assert moves["current"]["phase_ps"] == (pytest.approx(1.5), pytest.approx(1.5 / 14.0))
    assert not study.converged(moves["current"])


def test_lean_swaps_load_every_clock_of_the_current_registers():
    lines = study.VARIANTS["lean_bare_codereg"]["xreg"]
    assert sum(line.startswith("xhold_") for line in lines) == 80
    assert [line.split()[1] for line in lines if line.startswith("creg")] == [
        "clk90_reg", "clk180_reg", "clk270_reg"]
    assert study.BESIDE["lean_bare_codereg"] == "lean_again"
    assert set(study.LEAN) <= set(study.LIVE_PARENTS)


def test_cost_rows_need_a_whole_run():
    assert study.cost_rows({"cost_bare_codereg": {"cpu_s": 1.0}}) == []
