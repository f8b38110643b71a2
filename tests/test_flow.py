# ------------------------------------------------------------------------------
# test_flow.py : flow bench report parser
# ------------------------------------------------------------------------------

import json
import shutil
import subprocess

import pytest

from benches import flow

CASES = flow.ROOT / "tests" / "cases"


def logs(tmp_path, finish="flow_finish.json", route="flow_route.json"):
    shutil.copy(CASES / finish, tmp_path / "6_report.json")
    shutil.copy(CASES / route, tmp_path / "5_2_route.json")
    return tmp_path


def write_pairs(path, pairs):
    body = ",\n".join(f"  {json.dumps(key)}: {json.dumps(value)}" for key, value in pairs)
    path.write_text("{\n" + body + "\n}\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_figures_of_a_routed_run(tmp_path):
    values = flow.figures(logs(tmp_path))
    assert values == {"setup_slack_slow_ns": 0.4127, "hold_slack_slow_ns": 0.2078,
                      "setup_slack_fast_ns": 5.8812, "hold_slack_fast_ns": 0.0611,
                      "drc_violations": 3, "antenna_violations": 2}


def test_negative_slacks_keep_their_sign(tmp_path):
    values = flow.figures(logs(tmp_path, finish="flow_finish_negative.json"))
    assert values["setup_slack_slow_ns"] == -2.8131
    assert values["setup_slack_fast_ns"] == -0.2901
    assert values["hold_slack_fast_ns"] == -0.0152
    assert values["hold_slack_slow_ns"] == 0.2078


@pytest.mark.parametrize("order", [(-0.75, 0.3), (0.3, -0.75)])
def test_worst_of_a_repeated_slack_in_either_order(tmp_path, order):
    pairs = list(json.loads((CASES / "flow_finish.json").read_text()).items())
    pairs = [(key, value) for key, value in pairs
             if key not in ("finish__timing__setup__ws", "finish__timing__setup__ws__corner:slow")]
    pairs += [("finish__timing__setup__ws", -0.75)]
    pairs += [("finish__timing__setup__ws__corner:slow", value) for value in order]
    write_pairs(tmp_path / "6_report.json", pairs)
    shutil.copy(CASES / "flow_route.json", tmp_path / "5_2_route.json")
    assert flow.figures(tmp_path)["setup_slack_slow_ns"] == -0.75


@pytest.mark.parametrize("order", [(4, 0), (0, 4)])
def test_worst_of_a_repeated_count_in_either_order(tmp_path, order):
    pairs = [("detailedroute__route__drc_errors", value) for value in order]
    pairs += [("detailedroute__antenna__violating__nets", 0)]
    write_pairs(tmp_path / "5_2_route.json", pairs)
    shutil.copy(CASES / "flow_finish.json", tmp_path / "6_report.json")
    assert flow.figures(tmp_path)["drc_violations"] == 4


def test_corner_slacks_are_not_swapped(tmp_path):
    pairs = list(json.loads((CASES / "flow_finish.json").read_text()).items())
    swapped = {"finish__timing__hold__ws__corner:slow": "finish__timing__hold__ws__corner:fast",
               "finish__timing__hold__ws__corner:fast": "finish__timing__hold__ws__corner:slow"}
    write_pairs(tmp_path / "6_report.json", [(swapped.get(key, key), value) for key, value in pairs])
    shutil.copy(CASES / "flow_route.json", tmp_path / "5_2_route.json")
    values = flow.figures(tmp_path)
    assert values["hold_slack_slow_ns"] == 0.0611
    assert values["hold_slack_fast_ns"] == 0.2078


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_corner_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="hold__ws__corner:fast"):
        flow.figures(logs(tmp_path, finish="flow_finish_missing.json"))


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(logs(tmp_path, finish="flow_finish_garbled.json"))


def test_fractional_count_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.figures(logs(tmp_path, route="flow_route_garbled.json"))


def test_corners_that_miss_the_stock_worst_fail(tmp_path):
    text = (CASES / "flow_finish.json").read_text()
    (tmp_path / "6_report.json").write_text(
        text.replace('"finish__timing__setup__ws": 0.4127', '"finish__timing__setup__ws": -1.0'))
    shutil.copy(CASES / "flow_route.json", tmp_path / "5_2_route.json")
    with pytest.raises(flow.FlowError, match="differs"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("text", ["", "{\n  \"finish__timing__setup__ws\": 0.41", "[1, 2]",
                                  "{\"finish__timing__setup__ws\": NaN}"])
def test_unreadable_report_fails(tmp_path, text):
    logs(tmp_path)
    (tmp_path / "6_report.json").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_missing_report_fails(tmp_path):
    shutil.copy(CASES / "flow_finish.json", tmp_path / "6_report.json")
    with pytest.raises(flow.FlowError, match="no metrics file"):
        flow.figures(tmp_path)


# ------------------------------------------------------------------------------
# Bench exit
# ------------------------------------------------------------------------------

def run_with_script(tmp_path, monkeypatch, body):
    """flow.main with run.sh replaced by a shell script of the given body."""
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setattr(flow, "RUN", script)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    return flow.main(["flow.py", str(tmp_path / "work")])


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    assert run_with_script(tmp_path, monkeypatch, "echo routing failed\nexit 3\n") == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "flow exit 3" in captured.err


def test_flow_that_leaves_no_report_fails(tmp_path, monkeypatch, capsys):
    assert run_with_script(tmp_path, monkeypatch, "exit 0\n") == 1
    assert " = " not in capsys.readouterr().out


def test_bench_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run(tmp_path)


def test_run_script_refuses_a_missing_flow(tmp_path):
    result = subprocess.run([str(flow.RUN), str(tmp_path / "work")], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin", "FLOW_HOME": str(tmp_path)})
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr


# ------------------------------------------------------------------------------
# Constraint values
# ------------------------------------------------------------------------------

SDC = flow.ROOT / "flow" / "constraint.sdc"


def sdc_numbers():
    values = {}
    for line in SDC.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "set":
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                pass
    return values


def test_code_budget_is_four_periods_and_the_divider_edges():
    values = sdc_numbers()
    assert values["reference_period"] == pytest.approx(1 / 533e6 * 1e9, abs=1e-4)
    assert values["ctrl_period"] == pytest.approx(8 * values["reference_period"], abs=1e-3)

    # ss_hot fall and rise delays of the divider at 533 MHz
    assert (values["divider_fall"], values["divider_rise"]) == (0.5875, 0.5017)
    assert -0.5 < values["latch_setup"] < values["latch_hold"] < 0.5
    text = SDC.read_text()
    assert "set latch_aperture   [expr {$latch_setup + $latch_hold}]" in text
    assert "set code_budget [expr {4 * $reference_period + $divider_fall - $divider_rise" \
        " - $latch_aperture}]" in text
    assert "-max [expr {$ctrl_period - $code_budget}] $code_outputs" in text
    aperture = values["latch_setup"] + values["latch_hold"]
    budget = 7.5048 + 0.5875 - 0.5017 - aperture
    assert 0 < aperture < 0.3 and 7.0 < budget < 8.0


def test_code_hold_is_the_gate_delay_and_the_latch_aperture():
    values = sdc_numbers()
    assert 0 < values["gate_delay_max"] < 0.5
    text = SDC.read_text()
    assert "-min [expr {-($gate_delay_max + $latch_aperture)}] $code_outputs" in text


def test_early_window_is_taken_against_the_rising_edge():
    values = sdc_numbers()
    period = values["reference_period"]
    assert values["early_setup"] == pytest.approx(period - 1.33 + 0.3025, abs=1e-3)
    assert values["early_hold"] == pytest.approx(1.13 - 0.5017, abs=1e-3)
    early = [line for line in SDC.read_text().splitlines()
             if "set_input_delay" in line and "early" in line]
    assert len(early) == 2 and not any("-clock_fall" in line for line in early)
