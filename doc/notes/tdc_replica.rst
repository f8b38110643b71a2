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
carries two ``dll_obuf`` inputs, as every cell output of ``dll_line`` does.
Ten segments of eight ``dll_nand2`` gates follow, each standing for four
coarse steps (a forward and a return gate per step). Dummy turn-gate inputs
load the segment nodes as the forward nodes of the line are loaded. Eleven
latches sample the taps.

The ports are listed in the table below.

======== === ==============================================================
Port     Dir Function
======== === ==============================================================
``clk``  in  CLK0 from the ``clk0_aux`` branch of ``dll_rx``
``en``   in  ``tdc_en`` from the control logic, high for 8 periods or more
``q[k]`` out tap k, held from the capture edge until the next pass
======== === ==============================================================

The block contains 772 transistors, against 992 in the previous design, as the
table below gives. ngspice simulates 656 devices for them, against 876 before,
because the idle capacitor units of each fine copy are one multiplied device
(section 5).

==================================  =====  ===========
Part                                Count  Transistors
==================================  =====  ===========
Replica cells                       4      47 each
Buffer inputs on the cell outputs   8      4 each
Segment gates and trim              81     4 each
Dummy turn-gate inputs              35     2 each
Sampling latches                    11     8 each
Sample gate and its inverters       1      16
Kit flops (launch, strobe)          2      24 each
Kit buffer (start)                  1      6
==================================  =====  ===========

The eleven kit flops of the previous design are now latches of eight
transistors, and each dummy is the a-input pair of ``dll_nand2`` alone,
because the output of a gate with its b input low is held at vdd and only
that pair loads the segment node. The ``clk`` pin loads the rx branch with two
``dfxtp_1`` clock pins.

2. One-shot
===========

Two kit flops on ``clk`` form the one-shot. ``launch`` samples ``en`` and
rises on the first ``clk`` rise after ``en``. ``strobe`` samples ``launch``
and rises one period later. ``launch`` drives the replica through a
``buf_2`` (``start``). The sample net is ``NAND(launch, not strobe)``, with
two ``dll_nand2`` gates and an inverter between ``strobe`` and the NAND, and
an inverter makes ``sampleb``. A latch is transparent while ``sample`` is
low.

``sample`` falls at the launch, so the latches follow the taps, and rises at
the capture edge, where they hold. When ``en`` falls, ``launch`` returns low
first and ``sample`` stays high, so ``q`` is held until the next launch. The
replica carries one falling edge and ``strobe`` falls a period later, and
neither reaches ``q``. With ``en`` low the replica, the sample net and ``q``
are static. Only the clock pins of the two one-shot flops toggle. The logic
reads the taps one control cycle before it lowers ``en``.

``en`` must meet the setup and hold time of one ``dfxtp_1`` against ``clk``.
It comes from the control logic a fixed delay after a CLK0 edge, and that
delay must keep it clear of the ``clk`` rise. The bench raises ``en`` a
quarter period after a ``clk`` rise for the 8-period pass and three quarters
of a period after it for the 16-period pass. Other delays were not run.

At power-up, before the first pass, ``sample`` is high and the latches hold
whatever state they come up in. The logic does not read ``q`` before its
first pass, whose launch opens the latches while every tap is low.

3. Matching to the line
=======================

The launch and the strobe leave the same kit flop type on the same ``clk``
edge, so their clock-to-q delays cancel. What remains between the two paths
is the ``buf_2`` delay into a cell input against the sample gate delay into
eleven latches, and the latch setup time. The boundary period of tap j, the
shortest period at which the tap reads set, is

``T_j = (t_tap_j - t_launch) - (t_sample - t_capture) + t_setup``

where the times are half-supply crossings of the ``clk`` rises, the tap and
the ``sample`` net, and ``t_setup`` is the data-to-sample margin at which a
latch on the ``sample`` net turns from missing to capturing. The residual
offset of tap j is ``T_j`` less the delay of four ``dll_cell`` instances at
coarse j and fine 0 with the line loads (two buffer inputs on every output and
a cell input on cell 4), driven by a ``buf_2``.

``dll_core`` supplies the whole TDC from ``vdd_line``, the supply of the
line, so the replica, the one-shot, the sample gate and the latches all run
at the supply of the line they measure. Only ``clk`` (from ``dll_rx``) and
``en`` (from the logic) arrive from ``vcc``, and ``q`` leaves at
``vdd_line``. The bench places the block in the same way, with the driver of
its reference line on ``vcc``, the reference cells and their code lines on
``vdd_line``, and the setup probes wholly on ``vdd_line``. It holds
``vdd_line`` at the corner's supply unless the corner gives it as a
parameter (``doc/crossings.rst``, section 4). With the replica on ``vcc``
the codes had missed the line's by up to two coarse codes with the supplies
split (``doc/notes/crossing_failures.rst``, failure 5).

The line takes a shorter step to an odd coarse code than to an even one,
because the turn gate and the return gate that takes the turn see opposite
edges on alternate codes. The segments to odd taps therefore carry three
dummies and those to even taps four.

The two ``dll_nand2`` gates ahead of the strobe inverter set the centre. The
previous design was 20 to 56 ps faster than the line in ``dll_core`` in the
earlier ``model`` runs. Its replica carried one buffer input a cell
where the line carries two, and its sampling flops had a different sample
path. With the second buffer input and the latches but no delay gates, the
tap boundaries at tt moved by 112 ps against the previous design, and the
replica became some 80 ps slower than the line in ``dll_core``. With the two
gates they moved by 32 to 38 ps (section 4), which was expected to put the
offsets of the previous design around the locked code at tt and 533 MHz
(-30.6 and -41.6 ps) at about +3 and -10 ps. Measured in ``dll_core`` in the
``.ci/run`` of commit 438a2bc, they are +18.1 and +9.1 ps in the fit of the
``model`` bench and +11.3 and +2.3 ps in that of the ``loop`` bench
(``tdc_replica_offset.rst``), so the replica came out 8 to 19 ps slower than
the estimate.

4. Results
==========

The bench (``benches/tdc.py``) runs the TDC at 400 and 533 MHz, two passes
each, the reference line at every code in four decks, and the latch setup
probes, each deck in its own folder and two at a time. The decks take the
count step of ``sim/spice.py`` (20 ps).

The table below gives the figures of the ``tdc`` bench in the ``.ci/run`` of
commit 438a2bc (``signoff run signoff/dll.toml -j 8``) on the schematic, with
the cost of each run. That run shared the machine with up to seven other jobs. The
tt row is the same, to the hundredth of a picosecond, as the earlier run of
``signoff sim signoff/dll.toml tdc --corner tt --out build/f1/tdc_tt`` on the
final block, and only its cost differs (4.62 thread-minutes and 2.86 minutes
of wall time in that run). An earlier tt run of the same command had read
offsets of -22.7 to +18.6 ps and a setup of 48.3 ps, with the same codes and
line delays, and was not kept, so the cause of the difference is not known.
The ss_hot row replaces one from a run before the latch change of section 5,
which read offsets of -27.1 to +27.1 ps and a setup of 74.8 ps with the same
codes and line delays. The ff_cold row is the first run of the final block at
that corner. Both passes at each frequency read the same code, no ``q``
output changed after a capture edge, no code held a bubble and nothing
toggled with ``en`` low. The codes at tt and ss_hot are those of the previous
design. The offsets are taken against the reference line with two buffer
inputs a cell, over taps 0 to 9 of all four passes.

========= ======== ======== ============== ======== ========= ========= ========= ====== ========
Corner    Code,    Code,    Offset range   Setup    Line at   Line at   Thread-   Wall   Peak
          400 MHz  533 MHz  (ps)           (ps)     code 0    code 9    minutes   (min)  (GB)
                                                    (ps)      (ps)
========= ======== ======== ============== ======== ========= ========= ========= ====== ========
tt        5        3        -13.2 to +13.4 54.3     812.4     3767.4    8.33      5.20   1.31
ss_hot    3        1        -5.5 to +24.6  89.1     1047.8    5067.0    7.00      5.94   1.31
ff_cold   7        4        -6.1 to +16.3  40.3     650.4     2933.4    7.14      5.35   1.31
========= ======== ======== ============== ======== ========= ========= ========= ====== ========

With the block on ``vdd_line`` and the extracted fine unit, the bench read
the figures in the table below (``signoff sim signoff/dll.toml tdc --corner
tt,ss_hot,ff_cold -j 1 --out build/crossings/h6/tdc_corners``, 5.3 minutes
of wall time for the call on a loaded machine). The supplies are tied at
these corners, so the move to ``vdd_line`` changes nothing electrically, and
the ss_hot row repeats the tied ss_hot run of ``doc/crossings.rst``
(``build/crossings/tdc_tied``) to the printed digit. The rows differ from
the table above through the extracted fine unit, which slows each cell. Every
pass read the line's code, with no late change, bubble or idle toggle.

========= ======== ======== ============== ======== ========= ========= ========= ====== ========
Corner    Code,    Code,    Offset range   Setup    Line at   Line at   Thread-   Wall   Peak
          400 MHz  533 MHz  (ps)           (ps)     code 0    code 9    minutes   (min)  (GB)
                                                    (ps)      (ps)
========= ======== ======== ============== ======== ========= ========= ========= ====== ========
tt        4        2        -17.1 to +7.6  54.3     1014.6    3969.6    2.34      1.62   1.31
ss_hot    2        1        -14.8 to +16.1 89.1     1298.1    5316.9    2.00      1.99   1.31
ff_cold   6        4        -15.5 to +9.3  40.3     816.2     3098.6    2.26      1.60   1.31
========= ======== ======== ============== ======== ========= ========= ========= ====== ========

The previous bench held the reference line in one deck of 4.1 GB and took 4.7
thread-minutes at tt (the bench of commit 43a9a6c on the previous block, run
outside ``signoff`` on the same models, ``build/r2c/devtdc.py``). The tap
boundaries at tt moved by +32 to +38 ps against that block at the taps around
the codes read at 400 and 533 MHz (3 to 6), from the same runs. At ss_hot the
offsets fall along the line against the reference, from +23.8 ps at tap 0 to
+0.4 ps at tap 9 (mean of the four passes), about 2.6 ps a tap against about
6 ps a tap before the latch change. At tt and ff_cold they alternate from
one tap to the next (+3.0, +9.7, 0.0, +6.8 ps at taps 0 to 3 at tt, and
+1.9, +14.0, +0.9, +11.9 ps at ff_cold). These tap figures were read again
from the run folders of the ``.ci/run`` with the bench's own measurement
functions (``read_line``, ``read_setup``, ``read_passes`` and
``boundary_period`` of ``benches/tdc.py``), which give the printed range
exactly.

The TDC ran again at half the count step, at tt, with
``python3 studies/halfstep.py tdc tt build/f1/tdc_tt``, which runs the bench's
``main()`` outside ``signoff`` on the header and netlist of the tt run folder
above with ``COUNT_STEP`` halved, one ngspice run at a time. The table below
compares both runs. The full-step wall time is that of two decks at a time
under ``signoff``, the half-step one that of one deck at a time.

==========================  ===========  ===========
Figure                      20 ps        10 ps
==========================  ===========  ===========
``q_changes``               0            0
``bubbles``                 0            0
``code_400``                5            5
``code_533``                3            3
``code_disagreements``      0            0
``code_miss``               0            0
``idle_toggles``            0            0
``offset_min_ps``           -13.16       -3.38
``offset_max_ps``           +13.44       +17.51
``setup_ps``                54.33        54.39
``line_0_ps``               812.41       806.21
``line_9_ps``               3767.37      3716.58
Thread-minutes              4.62         9.23
Wall time (min)             2.86         10.09
Peak memory (GB)            1.31         1.31
==========================  ===========  ===========

Every count, which is what the ``tdc_one_shot`` and ``tdc_thermometer`` rows
judge, held at half the step. The edge times did not converge. The line
delays fell by 6.2 ps at code 0 and 50.8 ps at code 9, and the lower end of
the offset range rose by 9.8 ps, so the offsets and line delays of the table
above are figures of the 20 ps step only. No row is set on them.

5. Design notes
===============

The first cut instantiated ``dll_cell`` four times. ``signoff sim`` refused
it (the schematic of ``dll_tdc`` has no ``.subckt dll_cell``), because a
listed leaf may use only listed leaves and kit cells. The replica cells are
now built from ``dll_coarse`` and ``dll_fine`` with a copy of the output
stage, which must follow any change to the output stage of ``dll_cell``.

The 124 capacitor units of the four fine copies are idle at code 0, and the
units of one copy on one node share their gate, their code line (``vss``) and
their well. Each group is therefore one kit pmos of the unit size with
``m=21`` on the driver input and ``m=10`` on its output, which ngspice
evaluates once. The charge of a multiplied unit matched that of 21 separate
units to six digits in a ramp deck at tt.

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

The first sampling latch never wrote a low tap. Its keeper nmos (0.42/1.0 um
lvt) matched the two 0.42 um pmos of the clocked input stack, so every probe
of the setup deck read high at every margin and the bench stopped with no
setup time. The keeper nmos is now 2 um long.

That latch still held a high tap at ff_cold. In the setup deck of the fit
at ff_cold every probe read high at every margin, and a lone latch with
``d`` low and the latch open left ``y`` at 0.6 V against the keeper nmos, so
``q`` never fell. At tt and ss_hot it wrote a low tap, but slowly (``q`` fell
0.73 ns and 0.54 ns after the latch opened, against the 0.8 ns at which the
first tap rises at tt). The pmos pair of the input stage is now 0.84 um wide,
and the same deck writes a low tap in 0.21 ns at ff_cold, ss_hot and tt. The
``tdc`` rows, named for tt and ss_hot, would not have seen it, so they now run
at ff_cold as well.

The reference line of ten codes in one deck held 4.1 GB at tt. The bench now
runs it in four decks of two or three codes, of 0.9 to 1.3 GB each.
