=================================
Livqs master DLL: design as built
=================================

1. Design
=========

Livqs locks a line of four equal delay cells to one period of the controller clock, so that each cell delays by a
quarter period. The receiver drives one clk0 node with four load-matched branches: the line, the CLK0 output buffer, the
detector reference and an auxiliary branch for the divider and the TDC. After reset the control logic runs one TDC pass,
loads the coarse code with the fine code at 0, and then moves the fine code on every decision of the bang-bang detector,
four units a step until the first reversal and one unit after it. The fine code carries into the coarse code at the ends
of its range. LOCK is asserted after four reversals and cleared by four decisions of one sign. The line keeps dithering
in lock, and only the published code is held.

This document describes where the design as built departs from the plan (architecture revision 2) and why. Each
block has its own note in ``doc/notes/``.

2. Changes from the plan
========================

The changes below were made while building the first loop. Each gives the reason and the bench that measures it.

2.1 Decision latency of one control cycle
-----------------------------------------

``early`` is sampled on the falling edge of ``clk_ctrl`` and acted on at the next rising edge, where the plan used one
rising-edge flop followed by the code register. Each decision therefore sees the code set by the previous one, the
latency is one control cycle, and the dither in lock is two codes. The plan's two-cycle latency gave a four-code dither
with runs of three decisions of one sign, so a drift of one unit could clear LOCK and the dither could exceed the CLK90
budget. The half-cycle path from the detector's retiming flop to the falling-edge flop is timed in the flow.

2.2 Code registers with a front latch, one master and two slaves
----------------------------------------------------------------

Every code bit has one front latch, one master latch and one slave latch per cell pair. The front latch samples ``d``
and ``upd`` at the CLK0 edge (the falling edge of CLK180 in lock). The master is open over the low half of CLK90 and
passes the sample on. The slaves of cells 1 and 3 are transparent from CLK90 rising to CLK180 rising, and those of
cells 2 and 4 from CLK180 rising to CLK90 falling, so each pair changes only in its idle quarter, and only in a period
whose ``upd`` was sampled high. The register clocks come from buffers on the cell outputs, because the clock pins
carry about 30 um of gate. Every cell output then drives one cell input and two buffer inputs, real or dummy. All the
register windows follow the line, so they shrink and grow with the code: a master open only between CLK90 falling and
CLK180 falling never opened at the shortest codes, and the loop could not leave the low preset (``codereg_failures.rst``,
failure 7). The ``codereg`` bench runs at the shortest and longest cell delay of each corner as well as at a quarter
period.

2.3 Fine unit of single-transistor capacitors
---------------------------------------------

Each of the 31 fine units is one pmos whose source and drain sit on its own code line, so a unit needs no switch and
adds no node. A pmos capacitor holds its channel only while its gate is below ``vdd - |Vtp|``, so it loads the rising
edge of its node more than the falling one. Twenty-one units sit on the fine driver's input and ten on its output, a
split taken from the cell bench, which balances the rising and falling range of the cell.

2.4 Regular pmos with lvt nmos
------------------------------

The cells, buffers and receiver use ``nfet_01v8_lvt`` with the regular ``pfet_01v8``. The kit's ``pfet_01v8_lvt`` has a
minimum length of 0.35 um, which made a NAND2 about 40 % slower than with the regular pmos at 0.15 um.

2.5 Detector complement input
-----------------------------

The StrongARM detector compares CLK360 with its complement, made by one inverter on the CLK360 node whose long nmos
delays the falling complement and sets the detector offset near zero. The detector input and this inverter stand in
for the next cell input on cell 4.

2.6 Supply node names
---------------------

ngspice replaces a node name past about the hundredth token of an instance line by a parameter of the same name, and
the signoff header defines ``vdd``. The parents ``dll_line`` and ``dll_core`` therefore name their supply ``vcc``, and
the benches name the top-level supply ``vpwr``.

3. Simulation cost
==================

The analog top ``dll_core`` holds 3,558 transistors, and the loop deck adds 43 kit buffers that drive the code,
control and reset lines. The code registers (1,656) and the TDC (992) hold three quarters of them. At tt a nanosecond of
simulated time costs 10 to 12 s of one ngspice thread with KLU, and a start that locks and then holds lock for 64
reference cycles needs 256 reference cycles (480 ns), so one start of the whole loop took 83 minutes. That is over the
30 minutes a corner for which the whole loop may stand, at tt as well, so the ``loop`` bench takes the two-run form at
every corner (section 4). The whole loop is ``make loop`` at tt. ``doc/loop_runtime.rst`` records the runs.

4. Loop check
=============

The ``loop`` bench (``benches/loop.py``) checks the loop at each corner in two runs. It first fits the analog model
of the loop at that corner with ``fit(where)`` of ``benches/fit.py`` (``doc/notes/model.rst``), from transistor runs
of one cell over the fit codes, of ``dll_core`` with the TDC pass inside it and at every code that the model walks
around lock, of the divider at 533 MHz and of the detector over a phase sweep. The fit runs two ngspice processes at
a time.

The settling run is ``dll_logic`` under Icarus, closed around that fitted model by the cocotb harness of the
``logic`` bench (``tb/logic_harness.py``, ``doc/notes/logic_bench.rst``). ``model/loop.py`` gives the reference
edges, the ``clk_ctrl`` edges with the fitted divider delays, the detector decision with the fitted offset and sign,
the TDC word of the pass inside the core and the code registers, and the RTL takes every decision. The cycle model
``model/control.py`` runs beside it on the same inputs and every difference is printed. Each run starts from reset
at 533 MHz, from the low and then from the high preset, runs until LOCK and then 64 control cycles more, and gives
the TDC code that was loaded, the cycle of LOCK, any drop of LOCK, the published code, and the shortest and longest
code of the hold, which is the dither pair.

Ten reference cycles of ``dll_core`` on transistors then run at each code of the dither pairs of both starts, and at
two fine units below and above the pair of the low start, with the code registers started at that code and the code
lines held by the kit buffers that the logic drives them with. These runs start from the preset voltages without an
operating point. The reference starts after 6 ns of rest, and a run fails if any cell output moves in the last
1.5 ns of it (``doc/notes/loop_check.rst``, failure 3). Each run gives the line delay of the first edge in periods (a
line that holds two periods reads 2), the CLK90 error of cycles 2 to 8, the detector decision of every cycle against
the phase error at the detector, and the supply power over the last four cycles.

The logic's power comes from OpenSTA on ``dll_logic`` synthesised on ``sky130_fd_sc_hd`` (``benches/synth.py``),
with the ``tt_025C_1v80`` Liberty at every corner. The activity is the VCD of a gate-level simulation of the
netlist, closed around the fitted model by the same harness, from the first rise of LOCK at 533 MHz for 256 control
cycles, so ``clk_ctrl`` runs at 66.6 MHz. The bus is idle in lock and ``pclk`` runs at 100 MHz, since the
specification names no bus clock (``benches/logic_power.py``).

The figures are taken as follows (``tworun.figures``). A decision is judged where the phase error is 10 ps or more,
as in the ``bbpd_decisions`` row.

=================== ================================================================================================
Figure              Run and rule
=================== ================================================================================================
``locked``          1 when both settling runs lock and hold without a drop or a range flag, every transistor run
                    counts one period, no judged decision has the wrong sign, at least one judged decision of each
                    sign was made, and the shorter code of each dither pair is never judged late nor the longer one
                    early
``tdc_miss_coarse`` settling runs: the TDC code against the published coarse code in lock, the larger
``lock_periods``    transistor runs at the dither pairs, the value furthest from 1
``clk90_error_ps``  transistor runs at the dither pairs, the worst cycle
``power_mw``        ``power_analog_mw`` plus ``power_logic_mw``
``power_analog_mw`` transistor runs at the dither pairs, the larger
``power_logic_mw``  OpenSTA on the synthesised logic with the activity of the gate-level lock
=================== ================================================================================================
