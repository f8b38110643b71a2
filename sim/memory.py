# ------------------------------------------------------------------------------
# memory.py : machine-wide memory and CPU tokens for simulator runs
# ------------------------------------------------------------------------------
"""signoff runs several bench commands at once, and a dll_core deck alone holds
over 2 GB, so every deck over 1 GB takes tokens weighted in GB from one pool
under build/ before it starts. A holder is a file locked by its process, so a
killed bench gives its tokens back with its lock.

Every simulator process also takes one token of a second pool, capped at the
machine's cores, so that the bench runs never time-slice the cores. The
process itself inherits the lock of that token, which therefore lives exactly
as long as the process, whether it ends or is killed."""

import fcntl
import os
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POOL = ROOT / "build" / "memory"
CAP_GB = 20.0
HEAVY_GB = 1.0

CPU_POOL = ROOT / "build" / "cpu"

# overrides os.cpu_count() for the CPU pool
CORES_VARIABLE = "LIVQS_CORES"


class PoolError(RuntimeError):
    pass


def held(pool):
    """Tokens held by living holders; files of dead holders are removed."""
    total = 0.0
    for path in sorted(pool.glob("*.hold")):
        try:
            handle = open(path, "r+")
        except FileNotFoundError:
            continue
        with handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                text = handle.read().strip()
                try:
                    total += float(text)
                except ValueError:
                    raise PoolError(f"garbled token {path}: {text!r}") from None
                continue
            path.unlink()
    return total


def cores():
    """Size of the CPU pool."""
    text = os.environ.get(CORES_VARIABLE)
    if text is None:
        return os.cpu_count() or 1
    try:
        count = int(text)
    except ValueError:
        raise PoolError(f"{CORES_VARIABLE} {text!r} is not a count of cores") from None
    if count < 1:
        raise PoolError(f"{CORES_VARIABLE} {count} is below one core")
    return count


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

    def fileno(self):
        if self.handle is None:
            raise PoolError("the token is not held")
        return self.handle.fileno()

    def release(self):
        if self.handle is None:
            return
        path = Path(self.handle.name)
        path.unlink(missing_ok=True)
        self.handle.close()
        self.handle = None

    def hand_over(self):
        """Closes this process's copy of the lock once a child holds it."""
        if self.handle is not None:
            self.handle.close()
            self.handle = None

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *exc):
        self.release()


# ------------------------------------------------------------------------------
# CPU tokens
# ------------------------------------------------------------------------------

def cpu_token(count=1, pool=None, cap=None):
    """A token of `count` cores, never more than the pool holds."""
    cap = cores() if cap is None else cap
    return Token(min(count, cap), pool or CPU_POOL, cap)


def popen(args, token=None, **options):
    """Starts a simulator process that inherits a CPU token.

    The caller takes any memory token first, so no CPU token is ever held
    while waiting for memory."""
    token = token or cpu_token().acquire()
    try:
        return subprocess.Popen(args, pass_fds=(token.fileno(),), **options)
    finally:
        token.hand_over()


def run(args, count=1, **options):
    """subprocess.run of a simulator or tool process on `count` CPU tokens."""
    with cpu_token(count) as token:
        return subprocess.run(args, pass_fds=(token.fileno(),), **options)
