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

``update`` and ``tdc`` ran outside ``signoff`` with the command below, one
ngspice run at a time, beside the ``line`` call. It runs the bench's
``main()`` on the header that ``signoff`` wrote for the crossing in the
``cell`` run (``build/crossings/cell/spec/cell/CORNER/header.spice``) and on
the netlist that ``signoff`` wrote for the ``tdc`` bench at tt, with the
``dll_codereg`` subcircuits of the ``codereg`` run added for ``update``. The
netlist of a schematic does not depend on the corner. The ``tdc`` runs at
``ss_rc_low`` and ``ff_rc_high`` were made later in the same way, alone on
the machine's share.

::

    python3 benches/outside.py BENCH CORNER build/crossings/cell/spec/cell/CORNER/header.spice \
        build/f1/tdc_tt/spec/tdc/tt/cells.spice [build/f1/codereg_ss_hot/spec/codereg/ss_hot/cells.spice]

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
1 (``--out build/g5/cell_cross``). The ``codereg`` rows come from the code
register with the 1 um keeper nmos (``doc/notes/crossing_failures.rst``,
failure 1), placed at the cell delays of those ``cell`` runs, with the same
command (``--out build/g5/codereg_cross``). Every other row is on the
schematic. The ``rx``, ``bbpd`` and ``div8`` rows come from the commands of
section 1 on the circuits of commit 43a9a6c, and the ``line``, ``update`` and
``tdc`` rows on the code register and TDC of commit bb610e4, with ``update``
and ``tdc`` run outside ``signoff`` as section 1 gives. The ``update`` deck
holds no code register, so its figures do not depend on it. The limits are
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
``line``     ``clk90_djpp_ps``       at most 90                                     bench failed   45.8           57.2           48.9
``line``     ``dcd_pct``             under 3 (stretch)                              bench failed   0.16           0.60           0.51
``codereg``  ``errors``              0                                              0              0              0              0
``codereg``  ``settle_ps``           at most 469                                    408.9          285.8          386.6          252.1
``update``   ``runts_idle``          0                                              0              0              0              0
``update``   ``outside_idle_ps``     0                                              2.45 (miss)    0              1.79 (miss)    0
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

Two benches do not hold their rows at every crossing. ``update`` reads a
delay outside the span of the old and new codes during an idle update of 2.45
ps at ``ss_cold`` and 1.79 ps at ``ss_rc_low``, against a limit of 0 ps, the
same kind of miss that ``update_idle_delay`` has at ``ss_hot``. Both figures
are on the schematic fine unit and were not run again on the extracted one,
which reads 9.20 ps at ``ss_hot`` (``doc/notes/crossing_failures.rst``,
failure 1). The ``line``
bench failed at ``ss_cold`` because the edge of cycle 3 did not cross cell 4
inside its bank's code window, so the bench's windows do not fit the cold slow
cells and the line has no figure there. The code register, which could not
write a slave high at ``ss_cold`` before its keeper nmos was lengthened, now
captures every word at every crossing and settles within the 469 ps limit,
in 408.9 ps at worst (``ss_cold``). The bench ran 11 decks at ``ss_cold``,
one more than with the schematic cells, because the longest cell delay there
(1375 ps) now reaches the last 400 MHz deck near half a period (1310 ps).

On the extracted fine unit the cell holds every row, and ``ss_cold`` sets
its smallest fine range (1.22 coarse steps against 1.2, 1.24 on the
schematic), because its coarse step is the largest of any corner (94 to 110
ps). The TDC read its codes without a bubble, a late change
or a miss at every crossing, and its offsets at ``ss_cold`` (+8.6 to +53.4 ps)
lie 26 to 36 ps later than at ss_hot. ``update`` was not run under ``signoff``
at the crossings.

4. Cost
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
