Standby entry, hold and restart
===============================

1. Design
---------

In Standby the line stops at its head, in the line branch of ``dll_rx``, while
the receiver, the divider, the detector's reference input and the TDC's clock
pins keep running. The code registers hold the word on their static slaves,
and the line restarts from that word. The logic enters and leaves Standby in
the order below, which is the order that the ``standby`` bench drives. Times
are in reference periods (T).

==== ================================================== ==============================================
Step Event                                              Time
==== ================================================== ==============================================
1    ``upd`` falls on a rising edge of ``clk_ctrl``     t0
2    ``line_en`` falls                                  a whole control cycle (8 T) or more after t0
3    two flops on CLK0 falling retime it, and the gate  the last whole pulse enters the line 0.64 to
     latch, open while CLK0 is low, stops the branch    1.51 T after step 2 (ss_hot)
4    the last pulse leaves CLK360, every tap rests low  2.21 to 3.08 T after step 2 (ss_hot)
5    ``line_en`` rises                                  any time later
6    the first whole pulse enters the line              1.64 to 2.52 T after step 5 (ss_hot)
==== ================================================== ==============================================

The times of steps 3, 4 and 6 are those of the restart runs at ss_hot
(section 3), read at ``line_en`` on the core's pin, over the eight phases.
With ``upd`` low for a control cycle the update latch holds 0, so no slave
window can open, and with every tap low the master window is shut. The word
then sits on the slaves' keepers alone, and the dynamic master holds nothing
that matters. The bench holds ``upd`` low from the start of each run, which
meets step 1 with more than a control cycle to spare, and keeps it low
through the restart, so the held word must come through the restart itself.

2. Testbench
------------

The ``standby`` bench (``benches/standby.py``) runs three cases, each at the
corners where it bites. The table below lists them with their rows.

============= ======================================================= ================ ================================
Case          Deck                                                    Corners          Rows (limit)
============= ======================================================= ================ ================================
Power         ``dll_core`` at 533 MHz, line running six periods, then tt               ``standby_power_ratio`` (0.5)
              ``line_en`` low for eleven
Restart       ``dll_core`` at 533 MHz, ``line_en`` falling four       ss_hot, ff_cold  ``standby_restart`` (0),
              periods in and rising seven periods later, both edges                    ``standby_restart_codes`` (0)
              at one of eight phases of a period
Hold          ``dll_codereg`` with its clock buffers, a word copied,  ss_hot           ``standby_hold`` (0)
              ``upd`` low a control cycle, then the taps stopped low
              and the inputs inverted for 5336 periods (10 us)
============= ======================================================= ================ ================================

The ``dll_core`` decks hold the code lines, ``upd`` (low from the start),
``tdc_en`` (low) and ``line_en`` through the kit ``buf_1`` buffers that the
logic drives them with, start the registers at the held code, and hold the
clock low for 4.5 ns to flush the ``uic`` start, as the cycle runs of the
``loop`` bench do. The held code is the lower code of the loop bench's dither
pair at the corner (2/12 at tt, 1/6 at ss_hot, 4/4 at ff_cold), close enough
to lock for a power figure and a restart.

The power is the mean of the ``vcc`` and ``vdd_line`` currents times the
supply over four whole reference periods, timed on ``clk0_pd``, once with the
line full and running and once from half a period after the line's last
edge. The logic's power is added to both. It comes from OpenSTA on the
synthesised ``dll_logic`` with the toggle rates of a gate-level lock around
the model table at tt (``sim/logic_power.py``, ``model/tt_table.json``).
In Standby no code moves and ``clk_ctrl`` still runs, so the lock's rates
are an upper bound for the logic in Standby, and the row compares
(standby + logic) with (running + logic). ``upd`` is low in both windows, so
the slaves copy nothing and the running power is a little below that of the
lock, which also errs towards a higher ratio.

A restart run counts, on ``clk0_line`` and on each of the four taps, runts
(``waves.runts``, 20 and 80 % of the supply), high pulses that differ from
the tap's median high time by more than a tenth of a period, a tap that still
moves from five periods after ``line_en`` falls until it rises or rests above
a fifth of the supply there, and a tap that does not rise within five
periods of ``line_en`` rising. The same runs count the code lines at the
cells (``xcore.a*``, ``xcore.b*``) that leave their held level by more than a
tenth of the supply from the first period to the end. The hold case counts
the register outputs ``q13_*`` and ``q24_*`` that do not hold the word when
the hold starts or move by more than a tenth of the supply during it, from
``.meas`` results of the deck. Its word alternates its bits, so each group
holds both levels.

3. Results
----------

The figures below come from ``signoff sim signoff/dll.toml standby --corner
CORNER`` on the schematic with the extracted fine unit, one run at each
corner, with the run folder ``build/signoff/dll.sim.standby/spec/standby/CORNER``.
The power at tt is given in the table below.

============================== ===========
Figure (tt, 533 MHz, 2/12)     Value
============================== ===========
Analog, line running           2.518 mW
Analog, line stopped           0.494 mW
Logic, lock's toggle rates     1.247 mW
Running, with the logic        3.765 mW
Standby, with the logic        1.740 mW
``standby.power_ratio``        0.462
============================== ===========

The row is met with 0.038 to spare, and the logic's share sets most of the
Standby figure. Taking the logic at its Standby activity rather than at the
lock's would lower the ratio, and so would the ``upd`` activity that the
running window leaves out.

Every restart run and the hold passed, as the table below gives with the
cost of each corner's runs. The ngspice time is the analysis time that the
bench prints, and the memory is the largest resident set of one run.

======== ============================= ========== ========== ======== ======= ========
Corner   Runs                          Tap faults Code lines Thread   Wall    Memory
                                                  moved      minutes  minutes GB
======== ============================= ========== ========== ======== ======= ========
tt       power                         \-         \-         1.72     1.97    1.70
ss_hot   eight restarts and the hold   0          0          23.30    12.47   1.70
ff_cold  eight restarts                0          0          18.49    9.81    1.70
======== ============================= ========== ========== ======== ======= ========

At ss_hot the hold kept every register output within 5.8e-7 of the supply of
its level (``standby.hold_move``) and took 7.6 thread-minutes (35,916 time
points at the 1 ns step), and each restart run took about 2 thread-minutes at
ss_hot and 2.3 at ff_cold. At ff_cold the last whole pulse entered the line
0.63 to 1.51 periods after ``line_en`` fell, the line's last edge left CLK360
2.12 to 2.99 periods after it, and the first pulse after the restart entered
1.64 to 2.51 periods after ``line_en`` rose. The entry and restart times
match those of ss_hot within a hundredth of a period, since the retiming
counts CLK0 edges, and the CLK360 time is shorter by the faster line. Every
run stopped exactly seven pulses.

4. Step
-------

The ``dll_core`` decks run at the count step of ``sim/spice.py``
(20 ps) and the hold at a 1 ns maximum step, with every source corner a
breakpoint. Each case was run again at half its step, outside signoff on the
header and netlist of the runs above, in ``build/halfstep/standby_CORNER*``.
The table below compares the two.

====================== ================================ ============== ============== ===========================
Case                   Figure                           Bench step     Half step      Cost at half step
====================== ================================ ============== ============== ===========================
Power, tt              ``standby.power_ratio``          0.4623         0.4629         2.87 thread-min, 1.70 GB
Restart, ss_hot        tap faults and moved lines       0 and 0        0 and 0        5.15 thread-min, 1.71 GB
                       (phases 0 and 0.5)
Restart, ss_hot        last pulse after ``line_en``     1.013, 1.514 T 1.013, 1.513 T same runs
                       falls (phases 0 and 0.5)
Restart, ss_hot        first pulse after ``line_en``    2.019, 2.520 T 2.019, 2.519 T same runs
                       rises (phases 0 and 0.5)
Hold, ss_hot           faults and worst move            0 and 5.8e-7   0 and 5.8e-7   8.12 thread-min, 0.73 GB
====================== ================================ ============== ============== ===========================

The ratio moves by 0.0007, under a fiftieth of its margin, and the restart
times by a thousandth of a period at most.

5. Failures met
---------------

No Standby case failed on the design. The divider did fail with the
reference stopped, since its TSPC stages lost their count within
microseconds at 125 C and gave stray ``clk_ctrl`` edges, and its stages are
now static (``div8_reset.rst``, section 7). The first hold deck
took a 100 ps step. At the 11 ms of analysis that a time point of
``dll_codereg`` costs, its 10 us would have taken about 18 minutes of one
thread. A 563 ns copy at a 1 ns step held the same word with the same
margins, so the bench takes the 1 ns step, and the half-step run above
confirms it.
