# ------------------------------------------------------------------------------
# memory.py : machine-wide memory tokens for large ngspice decks
# ------------------------------------------------------------------------------
"""signoff runs several bench commands at once, and a dll_core deck alone holds
over 2 GB, so every deck over 1 GB takes tokens weighted in GB from one pool
under build/ before it starts. A holder is a file locked by its process, so a
killed bench gives its tokens back with its lock."""

import fcntl
import os
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POOL = ROOT / "build" / "memory"
CAP_GB = 20.0
HEAVY_GB = 1.0


class PoolError(RuntimeError):
    pass


def held(pool):
    """GB held by living holders; files of dead holders are removed."""
    total = 0.0
    for path in sorted(pool.glob("*.hold")):
        with open(path, "r+") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                text = handle.read().strip()
                try:
                    total += float(text)
                except ValueError:
                    raise PoolError(f"garbled memory token {path}: {text!r}") from None
                continue
            path.unlink()
    return total


class Token:
    """Holds `gigabytes` of the pool from acquire() until release()."""

    def __init__(self, gigabytes, pool=None, cap=None, poll=2.0):
        cap = CAP_GB if cap is None else cap
        if gigabytes > cap:
            raise PoolError(f"a deck of {gigabytes} GB cannot fit the {cap} GB pool")
        self.gigabytes = gigabytes
        self.pool = Path(pool) if pool else POOL
        self.cap = cap
        self.poll = poll
        self.handle = None

    def try_acquire(self):
        self.pool.mkdir(parents=True, exist_ok=True)
        with open(self.pool / "pool.lock", "w") as guard:
            fcntl.flock(guard, fcntl.LOCK_EX)
            if held(self.pool) + self.gigabytes > self.cap:
                return False
            name = f"{os.getpid()}-{time.monotonic_ns()}.hold"
            handle = open(self.pool / name, "w+")
            fcntl.flock(handle, fcntl.LOCK_EX)
            handle.write(f"{self.gigabytes}\n")
            handle.flush()
            self.handle = handle
            return True

    def acquire(self):
        while not self.try_acquire():
            time.sleep(self.poll)
        return self

    def release(self):
        if self.handle is None:
            return
        path = Path(self.handle.name)
        path.unlink(missing_ok=True)
        self.handle.close()
        self.handle = None

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *exc):
        self.release()
