===========================
dll_ctrl control logic
===========================

1. Design
=========

``dll_ctrl`` (``rtl/dll_ctrl.sv``) runs on ``clk_ctrl``, which is CLK0 divided by
eight. It loads the coarse code from one TDC pass, searches the fine code with
the bang-bang detector, carries into the coarse code at the ends of the fine
range, and asserts LOCK once the decisions keep reversing. The line keeps
dithering in lock. Only the published code, which the slave lines copy, is
held.

The reset ``rst_n`` is asynchronous and active low. It is asserted at once and
released through two flops on ``clk_ctrl``. The register block on ``pclk`` and
the no-clock watchdog are not part of this module.

The ports are listed in the table below.

=============== === =======================================================================
Port            Dir Function
=============== === =======================================================================
``clk``         in  control clock (``clk_ctrl``)
``rst_n``       in  asynchronous reset, active low
``early``       in  detector decision, 1 when the line is too short
``q[10:0]``     in  TDC taps
``preset_high`` in  preset select, static from reset to the TDC load
``fpc_load``    in  loads ``fpc_value`` into FPC (tied low until the register block exists)
``fpc_value``   in  fine units per coarse step, 5 bits
``c[8:0]``      out coarse thermometer, code n sets c0 to c(n-1)
``f[30:0]``     out fine thermometer, code n sets f0 to f(n-1)
``upd``         out code registers capture while high
``tdc_en``      out TDC enable
``line_en``     out line enable, high from the first cycle after reset release
``lock``        out LOCK
``coarse``      out coarse code, binary, 0 to 9 (monitor)
``fine``        out fine code, binary, 0 to 31 (monitor)
``coarse_pub``  out published coarse code (monitor)
``fine_pub``    out published fine code (monitor)
``underflow``   out TDC tap 0 clear at the load
``overflow``    out TDC tap 10 set at the load
=============== === =======================================================================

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
4    ``tdc_en`` rises, ``upd`` falls
6    ``q[10:0]`` is registered, a full cycle before ``tdc_en`` falls
7    ``tdc_en`` falls, coarse = TDC code, fine = 0, ``upd`` high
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
loads coarse 9. Either flag stops the sequence with the code held, ``upd`` low
and LOCK low until the next reset.

4. Search and carry
===================

``early`` is sampled on the falling edge of ``clk``, half a cycle after the code
update, and the decision is applied on the next rising edge. Each decision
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
Step from the first reversal   1 fine unit (kept until reset)
Fine range                     0 to 31
Coarse range                   0 to 9
FPC at reset                   22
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
so a slow approach after the gear shift does not count towards lock.

5. Published code
=================

The published code is the lower of the last two line codes. After a step up it
is the code before the step, after a step down it is the new code. While the
line dithers between n and n + 1 the published code stays at n, and it moves
only when the dither pair moves. The load sets it to the loaded code.

6. Co-simulation wrapper
========================

``rtl/dll_cosim.sv`` wraps ``dll_ctrl`` for the ngspice ``d_cosim`` model. The
ngspice Verilator shim builds its bit masks from a 32-bit int, so every wrapper
port is 31 bits or narrower. ``fpc_load`` is tied low. The library is built by
``make cosim`` into ``build/cosim/dll_cosim.so``.

Verilator orders the ports in its header by storage size, not by declaration,
and the shim takes each port from its top bit down. The resulting ``d_cosim``
pin order is given in the table below, with the outputs in the order
``ctrl_out``, ``fine_out``, ``mon_out``.

======== ==== ==================================================================
Vector   Pins Order
======== ==== ==================================================================
input    23   clk rst_n early q10 ... q0 preset_high test_en test_index6 ... test_index0
output   13   lock line_en tdc_en upd c8 ... c0
output   31   f30 ... f0
output   20   underflow overflow coarse3 ... coarse0 fine4 ... fine0
              coarse_pub3 ... coarse_pub0 fine_pub4 ... fine_pub0
======== ==== ==================================================================

``test_en`` and ``test_index`` must be tied low in every bench except the pin
check. With ``test_en`` high, a ``test_index`` below 64 raises exactly that bit
of the 64 outputs counted from ``f0`` (``f0`` to ``f30``, ``c0`` to ``c8``,
``upd``, ``tdc_en``, ``line_en``, ``lock``, ``fine_pub0`` up to ``underflow``),
and a ``test_index`` of 64 or more echoes the 23 inputs onto ``f0`` to ``f22``.

Every bridge has explicit delays. The models are listed in the table below.

============== ============ =====================================================
Model          Kind         Settings
============== ============ =====================================================
``cosim_ctrl`` d_cosim      ``simulation`` = path of ``dll_cosim.so``, delay 20 ps
``bridge_in``  adc_bridge   both thresholds vdd/2, rise and fall delay 20 ps
``bridge_out`` dac_bridge   0 V to vdd, rise and fall time 20 ps
============== ============ =====================================================

In the transistor benches each ``bridge_out`` node drives a kit
``sky130_fd_sc_hd__buf_2`` before any analog block. Bench scripts get the model
cards, both bridges and the instance from ``cosim_block()`` in
``benches/cosim_walk.py``, which reads the pin order from the header of the
build and ties the test pins to ground. The shim keeps its output state in
static storage, so each ngspice process can hold one instance of the library.

7. Pin check
============

``make walk`` runs ``benches/cosim_walk.py``. It reads the port lines of
Verilator's header, fails on any port over 31 bits, and compares the pin order
derived from the header with the instance and bridge lines of
``benches/cosim_walk.cir``. It then simulates the deck in 108 steps of 1 ns.
The first 64 steps raise each output pin alone, and the next 22 echo the inputs
with one extra input high at a time. The last 22 steps release reset with
``preset_high`` high, taps 0 to 2 set and ``early`` high, and clock the logic
through ten edges, with ``early`` low from edge 9. All 64 outputs are then
expected to show the preset, the TDC pass, the load of coarse 2 and three
search steps (fine 4, 8 and 7). Every output node is read at 0.8 ns into each
step against vdd/2, and any difference fails the target with the pin and step
named. The planted bug ``tests/faults/cosim_pin_swap.patch`` swaps ``f3`` and
``f4`` inside the wrapper, and ``tests/test_cosim.py`` checks that the walk
then fails on both pins.

8. Behavioural loop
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
the 64 cycles held after lock.
