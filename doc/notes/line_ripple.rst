=================================
Line under supply ripple
=================================

1. Testbench
============

The ``line`` bench (``benches/line.py``) holds ``dll_line`` with every load
it has in ``dll_core``: the next cell input and two buffer inputs on every
cell output, the register clock buffers, both output buffers with their
capture flops and 50 fF of route, the detector on CLK360 and its complement
inverter. The receiver drives ``clk0_line`` and ``clk0_out`` from a 50 ohm
source with 60 ps edges and 0.4 pF of pad, and its other branches carry the
detector, the divider and the branch dummies of ``dll_core``. Each of the 80
code lines is driven by its own kit ``buf_2``, as the code registers drive
them. The line, its buffers and the dummies sit on ``vdd_line``, and the
receiver, the flops and the code drivers on the main supply. The two are
equal unless the corner gives ``vdd_line`` as a parameter
(``doc/crossings.rst``, section 4), and each tap is read at half the supply
of the stage that drives it.

Three loads are held as estimates, so that the deck stays near 0.9 GB. The
register clock pins are capacitors of 8.4 fF/um2 of channel and 0.5 fF/um of
overlap, summed from the gates on each clock port of ``dll_codereg`` when the
deck is written. The TDC is replaced by its launch and strobe flops, which are
all that ``clk0_aux`` sees while ``en`` is low. The logic's capture flop on
``early`` and its clock pin on ``clk_ctrl`` are 5 fF each.

2. Lock code
============

The bench finds its own code for each frequency in two steps. A cell deck of
the ``cell`` bench runs both fine ends of the coarse codes from the typical
guess of the lower target to one code above the guess of the higher one (all
ten codes when the guess misses or the highest code of the plan still starts
below the target). Each line cell drives one more buffer input than the cell
deck's measured cell, so the line's cells are slower, by three fine units at
tt and by 2.5 % at ss 1.71 V -40 C. The estimate therefore aims at a cell
3 % faster than a quarter period (``LINE_LOAD``). It is the highest coarse
code whose fine 0 delay is at most that aim, as the TDC loads it on the
line, with the fine code interpolated, and the sweep is centred on it.

The line then runs at the target frequency through five fine codes, one code
a reference cycle after one warm-up cycle at the first code. Each bank takes
its code in its own idle quarter, as the code registers do. At 533 MHz bank a
(cells 1 and 3) changes 320 ps before the cycle's ``clk0_line`` edge and bank
b (cells 2 and 4) 130 ps after it, so every rising edge crosses the whole
line at one code. At 400 MHz the idle quarters are 156 ps longer, and both
changes move by half of that, to 398 and 208 ps. A cell delay counts only
when its input edge comes at least 250 ps after its bank changed and its
output edge before the bank's next change, and the run fails otherwise. The
first sweep of a frequency expects its ``clk0_line`` edges 100 ps after the
source edges, and every later sweep expects them at the receiver delay that
the sweep before it measured in its warm-up cycle. A sweep whose edges leave
their windows runs once more on the measured receiver delay, when that
differs from the expected one by more than 20 ps. The code whose rising line
delay is nearest one period is taken. A sweep that does not bracket the
period moves by its own width, at most twice, and a sweep that neither
brackets the period nor ends at a fine end fails the run. The falling edge
of a cycle crosses cells 3 and 4 after their bank has moved on, so the sweep
gives rising delays alone.

3. Figures
==========

The ripple is 50 mV peak at 20 MHz on ``vdd_line`` from a bench supply. The
supply sits at its crest from the start, and the ripple starts there after
one warm-up cycle and two quiet cycles and runs half a ripple period, from
the crest to the trough (25 ns). The line follows the supply within a
reference cycle, so this half period holds the whole peak to peak. The
figures are listed in the table below. Edges are taken at half the supply.

=========================== ==================================================================
Figure                      Rule
=========================== ==================================================================
``clk90_djpp_ps``           peak to peak of CLK90_OUT rising less the CLK0_OUT rising before
                            it, over the ripple, the larger of 400 and 533 MHz
``clk90_djpp_400_ps``       the same at 400 MHz alone (``_533_`` at 533 MHz)
``dcd_pct``                 high time of CLK90_OUT less that of ``clk0_line``, in percent of
                            the period, in the cycle of the lock code in the 533 MHz sweep
``lock_coarse_400`` ...     the code of each frequency
=========================== ==================================================================

The run log also gives the peak to peak of the falling edges and of the
quiet cycles, where only the solver's own scatter remains. Bank a holds the
cycle's code from 320 ps before its ``clk0_line`` edge to 320 ps before the
next one, so both edges of CLK90_OUT in the duty cycle cross cell 1 at the
lock code.

4. Results
==========

The table below gives the schematic figures of the ``line`` bench in the
``.ci/run`` of commit 438a2bc (``signoff run signoff/dll.toml -j 8``), with
the ngspice analysis time of the bench's five runs and the wall time that it
prints. The codes and figures are those of the earlier runs with ``signoff sim
signoff/dll.toml line --corner tt,ss_hot,ff_cold -j 1`` to the hundredth of a
picosecond. The CI run shared the machine with up to seven other jobs, which
about doubled the times. The specification holds
``clk90_djpp_ps`` to at most 90 ps at every corner, and ``dcd_pct`` to under
3 % as a stretch row. The budget of the ripple row is 67 ps at ss_hot and
400 MHz.

======= ============= ============= ============ ============ ====== ============== =========
Corner  Code, 400 MHz Code, 533 MHz Peak to peak Peak to peak DCD    Thread-minutes Wall, min
                                    400 MHz      533 MHz
======= ============= ============= ============ ============ ====== ============== =========
tt      5/5           3/6           53.72 ps     41.67 ps     0.39 % 23.74          13.21
ss_hot  3/6           1/19          57.21 ps     48.03 ps     0.60 % 22.38          12.71
ff_cold 7/9           5/1           48.86 ps     34.88 ps     0.51 % 26.01          14.93
======= ============= ============= ============ ============ ====== ============== =========

Both rows are met at every corner. ss_hot keeps 33 ps of margin and lies
10 ps under its budget of 67 ps. The CI run folders do not record memory.
In the earlier runs a line deck held 0.90 GB (peak resident size), and two
ran at a time. The decks of the CI run load the register clocks with the
code registers of commit 438a2bc (56.8 fF on ``clk180_reg`` and 14.1 fF on
``clk270_reg``, against 51.5 fF and 12.3 fF in commit 43a9a6c).

The bench with the bank times, receiver delay and estimate of failure 5 in
section 6 ran again at the three corners on the extracted fine unit and the
receiver with its ``line_en`` gate (``signoff sim signoff/dll.toml line
--corner tt,ss_hot,ff_cold -j 1 --out build/crossings/line_corners``, 14.9
minutes of wall time for the call, 0.96 GB at most). Its figures are given in
the table below, and both rows hold at every corner.

======= ============= ============= ============ ============ ====== ============== =========
Corner  Code, 400 MHz Code, 533 MHz Peak to peak Peak to peak DCD    Thread-minutes Wall, min
                                    400 MHz      533 MHz
======= ============= ============= ============ ============ ====== ============== =========
tt      4/11          2/12          58.15 ps     45.89 ps     0.61 % 8.23           5.12
ss_hot  2/15          1/7           61.22 ps     45.26 ps     1.00 % 6.90           4.00
ff_cold 6/13          4/5           51.98 ps     37.84 ps     1.13 % 8.50           5.72
======= ============= ============= ============ ============ ====== ============== =========

At every corner 400 MHz gives the larger figure, because the ripple moves the
delay of the longer cell in proportion. The falling edges move more than the
rising ones at ss_hot (61.56 ps at 400 MHz and 58.08 ps at 533 MHz). The
quiet cycles before the ripple hold CLK90_OUT against CLK0_OUT within
0.04 ps.

The bench as it stood before this cut held each code for two reference
cycles, swept seven codes, ran two whole ripple periods from mid-supply and
took the duty cycle over six quiet cycles. Its last runs (``signoff sim
signoff/dll.toml line --corner CORNER``) read 57.20 and 48.06 ps at ss_hot
and 48.88 and 34.93 ps at ff_cold, in 38.6 thread-minutes at ss_hot. The
present bench finds the same codes at every corner, its line delays agree
with the two-cycle windows within 0.3 ps (tt), and every figure lies within
0.1 ps and 0.01 % of the earlier one. A run at tt with the 400 MHz ripple
from the crest and the 533 MHz ripple over three quarters of a period from
mid-supply (``signoff sim signoff/dll.toml line --corner tt`` on an
intermediate form of the bench) read 53.74 ps at
400 MHz, so half a period from the crest holds the peak to peak of two
periods (53.79 ps).

5. Solver step
==============

Every timing deck of the project runs at a 2.5 ps maximum step, the edge
step of ``sim/spice.py``. The line and phases decks run at 5 ps
(``line.STEP``), because their figures are differences of edges through
equal stages and the step error cancels in them. The runs in the table below
check this at tt on the line as it stands with three register clock buffers.
They are ngspice runs of the bench's own decks outside signoff, with the
header and netlist of a ``signoff sim`` run at tt. The ripple run holds one
ripple period, and the sweep held each code for two reference cycles. The
present decks run at the same step on the same circuit, with a code a cycle
and half a ripple period, and were not run again at 2.5 ps.

=============================== =========================== ========== ==========
Figure                          Deck                        5 ps       2.5 ps
=============================== =========================== ========== ==========
CLK90 peak to peak, rising      ripple, 400 MHz, code 5/5   53.78 ps   53.94 ps
CLK90 peak to peak, falling     ripple, 400 MHz, code 5/5   54.88 ps   54.84 ps
spacing, cell 1                 sweep, sample 2, code 3/7   +2.89 ps   +2.86 ps
spacing, cell 2                 sweep, sample 2, code 3/7   -0.45 ps   -0.37 ps
spacing, cell 3                 sweep, sample 2, code 3/7   +1.57 ps   +1.61 ps
spacing, cell 4                 sweep, sample 2, code 3/7   -4.02 ps   -4.10 ps
line delay                      sweep, sample 2, code 3/7   1884.91 ps 1882.85 ps
=============================== =========================== ========== ==========

Halving the step moves the peak to peak by 0.16 ps, against a tenth of its
margin of 3.6 ps at tt, and each spacing by at most 0.09 ps. The line delay
moves by 2 ps, which changes no chosen code in these runs. A 5 ps step costs
half as much, and a line deck holds 0.9 GB at either step.

6. Failures
===========

The failures below were met while the bench was built, each with its cause
and fix.

1. The first deck held the whole ``dll_tdc`` on ``clk0_aux``. It needed
   1.43 GB and ran at about twice the cost of the line alone, although the TDC
   is idle behind its two flops while ``en`` is low. The deck now holds the
   two flops, and a line deck needs 0.90 GB.
2. The lock code estimate asked for the cell delays of all ten coarse codes,
   so a cell deck that ran only the codes near the guess always fell back to
   the whole table and cost twice as much. The estimate now works on any run
   of consecutive coarse codes.
3. At 400 MHz the bench reads CLK90_OUT against CLK0_OUT over two quiet
   cycles, and the window ended a whole period before the ripple, so it held
   one edge and the run at tt stopped after 28 minutes. The window now ends
   half a period before the ripple.
4. The line's cells drive one buffer input more than the measured cell of the
   cell deck, and at tt the lock code lay three fine units below the estimate
   at both frequencies, at the edge of a sweep of plus or minus three units.
   The sweep was then centred three units below the estimate, which failure 5
   replaced with an estimate aimed 3 % under a quarter period.
5. At ss 1.71 V -40 C (``ss_cold`` of ``doc/crossings.rst``) the bench
   stopped at 400 MHz because the edge of cycle 1 did not cross cell 4 inside
   its bank's code window (``build/crossings/line_ss_cold_first``). The
   receiver took 158 ps there, so every ``clk0_line`` edge came 58 ps after
   the plan's, and the sweep ran on coarse 3, whose line was 2559 ps long at
   fine 0, 59 ps over a period. The cell deck had read code 3/0 at 624.0 ps,
   1 ps under a quarter period, while the line's cells ran 2.5 % slower. Cell
   4 of the second cycle left 11 ps after bank b's next change. The bank
   times at 400 MHz now follow the longer idle quarter, later sweeps expect
   the measured receiver delay, and a sweep that leaves its windows runs once
   more on it. With these changes alone the bench finished at ``ss_cold`` on
   code 3/0 at 400 MHz, the fine end of a sweep that did not reach the
   period, with the line 59 ps long. A carry to coarse 2 at fine 27 to 31,
   tried next, put the line 225 to 309 ps over a period, past any bank
   window (``build/crossings/line_ss_cold_carry``). The estimate now aims at
   a cell 3 % faster than a quarter period, which takes coarse 2 as a TDC on
   the line would, and the bench locks the line at 2/16 (2508 ps).
