Design failures at the corner crossings
=======================================

The notes below record blocks that did not hold their rows at a crossing of
``doc/crossings.rst``, with the cause found and the fix. Every run is on the
schematic, except where the extracted fine unit is named.

1. Code register slaves cannot be written high at ss_cold
---------------------------------------------------------

At ``ss_cold`` (ss, 1.71 V, -40 C) the ``codereg`` bench stopped with
``edge at 1.316e-08 s has no opening clock edge or end``. Of its ten runs only
the quarter-period run and the 533 MHz run at the longest cell delay captured
every word, and the quarter-period run settled group 24 in 585.2 ps against
the 469 ps limit. Of the 2722 errors, 1508 are lines read high where they
should be low, and the rest are runts and edges of lines that began to fall
and came back. No line was read low where it should be high. A slave node
(``s13b`` or ``s24b``) that must be written from low to high does not get
there.

The run of ``build/g4/ss_cold_half_533`` (the bench's half-period deck at
533 MHz and its 20 ps step, with the internal nodes of bit 0 saved) shows the
cause. While both
windows are open, the master output ``mx`` sags from 1.71 to 1.38 V and both
slave nodes stop at 0.62 V, below the switching point of the line driver, for
the whole 900 ps of the window. The pull-up through the pass gate (regular
pmos 1.28/0.15 and lvt nmos 0.42/0.15) and the lvt nmos keeper (0.42/0.5),
which the high code line holds on, settle at a ratio, and at ss_cold the
keeper wins. With one slave open, in the deck at the shortest delay
(``build/g4/ss_cold_shortest_533``, at a 10 ps step), ``s24b`` rose to
0.88 V in the 250 ps window and fell back when it shut. The keepers were
shortened from 1 and 2 um to 0.5 um for the settling time at ss_hot
(``codereg_failures.rst``, failure 12), which made them stronger against the
pass gates, and that change was not run at ss_cold before.

The errors of each run of that bench, read from the run folders with the
bench's own ``check`` and ``line_errors``, are listed below. The cell delays
are those of the schematic fine unit.

==================  ==========  ===============  ===============
Run at ``ss_cold``  Cells (ps)  Group 13 errors  Group 24 errors
==================  ==========  ===============  ===============
quarter             469         0                0
shortest, 533 MHz   250         0                183
below half, 533     878         223              223
half, 533           938         183              183
above half, 533     998         183              183
longest, 533        1305        0                0
shortest, 400 MHz   250         0                183
below half, 400     1190        223              223
half, 400           1250        183              183
longest, 400        1305        183              183
==================  ==========  ===============  ===============

Both proposed fixes were run: a keeper whose pull-down is cut off by
``g13b`` or ``g24b`` through a series nmos while the group's window is open,
and a weaker keeper nmos (0.42/1.0) with a wider master output pmos (3 um).
Both wrote every slave at ss_cold and settled within 469 ps there and at
ss_hot. The weaker keeper was kept, because it adds no transistor where the
clocked keeper adds 80 (``codereg_design.rst``, section 4.1). An operating
point of one bit at ss_cold, with both windows open and both code lines held
high, puts the slave node at 1.19 V, 0.44 V over the 0.754 V trip point of
the line driver, against 0.55 V with the earlier keeper.

The mended block was run with the ``codereg`` bench at the three corners
(``signoff sim signoff/dll.toml codereg --corner tt,ss_hot,ff_cold -j 1 --out
build/g5/codereg``) and at the four crossings (``signoff sim
signoff/crossings/dll.toml codereg --corner
ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 1 --out build/g5/codereg_cross``),
at the cell delays of the ``cell`` bench on the extracted fine unit. Every
run made no error, and the table below gives the settling figures. At
``ss_cold`` the bench ran 11 decks, one more than before, because the longest
cell delay there (1375 ps) now reaches the last 400 MHz deck near half a
period (1310 ps).

==============  ==========  =============  =============  ======
Corner          settle_ps   settle_13_ps   settle_24_ps   errors
==============  ==========  =============  =============  ======
tt              306.3       293.8          306.3          0
ss_hot          386.6       371.9          386.6          0
ff_cold         252.1       240.2          252.1          0
``ss_cold``     408.9       384.4          408.9          0
``ff_hot_low``  285.8       275.7          285.8          0
``ss_rc_low``   386.6       371.9          386.6          0
``ff_rc_high``  252.1       240.2          252.1          0
==============  ==========  =============  =============  ======

At half both steps of the bench (2.5 and 10 ps), run one deck at a time from
a script outside the repository (``build/g5/alone.py``), ``ss_cold`` settled
in 408.7 ps, 0.19 ps from the full-step figure against a tenth of its 60.1 ps
margin, with no error. The ``powerup`` bench, which holds ``dll_core`` with
the mended register and the extracted fine unit, made no error at ff_cold,
its longest corner (``signoff sim signoff/dll.toml powerup --corner ff_cold
--out build/g5/powerup``: 0 stopped taps, wrong latches, wrong lines and
blocking words, 6.02 thread-minutes, 3.9 minutes of wall time, 1.50 GB).

The ``update`` bench lists ``dll_codereg`` among its cells but its deck holds
no register, so the change cannot move it. On the extracted fine unit it read
no idle runt at ss_hot (``signoff sim signoff/dll.toml update --corner ss_hot
--out build/g5/update``, 2.48 thread-minutes, 1.3 minutes of wall time) and
9.20 ps for ``outside_idle_ps``, against 1.79 ps on the schematic fine unit.
The same deck with the earlier register, run outside ``signoff``, gave the
same figures to the last printed digit.
