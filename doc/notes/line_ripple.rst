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
receiver, the flops and the code drivers on the main supply.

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
below the target). The estimate is the highest coarse code whose fine 0 delay
is at most a quarter period, as the TDC loads it, with the fine code
interpolated. Each line cell drives one more buffer input than the cell deck's
measured cell, so the line is slower than the estimate, and the sweep is
centred three fine units below it.

The line then runs at the target frequency through five fine codes, one code
a reference cycle after one warm-up cycle at the first code. Each bank takes
its code in its own idle quarter, as the code registers do. Bank a (cells 1
and 3) changes 320 ps before the cycle's ``clk0_line`` edge and bank b (cells
2 and 4) 130 ps after it, so every rising edge crosses the whole line at one
code. A cell delay counts only when its input edge comes at least 250 ps
after its bank changed and its output edge before the bank's next change,
which holds for a line within about 100 ps of a period, and the run fails
otherwise. The code whose rising line delay is nearest one period is taken.
A sweep that does not bracket the period moves by its own width, at most
twice, and a sweep that neither brackets the period nor ends at a fine end
fails the run. The falling edge of a cycle crosses cells 3 and 4 after their
bank has moved on, so the sweep gives rising delays alone.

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
step of ``benches/spice.py``. The line and phases decks run at 5 ps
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
   The sweep is now centred three units below the estimate.
