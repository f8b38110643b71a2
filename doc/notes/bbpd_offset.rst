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
more. The table below gives the schematic results of ``signoff sim
signoff/dll.toml bbpd --corner CORNER``.

=========== ============ ===================== =================
Corner      Offset, ps   Up and down sweep, ps Wrong decisions
=========== ============ ===================== =================
tt          -2.1         -0.6 and -3.6         0
ss_hot      -1.1         +1.4 and -3.6         0
ff_cold     -4.1         -2.6 and -5.6         0
=========== ============ ===================== =================

The up and down sweeps differ by 3 to 4 ps, so a decision leans slightly
towards the one before it. Every flip point lies within 7 ps of zero, inside
the 10 ps that the CLK90 budget allows for the detector offset.

The ``fb`` edge in the bench is an 80 ps source edge. In the loop ``fb`` comes
from the output stage of cell 4, and its slope shifts the offset, which the
loop bench sees as part of ``loop.clk90_error_ps``.

4. Corner crossings
===================

The bench was also run once outside CI at the two crossings of the corners,
with ``signoff sim signoff/dll.toml bbpd --corner ss_hot --at temp=-40`` and
``--corner ff_cold --at temp=125 --at vdd=1.71`` (schematic). The results are
listed in the table below.

=================== ============ ===================== =================
Crossing            Offset, ps   Up and down sweep, ps Wrong decisions
=================== ============ ===================== =================
ss, 1.71 V, -40 C   +1.4         +3.4 and -0.6         0
ff, 1.71 V, 125 C   -4.6         -2.6 and -6.6         0
=================== ============ ===================== =================
