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

This document describes where the design as built departs from the plan (architecture revision 3) and why. Each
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

2.2 Code registers with windows from line taps
----------------------------------------------

Every code bit has one master latch and one slave latch per cell pair, and each slave drives its code line through
one inverter. The master is open while CLK90 is low and CLK180 high, the slaves of cells 1 and 3 while CLK90 is high
and CLK180 low, and those of cells 2 and 4 while CLK180 is low and CLK270 high. Every window is taken from two line taps
one cell apart, so it lasts one cell delay, or a period less one cell delay, and never closes between the shortest
code and the high preset at 400 to 533 MHz. One ``upd`` latch, open while CLK180 is high, gates both slave groups, and
the ``upd`` pin also gates the group of cells 2 and 4. Each pair therefore changes only in its idle quarter and only
in a period whose ``upd`` was sampled high. The register clocks come from buffers on the cell outputs, because the
clock pins carry about 30 um of gate, and every cell output drives one cell input and two buffer inputs, real or
dummy.

The plan's front latch at CLK0 and the first windows, whose cells 2 and 4 closed where a cell delays half a period
(476 MHz at tt from the high preset), were removed. The master is dynamic and each slave keeps its bit with a keeper
from its own code line, which cut the block from 1,656 to 688 transistors. ``doc/notes/codereg_design.rst``
gives the windows and ``codereg_failures.rst`` the failures met. The ``codereg`` bench sweeps the cell delay across
half a period at 533 and 400 MHz, and the ``powerup`` bench starts ``dll_core`` from alternating latch states in both
banks.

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

2.7 Start in lock through the software code load
------------------------------------------------

The bus reset ``presetn`` is separate from the DLL reset ``rst_n``. Software can write FPC and CODE with CODE_LOAD
while ``rst_n`` holds the DLL in reset, and the code lines take that code from the write on. On release the TDC pass
still runs. When the loaded code lies within the guard's window, one coarse step below the TDC's code, at it, or one step
above it up to the fine code that matches the TDC's code at fine 31, Search starts at the loaded code
with the one-unit step and LOCK rises at the first reversal. Otherwise CODE_RANGE is set and Search starts from the
TDC's code at fine 0, as after reset, so a code load can never lock the line on two periods. The ``agree``
bench starts ``dll_core`` in lock this way (``doc/notes/logic_regs.rst``).

2.8 FPC written by software for each corner
-------------------------------------------

A carry moves the coarse code by one and the fine code by FPC units the other way. The coarse step differs between the
corners (about 16 fine units at ff_cold to 23 at ss_hot) and between the boundaries above even and above odd coarse
codes (at ff_cold 16 units above coarse 4 and 6, 18 to 19 above coarse 3 and 5), so one FPC cannot hold a carry within
two fine steps at every corner. The FPC register therefore holds two fields, FPC_EVEN for the carries across a boundary
whose lower coarse code is even and FPC_ODD for those whose lower code is odd, and ``dll_ctrl`` applies the field of the
boundary it crosses in either direction. Software writes both fields from the table of ``model/fpc.py`` (TDC code and
frequency) once the TDC pass has loaded the coarse code. The ``model`` bench applies the rule at every corner and
prints the move of a carry as ``carry_jump_steps`` (``doc/notes/model.rst``, section 4, and
``doc/notes/carry_parity.rst``).

2.9 TDC replica with sampling latches
-------------------------------------

The TDC samples its eleven taps with latches of eight transistors in place of kit flops, each replica cell carries two
buffer inputs as the line does, and two NAND2 gates ahead of the strobe set the replica's offset against the line. The
block holds 772 transistors. ``doc/notes/tdc_replica.rst`` gives the offsets at each corner.

2.10 Drawn fine unit
--------------------

The fine unit is drawn by ``layout/dll_fine.tcl`` (``doc/notes/fine_layout.rst``), and ``signoff/dll.toml`` gives
``dll_fine`` its layout, so every bench that holds the line simulates Magic's extraction of it (capacitance only) in
place of the 2 fF wire estimate that the schematic carried. The extraction adds 9.5 fF to the driver's input and 6.8 fF
to its output, which slows the cell by 56 ps at tt and 85 ps at ss_hot at fine code 0 in the ``fine`` bench
(``doc/notes/fine_bench.rst``). The TDC's replica cells, which are not drawn, carry the same two capacitances so that
the replica keeps its offset against the line (``cells/dll_tdc.spice``). The slower cell moved the TDC codes down by
one at tt and ff_cold (at 533 MHz 2 at tt, 1 at ss_hot and 4 at ff_cold), and showed an alternation of the coarse step
that one FPC could not serve (section 2.8).

3. Simulation cost
==================

The cost of a transient grows with the devices in the deck, idle or not, and its time points follow the maximum step.
Every deck that measures time takes its solver settings from ``sim/spice.py`` (``doc/notes/solver_study.rst``):
trap integration, KLU, reltol 1e-3 and ``bypass=1``, a maximum step of 2.5 ps for the ``dll_core`` cycle decks and
the detector, receiver and divider decks, 5 ps for the cell, line and phases decks, and 20 ps for the count rows of the
TDC. A bench on another step records a run at half of it in its note.

With the code registers cut and the TDC's idle units merged, ``dll_core`` holds about 2,800 devices, and a deck that
never runs a TDC pass takes the core without its TDC but with the TDC's two one-shot flops on ``clk0_aux``
(``fit.lean_core``). At tt a simulated nanosecond of that deck costs about 7 s of one ngspice thread at the 10 ps step
of the ``agree`` bench. A start of the whole loop (480 ns) took 83 minutes, over the 30 minutes a corner for which
the whole loop may stand, so the ``loop`` bench takes the two-run form at every corner and the whole loop is ``make
loop`` at tt. One ``agree`` run simulates about 360 ns, and on the extracted fine unit its fit and core run took
about 35 minutes of one thread a corner (``notes/agree.rst``), so CI runs it at every corner beside the other
benches.
``doc/loop_runtime.rst`` records the runs, their wall time and peak memory.

Decks over 1 GB take a share of a machine-wide memory pool of 20 GB (``sim/memory.py``), so the benches that run
in parallel under ``signoff run -j 12`` never hold more than the machine has.

4. Loop check
=============

The ``loop`` bench (``benches/loop.py``) checks the loop at each corner in two runs. It first fits the analog model
of the loop at that corner with ``fit(where, walk=(533, 533))`` of ``sim/fit.py`` (``doc/notes/model.rst``):
the TDC pass of ``dll_core`` and the line at two anchor codes, the cells of the coarse codes around the 533 MHz TDC
code, the divider at 533 MHz, the detector over a phase sweep, and ``dll_core`` at the codes of the model's 533 MHz
lock and one fine code either side. The fit runs two ngspice processes at a time.

The settling run is ``dll_logic`` under Icarus, closed around that fitted model by the cocotb harness of the
``logic`` bench (``tb/logic_harness.py``, ``doc/notes/logic_bench.rst``). ``model/loop.py`` gives the reference
edges, the ``clk_ctrl`` edges with the fitted divider delays, the detector decision with the fitted offset and sign,
the TDC word of the pass inside the core and the code registers, and the RTL takes every decision. The cycle model
``model/control.py`` runs beside it on the same inputs and every difference is printed. Each run starts from reset
at 533 MHz, from the low and then from the high preset, with FPC written by the bring-up rule once the mode reads
Search, runs until LOCK and then 64 control cycles more, and gives the TDC code that was loaded, the cycle of LOCK,
any drop of LOCK, the published code, both FPC fields, and the shortest and longest code of the hold, which is the
dither pair.

Ten reference cycles of ``dll_core`` on transistors then run at each code of the dither pairs of both starts, and
four at two fine units below and above the pair of the low start (carried with the FPC field of the boundary crossed), with the code registers started at that code and
the code lines held by the kit buffers that the logic drives them with. These runs start from the preset voltages
without an operating point. The reference starts after 4.5 ns of rest, and a run fails if any cell output moves in
the last 1.5 ns of it (``doc/notes/loop_check.rst``, failure 3). Each run gives the line delay of the first edge in
periods (a line that holds two periods reads 2) and the detector decision of every cycle against the phase error at
the detector. The ten-cycle runs also give the CLK90 error of cycles 2 to 8 and the supply power over the last four
cycles. The outer runs need only their first edge and the judged decisions of the two edges after it.

``tdc_en`` is low in every cycle run, so the decks take the core without its TDC but with the TDC's two one-shot
flops on ``clk0_aux`` (``fit.lean_core``), which are the only TDC devices that move. The supply current of the
resting TDC comes from its operating point with ``clk`` and ``en`` low (``tdc_idle``, 0.08 uW at tt) and is added to
the power of each ten-cycle run.

The logic's power comes from OpenSTA on ``dll_logic`` synthesised on ``sky130_fd_sc_hd`` (``benches/synth.py``),
with the ``tt_025C_1v80`` Liberty at every corner. The activity is the VCD of a gate-level simulation of the
netlist, closed around the fitted model by the same harness, from the first rise of LOCK at 533 MHz for 256 control
cycles, so ``clk_ctrl`` runs at 66.6 MHz. The bus is idle in lock and ``pclk`` runs at 100 MHz, since the
specification names no bus clock (``sim/logic_power.py``).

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
