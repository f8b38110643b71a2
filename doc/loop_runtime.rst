Loop run time
=============

1. Runs
-------

The table below gives the wall time of the loop runs made so far, on one ngspice thread a run. The whole form is
``make loop``. The two-run form is the ``loop`` bench of ``signoff/dll.toml``. Its ``signoff sim`` rows ran alone on the
machine, and its CI rows shared the machine with the other benches of the ``.ci/run`` of d3cb3b2, all three corners
starting together.

===============================================  =======  ======================  =========
Run                                              Corner   Simulated               Wall time
===============================================  =======  ======================  =========
Whole form, both presets, 90 cycles, diagnostic  tt       168.9 ns a start        33.3 min
Whole form, both presets, 256 cycles, CI f577ca4 tt       480.3 ns a start        83.0 min
Two-run form, ``signoff sim``, d3cb3b2           tt       25.2 ns a cycle run     18.5 min
Two-run form, CI d3cb3b2                         tt       25.2 ns a cycle run     26.5 min
Two-run form, CI d3cb3b2                         ss_hot   25.2 ns a cycle run     24.3 min
Two-run form, CI d3cb3b2                         ff_cold  25.2 ns a cycle run     33.0 min
===============================================  =======  ======================  =========

2. Rate
-------

The whole start of the ``.ci/run`` of f577ca4 ran from 19:05 to 20:28 UTC, 10.4 s of wall time for each nanosecond of
simulated time, against 11.8 s in the diagnostic start, which shared the machine with more runs. The single-edge decks
that measure the line delay at the final codes took 2.2 minutes more.

A ``dll_core`` run holds about 2.2 GB on the kit's continuous models, so the bench runs one of them at a time at each
corner (``notes/loop_check.rst``, failure 4). In the ``signoff sim`` run at tt the fitting runs took 3.5 minutes, the
two first-edge runs of ``dll_core`` one after the other beside the cell, TDC, divider and detector decks, the settling
runs under Icarus a few seconds, and the four ten-cycle runs of ``dll_core`` about 3 minutes each, one after the other.
A ten-cycle run simulates 6 ns of rest and 10.25 reference periods, 25.2 ns in all. The main part of that ``.ci/run``
took 1,980 s.

3. Corner plan
--------------

The specification lets the whole loop stand for a corner only where a start takes 30 minutes or less. A start takes
more than that at tt, so the ``loop`` bench takes the two-run form at every corner, and the whole loop stays at tt as
``make loop``, the first lock on transistors.

4. Failures
-----------

The first whole start at tt was stopped by the bench's 60-minute time-out in ``signoff/dll.toml`` and gave no figure,
so the time-out stands at 180 minutes for ``make loop``. With the whole form as the CI bench, a ``.ci/run`` took about
100 minutes here and overran the 7,200 s limit of CI (``notes/loop_check.rst``, failure 1). The first two-run runs
forced the code latches by ``.ic`` through the operating point, which took minutes a run (failure 3). The first runs
that did finish at 90 cycles showed the register failure recorded as failure 7 in ``notes/codereg_failures.rst``.
