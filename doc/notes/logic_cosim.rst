=============================
dll_logic co-simulation
=============================

1. Wrapper
==========

``rtl/dll_cosim.sv`` wraps ``dll_logic`` for the ngspice ``d_cosim`` model. The
ngspice Verilator shim builds its bit masks from a 32-bit int, so every wrapper
port is 31 bits or narrower, and the 32-bit APB data buses are split in two
halves. The library is built by ``make cosim`` into ``build/cosim/dll_cosim.so``.

The wrapper ports are listed in the table below, each with its bits from bit 0
up.

================== === ==== ================================================================
Port               Dir Bits Contents from bit 0
================== === ==== ================================================================
``pins_in``        in  26   paddr0 to paddr5, pwrite, penable, psel, pclk, preset_high, q0 to
                            q10, early, rst_n, clk_ctrl, presetn
``wdata_low_in``   in  16   pwdata0 to pwdata15
``wdata_high_in``  in  16   pwdata16 to pwdata31
``test_in``        in  9    test_index0 to test_index7, test_en
``fine_out``       out 31   f0 to f30
``ctrl_out``       out 13   c0 to c8, upd, tdc_en, line_en, lock
``mon_out``        out 29   fine_pub0 to 4, coarse_pub0 to 3, fine0 to 4, coarse0 to 3,
                            overflow, underflow, loss, mode0 to 2, fpc0 to 4 (FPC_EVEN in use)
``apb_out``        out 18   prdata0 to prdata15, pslverr, pready
``rdata_high_out`` out 16   prdata16 to prdata31
================== === ==== ================================================================

Verilator orders the ports in its header by storage size, not by declaration,
and the shim takes each port from its top bit down. The resulting ``d_cosim``
pin order (67 inputs, 107 outputs) is given in the table below.

====== ======================================================================================
Vector Pins in order
====== ======================================================================================
input  pwdata15 ... pwdata0, pwdata31 ... pwdata16, test_en, test_index7 ... test_index0,
       presetn, clk_ctrl, rst_n, early, q10 ... q0, preset_high, pclk, psel, penable, pwrite,
       paddr5 ... paddr0
output lock, line_en, tdc_en, upd, c8 ... c0, prdata31 ... prdata16, f30 ... f0,
       fpc4 ... fpc0, mode2 ... mode0, loss, underflow, overflow, coarse3 ... coarse0,
       fine4 ... fine0, coarse_pub3 ... coarse_pub0, fine_pub4 ... fine_pub0, pready,
       pslverr, prdata15 ... prdata0
====== ======================================================================================

``test_en`` and ``test_index`` must be tied low in every bench except the pin
check. With ``test_en`` high, a ``test_index`` below 107 raises exactly that bit
of the outputs counted from ``f0`` (``f0`` to ``f30``, ``c0`` to ``c8``,
``upd``, ``tdc_en``, ``line_en``, ``lock``, ``fine_pub0`` up to ``fpc4``,
``prdata0`` up to ``prdata15``, ``pslverr``, ``pready``, ``prdata16`` up to
``prdata31``), and a ``test_index`` of 128 or more echoes the 67 inputs, counted
from ``paddr0`` through ``pins_in``, ``wdata_low_in``, ``wdata_high_in`` and
``test_in``, onto the first 67 of those outputs.

2. Transistor decks
===================

``sim/cosim.py`` holds the wrapper's pin layout, reads the pin order from
the header of the build, and writes the deck lines of the co-simulated logic.
``logic_block(vdd, preset_high, writes, write_start, pclk_period)`` gives the
model cards, the input and output bridges and the ``d_cosim`` instance, the
preset source, ``presetn``, the bus clock and the bus inputs, and the kit
``sky130_fd_sc_hd__buf_1``
buffers that drive the code lines ``d0`` to ``d39``, ``upd`` and ``tdc_en`` of
``dll_core``. Every output is bridged onto a node ``logic_<pin>`` for the bench
to save. The whole form of ``benches/loop.py`` and the ``agree`` bench call
it, and a bench that starts in lock passes its register writes (FPC, and CODE
with CODE_LOAD set) as ``(address, data)`` pairs, to land while its ``rst_n``
is still low.

``pclk`` runs at 100 MHz by default (the ``agree`` deck takes 500 MHz and stops
it after its writes with ``pclk_cycles``) from a source with 100 ps edges
through a kit buffer, first rising half a period after the start. ``presetn`` rises a quarter of a period after the start, and
the register reset ends at the second rising edge of ``pclk``. The APB inputs
are PWL sources into the input bridges, with each write taking a setup and an
access cycle and changing the lines on the falling edge of ``pclk``, so
``write_start`` must fall on one (a multiple of the period), no earlier than
two periods. A write lands at the rising edge one and a half periods after its
start.

Every bridge has explicit delays. The models are listed in the table below.

============== ============ =====================================================
Model          Kind         Settings
============== ============ =====================================================
``cosim_ctrl`` d_cosim      ``simulation`` = path of ``dll_cosim.so``, delay 20 ps
``bridge_in``  adc_bridge   both thresholds vdd/2, rise and fall delay 20 ps
``bridge_out`` dac_bridge   0 V to vdd, rise and fall time 20 ps
============== ============ =====================================================

The shim keeps its output state in static storage, so each ngspice process can
hold one instance of the library.

The whole-form deck of ``benches/loop.py`` from the low preset at tt was built
from the RTL of this note and run for its first 11 reference cycles (20.6 ns)
outside signoff, on the corner header of a ``loop`` run folder and the leaf
cells of the working tree, with the end time cut and a few logic nodes added to
the saved vectors. It ran to the end in 713 s of wall time on a loaded machine
(407 s for an earlier run of the same deck), with a peak of 1.83 GB. ``pclk``
toggled through its kit buffer from 5.1 ns, ``pready`` was high from the
start, and ``upd`` and FPC 22 appeared at the first ``clk_ctrl`` edge after
the reset release (15.9 ns). Before that edge the library drove those outputs
low, which fits Verilated flops that see no falling edge of ``rst_n`` at time
0. ``upd`` was low as well, so the code registers kept their preset. The loop
itself was not run.

3. Checks
=========

3.1 Pin check
-------------

``make walk`` runs ``benches/cosim_walk.py``. It reads the port lines of
Verilator's header, fails on any port over 31 bits, and compares the pin order
derived from the header with the instance and bridge lines of
``benches/cosim_walk.cir``. It then simulates the deck in 211 steps of 1 ns.
The first 107 steps raise each output pin alone, and the next 66 echo the
inputs with one extra input high at a time. The next 22 steps release reset with
``preset_high`` high, taps 0 to 2 set and ``early`` high, and clock the logic
through ten edges, with ``early`` moved low after edge 9 so that edge 10
samples it low. All 107 outputs are then
expected to show the preset, the TDC pass, the load of coarse 2, three search
steps (fine 4, 8 and 7), the mode and FPC 22. The last 16 steps clock ``pclk``
through the bus reset, write 5 into FPC, read it back, and read an unmapped
address, which must raise ``pslverr``. Every output node is read at 0.8 ns
into each step against vdd/2, and any difference fails the target with the
pin and step named. The planted bug ``tests/faults/cosim_pin_swap.patch`` swaps
``f3`` and ``f4`` inside the wrapper, and ``tests/test_cosim.py`` checks that
the walk then fails on both pins.

3.2 Register writes through the library
---------------------------------------

The pin check drives no register write into ``clk_ctrl``, so
``tests/test_cosim_run.py`` runs the library in a small ngspice deck with no
transistors. ``clk_ctrl`` runs at 66.7 MHz and ``pclk`` at 100 MHz, the taps
read coarse 2, ``early`` is held high and the high preset is selected.
``presetn`` rises at 1 ns and ``rst_n`` at 40 ns. Four writes from
``bus_sources`` load a software code of coarse 3 and fine 17 in reset, set and
clear STANDBY and issue RECALIBRATE, and the codes, the mode, ``line_en`` and
``tdc_en`` are checked after twelve chosen edges. The outputs show the preset
until the code write lands, the code from then on, Search at that code after
the TDC pass that follows the load, Standby holding fine 23 from edge 14 to 20 and the
search resuming at edge 22. The recalibrate lands at edge 25 and restarts the
search from the software code at edge 27, again with no TDC pass.

4. Build and deck failures
==========================

4.1 Library named ``.so``
-------------------------

The first ``ngspice vlnggen`` build of the wrapper from ``.sv`` sources wrote
a hidden library called ``.so`` and an object folder ``_obj_dir``. The script
takes the library name from the first argument that ends in ``.v`` and finds
none among ``.sv`` files. ``make cosim`` now links ``rtl/dll_cosim.sv`` into
``build/cosim`` as ``dll_cosim.v`` and passes that name first, which gives
``build/cosim/dll_cosim.so``. Verilator parses the linked file as
SystemVerilog like the others.

4.2 Port order differs from the declaration
-------------------------------------------

In the same build the generated header listed ``ctrl_out`` first, ahead of
``pins_in``, ``fine_out`` and ``mon_out``, although it is declared second.
Verilator groups the ports by storage size, and ``ctrl_out`` is the only 16-bit
one. A deck written in declaration order would have driven the fine code into
the coarse and control pins. The pin order in ``benches/cosim_walk.cir`` is
taken from the header, and ``make walk`` fails if the header and the deck ever
disagree. With ``dll_logic`` the header lists the four 16-bit ports first
(``wdata_low_in``, ``wdata_high_in``, ``test_in``, ``ctrl_out``,
``rdata_high_out``) and the wider ones after.

4.3 Read-back sampled the next step
-----------------------------------

The first unit test of the read-back check, on a synthetic table with four
points a step, failed on every step because the check took the first row at or
after the sample time, which belonged to the next step in that table. It
passed on the real 5 ps ngspice table only by the density of points. The check
now takes the last row at or before the sample time (``tests/test_cosim.py``).
