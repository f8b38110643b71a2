# ------------------------------------------------------------------------------
# loop.py : edge-by-edge model of the closed loop
# ------------------------------------------------------------------------------
import bisect
import math
from dataclasses import dataclass

RATIO = 8

# CLK0 edges after a rising edge of clk_ctrl on which the code registers copy
# the logic's word, clk_ctrl being low at the master's closing for each. The
# last is the next rising edge, whose copy comes before clk_ctrl rises.
COPY_EDGES = (5, 6, 7, 8)

# line_en from the rising edge of clk_ctrl to the first retiming flop of
# the line gate, through the logic's clock tree, flop and multiplexer at
# the slow corner (2.96 ns after the CLK0 edge at ss_hot, less the
# divider). The gate passes CLK0 rising edges by the level that two flops
# on CLK0 falling took, so a change passes two to four edges later.
ENABLE_DELAY = 2.54e-9


class LoopError(RuntimeError):
    pass


@dataclass
class Cycle:
    """One reference cycle n, from its CLK0 rising edge at `time`."""

    n: int
    time: float
    period: float
    coarse: int
    fine: int
    line_delay: float
    phase_error: float
    decision: int
    lock: int
    logic_coarse: int
    logic_fine: int


def lock_falls(cycles):
    """Falls of LOCK in a list of cycle records."""
    return sum(1 for before, after in zip(cycles[:-1], cycles[1:]) if before.lock and not after.lock)


class Loop:
    """The analog model of one corner around a control model.

    CLK0 edge n rises at t(n), half a period after the release of rst_n for
    n = 0, and clk_ctrl rises a divider delay after every edge n that is a
    multiple of RATIO. `period` is the reference period in s, or a function
    of n for a frequency step or ramp. The code registers start at the code
    that the logic holds at release, as the benches start them. They copy
    the logic's code, when upd is high, only on the CLK0 edges of
    COPY_EDGES after a rising edge of clk_ctrl, so a word set on the rising
    edge at edge k reaches the cells of analog.new_cells on edge k + 5 and
    every cell on edge k + 6."""

    def __init__(self, analog, control, period, enable_delay=ENABLE_DELAY):
        self.analog = analog
        self.control = control
        self.enable_delay = float(enable_delay)
        self.period_of = period if callable(period) else (lambda n, value=float(period): value)
        self.n = 0
        self.release = -0.5 * self._period(0)
        self.time = 0.0

        # code of each cell, 1 to 4; the line runs in reset
        self.cells = [(control.coarse, control.fine)] * 4
        self.line_ran = True

        # line gate: line_en changes as they reach it, and its two flops
        level = int(bool(control.line_en))
        self.enable_changes = [(float("-inf"), level)]
        self.gate = [level, level]
        self.control_edge = self.release

        # line output edges and detector decisions
        self.rises = []
        self.falls = []
        self.decisions = []

        # TDC one-shot
        self.tdc_state = "idle"
        self.launch_period = None
        self.q = 0

        self.lock_time = None
        self.lock_rises = []
        self.writes = []
        self.cycles = []

    def _period(self, n):
        value = float(self.period_of(n))
        if not value > 0:
            raise LoopError(f"period {value} at cycle {n} is not positive")
        return value

    # --------------------------------------------------------------------------
    # Blocks
    # --------------------------------------------------------------------------

    def _fb_high(self, at):
        """Level of CLK360 at a time, from the line output edges so far."""
        k = bisect.bisect_right(self.rises, at)
        if k == 0:
            return False
        last_rise = self.rises[k - 1]
        j = bisect.bisect_right(self.falls, at)
        return j == 0 or self.falls[j - 1] < last_rise

    def _decide(self, at):
        """Detector at a CLK0 rising edge: CLK360 high at the edge plus the offset."""
        ahead = self._fb_high(at + self.analog.detector_offset)
        return int(ahead) if self.analog.detector_sign > 0 else int(not ahead)

    def _early_at(self, at):
        """The retimed early output as it stands at a time."""
        settled = [bit for valid, bit in self.decisions if valid <= at]
        return settled[-1] if settled else 0

    def _copies(self, n):
        """True when the code registers copy the logic's word for edge n.

        The master shuts at CLK360 rising of edge n - 1, near CLK0 edge n in
        lock, so a copy needs the line to have carried that edge, and
        clk_ctrl low, which holds from edge 5 to edge 8 after its rising
        edge."""
        return ((n - 1) % RATIO + 1 in COPY_EDGES and bool(self.control.upd)
                and self.line_ran)

    def _traverse(self, start, period, sampled):
        """Rising and falling arrivals of one CLK0 period through the line.

        A code copied for this CLK0 edge reaches the cells of
        analog.new_cells before the rising edge does (cells 3 and 4 in the
        circuit, whose groups copy while the edge crosses cells 2 and 3),
        and the others behind it, so only the next edge crosses every cell
        at the new code."""
        rise = start
        for number in range(1, 5):
            late = sampled is None or number not in self.analog.new_cells
            rise += self.analog.cell_delay(*(self.cells[number - 1] if late else sampled))
        if sampled is not None:
            self.cells = [sampled] * 4
        fall = start + period / 2 + sum(self.analog.cell_delay(*code, edge="fall")
                                        for code in self.cells)
        return rise, fall

    def _enable_at(self, at):
        """line_en at the gate's first flop at a time."""
        k = bisect.bisect_right(self.enable_changes, (at, 2))
        return self.enable_changes[k - 1][1]

    def _gate(self, falling):
        """Two flops of the gate clocked on a CLK0 falling edge."""
        self.gate = [self._enable_at(falling), self.gate[0]]

    def _tdc(self, period):
        """One-shot TDC at a CLK0 rising edge: launch, then capture an edge later."""
        enabled = self.control.tdc_en
        if not enabled:
            self.tdc_state = "idle"
        elif self.tdc_state == "idle":
            self.tdc_state = "launched"
        elif self.tdc_state == "launched":
            self.q = self.analog.tdc_taps(self.launch_period)
            self.tdc_state = "held"
        self.launch_period = period

    # --------------------------------------------------------------------------
    # One reference cycle
    # --------------------------------------------------------------------------

    def step(self):
        n = self.n
        start = self.time
        period = self._period(n)

        # Copy and one-shot take the logic outputs ahead of this edge's
        # rising edge of clk_ctrl. A stopped line stops the register clocks.
        running = bool(self.gate[1])
        copied = running and self._copies(n)
        sampled = (self.control.coarse, self.control.fine) if copied else None
        self._tdc(period)

        decision = self._decide(start)
        self.decisions.append((start + self.analog.early_delay, decision))

        # divided clock, early sampled and acted on at its rising edge
        if n % RATIO == 0:
            if self.analog.divider_delay >= period:
                raise LoopError("the divider delay reaches the next CLK0 edge")
            locked = self.control.lock
            self.control_edge = start + self.analog.divider_delay
            self.control.posedge(self.q, self._early_at(self.control_edge))
            if self.control.lock and not locked:
                self.lock_rises.append(start + self.analog.divider_delay)
                if self.lock_time is None:
                    self.lock_time = self.lock_rises[0]

        level = int(bool(self.control.line_en))
        if level != self.enable_changes[-1][1]:
            arrival = max(self.control_edge + self.enable_delay,
                          math.nextafter(self.enable_changes[-1][0], math.inf))
            self.enable_changes.append((arrival, level))

        if running:
            rise, fall = self._traverse(start, period, sampled)
            self.rises.append(rise)
            self.falls.append(fall)
            delay = rise - start
        else:
            delay = float("nan")
        self.line_ran = running
        self._gate(start + period / 2)
        coarse, fine = self.cells[0]

        self.time = start + period
        self.n = n + 1
        record = Cycle(n=n, time=start, period=period, coarse=coarse, fine=fine,
                       line_delay=delay, phase_error=start + delay - self.time,
                       decision=decision, lock=int(self.control.lock),
                       logic_coarse=self.control.coarse, logic_fine=self.control.fine)
        self.cycles.append(record)
        return record

    def write(self, name, value):
        """Register write between this CLK0 edge and the next."""
        self.writes.append((self.time, name, value))
        self.control.write(name, value)

    def read(self, name):
        return self.control.read(name)

    def run(self, cycles, stop=None):
        """Steps up to `cycles` reference cycles, or until stop(self) is true."""
        for _ in range(int(cycles)):
            self.step()
            if stop is not None and stop(self):
                break
        return self.cycles

    def lock_cycles(self):
        """Reference cycles from the release of rst_n to LOCK, or None."""
        if self.lock_time is None:
            return None
        return (self.lock_time - self.release) / self._period(0)

    def relock_cycles(self, since):
        """Reference cycles from a time to the next rise of LOCK, or None."""
        later = [rise for rise in self.lock_rises if rise > since]
        if not later:
            return None
        return (later[0] - since) / self._period(0)
