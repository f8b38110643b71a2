=================================
dll_bbpd offset
=================================

1. Design
=========

``dll_bbpd`` is a StrongARM sense amplifier clocked by ``ref`` that compares
``fb`` with its complement ``fbb``, an SR latch of two NAND gates that holds
the decision through precharge, and a kit ``dfxtp_1`` that retimes the
decision on the falling edge of ``ref``. ``early`` is 1 when ``fb`` rose
before ``ref``. It moves about half a ``ref`` period after the ``ref`` rising
edge, clear of the ``clk_ctrl`` falling edge that samples it, because that
edge follows a CLK0 rising edge by the divider delay alone. At 533 MHz
``early`` moves 1.13 to 1.33 ns after ``ref`` rises and ``clk_ctrl`` falls
0.29 to 0.49 ns after CLK0 rises (``bbpd.early_delay_min_ps``,
``bbpd.early_delay_max_ps``, ``div8.fall_delay_533_ps``). At every corner
``early`` is then stable from at least 0.99 ns before each sampling edge to
at least 0.77 ns after it, less the branch skew and the bridge delay. The
block has 21 transistors and one kit flop (45 transistors). There is no reset
path, so the reset delay that a flop-based detector needs does not apply.

The ports are listed in the table below.

=============== === ==========================================================
Port            Dir Function
=============== === ==========================================================
``ref``         in  CLK0 from the ``clk0_pd`` branch of ``dll_rx``
``fb``          in  CLK360, the output of cell 4
``fbb``         in  complement of ``fb`` from the inverter below
``early``       out 1 when ``fb`` rose before ``ref`` (the line is too short)
=============== === ==========================================================

2. The fbb inverter
===================

``fbb`` must come from one inverter driven by the ``fb`` node, with a
``pfet_01v8`` of 2.0/0.15 and an ``nfet_01v8_lvt`` of 0.42/0.6. The inverter
must sit next to the detector and load ``fbb`` with no more than 0.5 fF of
wire, because the detector offset moves by several ps per fF on that node.
Adding the junction areas of the inverter (about 1 fF) moved the offset at tt
from +2.9 to -2.1 ps in the same bench run outside signoff on the same models.

The first cut fed ``fbb`` from a balanced inverter (pfet 1.0/0.15, nfet
0.5/0.15). It read an offset of +19 ps with 18 wrong decisions at tt
(``signoff sim signoff/dll.toml bbpd --corner tt``, schematic). The
StrongARM integrates the input difference for some 20 to 30 ps after ``ref``
crosses mid-supply, so ``fb`` still won when it rose up to 19 ps late. A
skewed inverter with a weak, long nmos lets ``fbb`` fall later, which moves
the crossing of ``fb`` and ``fbb`` later by the same amount and tracks the
StrongARM over the corners. A narrow pfet did the opposite (+27 ps), because
it lowers the switching point and pulls the crossing earlier.

3. Results
==========

The bench drives ``ref`` at 533 MHz and ``fb`` through 50 ohms with 80 ps
edges, places the ``fbb`` inverter as above, and loads ``early`` with a kit
``dfxtp_1`` and 10 fF. ``fb`` rises at ``ref`` + dt, with dt swept from -40 to
+40 ps, in 1 ps steps from -20 to +20 ps, first upwards and then downwards.
dt is measured at the pins. The offset is the dt where the decision flips,
and a wrong decision is one against the sign of dt for abs(dt) of 10 ps or
more. The deck holds 99 reference cycles at the edge step of
``benches/spice.py`` (2.5 ps). The table below gives the schematic results
of the ``bbpd`` bench in the ``.ci/run`` of commit 438a2bc (``signoff run
signoff/dll.toml -j 8``), with the ngspice analysis time and the wall time
that the bench prints for its one run. The offsets are those of the earlier
runs with ``signoff sim signoff/dll.toml bbpd --corner tt,ss_hot,ff_cold -j 2``
to the hundredth of a picosecond. The times are longer because the CI run
shared the machine with up to seven other jobs.

=========== ============ ===================== ================= ============== =========
Corner      Offset, ps   Up and down sweep, ps Wrong decisions   Thread-minutes Wall, min
=========== ============ ===================== ================= ============== =========
tt          -2.09        -0.58 and -3.64       0                 1.71           1.77
ss_hot      -1.59        +0.42 and -3.63       0                 1.64           1.69
ff_cold     -4.13        -2.60 and -5.64       0                 1.71           1.77
=========== ============ ===================== ================= ============== =========

The CI run folders do not record memory. In the earlier runs the largest
ngspice process held 0.22 GB (peak resident size). At ss_hot
the offset reads 0.5 ps more negative than the -1.1 ps of the first runs,
which used a 2 ps step on the plain trap settings. The bench runs at the
project's edge step, so no half-step run is needed, and
``doc/notes/solver_study.rst`` (section 6) holds its runs at 2 ps and 1 ps.

The up and down sweeps differ by 3 to 4 ps, so a decision leans slightly
towards the one before it. Every flip point lies within 7 ps of zero, inside
the 10 ps that the CLK90 budget allows for the detector offset.

The ``fb`` edge in the bench is an 80 ps source edge. In the loop ``fb`` comes
from the output stage of cell 4, and its slope shifts the offset, which the
loop bench sees as part of ``loop.clk90_error_ps``.

4. Corner crossings
===================

The bench ran once outside CI at the four crossings of
``signoff/crossings/dll.toml``. ``doc/crossings.rst`` gives the command and the
figures.
