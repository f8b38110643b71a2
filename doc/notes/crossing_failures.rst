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

The fix drives the code lines from ``vdd_line``, so that every fine
capacitor sees the supply of its own cell. The 80 line drivers of
``dll_codereg`` now take their supply from a ``vdd_line`` port, with the
master, the slaves and the window logic still on ``vcc``, and ``dll_core``
connects that port to the line's supply (``codereg_design.rst``, section 2).
A code line held high can then no longer stand above the well of the fine
units it enters (section 4 of ``doc/crossings.rst``). The ``line`` bench
drives its code lines through kit buffers on ``vdd_line`` from sources that
swing to ``vcc``, as the register storage does, so the ripple now reaches
the code lines as it does in the core.

On the circuit with the drivers moved, the bench read 86.16 ps at 400 MHz
(code 2/16, as before) and 65.18 ps at 533 MHz (code 1/6) at ``ss_cold``
(``signoff sim signoff/crossings/dll.toml line --corner
ss_cold,ss_cold_vcc_high -j 1 --out build/crossings/h6/line_ss_cold``, on
the extracted fine unit, 11.27 thread-minutes and 6.6 minutes of wall time
at ``ss_cold``), so ``ripple_jitter`` holds there with 3.8 ps to spare. The
duty-cycle distortion read 1.68 %. At half the step (2.5 ps,
``build/crossings/h6/halfstep_line.py`` on the ``ss_cold`` header and the
netlist of that run, one ngspice run at a time, 19.78 thread-minutes, 20.3
minutes of wall time on a loaded machine, 0.96 GB) the bench took the same
codes and read 86.17 ps, 0.01 ps from the full step against a tenth of the
3.8 ps margin. With the supplies split at ``ss_cold_vcc_high`` the same call
read 86.15 ps (``doc/crossings.rst``, section 4). At the three corners of
``signoff/dll.toml`` the row reads 57.39 ps at tt, 57.58 ps at ss_hot and
51.28 ps at ff_cold, against 58.15, 61.22 and 51.98 ps with the drivers on
``vcc``, and the duty-cycle distortion moved by 0.01 % at most
(``build/crossings/h6/line_corners``).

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
time), and it read a fine range of 1.29. The fix is the one of failure 2,
code lines driven from ``vdd_line``, so that the fine units see one supply
whatever ``vcc`` does. The ``cell`` bench now drives its code lines through
kit buffers on ``vdd_line`` from sources on ``vcc``, and with it the bench
read a fine range of 1.295 at ``ss_cold_vcc_low`` (``signoff sim
signoff/crossings/dll.toml cell --corner ss_cold_vcc_low -j 1 --out
build/crossings/h6/cell_split``, on the extracted fine unit, with the
cell loads of review Y7 in the bench). At half
the bench's step (2.5 ps, ``build/crossings/h6/halfstep_cell.py``, one
ngspice run at a time, 16.6 thread-minutes, 16.7 minutes of wall time on a
loaded machine, 0.45 GB) it read 1.294, 0.001 from the full step against a
tenth of its 0.095 margin, and the other three figures moved by at most
0.75 ps.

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

The fix supplies the whole ``dll_tdc`` from ``vdd_line`` in ``dll_core``,
rather than the replica's delay path alone. Every stage that sets a tap
boundary (the one-shot flops, the start buffer, the replica, the sample gate
and the latches) then runs at one supply, as with the supplies tied, and the
only signals that cross are ``clk``, ``en`` and ``q`` (section 6). With the
replica alone on ``vdd_line`` the start buffer and the sample gate would sit
on different supplies and their difference would enter every boundary. The
``tdc`` bench places the block on ``vdd_line`` with its clock and ``en`` on
``vcc``, and runs its setup probes on ``vdd_line``. At the six split corners
(``signoff sim signoff/crossings/dll.toml tdc --corner
ss_hot_vcc_high,ss_hot_vcc_low,ss_cold_vcc_high,ss_cold_vcc_low,ff_cold_vcc_high,ff_cold_vcc_low
-j 1 --out build/crossings/h6/tdc_split``) every code read was the line's
(``code_miss`` 0), with offsets of -24.6 to +57.8 ps
(``doc/crossings.rst``, section 4).

6. Signals between vcc and vdd_line
-----------------------------------

The fixes of failures 4 and 5 put the line drivers of ``dll_codereg`` and
the whole ``dll_tdc`` on ``vdd_line``, so four kinds of signal now cross
between the two supplies. Each is a static CMOS gate input driven to the
other supply's level, and none is a pass gate or a diode to a well. The slave
node ``s13b`` or ``s24b`` (``vcc``) drives a line driver (``vdd_line``),
``clk0_aux`` (``vcc``) drives the clock pins of the TDC's launch and strobe
flops, ``tdc_en`` (``vcc``) drives the launch flop's D pin, and the eleven
TDC outputs (``vdd_line``) drive logic inputs on ``vcc``.

A high input from the lower supply leaves the pmos of the receiving gate
0.18 V of gate drive, far below its threshold, and a high input from the
higher supply holds that pmos off harder. The low level is ground on both
sides. The leakage was measured in operating points of one line driver (the
sizes of ``xq13n``/``xq13p``), the input inverters of the two kit flops, and
a kit ``buf_2`` as the logic input, with the high input once at the other
supply and once at the receiver's own supply, on the kit headers of the
corners named (``build/crossings/h6/levels.py``). The table below gives the
current of the 80 drivers with every code line low and ``vcc`` at 1.71 V
under ``vdd_line`` at 1.89 V, the worst direction. "ff 125 C" is the process
and temperature of the ``ff_hot_low`` crossing.

==========  =================  ==================  =======================
Corner      80 drivers, split  80 drivers, tied    Driver trip, 1.71/1.89
==========  =================  ==================  =======================
tt          0.91 uA            0.044 uA            0.744 / 0.813 V
ss_hot      10.3 uA            0.85 uA             0.801 / 0.873 V
ss_cold     0.6 nA             0.3 nA              0.723 / 0.794 V
ff_cold     0.18 uA            0.008 uA            0.701 / 0.768 V
ff 125 C    320 uA             41 uA               0.776 / 0.849 V
==========  =================  ==================  =======================

The drivers are the only crossing that matters. At ff and 125 C a driver
with its output low draws 4.0 uA, so the 80 drivers can take 0.28 mA more
than with the supplies tied (0.53 mW at 1.89 V), and about half of that at a
lock code, where roughly half the code lines are low. The power row is held
at tt, where the split adds under 1 uA. The TDC's three inputs add at most
38 nA (ff, 125 C) and its eleven outputs at most 0.18 uA into the logic, with
``vcc`` above ``vdd_line``. A high-threshold driver pmos or a slave latch on
``vdd_line`` would remove the leakage, but both slow the code line
path, whose settling row is already pending (``codereg_settle``), so neither
is built.

The noise margins follow from the trip points in the table (a DC sweep of
the driver alone, with the kit buffer within 0.06 V of it). A slave node high
at 1.71 V lies 0.84 V over the trip point of a driver at 1.89 V in the worst
case (ss_hot), against 0.91 V with both at 1.71 V, and a low input sees the
trip point of its own supply as before. The split therefore takes at most
0.07 V from the high margin of a settled node. While both slave windows are
open at ``ss_cold`` a slave node sags to 1.19 V (failure 1), which still lies
0.40 V over the 0.794 V trip point of a driver at 1.89 V.

The register was run at the split corner where the driver's trip point
stands highest against its input, ``ss_cold_vcc_low`` (``vcc`` 1.71 V,
``vdd_line`` 1.89 V, cell delays 270 to 1150 ps from the ``cell`` run of
failure 4), with its line drivers and register clock buffers on ``vdd_line``
(``signoff sim signoff/crossings/dll.toml codereg --corner ss_cold_vcc_low
-j 1 --out build/crossings/h6/codereg_split``, 22.30 thread-minutes, 9.0
minutes of wall time, 0.73 GB). Every one of its 16 runs made no
error, and the lines settled in 339.8 ps, against 408.9 ps with both
supplies at 1.71 V (failure 1), because the drivers now run at 1.89 V.
