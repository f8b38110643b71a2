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

The bench holds the cell under test between a driver cell and a load cell,
its output into the CLK90 ``dll_obuf``, flop and 50 fF of route, on shared
code lines from kit ``buf_2`` at the 533 MHz lock code that the cell deck
estimates (``doc/notes/line_ripple.rst``, section 2). The cell under test and
the buffer are flattened by the bench so that their inner nodes can be kicked
and pinned. The steps are the following.

1. A transient of four reference cycles finds every node of the cell and the
   buffer that crosses half the supply exactly once between the cell input
   edge and the buffer output edge, with the times of 10, 30, 50, 70 and 90 %
   of its swing.
2. One transient kicks each node twice, at 30 and 70 % of its swing, one kick
   a cycle after three reference cycles. A kick is a current pulse of 20 uA,
   2 ps edges and 4 ps top (0.12 fC). The sensitivity is the shift of that
   cycle's rising edge at the buffer output over the kick charge.
3. For each node, a ``.noise`` deck holds every switching node at its voltage
   at the instant the node crosses half the supply, each through a noiseless
   1 ohm to a source, and reads the noise current of the node across its pin.
   The white density is the median over 1 to 10 GHz. These decks run on the
   default solver, because KLU breaks ``.noise``.
4. The edge variance of a node is half its one-sided density times the mean
   square sensitivity times its 10 to 90 % swing time. The cell's nodes and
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

The bench ran at tt (``signoff sim signoff/dll.toml jitter --corner tt``,
schematic), at code 3/9. A first run stopped when it read the ``.noise``
tables, whose first column is frequency and not time, after every deck had
finished. With the reader mended the bench ran again from the start and gave
the figures below, in 10 minutes of wall time with at most 0.54 GB in one
deck. The twelve switching nodes of
the path and their parts are given in the table below. The sensitivities are
those of the kicks at 30 and 70 % of each swing. The three reference cycles
agree within 0.02 ps, against kick shifts of 0.03 to 0.45 ps.

============================ =============== ================== ========= =======
Node                         Density, A2/Hz  Sensitivity, ps/fC Swing     Part
============================ =============== ================== ========= =======
``cell_xcoarse_x1``          9.42e-24        +2.87, +2.08       56.4 ps   40.8 fs
``cell_xcoarse_x2``          1.62e-23        -3.76, -2.43       65.7 ps   72.9 fs
``cell_xcoarse_x3``          9.22e-24        +2.92, +1.76       58.4 ps   39.6 fs
``cell_xcoarse_t3``          1.52e-23        -3.63, -1.75       52.6 ps   56.9 fs
``cell_xcoarse_r3``          1.12e-23        +2.79, +2.40       39.9 ps   38.9 fs
``cell_xcoarse_r2``          1.61e-23        -3.66, -2.20       47.2 ps   58.9 fs
``cell_xcoarse_r1``          9.27e-24        +3.04, +1.94       40.3 ps   34.9 fs
``cell_mid``                 1.71e-23        -3.59, -1.21       150.6 ps  96.2 fs
``cell_load``                2.41e-23        +1.76, +1.41       68.1 ps   45.6 fs
``dut_out``                  1.86e-23        -3.15, -1.72       70.8 ps   65.1 fs
``buf_mid``                  1.46e-23        +3.27, +1.81       55.8 ps   53.3 fs
``buf_out``                  3.31e-23        -1.56, -0.26       162.7 ps  58.0 fs
============================ =============== ================== ========= =======

The estimate of CLK90 random jitter against CLK0 is 214 fs rms at tt, of
which the cell gives 183 fs and each buffer 79 fs. It is an estimate from
``.noise`` and kick sensitivities, not a measured figure. The largest part
comes from the coarse line output (``cell_mid``), which carries 21 fine
capacitor units and swings slowest. The bench has not been run at ss_hot or
ff_cold.
