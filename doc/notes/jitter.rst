=================================
CLK90 random jitter estimate
=================================

1. Method
=========

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the ``jitter`` bench (``benches/jitter.py``) gives random jitter
as an estimate. It joins the device noise from ``.noise`` at the bias points
of the edge with the sensitivity of the output edge to charge from charge
kicks in one transient. The figure is an estimate and is labelled so in the
bench output and here. It is never the jitter of a noiseless transient.

The bench holds the cell under test between a driver cell and the input
stage of a next cell (``doc/notes/cell_delay.rst``, section 2), on shared
code lines from kit ``buf_2`` at the 533 MHz lock code that the cell deck
estimates (``doc/notes/line_ripple.rst``, section 2). Both cell outputs are
loaded as a tap of ``dll_line`` is. The driver cell's output carries two
``dll_obuf`` inputs beside the cell under test, and the output of the cell
under test carries the CLK90 ``dll_obuf`` and the register clock
``dll_obuf``, each into a flop clock pin and 50 fF of route. The cell under test and the buffer
are flattened by the bench so that their inner nodes can be kicked and
pinned. The steps are the following.

1. A transient of three reference cycles finds every node of the cell and the
   buffer that crosses half the supply exactly once between the cell input
   edge and the buffer output edge, with the times of 10, 30, 50, 70 and 90 %
   of its swing.
2. One transient kicks each node once, at 50 % of its swing, one kick a cycle
   after two warm-up and two reference cycles. A kick is a current pulse of
   20 uA, 2 ps edges and 4 ps top (0.12 fC). The sensitivity is the shift of
   that cycle's rising edge at the buffer output over the kick charge.
3. For each node, a ``.noise`` deck holds every switching node at its voltage
   at the instant the node crosses half the supply, each through a noiseless
   1 ohm to a source, and reads the noise current of the node across its pin.
   The white density is the median over 1 to 10 GHz. These decks run on the
   default solver, because KLU breaks ``.noise``.
4. The edge variance of a node is half its one-sided density times the square
   of its sensitivity times its 10 to 90 % swing time. The cell's nodes and
   the buffer's nodes are summed once each, and the buffer's again for the
   CLK0 buffer, which is the same circuit at the same bias.

Flicker noise, the receiver branches and the code drivers are left out of the
estimate.

2. Figures
==========

The figures are listed in the table below, all in fs rms.

==================== ==================================================================
Figure               Rule
==================== ==================================================================
``clk90_rj_rms_fs``  CLK90 against CLK0: cell, CLK90 buffer and CLK0 buffer (estimate)
``cell_rj_rms_fs``   the cell's nodes alone (estimate)
``buffer_rj_rms_fs`` one buffer's nodes (estimate)
==================== ==================================================================

3. Results
==========

The table below gives the estimates of ``signoff sim signoff/dll.toml jitter
--corner CORNER`` with the line's loads of section 1, on the schematics and
the extracted fine unit, one corner at a time. The thread-minutes and wall
time are those that the bench prints, and the peak is the largest resident
size of one deck that ``/usr/bin/time`` gave for the command. Every figure is
an estimate from ``.noise`` and kick sensitivities, not a measured jitter.

=========== ====== ===== ================= ================ ================== ======== ====== ======
Corner      Code   Nodes ``clk90_rj``      ``cell_rj``      ``buffer_rj``      Thread-  Wall,  Peak,
                                                                               minutes  min    GB
=========== ====== ===== ================= ================ ================== ======== ====== ======
tt          2/12   10    209.3 fs          191.2 fs         60.2 fs            3.24     3.53   0.47
ss_hot      1/7    8     266.4 fs          234.6 fs         89.2 fs            2.09     2.36   0.47
ff_cold     4/5    14    253.5 fs          242.1 fs         53.3 fs            3.95     4.31   0.48
=========== ====== ===== ================= ================ ================== ======== ====== ======

The table below gives the bench as it stood before, with the CLK90 buffer
alone on the cell output and the driver cell loaded by the cell under test
alone, run outside ``signoff`` on the header and netlist of each run above.
Its ss_hot estimate is the one in ``README.md``, section 2.

=========== ====== ===== ================= ================ ==================
Corner      Code   Nodes ``clk90_rj``      ``cell_rj``      ``buffer_rj``
=========== ====== ===== ================= ================ ==================
tt          2/15   10    211.2 fs          194.5 fs         58.2 fs
ss_hot      1/10   8     273.8 fs          242.3 fs         90.1 fs
ff_cold     4/7    14    246.8 fs          235.6 fs         52.0 fs
=========== ====== ===== ================= ================ ==================

The lock code comes from the cell deck (``doc/notes/cell_delay.rst``), which
now carries the line's loads, so the slower cell locks two or three fine
codes lower. The estimates move by -0.9 % at tt, -2.7 % at ss_hot and
+2.7 % at ff_cold, each change holding both the heavier load and the new
code.

The largest part comes from the coarse line output (``cell_mid``), which
carries 21 fine capacitor units and swings slowest. ss_hot runs fewer nodes
because its lock code has one coarse stage, and ff_cold more because it has
four.

The first run at tt took two kicks a node, at 30 and 70 % of each swing, on
the same deck (``signoff sim signoff/dll.toml jitter --corner tt``). It
estimated 211.8 fs (cell 179.7 fs, each buffer 79.2 fs) in 5.20
thread-minutes, over the budget of 5. One kick at mid-swing moves the total
by 2.4 %, the cell part up by 12 % and the buffer part down by 27 %, because
the sensitivity of ``buf_out`` is smallest at mid-swing (-0.23 ps/fC against
-1.60 and -0.27 ps/fC at 30 and 70 %). The two reference cycles of every run
agree within 0.02 ps.

The first run at ff_cold took the lock code from a search plan of coarse 4
and 5, found the code at the top of the plan and ran the whole cell table,
which cost 2.1 thread-minutes more (6.30 in all) for the same estimate of
262.5 fs. The scale of the cell deck at ff_cold is now 0.72 of the typical
model, as measured, and the plan holds the code.

The bench runs at the project's edge step (2.5 ps), so no half-step run is
needed. The figure has no limit, and the convergence rule has no margin to
hold it to.
