===========================
dll_logic control logic
===========================

1. Design
=========

``dll_logic`` (``rtl/dll_logic.sv``) is the control logic of the DLL. It holds
``dll_ctrl`` on ``clk_ctrl``, which is CLK0 divided by eight, and the register
block ``dll_regs`` on the bus clock ``pclk`` (``doc/notes/logic_regs.rst``).
``dll_ctrl`` loads the coarse code from one TDC pass, searches the fine code
with the bang-bang detector, carries into the coarse code at the ends of the
fine range, and asserts LOCK once the decisions keep reversing. The line keeps
dithering in lock. Only the published code, which the slave lines copy, is
held. Around that loop it runs the modes of section 4.

The DLL reset ``rst_n`` and the bus reset ``presetn`` are asynchronous and
active low. ``rst_n`` resets ``dll_ctrl`` and both sides of the clock domain
crossings, and leaves the registers as software wrote them, so software can
set FPC and a start code while the DLL is held in reset. ``presetn`` resets the
register contents, both sides of the crossings and FPC in use, and leaves
``dll_ctrl`` running. Each is asserted at once and released through two flops
on the clock of the flops it resets (``doc/notes/logic_regs.rst``, section 1).

The ports of ``dll_logic`` are listed in the table below.

================== === =======================================================================
Port               Dir Function
================== === =======================================================================
``clk_ctrl``       in  control clock
``rst_n``          in  asynchronous reset, active low
``early``          in  detector decision, 1 when the line is too short
``q[10:0]``        in  TDC taps
``preset_high``    in  preset select, static from reset to the coarse load
``pclk``           in  bus clock
``presetn``        in  bus reset, asynchronous, active low
``psel``           in  APB select
``penable``        in  APB enable
``pwrite``         in  APB write
``paddr[5:0]``     in  APB byte address
``pwdata[31:0]``   in  APB write data
``prdata[31:0]``   out APB read data, zero outside a read access
``pready``         out APB ready, always high
``pslverr``        out APB error
``c[8:0]``         out coarse thermometer, code n sets c0 to c(n-1)
``f[30:0]``        out fine thermometer, code n sets f0 to f(n-1)
``upd``            out code registers copy while high and ``clk_ctrl`` is low
``tdc_en``         out TDC enable
``line_en``        out line enable, low only in Standby
``lock``           out LOCK on ``clk_ctrl``
``coarse``         out coarse code, binary, 0 to 9 (monitor)
``fine``           out fine code, binary, 0 to 31 (monitor)
``coarse_pub``     out published coarse code (monitor)
``fine_pub``       out published fine code (monitor)
``loss``           out sticky loss of lock (monitor)
``underflow``      out TDC tap 0 clear at the coarse load
``overflow``       out TDC tap 10 set at the coarse load
``mode[2:0]``      out mode, as in the STATUS register (monitor)
``fpc_even[4:0]``  out FPC_EVEN in use, learned (monitor)
``fpc_odd[4:0]``   out FPC_ODD in use, learned (monitor)
================== === =======================================================================

``dll_ctrl`` takes the register block's outputs (``enable``, ``standby``,
``recalibrate``, ``loss_clear``, ``fpc_even``, ``fpc_odd``, ``code_load``,
``load_coarse``, ``load_fine``) on ``clk_ctrl`` and gives ``ctrl_rst_n``, its
synchronised reset, to the control side of ``dll_regs``. Both FPC fields as
written are held in the word crossing of ``dll_regs``, so that a bus reset
returns them to 22 with the register, and ``dll_ctrl`` adds to each the offset
that it learned after carries in lock (section 5.1).

2. Start-up sequence
====================

The sequence is counted in rising ``clk_ctrl`` edges after ``rst_n`` rises, as
shown in the table below. From reset until the load the outputs carry the
preset code (coarse 0 and fine 0 for ``preset_high`` low, coarse 9 and fine 31
for high), ``upd`` is held high so the code registers take the preset, and
``line_en`` is high, so the line runs and its register windows open as soon as
the reference does.

==== ==============================================================
Edge Action
==== ==============================================================
1, 2 reset synchroniser releases
3    preset held
4    ``tdc_en`` rises, ``upd`` falls, mode Calibrate
6    ``q[10:0]`` is registered, a full cycle before ``tdc_en`` falls
7    ``tdc_en`` falls, coarse = TDC code, fine = 0, ``upd`` high, mode Search
8    first search decision
==== ==============================================================

The TDC launches on the first CLK0 edge after ``tdc_en`` rises and samples on
the next, so the taps are settled long before edge 6.

The synchroniser of ENABLE has no reset and is clocked by edges 1 and 2, so
edge 3 acts on the register value. With ENABLE 0 the logic goes from reset to
Off at edge 3, ``tdc_en`` stays low and ``line_en`` stays high.

With CODE_LOAD set, the software code (LOAD_COARSE clamped to 9, LOAD_FINE)
takes the place of the preset code from reset on, and the TDC pass runs as
without it. The code lines carry the software code from the moment the CODE
write lands until the pass ends, so a DLL started with its code registers at
that code never leaves it before the first decision. The pass then judges the
software code as shown in the table below. Within one coarse step of the TDC
code the search starts at the software code in unit steps with the reversal
count one short of four, so LOCK rises at the first reversal. Further out,
CODE_RANGE is set and the search starts from the TDC code as after reset,
because a line held near two periods would otherwise lock on the second
(section 9.14).

==== ====================================================================
Edge Action with CODE_LOAD set
==== ====================================================================
1, 2 reset synchroniser releases, software code on the outputs
3    software code held, ``upd`` high
4    ``tdc_en`` rises, ``upd`` falls, mode Calibrate, software code held
6    ``q[10:0]`` is registered
7    ``tdc_en`` falls and mode Search. Within one coarse step: the software
     code, LOCK one reversal away. Further out: coarse = TDC code, fine = 0,
     CODE_RANGE set
8    first search decision at the software code, or a cycle without one
     after the TDC code
==== ====================================================================

3. TDC code
===========

The code is the highest set tap among taps 0 to 9 after bubble correction. A
tap counts as set when at least two of itself and its two neighbours are set
(tap 0 uses taps 0 and 1 alone), which removes a single hole below the edge and
a single stray tap above it. The range flags use the raw end taps. A clear tap
0 sets ``underflow`` and loads coarse 0. A set tap 10 sets ``overflow`` and
loads coarse 9. Either flag enters Fault.

4. Modes
========

The modes and the outputs in each are given in the table below.

============ ========= ========== ========== ======================================================
Mode         ``line``  ``tdc_en`` ``upd``    Codes
============ ========= ========== ========== ======================================================
Preset       on        low        high       preset or software code
Calibrate    on        high       low        preset code, then the TDC code at the end
Search       on        low        on change  gear-shifted bang-bang search, LOCK low
Locked       on        low        on change  dither between two codes, published code held
Standby      off       low        low        codes, published code and search state held
Fault        on        low        low        held at the bound, LOCK low
Recalibrate  on        low        high       preset or software code, as Preset
Off          on        low        high       preset or software code, all state cleared except FPC
============ ========= ========== ========== ======================================================

The transitions, taken at a rising edge of ``clk_ctrl``, are listed in the table
below in order of priority. Register inputs are those seen after their
crossing (``doc/notes/logic_regs.rst``, section 4).

================ ============================================== ===========================
From             Condition                                      To
================ ============================================== ===========================
any              ``rst_n`` low (asynchronous)                   Preset
any              ENABLE low                                     Off
Off              ENABLE high                                    Preset, as from reset
any but Off      RECALIBRATE command                            Recalibrate
Preset           second cycle                                   Calibrate
Recalibrate      second cycle                                   Calibrate
Calibrate        third cycle, tap 0 clear or tap 10 set         Fault
Calibrate        third cycle, CODE_LOAD set, within one step    Search, software code
Calibrate        third cycle, otherwise                         Search, TDC code
Search           fourth reversal counted                        Locked
Locked           fourth decision of one sign                    Search, LOSS set
Search, Locked   STANDBY high                                   Standby
Standby          STANDBY low                                    Search
Fault            none                                           stays
================ ============================================== ===========================

``line_en`` is high in every mode but Standby, so only Standby gates the line.
A STANDBY write during Preset, Calibrate or Recalibrate takes effect once the
code is loaded. In Fault it is ignored.

Standby is entered in two edges. The edge that enters it makes no decision,
clears LOCK and sets ``upd`` low while ``line_en`` stays high, so the code
registers keep the code of the last decision and their update latch holds 0
for a whole control cycle. The next edge sets ``line_en`` low. The gate in
``dll_rx`` retimes ``line_en`` through two flops on CLK0 falling and a latch, so
the line stops on a whole pulse two to four reference periods after that edge,
with no slave window open and every tap low. A STANDBY write cleared during
the first cycle leaves Standby at the next edge with ``line_en`` never low.

Standby keeps every search flop. The edge that leaves it raises ``line_en`` and
makes no decision, and the next one is the first decision. The line restarts on
a whole CLK0 pulse two to four reference periods after the exit edge (four at
533 MHz with ``line_en`` at the gate 2.87 to 2.96 ns after the CLK0 edge, three
at 400 MHz), so the edge that the first decision compares, launched seven
periods after the exit edge, is a running one. If LOCK was high on entry, the
reversal count restarts one short of four, so LOCK rises at the first reversal
after the exit. Without drift the first decision is a reversal around the held
pair, and LOCK rises at the fourth rising edge after the write. That is 24 to 32
reference cycles from the write, since a control cycle is eight reference
cycles and the write lands 0 to 8 reference cycles before the first edge. A run
of four decisions of one sign clears the count as in the search.

The software code (CODE_LOAD with LOAD_COARSE and LOAD_FINE) reaches
``dll_ctrl`` straight from the register flops, without a synchroniser. It is
read only from reset, Off, Preset, Recalibrate and Calibrate, and software
writes it only while ``rst_n`` is low, in Off, or before a RECALIBRATE
command, so it is static whenever it is read (``doc/notes/logic_regs.rst``,
section 4). A CODE write in Search, Locked, Standby or Fault changes nothing
until the next reset, ENABLE or RECALIBRATE. The pass after a load sets the
range flags and enters Fault as any other pass does, and CODE_RANGE (STATUS
bit 6) holds its verdict until the next pass. FPC written in reset crosses
with the word of section 4 of the register note and reaches ``dll_ctrl`` at
edge 5, before the first decision.

5. Search and carry
===================

``early`` is sampled on the rising edge of ``clk_ctrl`` and acts at that same
edge. During each control cycle ``dll_ctrl`` works out, from the present state,
the next state for a decision of 1 and for a decision of 0, and holds both in
candidate flops (``word_up`` and ``word_down``). Each candidate is the whole next
state, with the code words ``c[8:0]`` and ``f[30:0]`` already in thermometer form
and its own ``upd``. At the rising edge the flop ``decision`` samples ``early``,
and a row of two-input multiplexers after the flops selects one candidate. The
selected state drives the ports and is the present state of the next cycle, from
which the next pair of candidates is worked out. The step, carry and clamp thus
have a whole control cycle, and a code port is reached through the clock tree,
one flop and the multiplexer, followed by the select that puts the start code
on the ports from reset to the load (section 2). Outside Search and Locked the next state does not
depend on the decision, so both candidates hold the same word, and synthesis
merges the flops of every field that never depends on it.

The code registers copy a word only while ``clk_ctrl`` is low. In lock the
word of one rising edge is in all four cells for the sixth CLK0 edge after it,
the detector compares it at the seventh, and ``early`` carries that decision
1.13 to 1.33 ns later, before the next rising edge samples it. Each decision
therefore sees the code set by the previous one. The latency is one control
cycle and the loop dithers between two adjacent codes in lock. ``early`` and
the rising edge of ``clk_ctrl`` come from CLK0 edges outside the block, so the
flow times this input against the clock port (``doc/notes/flow.rst``,
section 2.1).

The timeline of the modes is counted in rising edges and is the same as with
the earlier falling-edge sample. Only the moment at which ``early`` is read has
moved, from the falling edge before a decision to the rising edge of the
decision, four reference periods later.

The search constants are given in the table below.

============================== ===========================================
Quantity                       Value
============================== ===========================================
Step before the first reversal 4 fine units
Step from the first reversal   1 fine unit (kept until the next load)
Fine range                     0 to 31
Coarse range                   0 to 9
FPC_EVEN and FPC_ODD at reset  22 each, then the FPC register
FPC learned                    1 unit a carry, within 4 of the register
                               and within 1 to 31
LOCK set                       4 reversals counted after the first one
LOCK cleared                   4 decisions of one sign in a row
============================== ===========================================

A decision with ``early`` high adds the step to the fine code, and one with
``early`` low subtracts it. When the fine code would pass 31 and the coarse code
is below 9, the coarse code goes up by one and the fine code becomes
fine + step - FPC. When the fine code would go below 0 and the coarse code is
above 0, the coarse code goes down by one and the fine code becomes
fine - step + FPC. At coarse 9 or 0 the fine code clamps at 31 or 0, and the
result of a carry is clamped into 0 to 31 for any FPC value. ``upd`` is high for
the cycle after every decision that changed the code.

FPC is the field of the boundary that the carry crosses, named by the lower of
its two coarse codes in both directions, as given in the table below. The
coarse step of the line differs between boundaries above even and above odd
coarse codes (``doc/notes/carry_parity.rst``), so each parity has its own
field.

============================== ========================= ==========
Carry from coarse code c       Boundary (lower code)     Field
============================== ========================= ==========
up, c even                     c, even                   FPC_EVEN
down, c odd                    c - 1, even               FPC_EVEN
up, c odd                      c, odd                    FPC_ODD
down, c even                   c - 1, odd                FPC_ODD
============================== ========================= ==========

A run of four same-sign decisions also clears the reversal count before LOCK,
so a slow approach after the gear shift does not count towards lock. LOSS is
set only when LOCK falls this way, and stays set until a write of 1 to LOSS,
``rst_n`` or ENABLE low.

5.1 FPC learned after a carry
-----------------------------

Software writes the FPC fields from the rule of ``model/fpc.py``, which knows a
part only by its TDC code and frequency, so a part between the fitted corners
can carry with a field one or two units off. ``dll_ctrl`` corrects each field
from the decisions that follow a carry made while LOCK is high. A carry that
moves the line by the one fine step it replaces is followed by a decision of
the other sign, since the line has just passed the lock point, or by one of
each sign. Two decisions of the carry's own sign right after it mean that the
line moved too little, and the field of the boundary that it crossed falls by
one unit. Two of the other sign mean that it moved too far, and the field rises
by one, so the next carry across that boundary takes one more fine unit back.
A carry that moves the line between about zero and two fine steps gives no
verdict. The rule is the same for carries up and down, because a field serves
both directions of its boundary and a larger field shortens the move of
either.

The learned offset of each field is held in ``dll_ctrl`` and added to the field
as written, as given in the table below.

============================== =================================================
Condition                      Learned offsets
============================== =================================================
Carry with LOCK low            no verdict, since the search approaches lock
                               with decisions of one sign, which say nothing
                               of the carry
Another carry before the       that carry starts a watch of its own
second decision
Standby entry                  the watch ends without a verdict
Field already 1 or 31, or its  no step further that way
offset at -4 or +4
New pair from the register     both offsets cleared, and the edge after the
block, or a bus reset          pair arrives carries with the pair as written
Reset, ENABLE low, RECALIBRATE both offsets cleared
============================== =================================================

The span of four units bounds the harm of a verdict taken on a misleading
run, for example during a frequency step or with a noisy detector, to four fine
steps, while the worst error of the written table on the stand-ins between
corners is about two units (``doc/notes/carry_parity.rst``, section 4). The
field never leaves 1 to 31, so it never reaches 0, which would keep the fine
code at its end. A read of the FPC register returns the pair that software
wrote, never the learned one, and software that writes the same pair again
keeps the learning, since no word crosses. The pair in use is on the monitor
ports ``fpc_even`` and ``fpc_odd`` of ``dll_logic``. The register map did not
change.

The learning and the sequenced Standby entry cost 36 flip-flops and 292 cells
(section 8). The learning sits on the candidate path of section 5, where it has
a whole control cycle.

6. Published code
=================

The published code is the lower of the last two line codes. After a step up it
is the code before the step, after a step down it is the new code. While the
line dithers between n and n + 1 the published code stays at n, and it moves
only when the dither pair moves. The load sets it to the loaded code.

7. Cycle model
==============

``model/control.py`` is a cycle model of ``dll_logic``.
``Control(preset_high)`` stands just after the release of both resets,
``reset()`` asserts and releases ``rst_n`` alone with the registers kept, and
``Control.loaded(coarse, fine, fpc)`` stands after a start in lock whose FPC
and CODE were written in reset. ``posedge(q, early)`` applies one rising edge
of ``clk_ctrl`` with the TDC taps and the detector decision as they stand at
that edge, and the decision acts at once. Nothing happens on the falling edge,
so the model has no call for it. After each edge the attributes ``coarse``,
``fine``, ``coarse_pub``, ``fine_pub``, ``upd``, ``tdc_en``, ``line_en``,
``lock``, ``loss``, ``underflow``, ``overflow``, ``mode``, ``fpc_even``,
``fpc_odd``, ``c`` and ``f`` hold the RTL outputs, and ``fpc`` gives the pair
in use. ``write(name, value)`` and ``read(name)`` access one register field by
the lower-case names of ``doc/notes/logic_regs.rst``. The name ``fpc`` writes
the whole FPC register from one value for both fields or from the pair
(FPC_EVEN, FPC_ODD), and reads the pair. ``write_register`` and
``read_register`` make whole bus accesses and return PSLVERR. ``idle(cycles)``
counts rising ``pclk`` edges with no rising ``clk_ctrl`` edge, and the caller
gives every such edge, those of bus accesses included. ``bus_reset()`` stands
for ``presetn`` alone asserted and released between two rising edges of
``clk_ctrl``.

The watchdog is modelled to the edge. The beat toggles on every rising
``clk_ctrl`` edge and crosses three flops on ``pclk``, and the count restarts
on the edge at which the third flop changes, so NO_CLOCK is set by the 19th
rising ``pclk`` edge after the last rising ``clk_ctrl`` edge
(``NO_CLOCK_EDGES``). With no ``clk_ctrl`` edge since the link reset was
released, the count starts after the two flops of that reset and NO_CLOCK is
set by the 18th edge. After a bus reset with the beat high, the third flop
changes once the synchroniser has filled, and NO_CLOCK is set by the 21st edge.
The silicon can take one edge more where the synchroniser's first flop misses
a beat edge.

The clock-domain side is exact. The bus side assumes that a write lands more
than one ``pclk`` cycle before the next rising edge of ``clk_ctrl`` and that
``pclk`` runs at least four times as fast as ``clk_ctrl``, so that an
acknowledge is seen before the following edge. ``tests/test_logic_model.py``
runs ``dll_logic`` under Icarus from the stimulus of
``tests/cases/logic_compare.sv`` (``clk_ctrl`` at 25 MHz, ``pclk`` at 250 MHz
in simulation time) and compares every output after every edge, and every read,
with the model: one scripted run through all eight modes, a start in lock with
``rst_n`` pulsed alone in lock and restarts with and without the software code,
eight random runs of 400 control cycles with register traffic, and a run that
reads STATUS on the 18th and on the 19th rising ``pclk`` edge after the last
rising ``clk_ctrl`` edge. The stimulus moves ``early`` with each falling edge,
as the detector moves it between two rising edges, and the next rising edge
samples it. The TDC taps change 1 ps ahead of the rising edge, as they settle
from the TDC. All of them match. 120 further random runs of 600 control cycles
matched once outside the test suite on the logic before the start in lock, and
were not repeated. The ``no_clock`` case of the ``logic`` bench compares
NO_CLOCK with the model after every ``pclk`` edge of a stopped clock, and both
rise on the 19th.

8. Synthesis and reset test
===========================

``make synth`` runs ``benches/synth.py``, which synthesises ``dll_logic`` with
Yosys (``read_slang``) on ``sky130_fd_sc_hd`` at ``tt_025C_1v80``, leaving out
the power-gating, probe and clock-gate cells. It writes the netlist
``build/synth/dll_logic.v`` and fails on any latch (a generic latch after
``synth`` or a latch cell after mapping), on a net that Yosys ties to x
because nothing drives it, and on any problem of its check pass. The result
is given in the table below (``make synth`` on the RTL as described here).

=================== ===========
Figure              Value
=================== ===========
Cells               1631
Area                16216 um2
Flip-flops          327
Latches             0
Undriven nets       0
=================== ===========

The RTL before the sequenced Standby entry and the FPC learning gave 1339
cells, 13781 um2 and 291 flip-flops on the same script. The stock flow on this
RTL (``signoff sim signoff/dll.toml flow``, 11.9 minutes of wall time beside the
benches of other work) routed 2,713 cells in 21,546 um2 at a utilisation of
0.429, with the slacks given in the table below and no DRC or antenna
violation.

=================== ============ ============
Slack, ns           Slow Liberty Fast Liberty
=================== ============ ============
Setup               0.167        0.645
Hold                0.276        0.090
=================== ============ ============

The candidate flops of section 5 cost 105 flip-flops and 427 cells against the
logic with the falling-edge sample (877 cells, 9106 um2, 186 flip-flops). Of
the 155 candidate flops, 67 are doubled: the codes, the published codes, the
thermometer words, ``upd``, LOCK, LOSS and the search counters.

``make reset-test`` runs ``tb/reset_test.sv`` under Icarus from both presets.
It drives every input to a known level, asserts ``presetn`` and ``rst_n``,
releases ``presetn`` after two control cycles and ``rst_n`` after four, runs
twelve control cycles and reads every register, and
counts the output bits that were ever x or z from the assertion on. It prints
``reset_unknown_outputs = 0``. ``tb/reset_test.py`` gives the count to other
benches through ``run(folder)``.

9. Design failures
==================

9.1 Behavioural loop lost its probes
------------------------------------

The first build of ``dll_ctrl`` with its state in one packed structure failed
to compile under ``tb/behav_loop.sv``, which reads ``dut.state`` and
``dut.preset_active``. The loop bench's settling run compiles the same bench,
so it would have failed at every corner. Both names are now signals of
``dll_ctrl`` driven from the structure.

9.2 Code load written in two accesses arrived late
--------------------------------------------------

With CODE_LOAD first placed in CTRL, a start in lock wrote the code and the
load bit in two accesses. The second waited for the first to cross, reached
``clk_ctrl`` at the eighth rising edge after reset release, one after the
coarse load, and the TDC code was loaded instead. CODE_LOAD then moved to bit 15
of CODE, so one access carried the code and its load bit. The software code no
longer crosses in the word at all (section 4), so it is in place from the write.

9.3 Port default values ignored in the co-simulation library
------------------------------------------------------------

The register inputs of ``dll_ctrl`` first had default values (``enable`` 1,
the others 0) so that a bench could leave them open. Icarus and the Verilator
``--binary`` build of the comparison bench honoured the connections, but in the
``d_cosim`` library built by ``vlnggen`` (Verilator 5.046) a software code
load written over the bus was never taken: the coarse load at edge 7 used the
TDC code, while the word had reached ``clk_ctrl`` at that very edge. The same
library built without the defaults loads the code. A two-module case under
Verilator ``--binary`` also went wrong: an input port with a default of 1,
connected to a constant 0, read 1. The mechanism inside the library was not
traced further. The defaults are gone,
and ``tests/test_cosim_run.py`` now writes the code, STANDBY and RECALIBRATE
through the bus of the ``d_cosim`` library in ngspice and checks the codes and
the mode after each. The walking-ones deck had passed with the faulty library,
because it drives no register write into ``clk_ctrl``.

9.4 Watchdog set during normal running in the comparison bench
--------------------------------------------------------------

In the first comparison runs ``pclk`` ran at 20 times ``clk_ctrl``, so 16
``pclk`` cycles passed between two beat edges and NO_CLOCK rose while the clock
ran. The beat flop was also reset by the synchronised reset, so it stood still
for the first three control cycles. The bench now runs ``pclk`` at ten times
``clk_ctrl``, the register note gives the limit on the ratio, and the beat flop
is reset by ``rst_n`` directly.

9.5 Held word left undriven after the code left the crossing
------------------------------------------------------------

Once the software code was taken from the word crossing, the first ``make
synth`` failed on an undriven net ``regs.held[6:2]``. The copy of the word held
in ``clk_ctrl`` was read only through a multiplexer whose FPC half was used
only while a new word arrived, when it selected the word just sent, so Yosys
removed the held FPC flops and left their net open. Only the command toggles
are held now, and FPC is taken from the arriving word.

9.6 Bus reset alone left a handshake half done
----------------------------------------------

The ``clk_ctrl`` side of the crossings was reset by ``rst_n`` alone. A bus
reset restarted the ``pclk`` side only, so the command toggles of the two sides
no longer agreed. After a RECALIBRATE the next word (the FPC that software
writes again after the reset) carried a second, spurious RECALIBRATE, and after
two FPC writes the register read 22 while the logic kept the written value.
The ``logic`` cases ``bus_reset_recalibrate`` and ``bus_reset_fpc`` showed
both on that RTL (``benches/logic.py`` cases run alone). Both sides of every
crossing and FPC in use are now reset by either reset, with a ``clk_ctrl``
synchroniser for the bus reset, and FPC in use moved from ``dll_ctrl`` into
the word crossing.

9.7 ENABLE 0 ran Preset and Calibrate after an rst_n pulse
-----------------------------------------------------------

The synchroniser of ENABLE was reset to 1 by ``rst_n``. With ENABLE written 0,
an ``rst_n`` pulse ran Preset and one control cycle of Calibrate with
``tdc_en`` and ``line_en`` high before the logic read 0 and entered Off
(``logic`` case ``enable_off_reset`` on that RTL). A reset value of 0 would
have delayed every start with ENABLE 1 by two control cycles, and with them
the start in lock of the ``agree`` bench. The synchroniser now has no reset.
The two edges that release ``dll_ctrl`` fill it with the register value, so
the start timeline is unchanged.

9.8 Decision path longer than half a control cycle
---------------------------------------------------

With ``early`` sampled on the falling edge of ``clk_ctrl`` and applied on the
rising edge, the step, the fine adder, the carry with FPC and the clamp had half
a control cycle. The routed logic took 8.6 ns for them at the slow corner
against 7.5 ns, and the code ports, decoded to thermometer form after the state
flops, missed the code register budget by up to 3.25 ns
(``doc/notes/flow.rst``, section 5). ``dll_ctrl`` now computes the next state
for both decisions a cycle ahead and selects one at the rising edge that
samples ``early`` (section 5), and the code registers copy only while
``clk_ctrl`` is low, which gives the ports four reference periods.

9.9 First decision after the coarse load taken on a line still in flight
------------------------------------------------------------------------

With the copy four reference periods after the control edge, the TDC word
reaches every cell for the CLK0 edge six periods after it, and the decision
sampled at the next control edge compares the edge launched then. At ss_hot
the high preset holds the line at 3.17 periods, so edges launched at the
preset code were still in the line when the word landed, and that first
decision was not one of the new code. The whole CI run of commit bc810df
showed it: the settling run from the high preset at ss_hot stepped down from
1/0, carried to coarse 0 and held 0/28 and 0/29, a pair that the transistor
cycles judged both late (phase errors of +10 and +34 ps), so
``lock_every_corner`` failed at ss_hot. The old crossing copied the word one
period after the control edge, which left the line six periods to flush.
``dll_ctrl`` and the cycle model now spend the first control cycle of Search
after a coarse load without a decision and without ``upd``, so the first
decision comes a whole control cycle after the word reached the cells. Lock
from reset takes one control cycle more.

On commit 99cbebb the ``loop`` bench at ss_hot (``signoff sim signoff/dll.toml
loop --corner ss_hot``, 20.7 minutes of wall time beside one other run, 1.63
GB) settled from both presets on 1/6 and 1/7 with TDC code 1, and its
transistor cycles bracketed lock: locked, TDC miss 0, line 0.988 of a period,
CLK90 error 5.84 ps, power 3.96 mW. The model and agree benches were not run
again on it.


9.10 Line stopped through reset
-------------------------------

The reset state held ``line_en`` low, Off reused it, and the Standby entry set
``upd`` and ``line_en`` low on one edge. With the line gated in ``dll_rx`` the
line, and with it every register window, would stay stopped through reset, so
the reset word would never reach the cells (review X6), and a Standby entry
could stop the line while the update latch still passed a word. ``line_en`` is
now high in the reset state and in Off, and the entry holds ``upd`` low for a
control cycle before ``line_en`` falls (section 4). The cycle model, the
``logic`` cases ``standby_relock`` and ``enable_off_reset``, the walk of the
``d_cosim`` library and ``tests/test_cosim_run.py`` follow. The loop model
retimes ``line_en`` as the gate does, and the relock counts are in
``doc/notes/model.rst``, section 6.3.

9.11 First learning rule moved the fitted corners
-------------------------------------------------

The first rule lowered a field after a single decision of the carry's own sign
and raised it after two of the other sign. Its dead band was one step wide, so
it pushed fields that the table had set well. In the carry drift of the model
bench (``carry_run`` of ``benches/model.py`` on the ``fit.json`` of each
``model`` run, with the table of the three corners) the worst moves went from
0.57, 0.50 and 0.49 fine steps to 1.59, 1.00 and 1.28 at tt, ss_hot and
ff_cold. At tt an upward carry of 0.13 steps lowered FPC_EVEN, and the
downward carry across the same boundary then moved -1.59 steps, because the fine steps near the ends of the range
differ and a field serves both directions. The rule now asks for two decisions
of one sign either way, which leaves moves between about zero and two steps
alone, and the fitted corners read 0.57, 0.50 and 0.49 again.

9.12 The first carry is never learned
-------------------------------------

Learning acts only after a carry, so the first carry across a boundary takes
the field as software wrote it. On the stand-in tt-ss_hot@0.7 the first carry
down from coarse 1 moved the line -2.25 fine steps with FPC_EVEN 20, where 22
suits that part, and the next carry across the same boundary, learned, moved
+0.70. The table now takes the stand-ins between the tt fit and each other fit
into the minimax of each TDC code and frequency (``doc/notes/carry_parity.rst``,
section 4), and that first carry moves -1.20 steps.

9.13 Line enable low before the first control edge
--------------------------------------------------

With ``line_en`` wired from the logic into ``dll_core``, a short co-simulated
deck read ``line_en`` at 0 V from the start until the first ``clk_ctrl``
edge. Verilator starts every flop at 0, and the asynchronous reset of
``dll_ctrl`` acts only on a falling edge of ``rst_n``, which starts low in the
decks, so the state held zeros rather than the reset word until a clock edge
took the reset branch. The divider rests in reset, so the line would have
stayed stopped through the whole reset. The state now holds ``line_stop``, the
complement of ``line_en``, so a state of zeros runs the line as the reset word
does. The same deck then read ``line_en`` high 35 ps after the start (the
bridge delay and the buffer). Silicon is not affected either way, since the
reset flops take their value while ``rst_n`` is low.

9.14 Code load locked on two periods
------------------------------------

A software code load skipped the TDC pass and started the search one reversal
short of LOCK. CODE_LOAD 15/31 at 533 MHz (tt) clamped to 9/31, where the line
is near two periods, and LOCK rose at 8/10 with the line at 1.997 periods, in
the RTL and in the cycle model alike. The guard of the start from reset, a
search from the TDC's lower bound, did not hold on this way into Search. The
pass now runs after a code load too, and the software code is taken only
within one coarse step of the TDC code. Further out, CODE_RANGE is set and the
search starts from the TDC code. The ``logic`` cases loading 15/31 and 0/0 at
400 and 533 MHz lock at 0.995 and 0.998 periods with CODE_RANGE set, and they
fail on the RTL before the guard (1.996 periods at 533 MHz, no LOCK at
400 MHz). A start in lock now reaches Search on edge 7 rather than edge 4.

A review then loaded 2/24 to 2/31 at ss_hot and 533 MHz, where the TDC reads 1. The
window of one coarse step took them, the line started at 1.44 to 1.52 periods and
the search locked at 5/10 to 5/12 on two periods, in the RTL and the model. One
step above the TDC code the guard now takes a fine code only up to 31 less the
FPC field of that boundary, so the loaded line is never longer than at the TDC
code and fine 31 (about 1.27 periods at ss_hot). The ``model`` row
``model_code_load_period`` loads every code that the guard takes at 400 and
533 MHz at every corner, and the ``logic`` cases ``code_load_3_31_533`` (flagged)
and ``code_load_3_8_533`` (taken) hold the bound in the RTL at tt.

9.15 Comparison bench changed the taps on the sampling edge
-----------------------------------------------------------

Once the code load ran a TDC pass, a random run of
``tests/cases/logic_compare.sv`` read overflow in the RTL and a clean word in
the model. The bench set ``q`` and raised ``clk_ctrl`` in the same time step,
and the candidate flops took the word computed from the taps before the
change, while the model took the new taps. The bench now sets the taps 1 ps
ahead of the edge, as the TDC settles them long before it.
