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

The reset ``rst_n`` is asynchronous and active low. It is asserted at once in
both clock domains and released through two flops on each clock.

The ports of ``dll_logic`` are listed in the table below.

================ === =======================================================================
Port             Dir Function
================ === =======================================================================
``clk_ctrl``     in  control clock
``rst_n``        in  asynchronous reset, active low
``early``        in  detector decision, 1 when the line is too short
``q[10:0]``      in  TDC taps
``preset_high``  in  preset select, static from reset to the coarse load
``pclk``         in  bus clock
``psel``         in  APB select
``penable``      in  APB enable
``pwrite``       in  APB write
``paddr[5:0]``   in  APB byte address
``pwdata[31:0]`` in  APB write data
``prdata[31:0]`` out APB read data, zero outside a read access
``pready``       out APB ready, always high
``pslverr``      out APB error
``c[8:0]``       out coarse thermometer, code n sets c0 to c(n-1)
``f[30:0]``      out fine thermometer, code n sets f0 to f(n-1)
``upd``          out code registers capture while high
``tdc_en``       out TDC enable
``line_en``      out line enable
``lock``         out LOCK on ``clk_ctrl``
``coarse``       out coarse code, binary, 0 to 9 (monitor)
``fine``         out fine code, binary, 0 to 31 (monitor)
``coarse_pub``   out published coarse code (monitor)
``fine_pub``     out published fine code (monitor)
``loss``         out sticky loss of lock (monitor)
``underflow``    out TDC tap 0 clear at the coarse load
``overflow``     out TDC tap 10 set at the coarse load
``mode[2:0]``    out mode, as in the STATUS register (monitor)
``fpc[4:0]``     out fine units per coarse step in use (monitor)
================ === =======================================================================

``dll_ctrl`` takes the register block's outputs (``enable``, ``standby``,
``recalibrate``, ``loss_clear``, ``fpc_load``, ``fpc_value``, ``code_load``,
``load_coarse``, ``load_fine``) on ``clk_ctrl`` and gives ``ctrl_rst_n``, its
synchronised reset, to the control side of ``dll_regs``.

The behavioural loop ``tb/behav_loop.sv`` places ``dll_ctrl`` alone and leaves
the register inputs other than ``fpc_load`` and ``fpc_value`` open. Icarus
reads them as z, and every one of them is only tested by an ``if``, which
takes the else branch on an unknown condition, so the bench runs the sequence
from reset as with the register reset values (section 9). That bench should
tie ``enable`` high and the others low. It also probes ``state`` and
``preset_active`` inside ``dll_ctrl``, and both names are kept.

2. Start-up sequence
====================

The sequence is counted in rising ``clk_ctrl`` edges after ``rst_n`` rises, as
shown in the table below. From reset until the load the outputs carry the
preset code (coarse 0 and fine 0 for ``preset_high`` low, coarse 9 and fine 31
for high), and ``upd`` is held high so the code registers take the preset.

==== ==============================================================
Edge Action
==== ==============================================================
1, 2 reset synchroniser releases
3    ``line_en`` rises, preset held
4    ``tdc_en`` rises, ``upd`` falls, mode Calibrate
6    ``q[10:0]`` is registered, a full cycle before ``tdc_en`` falls
7    ``tdc_en`` falls, coarse = TDC code, fine = 0, ``upd`` high, mode Search
8    first search decision
==== ==============================================================

The TDC launches on the first CLK0 edge after ``tdc_en`` rises and samples on
the next, so the taps are settled long before edge 6.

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
Preset       on        low        high       preset code
Calibrate    on        high       low        preset code, then the TDC or software code at the end
Search       on        low        on change  gear-shifted bang-bang search, LOCK low
Locked       on        low        on change  dither between two codes, published code held
Standby      off       low        low        codes, published code and search state held
Fault        on        low        low        held at the bound, LOCK low
Recalibrate  on        low        high       preset code, as Preset
Off          off       low        high       preset code, all state cleared except FPC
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
Calibrate        third cycle, CODE_LOAD set                     Search, software code
Calibrate        third cycle, tap 0 clear or tap 10 set         Fault
Calibrate        third cycle, otherwise                         Search, TDC code
Search           fourth reversal counted                        Locked
Locked           fourth decision of one sign                    Search, LOSS set
Search, Locked   STANDBY high                                   Standby
Standby          STANDBY low                                    Search
Fault            none                                           stays
================ ============================================== ===========================

A STANDBY write during Preset, Calibrate or Recalibrate takes effect once the
code is loaded. In Fault it is ignored. The edge that enters Standby makes no
decision and sets ``upd`` low, so the code registers keep the code of the last
decision.

Standby keeps every search flop. The edge that leaves it makes no decision, and
the next one is the first decision. If LOCK was high on entry, the reversal
count restarts one short of four, so LOCK rises at the first reversal after the
exit. Without drift the first decision is a reversal around the held pair, and
LOCK rises at the fourth rising edge after the write. That is 24 to 32
reference cycles from the write, since a control cycle is eight reference
cycles and the write lands 0 to 8 reference cycles before the first edge. A run
of four decisions of one sign clears the count as in the search.

The software code load (CODE_LOAD) takes LOAD_COARSE (clamped to 9) and
LOAD_FINE in place of the TDC result at the end of Calibrate, clears the range
flags and never enters Fault. The search then starts in unit steps, and the
reversal count starts one short of four, so LOCK rises at the first reversal.

5. Search and carry
===================

``early`` is sampled on the falling edge of ``clk_ctrl``, half a cycle after the
code update, and the decision is applied on the next rising edge. Each decision
therefore sees the code set by the previous one. The latency is one control
cycle and the loop dithers between two adjacent codes in lock. Note that the
falling edge of ``clk_ctrl`` comes from the same CLK0 edge that can update
``early`` at the detector's retiming flop, so the flow must time this path with
the divider delay included.

The search constants are given in the table below.

============================== ===========================================
Quantity                       Value
============================== ===========================================
Step before the first reversal 4 fine units
Step from the first reversal   1 fine unit (kept until the next load)
Fine range                     0 to 31
Coarse range                   0 to 9
FPC at reset                   22, then the FPC register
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

A run of four same-sign decisions also clears the reversal count before LOCK,
so a slow approach after the gear shift does not count towards lock. LOSS is
set only when LOCK falls this way, and stays set until a write of 1 to LOSS,
``rst_n`` or ENABLE low.

6. Published code
=================

The published code is the lower of the last two line codes. After a step up it
is the code before the step, after a step down it is the new code. While the
line dithers between n and n + 1 the published code stays at n, and it moves
only when the dither pair moves. The load sets it to the loaded code.

7. Cycle model
==============

``model/control.py`` is a cycle model of ``dll_logic``. ``Control(preset_high)``
stands just after reset release. ``negedge(early)`` and ``posedge(q)`` apply one
edge of ``clk_ctrl``, after which the attributes ``coarse``, ``fine``,
``coarse_pub``, ``fine_pub``, ``upd``, ``tdc_en``, ``line_en``, ``lock``,
``loss``, ``underflow``, ``overflow``, ``mode``, ``fpc``, ``c`` and ``f`` hold
the RTL outputs. ``write(name, value)`` and ``read(name)`` access one register
field by the lower-case names of ``doc/notes/logic_regs.rst``, and
``write_register`` and ``read_register`` make whole bus accesses and return
PSLVERR. ``idle(cycles)`` stands for ``pclk`` cycles with ``clk_ctrl``
stopped.

The clock-domain side is exact. The bus side assumes that a write lands more
than one ``pclk`` cycle before the next rising edge of ``clk_ctrl`` and that
``pclk`` runs at least four times as fast as ``clk_ctrl``, so that an
acknowledge is seen before the following edge. ``tests/test_logic_model.py``
runs ``dll_logic`` under Icarus from the stimulus of
``tests/cases/logic_compare.sv`` (``clk_ctrl`` at 25 MHz, ``pclk`` at 250 MHz
in simulation time) and compares every output after every edge, and every
read, with the model: one scripted run through all eight modes, eight random
runs of 400 control cycles with register traffic, and a run that stops the
clock for 4 and for 20 ``pclk`` cycles. All of them match, and so did 120
further random runs of 600 control cycles made once outside the test suite.
The watchdog is compared only well away from its threshold, because the model
sets NO_CLOCK at 16 counted cycles and the RTL counts from the last beat edge
seen through its synchroniser, two to three ``pclk`` cycles later.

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
Cells               950
Area                9079 um2
Flip-flops          187
Latches             0
Undriven nets       0
=================== ===========

``make reset-test`` runs ``tb/reset_test.sv`` under Icarus from both presets.
It drives every input to a known level, asserts ``rst_n``, releases it after
four control cycles, runs twelve control cycles and reads every register, and
counts the output bits that were ever x or z from the assertion on. It prints
``reset_unknown_outputs = 0``. ``tb/reset_test.py`` gives the count to other
benches through ``run(folder)``.

9. Behavioural loop
===================

``make behav`` runs ``tb/behav_loop.sv`` under Icarus with behavioural
stand-ins for the line (cell delay 250 ps + 100 ps per coarse step + 4.5 ps per
fine unit, codes taken on CLK90 and CLK180 while ``upd`` is high), the detector
(CLK360 sampled on CLK0, then one retiming flop), the divider (150 ps delay) and
the TDC. It is a debugging aid for the logic and never a sign-off bench. The
results of ``make behav`` are given in the table below. Lock is counted in
control cycles from reset release, relock in control cycles from the frequency
step, and the last column is the line delay at the published code minus the
period.

========== ====== ==== =========== ======== ============ ==================
MHz        Preset TDC  Lock cycles Relock   Published    Line error
========== ====== ==== =========== ======== ============ ==================
533        low    2    17                   2/4          -4.2 ps
533        high   2    17                   2/4          -4.2 ps
400        low    3    20                   3/16         -12.0 ps
400        high   3    20                   3/16         -12.0 ps
533 to 493 low    2    17          13       2/12         -12.4 ps
400 to 330 low    3    20          34       4/23         -16.3 ps
330 to 400 low    5    15          33       3/16         -12.0 ps
100        low    9    none                 9/0          overflow
========== ====== ==== =========== ======== ============ ==================

The two presets give the same counts because the behavioural TDC does not
depend on the line state. At 100 MHz the TDC reads overflow, so coarse 9 is
held and LOCK stays low. The steps to 330 and back to 400 MHz each pass a
carry. LOCK fell during every frequency step and came back, and never fell in
the 64 cycles held after lock. The table was reproduced unchanged with the
``dll_ctrl`` of this note.

10. Design failures
===================

10.1 Behavioural loop lost its probes
-------------------------------------

The first build of ``dll_ctrl`` with its state in one packed structure failed
to compile under ``tb/behav_loop.sv``, which reads ``dut.state`` and
``dut.preset_active``. The loop bench's settling run compiles the same bench,
so it would have failed at every corner. Both names are now signals of
``dll_ctrl`` driven from the structure.

10.2 Code load written in two accesses arrived late
---------------------------------------------------

With CODE_LOAD first placed in CTRL, a start in lock wrote the code and the
load bit in two accesses. The second waited for the first to cross, reached
``clk_ctrl`` at the eighth rising edge after reset release, one after the
coarse load, and the TDC code was loaded instead. CODE_LOAD is now bit 15 of
CODE, so one access carries the code and its load bit and reaches ``clk_ctrl``
at the fifth edge.

10.3 Port default values ignored in the co-simulation library
---------------------------------------------------------------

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

10.4 Watchdog set during normal running in the comparison bench
---------------------------------------------------------------

In the first comparison runs ``pclk`` ran at 20 times ``clk_ctrl``, so 16
``pclk`` cycles passed between two beat edges and NO_CLOCK rose while the clock
ran. The beat flop was also reset by the synchronised reset, so it stood still
for the first three control cycles. The bench now runs ``pclk`` at ten times
``clk_ctrl``, the register note gives the limit on the ratio, and the beat flop
is reset by ``rst_n`` directly.
