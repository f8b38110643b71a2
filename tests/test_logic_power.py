# ------------------------------------------------------------------------------
# test_logic_power.py : OpenSTA power of the logic from a VCD
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from sim import logic_power

CASES = Path(__file__).resolve().parent / "cases"
INVERTER = CASES / "power_inverter.v"
LOAD_PF = 0.01
VDD = 1.8

REPORT = """\
Annotated 3649 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.500000e-04 4.000000e-05 2.000000e-09 6.900020e-04  92.0%
Combinational        3.500000e-05 2.500000e-05 2.000000e-09 6.000200e-05   8.0%
------------------------------------------------------------------------
Total                6.850000e-04 6.500000e-05 4.000000e-09 7.500040e-04 100.0%
                            91.3%         8.7%         0.0%
vcd          3649
unannotated     0
"""


def inverter_vcd(path, half_ps, stop_ps=1_000_000):
    """Input a and output y of the inverter toggling every half_ps."""
    lines = ["$timescale 1ps $end", "$scope module power_inverter $end",
             "$var wire 1 ! a $end", '$var wire 1 " y $end',
             "$scope module inverter $end", "$var wire 1 ! A $end", '$var wire 1 " Y $end',
             "$upscope $end", "$upscope $end", "$enddefinitions $end", "#0", "0!", '1"']
    level = 0
    for at in range(half_ps, stop_ps + 1, half_ps):
        level ^= 1
        lines += [f"#{at}", f"{level}!", f'{1 - level}"']
    path.write_text("\n".join(lines) + "\n")
    return path


def inverter_power(tmp_path, half_ps):
    vcd = inverter_vcd(tmp_path / f"inverter_{half_ps}.vcd", half_ps)
    report = logic_power.run_sta(tmp_path / f"sta_{half_ps}", logic_power.pdk_file(logic_power.LIBERTY),
                                 INVERTER, vcd, {"": 10.0}, top="power_inverter",
                                 scope="power_inverter", loads={"y": LOAD_PF})
    return logic_power.parse_power(report)


# ------------------------------------------------------------------------------
# Known activity
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("half_ps", [10_000, 5_000])
def test_switching_power_of_a_known_activity(tmp_path, half_ps):
    # 1 / half_ps transitions a second into the load: P = C V^2 / 2 a transition
    values = inverter_power(tmp_path, half_ps)
    rate = 1 / (half_ps * 1e-12)
    expected_mw = 0.5 * LOAD_PF * 1e-12 * VDD ** 2 * rate * 1e3
    assert values["switching_mw"] == pytest.approx(expected_mw, rel=0.03)
    assert values["internal_mw"] > 0
    assert values["total_mw"] == pytest.approx(values["internal_mw"] + values["switching_mw"]
                                               + values["leakage_mw"], rel=1e-4)


def test_power_grows_with_the_toggle_rate(tmp_path):
    slow = inverter_power(tmp_path, 10_000)
    fast = inverter_power(tmp_path, 5_000)
    assert fast["total_mw"] == pytest.approx(2 * slow["total_mw"], rel=0.03)


# ------------------------------------------------------------------------------
# Report reader
# ------------------------------------------------------------------------------

def test_report_known_answer():
    values = logic_power.parse_power(REPORT)
    assert values["total_mw"] == pytest.approx(0.750004)
    assert values["internal_mw"] == pytest.approx(0.685)
    assert values["switching_mw"] == pytest.approx(0.065)
    assert values["pins"] == 3649


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Total   ", "Totals  "),
    lambda text: text.replace("Annotated 3649 pin activities.\n", ""),
    lambda text: text.replace("unannotated     0", "unannotated    12"),
    lambda text: text.replace("Annotated 3649", "Annotated 0"),
    lambda text: text.replace("7.500040e-04 100.0%", "9.500040e-04 100.0%"),
    lambda text: text.replace("6.850000e-04 6.500000e-05", "6.85000x-04 6.500000e-05"),
    lambda text: "",
])
def test_garbled_report_fails(change):
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_power(change(REPORT))


def test_missing_netlist_fails(tmp_path):
    vcd = inverter_vcd(tmp_path / "inverter.vcd", 10_000)
    with pytest.raises(logic_power.PowerError, match="netlist"):
        logic_power.run_sta(tmp_path / "sta", logic_power.pdk_file(logic_power.LIBERTY),
                            tmp_path / "missing.v", vcd, {"": 10.0})


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(logic_power.PowerError, match="VCD"):
        logic_power.run_sta(tmp_path / "sta", logic_power.pdk_file(logic_power.LIBERTY),
                            INVERTER, tmp_path / "missing.vcd", {"": 10.0})


def test_vcd_of_another_design_fails(tmp_path):
    vcd = inverter_vcd(tmp_path / "inverter.vcd", 10_000)
    vcd.write_text(vcd.read_text().replace("power_inverter", "other_design"))
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_power(logic_power.run_sta(
            tmp_path / "sta", logic_power.pdk_file(logic_power.LIBERTY), INVERTER, vcd,
            {"": 10.0}, top="power_inverter", scope="power_inverter"))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic_power.PowerError):
        logic_power.pdk_file(logic_power.LIBERTY)


# ------------------------------------------------------------------------------
# The logic in lock
# ------------------------------------------------------------------------------

def test_logic_power_in_lock(tmp_path):
    from tests import model_tables

    model = tmp_path / "analog.json"
    model_tables.analog().to_json(model)
    values = logic_power.logic_power(tmp_path / "power", model, 533e6)
    assert values["control_mhz"] == pytest.approx(66.625)
    assert 0.05 < values["total_mw"] < 5.0
    assert values["lock_edges"] > 2 * 256
    assert (tmp_path / "power" / "activity" / "lock.vcd").stat().st_size > 0
