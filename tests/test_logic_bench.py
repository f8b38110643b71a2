# ------------------------------------------------------------------------------
# test_logic_bench.py : cocotb logic bench and its case count
# ------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic
from tests import model_tables

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "ctrl_first_reversal_wide.patch"


def record(case, *failures):
    return {"case": case, "failures": list(failures), "figures": {}}


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "analog.json"
    model_tables.analog().to_json(path)
    return path


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

def test_failures_count_each_failing_case():
    cases = ["one", "two", "three"]
    records = [record("one"), record("two", "no LOCK", "LOSS reads 1"), record("three")]
    assert logic.failures(records, cases) == ["two"]
    assert logic.failures(list(reversed(records)), cases) == ["two"]


def test_a_case_without_a_record_fails():
    assert logic.failures([record("one")], ["one", "two"]) == ["two"]


def test_describe_names_the_failure():
    assert logic.describe(record("two", "no LOCK")) == "# two: FAIL: no LOCK"
    assert logic.describe(record("one")) == "# one: pass"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_a_case_passes_on_the_rtl(tmp_path, table):
    records = logic.run_cases(tmp_path / "run", table, ["lock_533_low"])
    assert logic.failures(records, ["lock_533_low"]) == []
    figures = records[0]["figures"]
    assert figures["tdc_code"] == 2 and figures["lock_cycles"] < 512
    assert records[0]["mismatches"] == 0 and records[0]["edges"] > 100


def test_start_in_lock_passes_on_the_rtl(tmp_path, table):
    records = logic.run_cases(tmp_path / "run", table, ["start_in_lock"])
    assert logic.failures(records, ["start_in_lock"]) == []
    figures = records[0]["figures"]
    assert figures["search_edge"] == 7 and figures["lock_cycles"] < 88
    assert figures["code_range"] == 0 and records[0]["mismatches"] == 0


def test_far_code_load_locks_on_one_period(tmp_path, table):
    records = logic.run_cases(tmp_path / "run", table, ["code_load_15_31_533"])
    assert logic.failures(records, ["code_load_15_31_533"]) == []
    figures = records[0]["figures"]
    assert figures["code_range"] == 1 and figures["search_start"] == [2, 0]
    assert 0.95 <= figures["periods"] <= 1.05 and records[0]["mismatches"] == 0


def test_the_planted_fault_fails_a_case(tmp_path, table):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    sources = [copy / "rtl" / source.name for source in logic.logic_run.SOURCES]
    records = logic.run_cases(tmp_path / "run", table, ["lock_533_low"], sources)
    assert logic.failures(records, ["lock_533_low"]) == ["lock_533_low"]
    assert "differences from the cycle model" in records[0]["failures"][0]


def test_an_unknown_case_leaves_a_failure(tmp_path, table):
    records = logic.run_cases(tmp_path / "run", table, ["no_such_case"])
    assert logic.failures(records, ["no_such_case"]) == ["no_such_case"]


def test_missing_model_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run_cases(tmp_path / "run", tmp_path / "missing.json", ["lock_533_low"])


def test_garbled_model_fails(tmp_path, table):
    table.write_text(table.read_text().replace('"detector_sign": 1', '"detector_sign": 0'))
    with pytest.raises(logic.BenchError):
        logic.run_cases(tmp_path / "run", table, ["lock_533_low"])


def test_missing_source_fails(tmp_path, table):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.run_cases(tmp_path / "run", table, ["lock_533_low"], [tmp_path / "none.sv"])


def test_results_file_verdicts(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all">'
                    '<testcase name="good"/>'
                    '<testcase name="bad"><failure message="no LOCK"/></testcase>'
                    "</testsuite></testsuites>")
    assert logic.logic_run.xml_verdicts(path) == {"good": True, "bad": False}
    assert logic.logic_run.xml_verdicts(tmp_path / "missing.xml") == {}


def test_bench_without_a_folder_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic.py"]) == 2


# ------------------------------------------------------------------------------
# Case checks
# ------------------------------------------------------------------------------

def cases_module():
    import sys
    sys.path.insert(0, str(ROOT / "tb"))
    import logic_cases
    return logic_cases


def cycles(locks, delay=1.0e-9, period=1.0e-9):
    from types import SimpleNamespace
    return [SimpleNamespace(n=k, time=k * period, period=period, lock=lock, line_delay=delay,
                            coarse=2, fine=k % 2) for k, lock in enumerate(locks)]


def test_lock_falls_count_each_fall_of_lock():
    cases = cases_module()
    assert cases.lock_falls(cycles([0, 1, 1, 0, 1, 0, 0])) == 2
    assert cases.lock_falls(cycles([0, 0, 1, 1])) == 0


def test_line_periods_known_answer_and_stopped_line():
    cases = cases_module()
    assert cases.line_periods(cycles([1] * 4, delay=2.0e-9)) == pytest.approx(2.0)
    stopped = cycles([1] * 4, delay=float("nan"))
    assert cases.line_periods(stopped) != cases.line_periods(stopped)


def history(*codes, spacing=100.0):
    return [(k * spacing, coarse, fine, coarse, fine) for k, (coarse, fine) in enumerate(codes)]


def test_reads_of_held_codes_pass():
    cases = cases_module()
    held = history((0, 0), (0, 0), (0, 0), (0, 0), (0, 0), (0, 0), (3, 30), (4, 8), (4, 9))
    reads = [(750.0, cases.LIVE, 4, 8), (850.0, cases.PUB, 4, 9), (850.0, cases.LIVE, 3, 30)]
    assert cases.foreign_reads(reads, held, 300.0) == (0, 3)


@pytest.mark.parametrize("coarse, fine", [(4, 30), (3, 8), (4, 12)])
def test_a_mixed_word_fails(coarse, fine):
    cases = cases_module()
    held = history(*[(0, 0)] * 6, (3, 30), (4, 8))
    assert cases.foreign_reads([(750.0, cases.LIVE, coarse, fine)], held, 300.0)[0] == 1


def test_a_stale_word_fails():
    cases = cases_module()
    held = history(*[(0, 0)] * 6, (3, 30), (3, 31), (4, 9), (4, 10), (4, 11))
    assert cases.foreign_reads([(1050.0, cases.LIVE, 3, 30)], held, 300.0)[0] == 1


def test_reset_word_only_before_the_first_snapshot():
    cases = cases_module()
    held = history(*[(9, 31)] * 8)
    assert cases.foreign_reads([(250.0, cases.LIVE, 0, 0)], held, 300.0)[0] == 0
    assert cases.foreign_reads([(750.0, cases.LIVE, 0, 0)], held, 300.0)[0] == 1


def test_read_of_another_register_fails():
    cases = cases_module()
    with pytest.raises(ValueError):
        cases.foreign_reads([(10.0, 0x10, 0, 0)], history((0, 0)), 300.0)


def test_bench_with_extra_arguments_stops():
    assert logic.main(["logic.py", "folder", "model.json", "more"]) == 2
