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
which includes ``signoff/dll.toml`` and is not read by ``make signoff``. A
crossing of bench BENCH runs with the command below.

::

    signoff sim signoff/crossings/dll.toml BENCH --corner CROSSING --out build/crossings/BENCH_CROSSING

The benches that run at a crossing on a cell deck size their code windows
from the corner's name, supply and temperature, and take the slow scale at a
crossing, so their windows are longer there and no shorter than at ss_hot.

2. Results
==========

The table below holds one entry a crossing and bench. No crossing has been run
yet, so every entry reads not run, and no block is known to work or to fail at
a crossing. The ``cell`` bench was run at the two supply and temperature
crossings before (``doc/notes/cell_delay.rst``, section 3), on the cell of
that time.

============ ============= ============== ============= ==============
Bench        ``ss_cold``   ``ff_hot_low`` ``ss_rc_low`` ``ff_rc_high``
============ ============= ============== ============= ==============
``cell``     not run       not run        not run       not run
``tdc``      not run       not run        not run       not run
``rx``       not run       not run        not run       not run
``update``   not run       not run        not run       not run
``bbpd``     not run       not run        not run       not run
``div8``     not run       not run        not run       not run
``codereg``  not run       not run        not run       not run
``line``     not run       not run        not run       not run
============ ============= ============== ============= ==============
