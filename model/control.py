# ------------------------------------------------------------------------------
# control.py : cycle model of the DLL control logic
# ------------------------------------------------------------------------------
"""Cycle model of dll_logic: dll_ctrl edge by edge on clk_ctrl, and dll_regs with
its crossings, the bus side at transaction level.

Call posedge(q, early) on every rising edge of clk_ctrl, with the TDC taps and
the detector decision as they stand at that edge. The decision acts at the
edge that samples it, and the output attributes then hold what the RTL drives
after the edge. Nothing happens on the falling edge. A new object stands just
after the release of presetn and rst_n, with the two flops of each reset
synchroniser still low. reset() asserts and releases rst_n alone, which keeps
the register contents, and bus_reset() asserts and releases presetn alone,
which keeps dll_ctrl running.

The bus side is modelled as if pclk ran fast against clk_ctrl: a write lands
before the next rising edge of clk_ctrl, and an acknowledge that crosses back
is seen before the edge after it. The RTL behaves so when a write ends more
than one pclk cycle before a rising edge of clk_ctrl and pclk runs at least
four times as fast as clk_ctrl. idle(cycles) counts rising pclk edges without
a rising clk_ctrl edge, for the no-clock watchdog, and the caller gives every
such edge since the last rising clk_ctrl edge, those of bus accesses included."""

import numbers
from dataclasses import dataclass, replace

from sw import regmap

# ------------------------------------------------------------------------------
# Constants of dll_ctrl and dll_regs
# ------------------------------------------------------------------------------

COARSE_MAX = 9
FINE_MAX = 31
FPC_RESET = 22
PRESET_CYCLES = 2
STEP_WIDE = 4
LOCK_COUNT = 4
LOSS_RUN = 4
LEARN_SPAN = 4
WATCHDOG_LIMIT = 16

# Rising pclk edges from a rising clk_ctrl edge to the one that sets
# NO_CLOCK: three of the beat synchroniser, then the count. From the release
# of the link reset with no clk_ctrl edge the two reset flops stand in for
# the synchroniser, and after a bus reset with the beat high the synchroniser
# fills with it first.
BEAT_STAGES = 3
RESET_STAGES = 2
NO_CLOCK_EDGES = BEAT_STAGES + WATCHDOG_LIMIT
NO_CLOCK_RESET_EDGES = RESET_STAGES + WATCHDOG_LIMIT
NO_CLOCK_BEAT_EDGES = RESET_STAGES + BEAT_STAGES + WATCHDOG_LIMIT

# sequencer states
PRESET, CALIBRATE, TRACK, STANDBY, FAULT = range(5)

# watch of a carry in lock, by the decisions after it
WATCH_IDLE, WATCH_FIRST, WATCH_SECOND = range(3)

# register map, from the one register source
REGISTERS = regmap.load()

# mode field of the status register
MODES = dict(next(field.values for register in REGISTERS for field in register.fields
                  if field.name == "MODE"))
MODE_PRESET = MODES["PRESET"]
MODE_CALIBRATE = MODES["CALIBRATE"]
MODE_SEARCH = MODES["SEARCH"]
MODE_LOCKED = MODES["LOCKED"]
MODE_STANDBY = MODES["STANDBY"]
MODE_FAULT = MODES["FAULT"]
MODE_RECALIBRATE = MODES["RECALIBRATE"]
MODE_OFF = MODES["OFF"]

# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------

ADDRESSES = regmap.addresses(REGISTERS)
CTRL = ADDRESSES["CTRL"]
COMMAND = ADDRESSES["COMMAND"]
FPC = ADDRESSES["FPC"]
CODE = ADDRESSES["CODE"]
STATUS = ADDRESSES["STATUS"]
LIVE = ADDRESSES["LIVE"]
PUB = ADDRESSES["PUB"]

READ_ONLY = tuple(register.offset for register in REGISTERS if register.access == "R")

# field name: register, lowest bit, width
FIELDS = regmap.fields(REGISTERS)


def load_far(coarse, fine, tdc_code, fpc_above):
    """True when the harmonic guard takes the TDC code over a software code:
    more than one coarse step from the TDC code, or one step above it with a
    fine code past TDC/31, given the FPC field of the boundary above the TDC
    code."""
    if abs(coarse - tdc_code) > 1:
        return True
    return coarse == tdc_code + 1 and fine + fpc_above > FINE_MAX


def load_far_written(coarse, fine, tdc_code, fpc):
    """load_far with the FPC pair (or one value) as software writes it,
    before a carry has taught either field."""
    return load_far(coarse, fine, tdc_code, boundary_fpc(tdc_code, fpc_in_use(*fpc_pair(fpc))))


def tdc_encode(q):
    """Coarse code, underflow and overflow of an 11-bit tap word."""
    tap = [(q >> k) & 1 for k in range(11)]
    cleaned = [tap[0] | tap[1]]
    for k in range(1, 10):
        cleaned.append((tap[k - 1] & tap[k]) | (tap[k] & tap[k + 1]) | (tap[k - 1] & tap[k + 1]))
    code = 0
    for k in range(10):
        if cleaned[k]:
            code = k
    return code, int(not tap[0]), tap[10]


def fpc_pair(value):
    """(FPC_EVEN, FPC_ODD) from a pair, or from one value for both fields."""
    if isinstance(value, numbers.Integral):
        return int(value), int(value)
    even, odd = value
    return int(even), int(odd)


def fpc_word(value):
    """FPC register word from one value or the pair (FPC_EVEN, FPC_ODD)."""
    even, odd = fpc_pair(value)
    return (even & 31) | (odd & 31) << 8


def fpc_in_use(even, odd):
    """Pair that crosses to dll_ctrl from the register fields: an FPC_ODD of
    0 stands for FPC_EVEN, so a write of one value sets both."""
    return even, odd if odd else even


def boundary_fpc(lower, fpc):
    """FPC field that a carry across the boundary above coarse `lower`
    uses, in either direction."""
    even, odd = fpc_pair(fpc)
    return odd if lower & 1 else even


def field_in_use(base, held, learned):
    """FPC field that a carry takes: the field as it crossed, plus the
    offset learned on it once dll_ctrl has seen it for one edge."""
    return held + learned if held == base else held


def in_use(r):
    """Pair (FPC_EVEN, FPC_ODD) that the carries of state r take."""
    return (field_in_use(r.base_even, r.fpc_even, r.learn_even),
            field_in_use(r.base_odd, r.fpc_odd, r.learn_odd))


def learn_step(learned, used, lower, raise_):
    """Offset after one verdict, kept within LEARN_SPAN of the written
    field and the field within 1 to FINE_MAX."""
    if lower and learned > -LEARN_SPAN and used > 1:
        return learned - 1
    if raise_ and learned < LEARN_SPAN and used < FINE_MAX:
        return learned + 1
    return learned


def step_code(coarse, fine, early, step, fpc):
    """Code after one decision, with carry and clamp; `fpc` is the pair
    (FPC_EVEN, FPC_ODD)."""
    moved = fine + step if early else fine - step
    carried = moved
    if moved > FINE_MAX and coarse < COARSE_MAX:
        coarse, carried = coarse + 1, moved - boundary_fpc(coarse, fpc)
    elif moved < 0 and coarse > 0:
        coarse, carried = coarse - 1, moved + boundary_fpc(coarse - 1, fpc)
    return coarse, min(max(carried, 0), FINE_MAX)


# ------------------------------------------------------------------------------
# Register contents
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    """Flops of dll_ctrl clocked on the rising edge."""
    state: int = PRESET
    off: int = 0
    recal: int = 0
    phase: int = 0
    preset_active: int = 1
    coarse: int = 0
    fine: int = 0
    pub_coarse: int = 0
    pub_fine: int = 0
    fpc_even: int = FPC_RESET
    fpc_odd: int = FPC_RESET
    taps: int = 0
    upd: int = 1
    tdc_en: int = 0
    line_en: int = 1
    lock: int = 0
    loss: int = 0
    underflow: int = 0
    overflow: int = 0
    code_range: int = 0
    seen: int = 0
    last: int = 0
    geared: int = 0
    held_lock: int = 0
    reversals: int = 0
    run: int = 0
    base_even: int = FPC_RESET
    base_odd: int = FPC_RESET
    learn_even: int = 0
    learn_odd: int = 0
    watch: int = WATCH_IDLE
    watch_up: int = 0
    watch_odd: int = 0
    watch_same: int = 0


@dataclass(frozen=True)
class Word:
    """Word that crosses from pclk into clk_ctrl."""
    fpc_even: int = FPC_RESET
    fpc_odd: int = FPC_RESET
    recal: int = 0
    clear: int = 0


RESET = State()

REGISTER_RESET = {"enable": 1, "standby": 0, "code_load": 0, "fpc_even": FPC_RESET,
                  "fpc_odd": FPC_RESET, "load_coarse": 0, "load_fine": 0}


def start_code(preset_high, code_load, load_coarse, load_fine):
    """Code of the lines from reset to the end of Preset."""
    if code_load:
        return min(load_coarse, COARSE_MAX), load_fine
    return (COARSE_MAX, FINE_MAX) if preset_high else (0, 0)


def next_state(r, early, q, enable, standby, recalibrate, loss_clear, fpc_load, fpc_value,
               code_load, load_coarse, load_fine, preset_high=0):
    """dll_ctrl flops after one rising edge; `fpc_value` is the pair
    (FPC_EVEN, FPC_ODD) of the word that arrives."""
    n = _next_mode(r, early, q, enable, standby, recalibrate, loss_clear, code_load,
                   load_coarse, load_fine, preset_high)
    if fpc_load:
        n.update(fpc_even=fpc_value[0], fpc_odd=fpc_value[1])

    # a new pair from the register block restarts the learning
    n.update(base_even=r.fpc_even, base_odd=r.fpc_odd)
    if r.fpc_even != r.base_even:
        n["learn_even"] = 0
    if r.fpc_odd != r.base_odd:
        n["learn_odd"] = 0
    if (r.fpc_even, r.fpc_odd) != (r.base_even, r.base_odd):
        n["watch"] = WATCH_IDLE
    return replace(r, **n)


def _next_mode(r, early, q, enable, standby, recalibrate, loss_clear, code_load, load_coarse,
               load_fine, preset_high):
    """Fields of dll_ctrl that change at one rising edge, FPC aside."""
    loss = 0 if loss_clear else r.loss
    if not enable:
        return _fields(RESET, off=1)
    if recalibrate:
        return _fields(RESET, recal=1, loss=loss)

    n = dict(line_en=1, loss=loss, off=0)

    if r.state == PRESET:
        n.update(upd=1, phase=(r.phase + 1) & 3)
        if r.phase == PRESET_CYCLES - 1:
            n.update(phase=0, recal=0, upd=0, tdc_en=1, state=CALIBRATE)

    elif r.state == CALIBRATE:
        n["phase"] = (r.phase + 1) & 3
        if r.phase == 1:
            n["taps"] = q
        if r.phase == 2:
            code, underflow, overflow = tdc_encode(r.taps)
            n.update(phase=0, tdc_en=0, upd=1, preset_active=0, fine=0, pub_fine=0,
                     underflow=underflow, overflow=overflow, code_range=0)
            loaded = start_code(preset_high, code_load, load_coarse, load_fine)
            if underflow:
                n.update(coarse=0, pub_coarse=0, state=FAULT)
            elif overflow:
                n.update(coarse=COARSE_MAX, pub_coarse=COARSE_MAX, state=FAULT)
            elif code_load and not load_far(*loaded, code, boundary_fpc(code, in_use(r))):
                # unit steps from the software code, LOCK at the first reversal
                n.update(coarse=loaded[0], fine=loaded[1], pub_coarse=loaded[0],
                         pub_fine=loaded[1], geared=1, reversals=LOCK_COUNT - 1, state=TRACK)
            else:
                n.update(coarse=code, pub_coarse=code, code_range=int(bool(code_load)), phase=1,
                         state=TRACK)

    elif r.state == TRACK:
        if standby:
            # line_en stays high for the cycle in which upd is low
            n.update(upd=0, lock=0, held_lock=r.lock, watch=WATCH_IDLE, state=STANDBY)
        elif r.phase:
            # first cycle after the TDC word: the line still carries preset edges
            n.update(phase=0, upd=0)
        else:
            reversal = bool(r.seen and early != r.last)
            step = 1 if (r.geared or reversal) else STEP_WIDE
            coarse, fine = step_code(r.coarse, r.fine, early, step, in_use(r))
            carry = coarse != r.coarse
            changed = (coarse, fine) != (r.coarse, r.fine)
            reversals = r.reversals
            if reversal and r.geared and reversals < LOCK_COUNT:
                reversals += 1
            if not r.seen or reversal:
                run = 1
            elif r.run < LOSS_RUN:
                run = r.run + 1
            else:
                run = r.run
            if coarse != r.coarse:
                run = 0
            n.update(coarse=coarse, fine=fine, upd=int(changed), seen=1, last=early,
                     reversals=reversals, run=run)
            if reversal:
                n["geared"] = 1
            n.update(_learn(r, early, carry))

            # lower code of the last two
            if changed and early:
                n.update(pub_coarse=r.coarse, pub_fine=r.fine)
            else:
                n.update(pub_coarse=coarse, pub_fine=fine)

            if run >= LOSS_RUN:
                n.update(lock=0, reversals=0)
                if r.lock:
                    n["loss"] = 1
            elif reversals >= LOCK_COUNT:
                n["lock"] = 1

    elif r.state == STANDBY:
        n.update(upd=0, line_en=0)
        if not standby:
            n.update(line_en=1, state=TRACK)
            if r.held_lock:
                n["reversals"] = LOCK_COUNT - 1

    elif r.state == FAULT:
        n.update(upd=0, lock=0)

    return n


def _fields(state, **changes):
    """Every field of a state but the FPC pair, with some changed."""
    fields = {name: getattr(state, name) for name in state.__dataclass_fields__
              if name not in ("fpc_even", "fpc_odd")}
    fields.update(changes)
    return fields


def _learn(r, early, carry):
    """Watch and offsets after a decision in Search or Locked. A carry in
    lock is judged by the two decisions after it: two of the carry's own
    sign mean the line moved too little (the field falls), two of the other
    sign that it moved too far (the field rises)."""
    watched = bool(r.lock and not carry)
    same = int(early == r.watch_up)
    second = watched and r.watch == WATCH_SECOND and same == r.watch_same
    lower = second and same
    raise_ = second and not same
    even, odd = in_use(r)
    n = {}
    if r.watch_odd:
        n["learn_odd"] = learn_step(r.learn_odd, odd, lower, raise_)
    else:
        n["learn_even"] = learn_step(r.learn_even, even, lower, raise_)

    n["watch"] = WATCH_IDLE
    if r.lock and carry:
        n.update(watch=WATCH_FIRST, watch_up=early,
                 watch_odd=(r.coarse & 1) if early else 1 - (r.coarse & 1))
    elif watched and r.watch == WATCH_FIRST:
        n.update(watch=WATCH_SECOND, watch_same=same)
    return n


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

class Control:
    """dll_logic from the release of presetn and rst_n."""

    def __init__(self, preset_high=False):
        self.preset_high = bool(preset_high)
        self._reg = dict(REGISTER_RESET)
        self._bus_sync = [0, 0]

        # The ENABLE synchroniser has no reset. The two clk_ctrl edges that
        # release dll_ctrl fill it with the register value.
        self._enable_sync = [1, 1]
        self._beat = 0
        self.reset()

    @classmethod
    def loaded(cls, coarse, fine, fpc=None, preset_high=False):
        """Started in lock: CODE (and FPC, one value or the pair) written
        while rst_n was held low."""
        model = cls(preset_high)
        if fpc is not None:
            model.write("fpc", fpc)
        model.write_register(CODE, (int(coarse) & 15) | (int(fine) & 31) << 8 | 1 << 15)
        return model

    def reset(self):
        """rst_n asserted and released with presetn high. The registers keep
        their contents, and a changed FPC crosses again."""
        self._reset_sync = [0, 0]
        self._r = RESET
        self._standby_sync = [0, 0]
        self._beat = 0
        self._restart_crossings()
        self._bus()
        self._outputs()

    def bus_reset(self):
        """presetn asserted and released with rst_n high, between two rising
        edges of clk_ctrl. The registers and both sides of the crossings
        restart, FPC in use returns to its reset value with the register,
        and dll_ctrl runs on."""
        self._reg = dict(REGISTER_RESET)
        self._bus_sync = [0, 0]
        self._r = replace(self._r, fpc_even=FPC_RESET, fpc_odd=FPC_RESET)
        self._restart_crossings()
        if self._beat:
            self._no_clock_edges = NO_CLOCK_BEAT_EDGES
        self._bus()
        self._outputs()

    def _restart_crossings(self):
        # clk_ctrl side
        self._word_request_sync = [0, 0]
        self._word_ack = 0
        self._held = Word()
        self._snap_request_sync = [0, 0]
        self._snap_ack = 0
        self._snapshot = 0

        # pclk side
        self._recal_pending = 0
        self._clear_pending = 0
        self._sent = Word()
        self._word_request = 0
        self._snap_request = 0
        self._shadow = 0
        self._idle_count = 0
        self._no_clock_edges = NO_CLOCK_RESET_EDGES

    # --------------------------------------------------------------------------
    # Clock edges
    # --------------------------------------------------------------------------

    def posedge(self, q, early):
        """Rising edge of clk_ctrl with the TDC taps and the detector
        decision as they stand; the decision selects the next state here."""
        if self._reset_sync[1]:
            self._rising(int(q) & 0x7FF, int(bool(early)), crossing=bool(self._bus_sync[1]))
        self._enable_sync = [self._reg["enable"], self._enable_sync[0]]
        self._beat ^= 1
        self._idle_count = 0
        self._no_clock_edges = NO_CLOCK_EDGES
        self._reset_sync = [1, self._reset_sync[0]]
        self._bus_sync = [1, self._bus_sync[0]]
        self._outputs()
        self._bus()

    def idle(self, cycles):
        """Rising pclk edges that pass with no rising clk_ctrl edge."""
        self._idle_count = min(NO_CLOCK_BEAT_EDGES, self._idle_count + int(cycles))

    @property
    def no_clock(self):
        """NO_CLOCK as the watchdog drives it after the edges counted so far."""
        return int(self._idle_count >= self._no_clock_edges)

    # --------------------------------------------------------------------------
    # Register access
    # --------------------------------------------------------------------------

    def write_register(self, address, data):
        """One APB write; returns PSLVERR."""
        if address not in (CTRL, COMMAND, FPC, CODE, STATUS, LIVE, PUB) or address in READ_ONLY:
            return True
        for name, (where, low, width) in FIELDS.items():
            if where == address and name in self._reg:
                self._reg[name] = (data >> low) & ((1 << width) - 1)
        if address == COMMAND and data & 1:
            self._recal_pending = 1
        if address == STATUS and data & 2:
            self._clear_pending = 1
        self._bus()

        # the start code reaches the code lines without a clock edge
        self._outputs()
        return False

    def read_register(self, address):
        """One APB read; returns PRDATA and PSLVERR."""
        if address not in (CTRL, COMMAND, FPC, CODE, STATUS, LIVE, PUB):
            return 0, True
        values = self._register_fields()
        data = 0
        for name, (where, low, _) in FIELDS.items():
            if where == address:
                data |= values[name] << low
        return data, False

    def write(self, name, value):
        """Writes one register field, the rest of its register kept. The
        name "fpc" writes the whole FPC register, from one value for both
        fields or from the pair (FPC_EVEN, FPC_ODD)."""
        if name == "fpc":
            self.write_register(FPC, fpc_word(value))
            return
        if name not in FIELDS or FIELDS[name][0] in READ_ONLY:
            raise KeyError(f"no writable register field {name!r}")
        address, low, width = FIELDS[name]
        if address in (COMMAND, STATUS):
            if name not in ("recalibrate", "loss"):
                raise KeyError(f"no writable register field {name!r}")
            data = 0
        else:
            data, _ = self.read_register(address)
            data &= ~(((1 << width) - 1) << low)
        self.write_register(address, data | ((int(value) & ((1 << width) - 1)) << low))

    def read(self, name):
        """One register field as the bus reads it; "fpc" reads the pair."""
        if name == "fpc":
            return self.read("fpc_even"), self.read("fpc_odd")
        if name not in FIELDS:
            raise KeyError(f"no readable register field {name!r}")
        address, low, width = FIELDS[name]
        data, _ = self.read_register(address)
        return (data >> low) & ((1 << width) - 1)

    # --------------------------------------------------------------------------
    # clk_ctrl side
    # --------------------------------------------------------------------------

    def _rising(self, q, early, crossing):
        r = self._r

        # crossings as they stand before the edge; the clk_ctrl side waits
        # for its own release after a bus reset
        arrive = crossing and self._word_request_sync[1] != self._word_ack
        current = self._sent if arrive else self._held
        recalibrate = arrive and self._sent.recal != self._held.recal
        loss_clear = arrive and self._sent.clear != self._held.clear
        status = self._status_word()

        self._r = next_state(r, early, q, self._enable_sync[1], self._standby_sync[1],
                             recalibrate, loss_clear, arrive, (current.fpc_even, current.fpc_odd),
                             self._reg["code_load"],
                             self._reg["load_coarse"], self._reg["load_fine"], self.preset_high)

        self._standby_sync = [self._reg["standby"], self._standby_sync[0]]
        if not crossing:
            return
        if arrive:
            self._word_ack = self._word_request_sync[1]
            self._held = self._sent
        self._word_request_sync = [self._word_request, self._word_request_sync[0]]
        if self._snap_request_sync[1] != self._snap_ack:
            self._snap_ack = self._snap_request_sync[1]
            self._snapshot = status
        self._snap_request_sync = [self._snap_request, self._snap_request_sync[0]]

    def _status_word(self):
        """Snapshot of the status and codes as the outputs stand."""
        fields = [(self.code_range, 1), (self.lock, 1), (self.loss, 1), (self.underflow, 1),
                  (self.overflow, 1),
                  (self.mode, 3), (self.coarse, 4), (self.fine, 5), (self.coarse_pub, 4),
                  (self.fine_pub, 5)]
        word = 0
        for value, width in fields:
            word = (word << width) | value
        return word

    def _outputs(self):
        r = self._r
        if r.preset_active:
            self.coarse, self.fine = start_code(self.preset_high, self._reg["code_load"],
                                                self._reg["load_coarse"], self._reg["load_fine"])
            self.coarse_pub, self.fine_pub = self.coarse, self.fine
        else:
            self.coarse, self.fine = r.coarse, r.fine
            self.coarse_pub, self.fine_pub = r.pub_coarse, r.pub_fine
        self.upd = r.upd
        self.tdc_en = r.tdc_en
        self.line_en = r.line_en
        self.lock = r.lock
        self.loss = r.loss
        self.underflow = r.underflow
        self.overflow = r.overflow
        self.code_range = r.code_range
        self.fpc_even, self.fpc_odd = in_use(r)
        if r.off:
            self.mode = MODE_OFF
        elif r.state == PRESET:
            self.mode = MODE_RECALIBRATE if r.recal else MODE_PRESET
        elif r.state == CALIBRATE:
            self.mode = MODE_CALIBRATE
        elif r.state == TRACK:
            self.mode = MODE_LOCKED if r.lock else MODE_SEARCH
        elif r.state == STANDBY:
            self.mode = MODE_STANDBY
        else:
            self.mode = MODE_FAULT
        self.c = (1 << self.coarse) - 1
        self.f = (1 << self.fine) - 1

    # --------------------------------------------------------------------------
    # pclk side, settled between two clk_ctrl edges
    # --------------------------------------------------------------------------

    @property
    def fpc(self):
        """FPC in use, the pair (FPC_EVEN, FPC_ODD)."""
        return self.fpc_even, self.fpc_odd

    def _in_use(self):
        return fpc_in_use(self._reg["fpc_even"], self._reg["fpc_odd"])

    def _changed(self):
        return self._in_use() != (self._sent.fpc_even, self._sent.fpc_odd)

    def _bus(self):
        idle = self._word_ack == self._word_request
        if idle and (self._changed() or self._recal_pending or self._clear_pending):
            self._sent = Word(*self._in_use(),
                              self._sent.recal ^ self._recal_pending,
                              self._sent.clear ^ self._clear_pending)
            self._recal_pending = 0
            self._clear_pending = 0
            self._word_request ^= 1
        if self._snap_ack == self._snap_request:
            self._shadow = self._snapshot
            self._snap_request ^= 1

    def _register_fields(self):
        shadow = self._shadow
        no_clock = self.no_clock
        values = dict(self._reg)
        values.update(
            recalibrate=0,
            lock=(shadow >> 24 & 1) & (1 - no_clock),
            loss=shadow >> 23 & 1,
            underflow=shadow >> 22 & 1,
            overflow=shadow >> 21 & 1,
            mode=shadow >> 18 & 7,
            coarse=shadow >> 14 & 15,
            fine=shadow >> 9 & 31,
            coarse_pub=shadow >> 5 & 15,
            fine_pub=shadow & 31,
            no_clock=no_clock,
            code_range=shadow >> 25 & 1,
            busy=int(self._word_ack != self._word_request or self._changed()
                     or bool(self._recal_pending) or bool(self._clear_pending)))
        return values
