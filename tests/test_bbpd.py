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
