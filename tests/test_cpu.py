# ------------------------------------------------------------------------------
# test_cpu.py : machine-wide CPU tokens of simulator processes
# ------------------------------------------------------------------------------
import subprocess
import sys
import time

import pytest

from sim import memory


def test_the_count_is_enforced(tmp_path):
    first = memory.cpu_token(pool=tmp_path, cap=2)
    second = memory.cpu_token(pool=tmp_path, cap=2)
    third = memory.cpu_token(pool=tmp_path, cap=2)
    assert first.try_acquire() and second.try_acquire()
    assert not third.try_acquire()
    assert memory.held(tmp_path) == 2
    first.release()
    assert third.try_acquire()
    assert memory.held(tmp_path) == 2


def test_a_wide_token_takes_several_cores_but_never_more_than_the_pool(tmp_path):
    wide = memory.cpu_token(2, pool=tmp_path, cap=3)
    assert wide.try_acquire()
    assert not memory.cpu_token(2, pool=tmp_path, cap=3).try_acquire()
    assert memory.cpu_token(1, pool=tmp_path, cap=3).try_acquire()
    assert memory.cpu_token(4, pool=tmp_path, cap=1).gigabytes == 1


def test_the_process_holds_its_token_until_it_is_killed(tmp_path):
    token = memory.cpu_token(pool=tmp_path, cap=1).acquire()
    process = memory.popen(["sleep", "60"], token)
    try:
        assert token.handle is None
        assert memory.held(tmp_path) == 1
        assert not memory.cpu_token(pool=tmp_path, cap=1).try_acquire()
    finally:
        process.kill()
        process.wait()
    assert memory.held(tmp_path) == 0
    assert not list(tmp_path.glob("*.hold"))
    assert memory.cpu_token(pool=tmp_path, cap=1).try_acquire()


def test_a_killed_bench_leaves_no_token_behind(tmp_path):
    script = (f"import sys, time; sys.path.insert(0, {str(memory.ROOT)!r}); "
              "from sim import memory; "
              f"token = memory.cpu_token(pool={str(tmp_path)!r}, cap=1).acquire(); "
              "print('held', flush=True); time.sleep(60)")
    bench = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True)
    assert bench.stdout.readline().strip() == "held"
    assert memory.held(tmp_path) == 1
    bench.kill()
    bench.wait()
    assert memory.held(tmp_path) == 0


def test_run_holds_the_token_while_the_tool_runs(monkeypatch, tmp_path):
    monkeypatch.setattr(memory, "CPU_POOL", tmp_path)
    monkeypatch.setenv(memory.CORES_VARIABLE, "3")
    script = (f"import sys; sys.path.insert(0, {str(memory.ROOT)!r}); "
              "from pathlib import Path; from sim import memory; "
              f"print(memory.held(Path({str(tmp_path)!r})))")
    result = memory.run([sys.executable, "-c", script], count=2, capture_output=True, text=True)
    assert float(result.stdout) == 2
    assert memory.held(tmp_path) == 0


def test_a_started_run_waits_for_a_free_core(monkeypatch, tmp_path):
    monkeypatch.setattr(memory, "CPU_POOL", tmp_path)
    monkeypatch.setenv(memory.CORES_VARIABLE, "1")
    first = memory.popen(["sleep", "1"])
    began = time.monotonic()
    second = memory.popen(["true"])
    waited = time.monotonic() - began
    assert first.poll() is not None and second.wait() == 0
    assert waited > 0.5


def test_a_garbled_token_fails(tmp_path):
    holder = memory.cpu_token(pool=tmp_path, cap=4).acquire()
    next(tmp_path.glob("*.hold")).write_text("one\n")
    with pytest.raises(memory.PoolError, match="garbled"):
        memory.cpu_token(pool=tmp_path, cap=4).try_acquire()
    holder.release()


@pytest.mark.parametrize("text", ["eight", "0", "-2", ""])
def test_a_garbled_core_count_fails(monkeypatch, text):
    monkeypatch.setenv(memory.CORES_VARIABLE, text)
    with pytest.raises(memory.PoolError):
        memory.cores()


def test_the_pool_holds_the_machine_cores_unless_overridden(monkeypatch):
    monkeypatch.delenv(memory.CORES_VARIABLE, raising=False)
    assert memory.cores() == (memory.os.cpu_count() or 1)
    monkeypatch.setenv(memory.CORES_VARIABLE, "3")
    assert memory.cores() == 3
