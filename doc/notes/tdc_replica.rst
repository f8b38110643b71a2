=================================
dll_tdc replica and one-shot
=================================

1. Design
=========

``dll_tdc`` measures the line once at start-up. It launches one rising edge
into a replica of the line and samples eleven taps of the replica exactly one
CLK0 period later. Tap j sits at the delay of four cells at coarse code j and
fine code 0, so the highest set tap is the largest coarse code whose line
delay is still shorter than one period. A clear tap 0 reads as underflow and a
set tap 10 as overflow.

The replica starts with four cells at coarse 0 and fine 0. Each repeats the
code-0 path of ``dll_cell``: the forward gate of coarse stage 0 as a load on
the cell input, the turn and return gates of stage 0, a copy of ``dll_fine``
with every code line low and a copy of the output stage. Every cell output
carries a ``dll_obuf`` input, as in the line. Ten segments of eight
``dll_nand2`` gates follow, each standing for four coarse steps (a forward
and a return gate per step). Dummy turn-gate inputs load the segment nodes as
the forward nodes of the line are loaded. Eleven kit ``dfxtp_1`` flops sample
the taps.

The ports are listed in the table below.

======== === ==============================================================
Port     Dir Function
======== === ==============================================================
``clk``  in  CLK0 from the ``clk0_aux`` branch of ``dll_rx``
``en``   in  ``tdc_en`` from the control logic, high for 8 periods or more
``q[k]`` out tap k, held from the capture edge until the next pass
======== === ==============================================================

The block contains 992 transistors: 188 in the four replica cells, 16 in the
dummy buffer inputs, 464 in 116 NAND gates (80 in the segments, 35 dummies and
one trim), 312 in 13 kit flops and 12 in two kit buffers. The ``clk`` pin
loads the rx branch with two ``dfxtp_1`` clock pins.

The 124 capacitor units of the four fine copies are idle at code 0, and the
units of one copy on one node share their gate, their code line (``vss``) and
their well. Each group is therefore one kit pmos of the unit size with
``m=21`` on the driver input and ``m=10`` on its output, which ngspice
evaluates once. The charge of a multiplied unit matched that of 21 separate
units to six digits in a ramp deck at tt. ngspice simulates 876 devices for
the 992 transistors.

2. One-shot
===========

Two kit flops on ``clk`` form the one-shot. ``launch`` samples ``en`` and
rises on the first ``clk`` rise after ``en``. ``strobe`` samples ``launch``
and rises one period later. ``launch`` drives the replica through a
``buf_2`` (``start``) and ``strobe`` drives the eleven sampling clocks
through another (``sample``). While ``en`` stays high both flops hold 1, so
the sampling flops see exactly one rising clock edge per pass and ``q`` is
held. When ``en`` falls, ``launch`` returns low and the replica carries one
falling edge, and ``strobe`` falls a period later, which the sampling flops
ignore. With ``en`` low the replica, the strobe net and ``q`` are static.
Only the clock pins of the two one-shot flops toggle.

``en`` must meet the setup and hold time of one ``dfxtp_1`` against ``clk``.
It comes from the control logic a fixed delay after a CLK0 edge, and that
delay must keep it clear of the ``clk`` rise. The bench raises ``en`` a
quarter period after a ``clk`` rise for the 8-period pass and three quarters
of a period after it for the 16-period pass. Other delays were not run.

3. Matching to the line
=======================

The launch and the strobe leave the same kit flop type on the same ``clk``
edge with the same load, so their clock-to-q delays cancel. What remains
between the two paths is the ``buf_2`` delay into a cell input against the
``buf_2`` delay into eleven clock pins, the flop setup time and one trim gate
input on ``start``. The boundary period of tap j, the shortest period at
which the tap reads set, is

``T_j = (t_tap_j - t_launch) - (t_sample - t_capture) + t_setup``

where the times are half-supply crossings of the ``clk`` rises, the tap, the
``sample`` net, and ``t_setup`` is the data-to-clock margin at which a
``dfxtp_1`` on the ``sample`` net turns from missing to capturing. The
residual offset of tap j is ``T_j`` less the delay of four ``dll_cell``
instances at coarse j and fine 0 with the line loads (a buffer input on every
output and a cell input on cell 4), driven by a ``buf_2``.

The line takes a shorter step to an odd coarse code than to an even one,
because the turn gate and the return gate that takes the turn see opposite
edges on alternate codes. The segments to odd taps therefore carry three
dummies and those to even taps four.

4. Results
==========

The figures below come from ``signoff sim signoff/dll.toml tdc --corner
CORNER`` (schematic, cells as in the project at the time of the run). Both
passes at each frequency read the same code, no ``q`` output changed after a
capture edge, no code held a bubble and nothing toggled with ``en`` low. The
offset range covers taps 0 to 9 over all four passes.

========= ======== ======== ============ ======== ============ ============
Corner    Code,    Code,    Offset       Setup    Line at      Line at
          400 MHz  533 MHz  range (ps)   (ps)     code 0 (ps)  code 9 (ps)
========= ======== ======== ============ ======== ============ ============
tt        5        3        -18 to +11   25.6     779.6        3732.8
ss_hot    3        1        -19 to +25   43.7     1008.5       5025.3
ff_cold   7        4        -19 to +6    19.4     622.6        2904.8
========= ======== ======== ============ ======== ============ ============

The bench now runs at the count step of ``benches/spice.py`` (20 ps) on the
project's solver options, with the idle capacitor units multiplied (section
1). The table below gives its rows at tt and ss_hot on those settings, from
the same command. Both corners read the codes above, with no output change, no
bubble and no idle toggle, and the offsets moved by at most 0.2 ps.

========= ======== ======== ================ ======== ============ ============
Corner    Code,    Code,    Offset           Setup    Line at      Line at
          400 MHz  533 MHz  range (ps)       (ps)     code 0 (ps)  code 9 (ps)
========= ======== ======== ================ ======== ============ ============
tt        5        3        -17.9 to +10.9   25.6     779.6        3732.9
ss_hot    3        1        -19.1 to +25.2   43.7     1008.5       5025.1
========= ======== ======== ================ ======== ============ ============

The edge times of this bench come from the 20 ps step. A 2.5 ps step moves
the delay of a ``dll_core`` line by about 27 ps against 20 ps
(``solver_study.rst``), so the offsets here are not converged in the step,
and the replica offset that the loop check needs must come from a run at the
edge step.

5. Design notes
===============

The first cut instantiated ``dll_cell`` four times. ``signoff sim`` refused
it (the schematic of ``dll_tdc`` has no ``.subckt dll_cell``), because a
listed leaf may use only listed leaves and kit cells. The replica cells are
now built from ``dll_coarse`` and ``dll_fine`` with a copy of the output
stage, which must follow any change to the output stage of ``dll_cell``.

With eight equal segments (a dummy on every other node) the tt run read
offsets from -62 to +23 ps. The line alternated steps of 282 and 362 ps per
code, and the replica took 318 ps on every step with its dummies on falling
nodes only. Light and heavy segments matched that line, but the NAND pull-up
was then widened, the alternation fell to 319 and 344 ps, and the offsets
swung to -31 to +21 ps. The segments now carry dummies on rising and falling
nodes alike and drop one on the way to each odd tap, which tracks the
alternation without tuning to one cell revision.

The bench first took its reference from the ``dll_line`` parent. That
subcircuit changed its ports during the work and the ss_hot run failed
(too few parameters for ``dll_line``). The bench now builds its own four-cell
reference from ``dll_cell``, ``dll_obuf`` and ``dll_nand2``, whose ports are
fixed.
