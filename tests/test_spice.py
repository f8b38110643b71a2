# ------------------------------------------------------------------------------
# test_spice.py : run scheduling of bench decks
# ------------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from sim import spice


class FakeRun:
    def __init__(self, name, log, steps, code):
        self.name, self.log, self.steps, self.code = name, log, steps, code

    def poll(self):
        self.steps -= 1
        return None if self.steps > 0 else self.code


def fake(monkeypatch, tmp_path, steps, codes=None):
    running, log = set(), []
    codes = codes or {}

    def start(where, name, text):
        running.add(name)
        log.append(sorted(running))
        return FakeRun(name, log, steps[name], codes.get(name, 0)), tmp_path / name

    def finish(process, folder, name):
        running.discard(name)
        if process.code:
            raise spice.SimError(f"{name}: ngspice exit {process.code}")
        return f"log of {name}"

    monkeypatch.setattr(spice, "start", start)
    monkeypatch.setattr(spice, "finish", finish)
    monkeypatch.setattr(spice.time, "sleep", lambda seconds: None)
    return log


def test_large_decks_share_the_pool(monkeypatch, tmp_path):
    monkeypatch.setattr(spice.memory, "POOL", tmp_path / "pool")
    monkeypatch.setattr(spice.memory, "CAP_GB", 4.0)
    steps = {"core_a": 3, "core_b": 2, "cell": 1, "tdc": 5, "div": 1}
    log = fake(monkeypatch, tmp_path, steps)
    done = spice.run_jobs(SimpleNamespace(), {name: "" for name in steps},
                          {"core_a": 2.4, "core_b": 2.4, "cell": 0.3}, limit=3)
    assert set(done) == set(steps) and done["tdc"][1] == "log of tdc"
    assert all(len(state) <= 3 for state in log)
    assert not any({"core_a", "core_b"} <= set(state) for state in log)
    assert log[0] == ["core_a"]


def test_a_failed_run_fails_after_the_others_end(monkeypatch, tmp_path):
    steps = {"a": 1, "b": 4, "c": 1, "d": 1}
    fake(monkeypatch, tmp_path, steps, codes={"a": 137})
    with pytest.raises(spice.SimError, match="a: ngspice exit 137"):
        spice.run_jobs(SimpleNamespace(), {name: "" for name in steps}, limit=2)


def test_large_decks_wait_for_the_memory_pool(monkeypatch, tmp_path):
    pool = tmp_path / "pool"
    monkeypatch.setattr(spice.memory, "POOL", pool)
    other = spice.memory.Token(17.0, pool).acquire()
    steps = {"core": 2, "cell": 3}
    log = fake(monkeypatch, tmp_path, steps)
    waits = []

    def sleep(seconds):
        waits.append(seconds)
        if len(waits) == 3:
            other.release()

    monkeypatch.setattr(spice.time, "sleep", sleep)
    done = spice.run_jobs(SimpleNamespace(), {name: "" for name in steps}, {"core": 4.0})
    assert set(done) == {"core", "cell"}
    assert log[0] == ["cell"] and ["cell", "core"] not in log
    assert not list(pool.glob("*.hold"))


def test_tran_first_step_never_above_the_maximum_step():
    assert spice.tran(5e-9) == f".tran {spice.MAX_STEP:.4e} 5.000000e-09 0 {spice.MAX_STEP:.4e}"
    assert spice.tran(5e-9, 1e-11, uic=True) == f".tran {spice.MAX_STEP:.4e} 5.000000e-09 0 1.0000e-11 uic"
    assert spice.tran(5e-9, 1.25e-12) == ".tran 1.2500e-12 5.000000e-09 0 1.2500e-12"
