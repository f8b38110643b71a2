# ------------------------------------------------------------------------------
# logic_harness.py : dll_logic closed around the loop model
# ------------------------------------------------------------------------------
import sys
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.task import resume
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.control import (CODE, COMMAND, FIELDS, FPC, READ_ONLY, STATUS, Control,  # noqa: E402
                           fpc_word)

# pclk cycles in the longest control cycle of a run. The watchdog sets
# NO_CLOCK 19 rising pclk edges after a rising clk_ctrl edge, and the cycle
# model needs four or more.
PCLK_PER_CONTROL = 12
RESET_PCLK = 8

# a bus access from its first falling pclk edge to the end of its access
# phase, and the margin it keeps to the next clk_ctrl rising edge
ACCESS_PCLK = 2.5
MARGIN_PCLK = 1.0

# the shadow of the status crossing is copied on pclk within this many
# cycles of the clk_ctrl edge that took the snapshot
SHADOW_PCLK = 2

COMPARED = ("coarse", "fine", "coarse_pub", "fine_pub", "upd", "tdc_en", "line_en", "lock",
            "loss", "underflow", "overflow", "mode", "fpc_even", "fpc_odd", "c", "f")
KEPT_MISMATCHES = 20
RATIO = 8

# rising pclk edges kept for the watchdog count
PCLK_KEPT = 64


class HarnessError(RuntimeError):
    pass


def pclk_period_ps(longest_reference_period):
    """pclk period for a run whose slowest reference period is given (s)."""
    control = 8 * longest_reference_period * 1e12
    return 2 * max(1, int(control / PCLK_PER_CONTROL / 2))


class RtlControl:
    """dll_logic with the interface of model.control.Control.

    Loop.run() must go on in a cocotb bridge thread: each edge, bus access
    and reset it asks for blocks that thread until the simulator has made it
    at the loop's own time."""

    def __init__(self, dut, preset_high, longest_period, pclk_ps=None):
        self.dut = dut
        self.preset_high = int(bool(preset_high))
        self.model = Control(preset_high=self.preset_high)
        self.pclk_ps = pclk_ps or pclk_period_ps(longest_period)
        self.loop = None
        self.offset_ps = 0
        self.last_rise_ps = None
        self.fall = None
        self.edges = 0
        self.mismatches = 0
        self.details = []
        self.bus_late = 0
        self.history = []
        self.modes = []
        self.outputs = []
        self.pclk_rises = deque(maxlen=PCLK_KEPT)
        self.no_clock_edges = []
        for name in COMPARED:
            setattr(self, name, None)

    @property
    def fpc(self):
        """FPC in use in the RTL, the pair (FPC_EVEN, FPC_ODD)."""
        return self.fpc_even, self.fpc_odd

    # --------------------------------------------------------------------------
    # Start
    # --------------------------------------------------------------------------

    async def start(self, first_period, code=None, fpc=None):
        """Both resets with clk_ctrl low. presetn is released first, and
        with `fpc` (one value or the pair) and `code` (coarse, fine)
        software writes FPC and CODE with CODE_LOAD while rst_n is still
        low. rst_n is released half a reference period before the loop's
        first CLK0 edge, as Loop assumes.
        The loop is attached after this, since it takes its first code from
        the outputs."""
        dut = self.dut
        Clock(dut.pclk, self.pclk_ps, unit="ps").start()
        cocotb.start_soon(self._count_pclk())
        dut.clk_ctrl.value = 0
        dut.presetn.value = 0
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.q.value = 0
        dut.preset_high.value = self.preset_high
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        await ClockCycles(dut.pclk, RESET_PCLK)
        await FallingEdge(dut.pclk)
        dut.presetn.value = 1
        await ClockCycles(dut.pclk, RESET_PCLK)
        writes = []
        if fpc is not None:
            writes.append((FPC, fpc_word(fpc)))
        if code is not None:
            writes.append((CODE, int(code[0]) | int(code[1]) << 8 | 1 << 15))
        for address, data in writes:
            await apb(dut, address, data)
            self.model.write_register(address, data)
        await FallingEdge(dut.pclk)
        dut.rst_n.value = 1
        await Timer(1, "ps")
        self.offset_ps = get_sim_time("ps") - 1 + round(first_period / 2 * 1e12)
        self._sample()
        self._compare("release")

    async def _count_pclk(self):
        while True:
            await RisingEdge(self.dut.pclk)
            self.pclk_rises.append(get_sim_time("ps"))

    # --------------------------------------------------------------------------
    # Clock edges, called from the loop
    # --------------------------------------------------------------------------

    def posedge(self, q, early):
        """Rising clk_ctrl edge with the taps and the decision at the pins.
        The falling edge is made when the simulation next passes its time."""
        loop = self.loop
        at = loop.time + loop.analog.divider_delay
        self._edge(round(at * 1e12), int(bool(early)), int(q))
        self.fall = loop.time + sum(loop._period(loop.n + k) for k in range(RATIO // 2))
        self.fall += loop.analog.divider_fall_delay
        self.model.posedge(q, early)
        self._compare("rising")
        self.history.append((get_sim_time("ps"), self.coarse, self.fine, self.coarse_pub,
                             self.fine_pub))
        self.modes.append(self.mode)
        self.outputs.append((self.loop.n, self.mode, self.upd, self.line_en, self.fpc))

    @resume
    async def _edge(self, at_ps, early, q):
        await self._lower()
        target = at_ps + self.offset_ps
        now = get_sim_time("ps")
        if target < now + 2:
            raise HarnessError(f"clk_ctrl edge at {target} ps is due before {now} ps")
        await Timer(target - now - 1, "ps")
        self.dut.early.value = early
        self.dut.q.value = q
        await Timer(1, "ps")
        self.dut.clk_ctrl.value = 1
        await Timer(1, "ps")
        self.last_rise_ps = get_sim_time("ps")
        self.edges += 1
        self._sample()

    async def _lower(self, until=None):
        """Makes the pending falling edge if the loop has passed its time
        (`until`, s), or at once without a time."""
        if self.fall is None or (until is not None and self.fall > until):
            return
        target = round(self.fall * 1e12) + self.offset_ps
        now = get_sim_time("ps")
        if target > now:
            await Timer(target - now, "ps")
        self.fall = None
        self.dut.clk_ctrl.value = 0
        await Timer(1, "ps")
        self.edges += 1
        self._sample()
        self._compare("falling")

    def _sample(self):
        for name in COMPARED:
            signal = getattr(self.dut, name)
            value = signal.value
            setattr(self, name, int(value) if value.is_resolvable else None)

    def _compare(self, label):
        for name in COMPARED:
            rtl, expected = getattr(self, name), getattr(self.model, name)
            if rtl != expected:
                self.mismatches += 1
                cycle = self.loop.n if self.loop is not None else 0
                if len(self.details) < KEPT_MISMATCHES:
                    self.details.append(f"edge {self.edges} ({label}, cycle {cycle}): "
                                        f"{name} is {rtl}, model {expected}")

    # --------------------------------------------------------------------------
    # Bus, reset and a stopped clock, called from the loop thread
    # --------------------------------------------------------------------------

    def _next_rise_ps(self):
        """Simulator time of the next clk_ctrl rising edge the loop will make."""
        loop = self.loop
        ahead = (-loop.n) % 8
        at = loop.time + ahead * loop._period(loop.n) + loop.analog.divider_delay
        return round(at * 1e12) + self.offset_ps

    def _start_ps(self):
        """Simulator time at which an access asked for now begins, after
        the falling edge that the loop has passed."""
        now = get_sim_time("ps")
        if self.fall is not None and self.loop is not None and self.fall <= self.loop.time:
            now = max(now, round(self.fall * 1e12) + self.offset_ps)
        return now

    def _check_room(self, accesses):
        end = self._start_ps() + (accesses * ACCESS_PCLK + MARGIN_PCLK) * self.pclk_ps
        if end > self._next_rise_ps():
            self.bus_late += 1

    def write(self, name, value):
        """One field write to both. The rest of the register is written as
        software last left it, which the model's bus side holds. "fpc"
        writes both fields, from one value or the pair."""
        if name == "fpc":
            self._check_room(1)
            self.bus(FPC, fpc_word(value))
            self.model.write(name, value)
            return
        if name not in FIELDS or FIELDS[name][0] in READ_ONLY:
            raise KeyError(f"no writable register field {name!r}")
        address, low, width = FIELDS[name]
        mask = ((1 << width) - 1) << low
        data = 0
        if address not in (COMMAND, STATUS):
            data = self.model.read_register(address)[0] & ~mask
        self._check_room(1)
        self.bus(address, data | ((int(value) << low) & mask))
        self.model.write(name, value)

    def read(self, name):
        """One field as the bus reads it from the RTL; "fpc" reads the pair."""
        if name == "fpc":
            fields = self.read_fields(FPC)
            return fields["fpc_even"], fields["fpc_odd"]
        if name not in FIELDS:
            raise KeyError(f"no readable register field {name!r}")
        address, low, width = FIELDS[name]
        return (self.read_word(address) >> low) & ((1 << width) - 1)

    def read_fields(self, address):
        """Every field of one register from a single read."""
        data = self.read_word(address)
        return {name: (data >> low) & ((1 << width) - 1)
                for name, (where, low, width) in FIELDS.items() if where == address}

    def read_word(self, address):
        """One register read from the RTL; a read that differs from the
        model's counts as a mismatch."""
        self._check_room(1)
        data, error = self.bus(address, settle=True)
        expected, expected_error = self.model.read_register(address)
        if (data, error) != (expected, int(expected_error)):
            self.mismatches += 1
            if len(self.details) < KEPT_MISMATCHES:
                self.details.append(f"read of 0x{address:02x} at cycle {self.loop.n}: "
                                    f"0x{data:08x}, model 0x{expected:08x}")
        return data

    @resume
    async def bus(self, address, data=None, settle=False):
        """One APB access; returns PRDATA and PSLVERR."""
        await self._lower(self.loop.time if self.loop is not None else None)
        if settle and self.last_rise_ps is not None:
            ready = self.last_rise_ps + SHADOW_PCLK * self.pclk_ps
            now = get_sim_time("ps")
            if ready > now:
                await Timer(ready - now, "ps")
        return await apb(self.dut, address, data)

    @resume
    async def reset(self, pclk_cycles=2):
        """rst_n alone low for some pclk cycles; the model restarts at the
        release with its registers kept."""
        await FallingEdge(self.dut.pclk)
        self.dut.rst_n.value = 0
        await ClockCycles(self.dut.pclk, pclk_cycles, rising=False)
        self.dut.rst_n.value = 1
        await Timer(1, "ps")
        self.model.reset()
        self._sample()
        self._compare("reset")

    def bus_reset(self, pclk_cycles=3):
        """presetn alone low for some pclk cycles, released before the next
        rising clk_ctrl edge; the model takes the reset at the release."""
        end = self._start_ps() + (pclk_cycles + 2 * MARGIN_PCLK) * self.pclk_ps
        if end > self._next_rise_ps():
            self.bus_late += 1
        self._bus_reset(pclk_cycles)

    @resume
    async def _bus_reset(self, pclk_cycles):
        await self._lower(self.loop.time)
        await FallingEdge(self.dut.pclk)
        self.dut.presetn.value = 0
        await ClockCycles(self.dut.pclk, pclk_cycles, rising=False)
        self.dut.presetn.value = 1
        await Timer(1, "ps")
        self.model.bus_reset()
        self._sample()
        self._compare("bus reset")

    @resume
    async def stop(self, pclk_cycles):
        """The reference stops for some pclk cycles, which every later edge
        of the loop waits out. The watchdog's NO_CLOCK is compared with the
        model's after every rising pclk edge, counted from the last rising
        clk_ctrl edge, and the count at which each rose is kept in
        no_clock_edges as (RTL, model)."""
        await self._lower(self.loop.time)
        start = get_sim_time("ps")
        rise = self.last_rise_ps - 1
        if rise in self.pclk_rises:
            raise HarnessError(f"a pclk edge meets the clk_ctrl edge at {rise} ps")
        if not self.pclk_rises or self.pclk_rises[0] > rise:
            raise HarnessError("the pclk edges since the last clk_ctrl edge were not kept")
        count = sum(1 for at in self.pclk_rises if at > rise)
        self.model.idle(count)
        first = {"rtl": None, "model": None}
        for _ in range(pclk_cycles):
            await RisingEdge(self.dut.pclk)
            await Timer(1, "ps")
            count += 1
            self.model.idle(1)
            value = self.dut.regs.no_clock.value
            levels = {"rtl": int(value) if value.is_resolvable else None,
                      "model": self.model.no_clock}
            for side, level in levels.items():
                if level and first[side] is None:
                    first[side] = count
            if levels["rtl"] != levels["model"]:
                self.mismatches += 1
                if len(self.details) < KEPT_MISMATCHES:
                    self.details.append(f"pclk edge {count} of a stopped clock: NO_CLOCK is "
                                        f"{levels['rtl']}, model {levels['model']}")
        self.no_clock_edges.append((first["rtl"], first["model"]))
        self.offset_ps += get_sim_time("ps") - start

    @resume
    async def wait(self, pclk_cycles):
        await self._lower(self.loop.time)
        await ClockCycles(self.dut.pclk, pclk_cycles)

    def report(self):
        return {"edges": self.edges, "mismatches": self.mismatches, "details": self.details,
                "bus_late": self.bus_late}


async def apb(dut, address, data=None):
    """APB access on pclk, changed on the falling edges; a read takes PRDATA
    in its access phase."""
    await FallingEdge(dut.pclk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = int(data is not None)
    dut.paddr.value = address
    dut.pwdata.value = 0 if data is None else data
    await FallingEdge(dut.pclk)
    dut.penable.value = 1
    await Timer(1, "ps")
    read = dut.prdata.value
    error = dut.pslverr.value
    await RisingEdge(dut.pclk)
    await Timer(1, "ps")
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    if not (read.is_resolvable and error.is_resolvable):
        raise HarnessError(f"PRDATA or PSLVERR unknown at 0x{address:02x}")
    return int(read), int(error)
