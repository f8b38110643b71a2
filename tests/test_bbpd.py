# ------------------------------------------------------------------------------
# test_bbpd.py : detector decision, offset and delay readout
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import bbpd

PERIOD = 1.876e-9
VDD = 1.8
RISE = 40e-12
STEP = 0.5e-12
TCQ = 0.3e-9


def trace(time, edges):
    """Rail-to-rail trace from (time, level) steps with linear ramps."""
    volts = np.zeros_like(time)
    level = 0.0
    for start, target in edges:
        ramp = np.clip((time - start) / RISE, 0, 1)
        volts = np.where(time >= start, level + (target - level) * ramp, volts)
        level = target
    return volts


def bench_waves(dts_ps, bits, tcq=None):
    """ref, fb and early as the bench would write them for known decisions."""
    tcq = [TCQ] * len(dts_ps) if tcq is None else tcq
    count = len(dts_ps)
    time = np.arange(0.0, (count + 1.5) * PERIOD, STEP)
    ref_edges, fb_edges, early_edges = [], [], []
    for k in range(count + 1):
        rise = PERIOD / 2 + k * PERIOD
        ref_edges += [(rise - RISE / 2, VDD), (rise + PERIOD / 2 - RISE / 2, 0.0)]
        if k < count:
            fb = rise + dts_ps[k] * 1e-12
            fb_edges += [(fb - RISE / 2, VDD), (fb + PERIOD / 2 - RISE / 2, 0.0)]
            early_edges.append((rise + PERIOD / 2 + tcq[k] - RISE / 2, VDD * bits[k]))
    return time, trace(time, ref_edges), trace(time, fb_edges), trace(time, early_edges)


# ------------------------------------------------------------------------------
# Decisions from waveforms
# ------------------------------------------------------------------------------

def test_decisions_recover_dt_and_bits():
    dts_ps = [-30.0, 7.0, -3.0, 25.0]
    bits = [1, 0, 1, 0]
    dts, read = bbpd.decisions(*bench_waves(dts_ps, bits), VDD)
    assert dts * 1e12 == pytest.approx(dts_ps, abs=0.05)
    assert list(read) == bits


def test_decisions_reject_middle_level():
    time, ref, fb, early = bench_waves([-30.0, 30.0], [1, 0])
    with pytest.raises(bbpd.waves.WaveError):
        bbpd.decisions(time, ref, fb, np.full_like(early, VDD / 2), VDD)


def test_decisions_reject_missing_fb():
    time, ref, fb, early = bench_waves([-30.0, 30.0], [1, 0])
    with pytest.raises(bbpd.waves.WaveError):
        bbpd.decisions(time, ref, np.zeros_like(fb), early, VDD)


@pytest.mark.parametrize("tcq", [[0.3e-9, 0.4e-9, 0.3e-9], [0.4e-9, 0.3e-9, 0.3e-9],
                                 [0.3e-9, 0.3e-9, 0.4e-9]])
def test_early_delay_known(tcq):
    time, ref, fb, early = bench_waves([-30.0, 30.0, -30.0], [1, 0, 1], tcq)
    shortest, longest = bbpd.early_delay(time, ref, early, VDD)
    assert shortest == pytest.approx(PERIOD / 2 + 0.3e-9, abs=1e-12)
    assert longest == pytest.approx(PERIOD / 2 + 0.4e-9, abs=1e-12)


def test_early_delay_leaves_out_start():
    time, ref, fb, early = bench_waves([-30.0, 30.0, -30.0], [1, 0, 1])
    start = trace(time, [(0.2 * PERIOD, VDD), (0.3 * PERIOD, 0.0)])
    early = np.where(time < 0.4 * PERIOD, start, early)
    shortest, longest = bbpd.early_delay(time, ref, early, VDD)
    assert shortest == pytest.approx(PERIOD / 2 + TCQ, abs=1e-12)
    assert longest == pytest.approx(PERIOD / 2 + TCQ, abs=1e-12)


def test_early_delay_needs_ref():
    time, ref, fb, early = bench_waves([-30.0, 30.0], [1, 0])
    with pytest.raises(bbpd.waves.WaveError):
        bbpd.early_delay(time, np.zeros_like(ref), early, VDD)


def test_early_delay_needs_moves():
    time, ref, fb, early = bench_waves([-30.0, -30.0], [1, 1])
    with pytest.raises(bbpd.waves.WaveError):
        bbpd.early_delay(time, ref, np.zeros_like(early), VDD)


# ------------------------------------------------------------------------------
# Offset and wrong decisions
# ------------------------------------------------------------------------------

def test_offset_midway_between_decisions():
    dts = np.arange(-20, 21) * 1e-12
    bits = (dts < 5e-12).astype(int)
    assert bbpd.offset(dts, bits) == pytest.approx(4.5e-12)
    bits = (dts < -8e-12).astype(int)
    assert bbpd.offset(dts, bits) == pytest.approx(-8.5e-12)


def test_offset_needs_both_decisions():
    dts = np.arange(-20, 21) * 1e-12
    with pytest.raises(bbpd.waves.WaveError):
        bbpd.offset(dts, np.ones(dts.size, dtype=int))


def test_wrong_decisions_by_sign():
    dts = np.array([-40, -10, -9, 9, 10, 40]) * 1e-12
    assert bbpd.wrong_decisions(dts, [1, 1, 0, 1, 0, 0]) == 0
    assert bbpd.wrong_decisions(dts, [0, 1, 0, 1, 0, 0]) == 1
    assert bbpd.wrong_decisions(dts, [1, 1, 0, 1, 1, 0]) == 1
    assert bbpd.wrong_decisions(dts, [0, 0, 1, 0, 1, 1]) == 4


# ------------------------------------------------------------------------------
# Path timing of the probe run
# ------------------------------------------------------------------------------

def path_waves(delays_ps, fall_ps=None, count=6):
    """A source and an output whose rising edges follow it by `delays_ps`,
    one a cycle, and whose falling edges follow by `fall_ps`."""
    fall_ps = delays_ps if fall_ps is None else fall_ps
    time = np.arange(0.0, (count + 1.5) * PERIOD, STEP)
    source, out = [], []
    for k in range(count):
        rise = (k + 1) * PERIOD
        fall = rise + PERIOD / 2
        source += [(rise - RISE / 2, VDD), (fall - RISE / 2, 0.0)]
        out += [(rise + delays_ps[k] * 1e-12 - RISE / 2, VDD),
                (fall + fall_ps[k] * 1e-12 - RISE / 2, 0.0)]
    return time, trace(time, source), trace(time, out)


def test_path_delay_known():
    time, source, out = path_waves([300.0, 350.0, 400.0, 400.5, 400.0, 399.5],
                                   fall_ps=[700.0] * 6)
    assert bbpd.path_delay(time, source, out, VDD) == pytest.approx(400e-12, abs=0.3e-12)


def test_path_delay_sign_of_lead():
    # ref 100 ps and fb 400 ps behind their sources: the cell input must lead
    # the pad by 300 ps, and swapping the paths turns the sign
    time, pad, ref = path_waves([100.0] * 6)
    _, cell, fb = path_waves([400.0] * 6)
    ref_delay = bbpd.path_delay(time, pad, ref, VDD)
    fb_delay = bbpd.path_delay(time, cell, fb, VDD)
    assert ref_delay - fb_delay == pytest.approx(-300e-12, abs=0.3e-12)
    assert fb_delay - ref_delay == pytest.approx(300e-12, abs=0.3e-12)


def test_path_delay_rejects_unsettled():
    time, source, out = path_waves([400.0, 400.0, 400.0, 406.0, 400.0, 400.0])
    with pytest.raises(bbpd.waves.WaveError):
        bbpd.path_delay(time, source, out, VDD)


def test_path_delay_rejects_missing_output():
    time, source, out = path_waves([400.0] * 6)
    with pytest.raises(bbpd.waves.WaveError):
        bbpd.path_delay(time, source, np.zeros_like(out), VDD)


def test_path_delay_rejects_stopped_output():
    time, source, out = path_waves([400.0] * 6)
    out = np.where(time > 4 * PERIOD, 0.0, out)
    with pytest.raises(bbpd.waves.WaveError):
        bbpd.path_delay(time, source, out, VDD)


def test_lead_time_from_table(tmp_path):
    time, pad, ref = path_waves([100.0] * 6)
    _, cell, fb = path_waves([420.0] * 6)
    rows = np.column_stack([time, pad, cell, ref, fb, np.zeros_like(time)])
    header = "time v(spad) v(scell) v(clk0_pd) v(clk360) v(early)"
    np.savetxt(tmp_path / "probe.txt", rows, header=header, comments="")
    where = bbpd.spice.Corner("tt", VDD, 27.0, tmp_path, tmp_path, tmp_path)
    assert bbpd.lead_time(where, tmp_path, "probe") == pytest.approx(-320e-12, abs=0.3e-12)


def test_lead_time_needs_table(tmp_path):
    where = bbpd.spice.Corner("tt", VDD, 27.0, tmp_path, tmp_path, tmp_path)
    with pytest.raises(bbpd.waves.WaveError):
        bbpd.lead_time(where, tmp_path, "probe")


# ------------------------------------------------------------------------------
# Cell input source
# ------------------------------------------------------------------------------

def test_cell_source_follows_pad_by_lead_and_dt():
    text = bbpd.cell_source(VDD, PERIOD, (-5.0, 7.0), -300e-12).split()
    times = [float(value) for value in text[0::2]]
    rises = times[1::4]
    assert rises[0] == pytest.approx(PERIOD - 300e-12 - 5e-12, abs=1e-15)
    assert rises[1] == pytest.approx(2 * PERIOD - 300e-12 + 7e-12, abs=1e-15)


def test_cell_source_rejects_edge_before_start():
    with pytest.raises(ValueError):
        bbpd.cell_source(VDD, PERIOD, (0.0,), -1.2 * PERIOD)
