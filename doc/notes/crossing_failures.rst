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

2. Ripple jitter over its limit at ss_cold, 400 MHz
---------------------------------------------------

Once the ``line`` bench measured at ``ss_cold`` (``line_ripple.rst``,
failure 5), it read 94.72 ps of CLK90_OUT peak to peak under the 50 mV ripple
at 400 MHz, against the 90 ps of ``ripple_jitter`` (``signoff sim
signoff/crossings/dll.toml line --corner ss_cold -j 1 --out
build/crossings/line_ss_cold``, on the extracted fine unit). The 533 MHz
figure is 67.44 ps. At 400 MHz the line locks at code 2/16. An earlier
run into the same folder, since overwritten, took code 3/0, the fine end that
the bench reached before its estimate was mended, and read 83.62 ps, with
the line 59 ps over a period against 8 ps at 2/16.

The difference lies in the fine unit. Its MOS capacitors have their gates on
the cell node, which swings to ``vdd_line``, and their sources and drains on
the code lines, which the code registers drive from ``vcc``. The ripple is on
``vdd_line`` alone, so it moves the bias of every capacitor that the code
switches in, and 16 of them are switched in at 2/16 against none at 3/0. The
ripple deck of that run was run again by hand with its 80 code line buffers
on ``vdd_line`` (``build/crossings/whatif_codes_on_line``, 2.43
thread-minutes, 0.94 GB), and it read 86.11 ps.

The fix proposed is to drive the code lines from ``vdd_line``, so that every
fine capacitor sees the supply of its own cell. It brings the figure under
the limit by 3.9 ps in that run, and it also removes the forward bias that a
code line above ``vdd_line`` puts on the capacitors' junctions (section 4 of
``doc/crossings.rst``). The line drivers of ``dll_codereg`` are not changed
here, so the row stays missed at ``ss_cold``.

3. Idle update delay on the extracted fine unit at ss_cold and ss_rc_low
------------------------------------------------------------------------

The ``update`` bench on the extracted fine unit (``signoff sim
signoff/crossings/dll.toml update --corner ss_cold,ss_rc_low -j 1 --out
build/crossings/update_extracted``) made no idle runt at either crossing and
read ``outside_idle_ps`` of 8.06 ps at ``ss_cold`` and 10.62 ps at
``ss_rc_low``, against 0 ps, where the schematic fine unit read 2.45 and
1.79 ps. The bench now also runs input duties of 40 and 60 %, and at 50 %
alone the figures are 7.88 and 9.20 ps, the latter equal to that of ss_hot.
The miss is of the kind that ``update_idle_delay`` has at ss_hot, which the
design review (Y1) traces to carries that reach the cell about 220 ps before
its next input edge. Its fix is the register settle budget of that review,
which these runs do not change, and the change that gives the worst figure at
these two crossings was not traced.

4. Fine range short with vcc low and vdd_line high
--------------------------------------------------

With ``vcc`` at 1.71 V and ``vdd_line`` at 1.89 V at ss -40 C
(``ss_cold_vcc_low`` of ``doc/crossings.rst``, section 4) the ``cell``
bench read a fine range of 1.00 coarse steps, against the 1.2 of
``fine_range`` (``signoff sim signoff/crossings/dll.toml cell --corner
ss_cold_vcc_high,ss_cold_vcc_low,ss_hot_vcc_high,ss_hot_vcc_low,ff_cold_vcc_high,ff_cold_vcc_low
-j 1 --out build/crossings/cell_split``, on the extracted fine unit). Every
other figure of the cell held at all six corners. The same process and
temperature with both supplies at 1.71 V read 1.22.

A fine capacitor's channel forms only while its gate, on the cell node, lies
a threshold below its code line. The code lines come from ``vcc``, so with
``vcc`` 0.18 V under the cell's supply each unit conducts over a shorter part
of every edge, and the fine range fell from 1.22 to 1.00 of a coarse step
while the coarse step itself shrank with the higher cell supply. With the
supplies the other way round (``ss_cold_vcc_high``) the range grew to 1.51.

The same bench was run by hand at ``ss_cold_vcc_low`` with its 40 code line
buffers on ``vdd_line`` (``build/crossings/whatif_cell.py``, in
``build/crossings/whatif_cell``, 3.98 thread-minutes, 2.1 minutes of wall
time), and it read a fine range of 1.29. The fix proposed is the one of
failure 2, code lines driven from ``vdd_line``, so that the fine units see
one supply whatever ``vcc`` does. It is not made here, and ``fine_range``
stays missed with the supplies split.

5. TDC codes off the line with the supplies split
-------------------------------------------------

The ``tdc`` bench on the extracted fine unit with ``vcc`` and ``vdd_line``
at opposite ends of their tolerance (``signoff sim
signoff/crossings/dll.toml tdc --corner
ss_cold_vcc_high,ss_cold_vcc_low,ss_hot_vcc_high,ss_hot_vcc_low -j 1 --out
build/crossings/tdc_split``) made no late change, no bubble and no idle
toggle, but its codes lay one coarse code from the line's at ss_hot and two
at ``ss_cold``. The tap offsets ran from -827 to -245 ps with ``vcc`` high
and from +245 to +863 ps with ``vcc`` low at ``ss_cold``, where the tied
corner reads -5.6 to +31.0 ps (``build/crossings/tdc_tied``). The loop's
``tdc_landing`` row allows one coarse code.

The replica runs on ``vcc`` and calibrates a line on ``vdd_line``, so it
measures the line at the wrong supply, and 0.18 V moves a delay of 4 to 5 ns
by several hundred picoseconds. The bench was run by hand at
``ss_cold_vcc_high`` with the whole ``dll_tdc`` on ``vdd_line``
(``build/crossings/whatif_tdc.py``, in ``build/crossings/whatif_tdc``, 2.13
thread-minutes, 1.4 minutes of wall time, 1.31 GB), and its codes agreed
with the line's, with offsets of -0.3 to +71.8 ps. Its setup probes stayed on
``vcc``, so those offsets are not those of a finished design.

The fix proposed is to supply the replica's delay path from ``vdd_line``,
with the launch, strobe and sampling latches on ``vcc``, so that it tracks the
line as it does with the supplies tied. ``dll_tdc`` is not changed here.
