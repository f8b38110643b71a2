=================================
Corner crossings
=================================

1. Crossings
============

The three corners of ``signoff/dll.limits.toml`` pair slow transistors with
high temperature and low supply, and fast transistors with low temperature and
high supply. The specification's ranges also allow the crossings listed in the
table below, which are run by hand, outside CI, with the shortest bench of each
block.

================ ======= ======== ======= =============== ==============================================
Corner           Process Supply   Temp.   Passives        Crossing
================ ======= ======== ======= =============== ==============================================
``ss_cold``      ss      1.71 V   -40 C   high            slow and cold
``ff_hot_low``   ff      1.71 V   125 C   low             fast and hot at low supply
``ss_rc_low``    ss      1.71 V   125 C   low             slow transistors, fast passives
``ff_rc_high``   ff      1.89 V   -40 C   high            fast transistors, slow passives
================ ======= ======== ======= =============== ==============================================

``signoff sim`` sets supply and temperature with ``--at`` (``--corner ss_hot
--at temp=-40`` gives ``ss_cold``), but the passive corner of the kit is a
property of a ``[[corner]]`` entry and cannot be set with ``--at``. The four
crossings are therefore corners of their own in ``signoff/crossings/dll.toml``,
which includes ``signoff/dll.toml`` and is not read by ``make signoff``. The
crossings of bench BENCH run with the command below, all four in one call.

::

    signoff sim signoff/crossings/dll.toml BENCH --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --out build/crossings/BENCH

``rx`` and ``bbpd`` ran with ``-j 2`` (one ngspice run a crossing), and
``div8``, ``cell``, ``line`` and ``codereg`` with ``-j 1``, because these
benches run two decks at a time and the machine's share was three ngspice
runs. The benches that run at a crossing on a cell deck size their code
windows from the corner's name, supply and temperature, and take the slow
scale at a crossing, so their windows are longer there and no shorter than at
ss_hot. The ``codereg`` bench places its clocks at the shortest and longest
cell delay of the corner (``SPACINGS`` in ``benches/codereg.py``), which at a
crossing are the ``delay_min_ps`` and ``delay_max_ps`` of the ``cell`` run
there (section 3), rounded outwards to 5 ps as at the three corners.

The ``tdc`` bench, and the ``update`` bench on the schematic fine unit, ran
outside ``signoff`` with the command below, one ngspice run at a time,
beside the ``line`` call. It runs the bench's
``main()`` on the header that ``signoff`` wrote for the crossing in the
``cell`` run (``build/crossings/cell/spec/cell/CORNER/header.spice``) and on
the netlist that ``signoff`` wrote for the ``tdc`` bench at tt, with the
``dll_codereg`` subcircuits of the ``codereg`` run added for ``update``. The
netlist of a schematic does not depend on the corner. The ``tdc`` runs at
``ss_rc_low`` and ``ff_rc_high`` were made later in the same way, alone on
the machine's share.

::

    python3 studies/outside.py BENCH CORNER build/crossings/cell/spec/cell/CORNER/header.spice \
        build/f1/tdc_tt/spec/tdc/tt/cells.spice [build/f1/codereg_ss_hot/spec/codereg/ss_hot/cells.spice]

The ``update`` bench runs two decks at a time, and it ran on the extracted
fine unit under ``signoff`` at the two crossings where it had missed, with
the command below. The ``line`` bench ran at ``ss_cold`` in the same way,
on the earlier circuit into ``build/crossings/line_ss_cold`` and on the
present one, with the code line drivers on ``vdd_line``, with the second
command below.

::

    signoff sim signoff/crossings/dll.toml update --corner ss_cold,ss_rc_low -j 1 --out build/crossings/update_extracted
    signoff sim signoff/crossings/dll.toml line --corner ss_cold,ss_cold_vcc_high -j 1 --out build/crossings/h6/line_ss_cold

2. Passive corners
==================

No block on the schematic holds a resistor or capacitor of the kit. The
fine units are MOSFETs, and the wire loads are plain capacitors. The passive
corner of a run changes only the kit's resistor and capacitor models in the
header, so ``ss_rc_low`` reads the figures of ``ss_hot`` and ``ff_rc_high``
those of ``ff_cold`` wherever the bench measures in the same way at both.
``rx``, ``bbpd`` and ``div8`` gave the same figures to the last printed digit,
and so did ``codereg`` and ``tdc`` against their recorded runs at ss_hot and
ff_cold (``doc/notes/codereg_design.rst`` and ``doc/notes/tdc_replica.rst``).
``cell`` at ``ss_rc_low`` gave those of ``ss_hot``, against an earlier
``signoff sim signoff/dll.toml cell --corner ss_hot`` on the same files
(``build/r2d/cell_ss_hot``). ``cell`` at ``ff_rc_high`` takes the slow window
scale where ``ff_cold`` takes its own, and against the ``ff_cold`` run of the
same kind (``build/r2d/cell_ff_cold``) it read 0.005 ps more on the longest
delay, 0.005 ps less on the largest fine step and 0.0002 more on the fine
range. The extracted fine unit carries its wiring as plain capacitors, so
it did not change this. On the extracted fine unit ``cell`` at ``ss_rc_low``
again gave the figures of ``ss_hot`` to the last printed digit (against
``build/integ/cell_ss_hot``), and at ``ff_rc_high`` it read 0.02 ps less on
the longest delay and 0.007 ps less on the largest fine step than
``ff_cold`` (``build/g5/cell``).

3. Results
==========

The table below gives the figures of each bench at each crossing. The
``cell`` rows come from the extracted fine unit, with the command of section
1 (``--out build/g5/cell_cross``). The ``line`` figures at ``ss_cold`` and
the ``update`` figures at ``ss_cold`` and ``ss_rc_low`` come from the
extracted fine unit too, with the commands at the end of section 1, the
``line`` figures at ``ss_cold`` from the present circuit with its code line
drivers on ``vdd_line``, and the ``line`` figures at the three other
crossings from the earlier circuit with the command of section 1
(``--out build/crossings/line_cross``), all on the
receiver with its ``line_en`` gate and the line bench as it now finds its
lock code (``doc/notes/line_ripple.rst``, failure 5). The ``codereg`` rows
come from the code register with the 1 um keeper nmos
(``doc/notes/crossing_failures.rst``,
failure 1), placed at the cell delays of those ``cell`` runs, with the same
command (``--out build/g5/codereg_cross``). Every other row is on the
schematic. The ``rx``, ``bbpd`` and ``div8`` rows come from the commands of
section 1 on the circuits of commit 43a9a6c, and the other ``update``
figures and the ``tdc`` rows on the code register and TDC of
commit bb610e4, with ``update`` and ``tdc`` run outside ``signoff`` as
section 1 gives. The ``update`` deck holds no code register, so its figures
do not depend on it. The limits are
those of the bench's rows at the three corners. A figure outside its limit is
marked "miss".

============ ======================= ============================================== ============== ============== ============== ==============
Bench        Row figures             Limit                                          ``ss_cold``    ``ff_hot_low`` ``ss_rc_low``  ``ff_rc_high``
============ ======================= ============================================== ============== ============== ============== ==============
``rx``       ``skew_line_out_ps``    -4 to 4                                        +0.08          -0.09          +0.01          -0.11
``rx``       ``skew_pd_line_ps``     -2 to 2                                        -0.43          +0.16          -0.44          +0.34
``bbpd``     ``offset_ps``           -10 to 10                                      +1.44          -4.60          -1.59          -4.13
``bbpd``     ``wrong_decisions``     0                                              0              0              0              0
``div8``     ``errors``              0                                              0              0              0              0
``div8``     ``ratio``               (no row)                                       8.000          8.000          8.000          8.000
``cell``     ``delay_min_ps``        at most 430                                    324.7          234.5          334.4          193.6
``cell``     ``delay_max_ps``        at least 690                                   1373.2         1065.8         1462.1         847.9
``cell``     ``fine_step_max_ps``    at most 12                                     6.51           5.73           7.39           4.59
``cell``     ``fine_range_coarse``   at least 1.2                                   1.22           1.62           1.40           1.50
``line``     ``clk90_djpp_ps``       at most 90                                     86.2           47.9           61.2           52.0
``line``     ``dcd_pct``             under 3 (stretch)                              1.68           0.25           1.00           1.13
``codereg``  ``errors``              0                                              0              0              0              0
``codereg``  ``settle_ps``           at most 469                                    408.9          285.8          386.6          252.1
``update``   ``runts_idle``          0                                              0              0              0              0
``update``   ``outside_idle_ps``     0                                              8.06 (miss)    0              10.62 (miss)   0
``tdc``      changes, bubbles        0, 0 (rows at tt and ss_hot only)              0, 0           0, 0           0, 0           0, 0
============ ======================= ============================================== ============== ============== ============== ==============

The ``tdc`` bench printed the figures below at the crossings. Its rows name
only tt and ss_hot, and its edge times are those of the 20 ps count step,
which does not converge them (``doc/notes/tdc_replica.rst``, section 4).

==========================  ============  ==============  =============  ==============
Figure                      ``ss_cold``   ``ff_hot_low``  ``ss_rc_low``  ``ff_rc_high``
==========================  ============  ==============  =============  ==============
``code_400``                3             5               3              7
``code_533``                1             3               1              4
``code_disagreements``      0             0               0              0
``code_miss``               0             0               0              0
``idle_toggles``            0             0               0              0
``offset_min_ps``           +8.57         -9.64           -5.54          -6.11
``offset_max_ps``           +53.44        +18.42          +24.56         +16.26
``setup_ps``                65.99         57.66           89.12          40.29
``line_0_ps``               1074.74       769.23          1047.83        650.38
``line_9_ps``               4751.69       3656.40         5066.96        2933.36
==========================  ============  ==============  =============  ==============

One bench does not hold its rows at every crossing. ``update`` reads a
delay outside the span of the old and new codes during an idle update of 8.06
ps at ``ss_cold`` and 10.62 ps at ``ss_rc_low`` on the extracted fine unit,
against a limit of 0 ps, the same kind of miss that ``update_idle_delay`` has
at ``ss_hot`` (``doc/notes/crossing_failures.rst``, failure 3). The schematic
fine unit had read 2.45 and 1.79 ps there with the 50 % input duty alone, and
the extracted one reads 7.88 and 9.20 ps at that duty. Neither crossing
gave an idle runt. The ``line`` bench at ``ss_cold`` reads 86.16 ps of
CLK90_OUT peak to peak under ripple at 400 MHz and 65.18 ps at 533 MHz, at
lock codes 2/16 and 1/6, with the code line drivers on ``vdd_line``.
At half its step (``build/crossings/h6/halfstep_line.py``, one ngspice run
at a time, 19.78 thread-minutes, 20.3 minutes of wall time on a loaded
machine, 0.96 GB) it took the same codes and read 86.17 ps, 0.01 ps from the
full step against a tenth of its 3.8 ps margin. The earlier circuit, with
the drivers on ``vcc``, read 94.72 ps at 400 MHz there, over the 90 ps limit
(failure 2 of ``doc/notes/crossing_failures.rst``), and 67.44 ps at 533 MHz,
at the same lock codes. At half its step (2.5 ps, run by hand with
``build/crossings/halfstep_line.py`` on the header and netlist of that run,
one ngspice run at a time, 10.37 thread-minutes, 10.6 minutes of wall time,
0.95 GB) that circuit read 94.77 ps at 400 MHz on the same code, 0.05 ps
from the full step against a tenth of the 4.7 ps miss. At 533 MHz it took
code 1/7, whose line lies 13.0 ps over a period against 13.2 ps under it for
1/6, and the duty-cycle distortion of the 1/6 cycle of its sweep read
1.662 % against 1.670 %. At the other three crossings the line holds both
rows, and ``ss_rc_low`` and ``ff_rc_high`` repeat the figures of ss_hot and
ff_cold of ``build/crossings/line_corners`` to the printed digit (61.22 ps
and 1.00 %, 51.98 ps and 1.13 %), as section 2 expects. The code
register, which could not write a slave high at ``ss_cold`` before its
keeper nmos was lengthened, now
captures every word at every crossing and settles within the 469 ps limit,
in 408.9 ps at worst (``ss_cold``). The bench ran 11 decks at ``ss_cold``,
one more than with the schematic cells, because the longest cell delay there
(1375 ps) now reaches the last 400 MHz deck near half a period (1310 ps).

On the extracted fine unit the cell holds every row, and ``ss_cold`` sets
its smallest fine range (1.22 coarse steps against 1.2, 1.24 on the
schematic), because its coarse step is the largest of any corner (94 to 110
ps). The TDC read its codes without a bubble, a late change
or a miss at every crossing, and its offsets at ``ss_cold`` (+8.6 to +53.4 ps)
lie 26 to 36 ps later than at ss_hot. ``update`` was run under ``signoff``
at ``ss_cold`` and ``ss_rc_low`` alone.

4. Supplies split
=================

The cells of the line, the wells of the fine units, the line drivers of
``dll_codereg`` and the whole TDC sit on ``vdd_line``, while the receiver,
the logic and the storage of ``dll_codereg`` sit on ``vcc``. Until the fixes
of failures 4 and 5 of ``doc/notes/crossing_failures.rst`` the code lines
and the TDC sat on ``vcc``, and the results below give both circuits, the
earlier one first. Each supply may lie anywhere within 1.71 to 1.89 V on its own, so
the two can stand at opposite ends of that range. Six corners of
``signoff/crossings/dll.toml``, listed in the table below, set them so at the
process, temperature and passives of ss_hot, ``ss_cold`` and ff_cold. The
corner's ``vdd`` is ``vcc``, and its parameter ``vdd_line`` reaches the
benches as ``SIGNOFF_VDD_LINE``. Without the parameter every bench holds
``vdd_line`` at the corner's supply, as at the corners of
``signoff/dll.toml``.

==================== ======= ======== ============ ======= ========
Corner               Process ``vcc``  ``vdd_line`` Temp.   Passives
==================== ======= ======== ============ ======= ========
``ss_hot_vcc_high``  ss      1.89 V   1.71 V       125 C   high
``ss_hot_vcc_low``   ss      1.71 V   1.89 V       125 C   high
``ss_cold_vcc_high`` ss      1.89 V   1.71 V       -40 C   high
``ss_cold_vcc_low``  ss      1.71 V   1.89 V       -40 C   high
``ff_cold_vcc_high`` ff      1.89 V   1.71 V       -40 C   low
``ff_cold_vcc_low``  ff      1.71 V   1.89 V       -40 C   low
==================== ======= ======== ============ ======= ========

On the present circuit the ``cell`` bench puts its two cells, the loads of
the measured cell and the 40 code line buffers on ``vdd_line``, with the
code sources, the clock source (in place of the receiver) and the capture
flops on ``vcc``. The ``line`` bench feeds the ``vdd_line`` port of
``dll_line``, puts its ripple on it and drives its 80 code lines through
buffers on it. The ``tdc`` bench places ``dll_tdc``, the four cells of its
reference line with their code lines, and its setup probes on ``vdd_line``,
with its clock, its ``en`` and the driver of the reference line on ``vcc``.
The ``update`` bench places its cells and code line buffers, and the
``codereg`` bench its register's ``vdd_line`` port and its register clock
buffers, on ``vdd_line`` in the same way. Every edge is
taken at half the supply of the stage that drives it.

A fine unit's capacitor forms its channel while its gate, on the cell node,
lies a threshold below its code line. With the code lines on ``vcc`` above
``vdd_line`` the channel formed earlier in each edge and the unit loaded the
cell more, and with ``vcc`` below ``vdd_line`` it loaded it less. A code
line held high at 1.89 V also put 0.18 V of forward bias on the capacitor's
junctions in a well at 1.71 V. With the line drivers on ``vdd_line`` a code
line swings to the supply of its cells, so neither effect remains, and the
crossing moves to the driver inputs inside ``dll_codereg``, whose leakage
and trip points section 6 of ``doc/notes/crossing_failures.rst`` gives.

Each bench ran at the corners where the figure it judges is closest to its
limit. The ``cell`` bench judges the shortest delay and the largest fine step
(ss_hot), the longest delay (ff_cold) and the fine range (``ss_cold``, 1.22
coarse steps against 1.2), so it ran at all six. The ``line`` bench judges
the ripple jitter, closest at ``ss_cold`` and ss_hot, and the duty-cycle
distortion, largest at ff_cold, so it ran at all six as well. The ``tdc``
bench judges late output changes and bubbles, which its rows hold at tt and
ss_hot, and its offsets move furthest at ``ss_cold``, so it ran at the ss_hot
and ``ss_cold`` pairs, with the tied ss_hot and ``ss_cold`` beside them on
the same circuit. The commands were the ones below, with the ff_cold pair
left out for ``tdc``.

::

    signoff sim signoff/crossings/dll.toml BENCH --corner ss_cold_vcc_high,ss_cold_vcc_low,ss_hot_vcc_high,ss_hot_vcc_low,ff_cold_vcc_high,ff_cold_vcc_low -j 1 --out build/crossings/BENCH_split
    signoff sim signoff/crossings/dll.toml tdc --corner ss_cold,ss_hot -j 1 --out build/crossings/tdc_tied

The ``cell`` figures at the six corners, on the extracted fine unit, are
given in the table below.

======================== ============ ======== ======== ======== ======== ======== ========
Figure                   Limit        ss_hot   ss_hot   ss_cold  ss_cold  ff_cold  ff_cold
                                      vcc high vcc low  vcc high vcc low  vcc high vcc low
======================== ============ ======== ======== ======== ======== ======== ========
``delay_min_ps``         at most 430  334.4    288.1    324.7    262.6    229.1    193.6
``delay_max_ps``         at least 690 1465.3   1261.1   1397.4   1118.9   999.9    837.5
``fine_step_max_ps``     at most 12   7.72     5.95     7.49     4.66     5.63     4.36
``fine_range_coarse``    at least 1.2 1.55     1.24     1.51     1.00     1.71     1.28
``coarse_step_max_ps``   (no row)     115.4    100.5    109.9    90.6     78.3     67.2
======================== ============ ======== ======== ======== ======== ======== ========

The shortest delay, at code 0/0 with every code line low, follows
``vdd_line`` alone and repeats the tied corner at 1.71 V to the printed digit
(334.4 ps at ss_hot, 324.7 ps at ``ss_cold``). The longest delay and the fine
step rise with ``vcc`` above ``vdd_line`` and fall with it below, and every
one of them holds its row. The fine range does not hold. With ``vcc`` at
1.71 V and ``vdd_line`` at 1.89 V it falls to 1.24 coarse steps at ss_hot and
to 1.00 at ``ss_cold``, under the 1.2 of ``fine_range``
(``doc/notes/crossing_failures.rst``, failure 4). With the code line buffers
moved to ``vdd_line`` in a run by hand, ``ss_cold_vcc_low`` read 1.29. At
half the bench's step (2.5 ps, ``build/crossings/halfstep_cell.py``, 8.95
thread-minutes, 4.5 minutes of wall time, 0.41 GB) ``ss_cold_vcc_low`` read a
fine range of 1.003, 0.002 from the full step against a tenth of its 0.2
miss, and moved the other three figures by at most 0.7 ps.

The present circuit, with the code line buffers on ``vdd_line``, was run at
``ss_cold_vcc_low``, where the fine range had missed (``signoff sim
signoff/crossings/dll.toml cell --corner ss_cold_vcc_low -j 1 --out
build/crossings/h6/cell_split``). The bench of that run also carried the
cell loads of review Y7 (two buffer inputs on each tap), which slow the cell
by themselves, so the two columns differ in both. Its figures are given in
the table below beside those of the earlier circuit at the same corner.

======================== ============ ========== ==========
Figure                   Limit        Earlier    Present
======================== ============ ========== ==========
``delay_min_ps``         at most 430  262.6      274.9
``delay_max_ps``         at least 690 1118.9     1146.4
``fine_step_max_ps``     at most 12   4.66       5.54
``fine_range_coarse``    at least 1.2 1.00       1.295
``coarse_step_max_ps``   (no row)     90.6       90.5
======================== ============ ========== ==========

The fine range now holds at ``ss_cold_vcc_low``, with the fine units at the
supply of their cells. At half the step (``build/crossings/h6/halfstep_cell.py``,
one ngspice run at a time, 16.6 thread-minutes, 16.7 minutes of wall time,
0.45 GB) it read 1.294, 0.001 from the full step against a tenth of its
0.095 margin, and the other three figures moved by at most 0.75 ps. The
other five split corners were not run on the present circuit.

The ``line`` figures at the six corners are given in the table below, on
the extracted fine unit (``build/crossings/line_split``). The ripple of 50 mV
rides on ``vdd_line`` about its split value.

======================== ================= ======== ======== ======== ======== ======== ========
Figure                   Limit             ss_hot   ss_hot   ss_cold  ss_cold  ff_cold  ff_cold
                                           vcc high vcc low  vcc high vcc low  vcc high vcc low
======================== ================= ======== ======== ======== ======== ======== ========
``clk90_djpp_ps``        at most 90        59.97    45.79    94.07    59.47    65.98    51.52
``clk90_djpp_533_ps``    (no row)          45.08    38.37    67.66    48.22    50.57    37.22
``dcd_pct``              under 3 (stretch) 2.12     0.01     0.77     2.48     0.51     1.65
code, 400 MHz            (no row)          2/14     3/13     2/14     4/1      5/7      6/13
code, 533 MHz            (no row)          1/7      1/22     1/6      2/5      3/5      4/4
======================== ================= ======== ======== ======== ======== ======== ========

The ripple jitter follows ``vdd_line`` and the fine code. With ``vdd_line``
at 1.71 V it reads 59.97 ps at ss_hot, 94.07 ps at ``ss_cold`` and 65.98 ps
at ff_cold, where the bench as it now stands read 61.22 ps at ss_hot (1.71 V
tied), 94.72 ps at ``ss_cold`` and 51.98 ps at ff_cold (1.89 V tied) with
the command ``signoff sim signoff/dll.toml line --corner tt,ss_hot,ff_cold
-j 1 --out build/crossings/line_corners``. The ``ss_cold`` figure misses the
90 ps limit by the same amount as the tied ``ss_cold`` corner (failure 2 of
``doc/notes/crossing_failures.rst``), so the split adds no miss of its own to
this row. The ff_cold figure grows by 14 ps against the tied corner with the
code lines 0.18 V above the cells, which agrees with the cause found for
failure 2. With ``vdd_line`` at 1.89 V every figure is lower. The duty-cycle
distortion stays under its 3 % stretch bar at every corner, and its largest
value, 2.48 % at ``ss_cold_vcc_low``, is about twice the largest of the three
corners (1.13 % at ff_cold in ``build/crossings/line_corners``).

The present circuit, with the code line drivers on ``vdd_line``, ran at
``ss_cold_vcc_high``, the split corner that had missed, and at the tied
``ss_cold`` (the second command at the end of section 1), and at the three
corners of ``signoff/dll.toml`` (``signoff sim signoff/dll.toml line
--corner tt,ss_hot,ff_cold -j 1 --out build/crossings/h6/line_corners``).
Its figures are given in the table below, with those of the earlier circuit
in brackets where a run of it exists.

======================== ================= ============== ============== ============== ============== ==============
Figure                   Limit             tt             ss_hot         ff_cold        ``ss_cold``    ss_cold
                                                                                                       vcc high
======================== ================= ============== ============== ============== ============== ==============
``clk90_djpp_ps``        at most 90        57.39 (58.15)  57.58 (61.22)  51.28 (51.98)  86.16 (94.72)  86.15 (94.07)
``clk90_djpp_533_ps``    (no row)          43.67 (45.89)  44.63 (45.26)  38.18 (37.84)  65.18 (67.44)  65.60 (67.66)
``dcd_pct``              under 3 (stretch) 0.61 (0.61)    1.01 (1.00)    1.13 (1.13)    1.68 (1.67)    1.06 (0.77)
code, 400 MHz            (no row)          4/11           2/15           6/13           2/16           2/16
code, 533 MHz            (no row)          2/12           1/7            4/5            1/6            1/7
======================== ================= ============== ============== ============== ============== ==============

Every figure now holds its row. The ripple jitter at 400 MHz falls by 0.7
to 8.6 ps, most at ``ss_cold``, where 16 fine units are switched in and
their code lines now move with the ripple as their cells do. With
``vcc`` at 1.89 V and ``vdd_line`` at 1.71 V the line reads the same as
with both at 1.71 V, to 0.01 ps, because nothing on ``vcc`` but the code
sources and the receiver, which CLK0_OUT and CLK90_OUT share, remains in the
path. The lock codes are those of the
earlier circuit except at ``ss_cold_vcc_high`` (2/14 and 1/6 before). At half the
step the tied ``ss_cold`` figure moved by 0.01 ps (section 3). The other four split corners
were not run on the present circuit.

The ``tdc`` figures at the four corners it ran, on the extracted fine unit
(``build/crossings/tdc_split``), are given in the table below beside those
of ss_hot and ``ss_cold`` with the supplies tied
(``build/crossings/tdc_tied``). The offset of a tap is its boundary period
less the delay of the reference line at that code, over taps 0 to 9 of all
four passes, and ``code_miss`` is the distance from the code read at each
frequency to the highest code whose reference line is shorter than the
period.

======================== ======== ======== ======== ======== ======== ========
Figure                   ss_hot   ss_hot   ss_hot   ss_cold  ss_cold  ss_cold
                         tied     vcc high vcc low  tied     vcc high vcc low
======================== ======== ======== ======== ======== ======== ========
``q_changes``            0        0        0        0        0        0
``bubbles``              0        0        0        0        0        0
``code_400``             2        3        2        2        4        2
``code_533``             1        1        1        1        2        1
``code_miss``            0        1        1        0        2        2
``idle_toggles``         0        0        0        0        0        0
``offset_min_ps``        -14.8    -656.6   +179.8   -5.6     -826.5   +244.9
``offset_max_ps``        +16.1    -150.8   +642.9   +31.0    -245.5   +862.7
``setup_ps``             89.1     83.1     89.1     66.0     57.8     66.0
``line_0_ps``            1298.1   1288.2   1130.3   1362.2   1347.8   1112.4
``line_9_ps``            5316.9   5251.9   4667.8   5037.7   4989.0   4206.0
======================== ======== ======== ======== ======== ======== ========

The TDC's own rows hold with the supplies split: no output changed after a
capture edge, no code held a bubble and nothing toggled with ``en`` low. Its
codes do not. The replica runs on ``vcc`` and the line on ``vdd_line``, so
0.18 V between them moves every tap boundary against the line by 150 to
860 ps, and the code read lies one coarse code from the line's at ss_hot and
two at ``ss_cold``. The loop's ``tdc_landing`` row allows one coarse code, so
a split of the full tolerance would fail it at ``ss_cold``
(``doc/notes/crossing_failures.rst``, failure 5). The offsets of the tied
runs lie within -14.8 to +31.0 ps on the extracted fine unit, which
the replica follows. These edge times come from the 20 ps count step and are
not converged (``doc/notes/tdc_replica.rst``, section 4), which is small
beside offsets of several hundred picoseconds.

The present circuit places the whole TDC on ``vdd_line``, and the bench ran
it at all six split corners, the ff_cold pair included (``signoff sim
signoff/crossings/dll.toml tdc --corner
ss_hot_vcc_high,ss_hot_vcc_low,ss_cold_vcc_high,ss_cold_vcc_low,ff_cold_vcc_high,ff_cold_vcc_low
-j 1 --out build/crossings/h6/tdc_split``, 10.3 minutes of wall time for
the call, 1.99 to 3.18 thread-minutes and 1.5 to 2.0 minutes a corner, at
most 1.31 GB). Its figures are given in the table below.

======================== ======== ======== ======== ======== ======== ========
Figure                   ss_hot   ss_hot   ss_cold  ss_cold  ff_cold  ff_cold
                         vcc high vcc low  vcc high vcc low  vcc high vcc low
======================== ======== ======== ======== ======== ======== ========
``q_changes``            0        0        0        0        0        0
``bubbles``              0        0        0        0        0        0
``code_400``             2        3        2        4        5        6
``code_533``             1        1        1        2        3        4
``code_miss``            0        0        0        0        0        0
``idle_toggles``         0        0        0        0        0        0
``offset_min_ps``        -3.7     -24.6    +12.7    -17.2    -5.5     -19.8
``offset_max_ps``        +29.0    +7.5     +57.8    +2.5     +19.6    +7.6
``setup_ps``             89.1     83.1     66.0     57.8     41.6     40.3
``line_0_ps``            1288.2   1130.3   1347.8   1112.4   956.7    822.8
``line_9_ps``            5305.4   4616.6   5018.2   4166.7   3588.5   3106.0
======================== ======== ======== ======== ======== ======== ========

Every code now matches the line's, and the offsets lie within -24.6 to
+57.8 ps, the span of the tied corners widened by some 25 ps either way
(the tied ``ss_cold`` read -5.6 to +31.0 ps). The widest offset,
+57.8 ps at ``ss_cold_vcc_high``, is a seventh of a coarse code of the
line there (408 ps over four cells). The replica follows ``vdd_line`` and
the setup probes now run on it too, so what is left of the split is the
clock edge from ``vcc``, which enters the one-shot flops of the TDC and the
first cell of the line alike.

The split adds three findings. The ``cell`` bench misses ``fine_range``
with ``vcc`` low and ``vdd_line`` high at ``ss_cold`` (1.00 against 1.2),
and holds its other rows at all six corners. The ``line`` bench holds its
rows wherever the tied corner does, and at ``ss_cold_vcc_high`` it misses
``ripple_jitter`` by the amount of the tied ``ss_cold`` corner. The ``tdc``
bench holds its rows, but its code misses the line's by up to two coarse
codes. The code lines and the TDC replica sit on ``vcc`` while the cells sit
on ``vdd_line``, and each finding comes from that. Both are now built in
the blocks: the line drivers of ``dll_codereg`` and the whole ``dll_tdc`` run
on ``vdd_line`` (failures 4 and 5 of ``doc/notes/crossing_failures.rst``).
On the present circuit the fine range reads 1.295 at ``ss_cold_vcc_low``,
the TDC's code matches the line's at all six split corners, and the ripple
jitter reads 86.15 ps at ``ss_cold_vcc_high`` and 86.16 ps at the tied
``ss_cold``, so every row that these benches judge holds at the corners run.
At the three corners of ``signoff/dll.toml`` the supplies are tied, so the
move is not seen electrically. The ``tdc``, ``update`` and ``codereg``
benches on the present circuit (``signoff sim signoff/dll.toml BENCH
--corner tt,ss_hot,ff_cold -j 1 --out build/crossings/h6/BENCH_corners``)
held every row they held before and repeated every recorded figure of the
same fine unit to the printed digit, the standing misses of
``update_idle_delay`` (10.62 ps at ss_hot) and ``codereg_settle``
(377.87 ps at ss_hot) among them. The ``cell`` bench was not run at those
corners on the present circuit.

5. Cost
=======

The ngspice analysis time that each bench prints was, a crossing, 1.06 to 1.09
thread-minutes for ``rx``, 0.64 to 0.79 for ``bbpd``, 1.56 to 2.00 for
``div8``, 6.6 to 10.3 for ``cell`` on the extracted fine unit, 11.8 to 15.5
for ``line`` where it finished (it printed none at ``ss_cold``), 4.9 to 5.5
for ``update``, 3.1 to 4.4 for ``tdc`` and 3.7 to 9.1 for ``codereg``. The
``cell`` call took 18.9 minutes of wall time, the ``line`` call 30 minutes
and the ``codereg`` call 16.6 minutes, one crossing at a time beside other
runs. The ``tdc`` runs at the passive crossings took 3.7 and 5.1 minutes of
wall time. Every run stayed under 1.4 GB, and every ``codereg`` run under
0.57 GB.

The runs of sections 3 and 4 on the extracted fine unit ran each bench
alone, two ngspice runs at a time, beside other work on the machine. The
``line`` bench took 4.37 thread-minutes and 2.6
minutes of wall time at ``ss_cold``, 6.46 to 9.25 thread-minutes and 3.8 to
6.2 minutes at the other crossings (14.9 minutes for the call of three), and
7.38 to 10.34 thread-minutes and 4.2 to 6.9 minutes at the split corners
(31.4 minutes for the call of six). The
``update`` bench took 4.22 and 4.48 thread-minutes at ``ss_cold`` and
``ss_rc_low`` (4.7 minutes for the call). The ``cell`` bench took 3.53 to 5.27
thread-minutes and 1.8 to 2.7 minutes a split corner (13.5 minutes for the
call). The ``tdc`` bench took 2.19 to 2.53 thread-minutes and 1.4 to
1.6 minutes of wall time a split corner, and 1.8 thread-minutes and 1.2
minutes a tied one. As peak resident size, no ``tdc`` run held more than
1.31 GB, no ``line`` run more than 0.97 GB and no ``cell`` or ``update`` run
more than 0.41 GB.

6. Skewed process corners
=========================

The offset of ``dll_bbpd`` rests on the ratio of the regular pmos and the
lvt nmos of its ``fbb`` inverter (``doc/notes/bbpd_offset.rst``, section 2),
so the ``bbpd`` bench also runs at the kit's skewed process corners. Of the
corners that the kit's ngspice models offer (tt, ss, ff, sf and fs), sf pairs
slow nmos with fast pmos and fs the reverse. The six corners of
``signoff/crossings/dll.toml`` listed in the table below hold typical
passives, as at tt, which the detector does not use.

================== ======= ======== ======= =========
Corner             Process Supply   Temp.   Passives
================== ======= ======== ======= =========
``sf_hot_low``     sf      1.71 V   125 C   typical
``sf_hot_high``    sf      1.89 V   125 C   typical
``sf_cold_high``   sf      1.89 V   -40 C   typical
``fs_hot_low``     fs      1.71 V   125 C   typical
``fs_cold_low``    fs      1.71 V   -40 C   typical
``fs_cold_high``   fs      1.89 V   -40 C   typical
================== ======= ======== ======= =========

The first four corners ran with the first command below, together with the
earlier crossings ``ss_cold`` and ``ff_hot_low`` on the present bench. sf
read its offset nearest the limit hot and fs cold, so the second command
added the other supply end at those temperatures.

::

    signoff sim signoff/crossings/dll.toml bbpd --corner sf_hot_low,sf_cold_high,fs_hot_low,fs_cold_high,ss_cold,ff_hot_low -j 2 --out build/crossings/bbpd_skew
    signoff sim signoff/crossings/dll.toml bbpd --corner sf_hot_high,fs_cold_low -j 1 --out build/crossings/bbpd_skew2

The results are given in the table below, on the bench that drives the
detector from the receiver and a cell (schematic, extracted fine unit). The
limits are those of ``bbpd_offset`` (-10 to +10 ps) and ``bbpd_decisions``
(0).

================== ========== ===================== ========= ==============
Corner             Offset, ps Up and down sweep, ps Wrong     Thread-minutes
================== ========== ===================== ========= ==============
``sf_hot_low``     -5.99      -3.73 and -8.21       0         7.58
``sf_hot_high``    -8.14      -5.91 and -10.40      0         5.82
``sf_cold_high``   -3.19      -1.52 and -4.85       0         7.75
``fs_hot_low``     +0.58      +2.19 and -1.01       0         7.72
``fs_cold_low``    +6.27      +7.92 and +4.67       0         6.02
``fs_cold_high``   +3.79      +4.87 and +2.67       0         7.43
``ss_cold``        +3.32      +5.51 and +1.11       0         7.23
``ff_hot_low``     -4.79      -2.51 and -7.04       0         6.74
================== ========== ===================== ========= ==============

Every crossing holds both rows. The offsets span -8.14 to +6.27 ps, and
sf at 125 C and 1.89 V lies nearest the limit, 1.86 ps inside it. A slow
nmos lets ``fbb`` fall later and moves the offset negative, and a fast one
moves it positive, as the inverter's design expects. The skewed corners
spread the offset about three times as far as ss_hot, tt and ff_cold
(-2.18 to -0.42 ps), so they, and not the three corners of the limits,
bound the centring of the inverter. On the earlier,
source-driven bench ``ss_cold`` had read +1.44 ps and ``ff_hot_low``
-4.60 ps (section 3). The passive crossings ``ss_rc_low`` and ``ff_rc_high``
were not run again, because the detector holds no kit passive and they read
the figures of ss_hot and ff_cold (section 2).

At half the bench's step (1.25 ps), run outside ``signoff`` on the header
and netlist of each run, ``sf_hot_low`` read -5.89 ps and ``sf_hot_high``
-8.06 ps, moves of 0.10 and 0.08 ps against a tenth of their margins (0.40
and 0.19 ps), as ``doc/notes/bbpd_offset.rst`` (section 4) gives.

Each run held at most 0.35 GB (peak resident size). The first call took
22.6 minutes of wall time and the second 12.1 minutes.
