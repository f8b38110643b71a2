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
the ``cell`` bench runs both fine ends of the coarse codes near the typical
guess (all ten codes when the guess misses or the highest code of the plan
still starts below the target), and the estimate is the highest
coarse code whose fine 0 delay is at most a quarter period, as the TDC loads
it, with the fine code interpolated. Each line cell drives one more buffer
input than the cell deck's measured cell, so the line is slower than the
estimate, and the sweep is centred three fine units below it. The line then
runs at the target frequency through seven fine codes, two reference cycles a
code after two cycles of warm-up, and the code whose rising line delay is
nearest one period is taken. A sweep that neither brackets the period nor ends
at a fine end fails the run.

3. Figures
==========

The ripple is 50 mV peak at 20 MHz on ``vdd_line`` from a bench supply. It
starts after the warm-up and the quiet cycles (six at 533 MHz, two at 400 MHz)
and runs two ripple periods, 100 ns. The figures are listed in the table
below. Edges are taken at half the supply.

=========================== ==================================================================
Figure                      Rule
=========================== ==================================================================
``clk90_djpp_ps``           peak to peak of CLK90_OUT rising less the CLK0_OUT rising before
                            it, over the ripple, the larger of 400 and 533 MHz
``clk90_djpp_400_ps``       the same at 400 MHz alone (``_533_`` at 533 MHz)
``dcd_pct``                 mean duty cycle of CLK90_OUT less that of ``clk0_line``, in percent
                            of the period, over the quiet cycles at 533 MHz
``lock_coarse_400`` ...     the code of each frequency
=========================== ==================================================================

The run log also gives the peak to peak of the falling edges and of the
quiet cycles, where only the solver's own scatter remains.

4. Results
==========

The table below gives the schematic figures of ``signoff sim signoff/dll.toml
line --corner CORNER``. The specification holds ``clk90_djpp_ps`` to at most
90 ps at every corner, and ``dcd_pct`` to under 3 % as a stretch row. The
budget of the ripple row is 67 ps at ss_hot and 400 MHz.

========= ============= ============= ============ ============ ======= ========= ===========
Corner    Code, 400 MHz Code, 533 MHz Peak to peak Peak to peak DCD     Wall time Peak memory
                                      400 MHz      533 MHz
========= ============= ============= ============ ============ ======= ========= ===========
tt        5/5           3/6           53.79 ps     41.69 ps     0.39 %  28 min    0.90 GB
ss_hot    3/6           1/19          57.20 ps     48.06 ps     0.61 %  26 min    0.90 GB
ff_cold   7/9           5/1           48.88 ps     34.93 ps     0.51 %  25 min    0.90 GB
========= ============= ============= ============ ============ ======= ========= ===========

The peak memory is that of one deck, and two decks run at a time. The wall
times were taken with the machine loaded to about ten runnable processes. The
tt row comes from the first version of the bench, on the line as it stood with
two register clock buffers (before ``clk270_reg`` was added). It ran at the
5 ps step that was then the project's, swept nine fine codes from the cell
deck's estimate without the three-unit offset, and held ten quiet cycles at
533 MHz. Its figures were read from the run's tables after the bench stopped
on a window of the quiet cycles at 400 MHz that held a single edge, which is
now mended. The one-period ripple run of section 5, on the present line at tt,
gives 53.78 ps at 400 MHz. The ss_hot and ff_cold rows come from the bench as
it stands, and both rows are met there (at most 90 ps, and under 3 % for the
stretch row). ss_hot keeps 33 ps of margin and lies 10 ps under its budget of
67 ps.

At every corner 400 MHz gives the larger figure, because the ripple moves the
delay of the longer cell in proportion. The falling edges move more than the
rising ones at ss_hot (62.19 ps at 400 MHz). The quiet cycles before the
ripple hold CLK90_OUT against CLK0_OUT within 0.05 ps.

5. Solver step
==============

Every timing deck of the project runs at a 2.5 ps maximum step, the edge
step of ``benches/spice.py``. The line and phases decks run at 5 ps
(``line.STEP``), because their figures are differences of edges through
equal stages and the step error cancels in them. The runs in the table below
check this at tt on the line as it stands with three register clock buffers.
They are ngspice runs of the bench's own decks outside signoff, with the
header and netlist of a ``signoff sim`` run at tt. The ripple run holds one
ripple period.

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
