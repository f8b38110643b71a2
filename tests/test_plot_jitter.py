# ------------------------------------------------------------------------------
# test_plot_jitter.py : noise sources read from a jitter bench log
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from plots import plot_jitter

CASE = Path(__file__).parent / "cases" / "jitter_log_tt.txt"


def test_sources_and_total_read_from_the_log():
    sources, total = plot_jitter.read_sources(CASE)
    assert len(sources) == 10
    assert sources["cell_mid"] == pytest.approx(114.5)
    assert sources["buf_out"] == pytest.approx(15.3)
    assert total == pytest.approx(211.22)


def test_garbled_noise_line_fails(tmp_path):
    text = CASE.read_text().replace("114.5 fs rms", "many fs rms")
    (tmp_path / "log").write_text(text)
    with pytest.raises(ValueError, match="unread noise line"):
        plot_jitter.read_sources(tmp_path / "log")


def test_missing_total_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines()
                     if not line.startswith("clk90_rj_rms_fs"))
    (tmp_path / "log").write_text(text)
    with pytest.raises(ValueError, match="clk90_rj_rms_fs"):
        plot_jitter.read_sources(tmp_path / "log")


def test_plot_of_a_log_outside_a_run_fails(tmp_path):
    with pytest.raises(ValueError, match="cells.spice"):
        plot_jitter.main(tmp_path / "j.png", "estimate", [f"tt={CASE}"])
