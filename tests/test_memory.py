# ------------------------------------------------------------------------------
# test_memory.py : machine-wide memory pool
# ------------------------------------------------------------------------------
import subprocess
import sys

import pytest

from sim import memory


def test_tokens_add_up_to_the_cap(tmp_path):
    first = memory.Token(12.0, tmp_path, cap=20.0)
    second = memory.Token(9.0, tmp_path, cap=20.0)
    third = memory.Token(8.0, tmp_path, cap=20.0)
    assert first.try_acquire()
    assert not second.try_acquire()
    assert third.try_acquire()
    assert memory.held(tmp_path) == pytest.approx(20.0)
    first.release()
    assert second.try_acquire()
    assert memory.held(tmp_path) == pytest.approx(17.0)


def test_a_dead_holder_gives_its_tokens_back(tmp_path):
    script = (f"import sys; sys.path.insert(0, {str(memory.ROOT)!r}); "
              "from sim import memory; "
              f"memory.Token(15.0, {str(tmp_path)!r}).acquire()")
    subprocess.run([sys.executable, "-c", script], check=True)
    assert len(list(tmp_path.glob("*.hold"))) == 1
    assert memory.Token(15.0, tmp_path).try_acquire()
    assert len(list(tmp_path.glob("*.hold"))) == 1


def test_a_deck_over_the_cap_fails(tmp_path):
    with pytest.raises(memory.PoolError, match="cannot fit"):
        memory.Token(25.0, tmp_path, cap=20.0)


def test_a_garbled_token_fails(tmp_path):
    holder = memory.Token(2.0, tmp_path)
    holder.acquire()
    path = next(tmp_path.glob("*.hold"))
    path.write_text("two\n")
    with pytest.raises(memory.PoolError, match="garbled"):
        memory.Token(1.0, tmp_path).try_acquire()
    holder.release()
