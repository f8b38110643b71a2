# ------------------------------------------------------------------------------
# test_phases.py : spacing errors and the mismatch header check
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import phases

PS = 1e-12


def test_spacing_errors_known_answer():
    found = phases.spacing_errors(np.array([460, 470, 480, 490]) * PS)
    assert np.allclose(found, np.array([-15, -5, 5, 15]) * PS)


def test_spacing_errors_follow_the_cell_order():
    found = phases.spacing_errors(np.array([490, 470, 480, 460]) * PS)
    assert np.allclose(found, np.array([15, -5, 5, -15]) * PS)
    assert np.isclose(np.sum(found), 0.0)


def test_spacing_errors_factor_two_shows():
    one = phases.spacing_errors(np.array([460, 470, 480, 490]) * PS)
    two = phases.spacing_errors(np.array([440, 460, 480, 500]) * PS)
    assert np.allclose(two, 2 * one)


def test_spacing_errors_garbled_fails():
    with pytest.raises(phases.line.MeasureError):
        phases.spacing_errors(np.array([460, 470, 480]) * PS)
    with pytest.raises(phases.line.MeasureError):
        phases.spacing_errors(np.array([460, np.nan, 480, 490]) * PS)
    with pytest.raises(phases.line.MeasureError):
        phases.spacing_errors(np.array([460, -470, 480, 490]) * PS)


def test_mismatch_seed_reads_a_sampled_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 7\n.param MC_MM_SWITCH=1\n.option seed=7 \n.temp 27\n")
    assert phases.mismatch_seed(header, "7") == 7
    assert phases.mismatch_seed(header, "") is None


def test_mismatch_seed_fails_without_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=7\n")
    with pytest.raises(phases.spice.SimError):
        phases.mismatch_seed(header, "7")
    header.write_text("* tt\n.param MC_MM_SWITCH=1\n.option seed=1\n")
    with pytest.raises(phases.spice.SimError):
        phases.mismatch_seed(header, "7")
