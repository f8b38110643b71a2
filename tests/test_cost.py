# ------------------------------------------------------------------------------
# test_cost.py : ngspice analysis time read from run logs
# ------------------------------------------------------------------------------
import pytest

from sim import cost

LOG = """No. of Data Rows : 23248
Total analysis time (seconds) = 612.5
Transient iterations = 71234
Transient timepoints = 23248
"""


def test_analysis_seconds_known_answer():
    assert cost.analysis_seconds(LOG) == pytest.approx(612.5)
    assert cost.time_points(LOG) == 23248


def test_analysis_seconds_missing_or_doubled_fails():
    with pytest.raises(cost.CostError):
        cost.analysis_seconds("No. of Data Rows : 10\n")
    with pytest.raises(cost.CostError):
        cost.analysis_seconds(LOG + LOG)
    with pytest.raises(cost.CostError):
        cost.analysis_seconds(LOG.replace("612.5", "six"))


def test_meter_sums_runs():
    meter = cost.Meter()
    meter.add(LOG)
    meter.add_runs({"one": (None, LOG.replace("612.5", "87.5"))})
    assert meter.runs == 2
    assert meter.seconds == pytest.approx(700.0)
    assert "11.67 thread-minutes" in meter.line()


def test_peak_memory_is_a_size_in_gigabytes():
    import subprocess
    subprocess.run(["python3", "-c", "bytearray(60 * 1024 * 1024)"], check=True)
    assert 0.05 < cost.peak_memory_gb() < 64
