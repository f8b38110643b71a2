Code register design failures
=============================

The notes below record circuits and benches of ``dll_codereg`` that did not
work, with the cause and the fix. Each run is a schematic run of the
``codereg`` bench deck (``benches/codereg.py``) at the corner named.

1. Supply node lost on the register instance
--------------------------------------------

Every internal node of the block sat at 0 V and no line ever moved. ngspice
printed a top-level node named ``{vdd}``. The instance line of ``dll_codereg``
has 125 nodes, and ngspice replaces any token past about the hundredth that
matches a ``.param`` name by the parameter, so the node ``vdd`` became a new
floating node. The signoff header defines ``.param vdd``. A test subcircuit
with 102 ports shows the same with no project cell involved, while 100 ports
work. The bench now names its supply node ``vpwr``. Any deck that places
``dll_codereg`` (``dll_core`` included) must connect its supply through a node
whose name is not a parameter.

2. Slaves on falling edges, too slow
------------------------------------

The first version copied into the slaves on clk90 and clk180 falling, with a
master open in the third quarter. At tt it settled in 668 ps and made 58
errors, and at ss_hot 823 ps and 366 errors. The gating needed an inversion
of the clock before a NOR with a series pmos, and a slave with a 0.42/1.0 um
keeper nmos took about 450 ps to write a one through minimum pass gates. The
slaves now copy on clk90 and clk180 rising, where one NAND stage opens them,
and the master samples at the CLK0 edge.

3. Master closed late
---------------------

In the second version group 13 captured words that came without ``upd`` (204
errors at tt). The master enable ``mb`` rose through a 1.0 um pmos into about
80 fF, so the master closed some 300 ps after clk180 fell and took the ``d``
and ``upd`` changes that follow the CLK0 edge. The clk180 pmos of that NAND is
now 5.0 um and the enable inverter has a 3.0 um nmos.

4. Update master left metastable at ss_hot
------------------------------------------

With faster slaves, ss_hot made 240 errors: group 13 captured after ``upd``
had fallen. The master window was about 300 ps at ss_hot, and the write of the
update master fought its keeper, so the latch was left at 0.82 V and stayed
there for more than 500 ps. The masters now have clocked feedback that is off
while they are open and at full strength once they close.

5. q24 slaves shut after the master opened
------------------------------------------

A debug run with inner nodes showed the master opening 150 ps after clk90 fell
at ss_hot while the ``g24`` enable reached 10 % only after 470 ps. At ff_cold
the new word reached the q24 slave input while its nmos pass gate was still
on, and the slave node dipped to 1.74 V before its keeper restored it. The
clk90 pmos of the group 24 NAND3 is now 9.0 um, the ``g24`` inverter nmos
5.0 um, and the master delay five inverters. The slaves are now shut 180 ps
after clk90 falls at ss_hot (142 ps at ff_cold), and the new word reaches the
master output after 477 ps (274 ps).

6. Bench run time
-----------------

The first bench, with eight reference periods a control cycle, eleven cycles
and a 5 ps step, was stopped by signoff after ten minutes without a figure.
About 100 s of every run goes to ngspice's subcircuit expansion, which grows
faster than linearly with the device count (25 kit buffers 1 s, 100 buffers
18 s, 200 buffers 59 s). The bench now runs six control cycles of three
periods at a 20 ps step, which keeps every behaviour of an eight-period cycle
(the later captures of a word repeat the first).

7. Master window closed at the shortest codes
---------------------------------------------

The first whole-loop run from the low preset (90 cycles at tt, codes all zero)
never changed the line: the logic loaded coarse code 3 from the TDC and then
carried down, while the code lines stayed at zero and the phase error stayed
at 811 ps. The master was open from five inverters after clk90 fell until
clk180 fell, a window of one cell delay less about 140 ps of gate delay. The
``codereg`` bench had clk90 and clk180 a quarter period apart only, where that
window is 330 ps wide. With the clocks 191 ps apart, the shortest cell delay at
tt, the same deck showed the master enable ``m`` never above 0.03 V and no line
moving; with one delay inverter in place of five, ``m`` reached 1.52 V in
pulses of 146 ps and the update master still did not write. Each bit now has
a front latch, transparent while clk180 is high, that samples at clk180
falling as the master did, and the master is open over the whole low half of
clk90 (about 780 ps at 533 MHz, from the same bench at every spacing). At tt
the bench deck, run on the schematic from a script outside the repository,
then made no error with the clocks 152, 191, 469 and 1050 ps apart.
The ``codereg`` bench now runs the quarter-period spacing and the shortest and
longest cell delay of its corner, and counts the errors of all three.

8. Group 24 took words without upd at the shortest codes
--------------------------------------------------------

The first version with the group 24 window between clk180 falling and clk270
falling sampled ``upd`` in a latch on the master window (clk90 low and clk180
high), as a data bit. With the clocks 190 ps apart, the shortest cell delay at
tt, the ``codereg`` bench deck at 533 MHz (run with the schematic at tt, from
``signoff sim signoff/dll.toml codereg --corner tt``) made 120 errors, all on
the group 24 lines, which took the two words that came without ``upd``. The
master window is one cell delay wide there, and the group 24 window opens on
the clk180 edge that closes it, so a falling ``upd`` still had to pass the
latch, two inverters and the window gate when the slaves opened. The ``upd``
latch is now open over all of clk180 high. It closes on the same edge as the
master whenever the cell delay is under half a period, and both group windows
lie in clk180 low, so their enables have half a period to settle. The same
deck, run from a script outside the repository at tt (190 ps) and ss_hot
(255 ps), then made no error.

9. A word paired with an older upd at 400 MHz, ff_cold
------------------------------------------------------

With the ``upd`` latch switched directly by clk180, the ``codereg`` bench at
ff_cold (``signoff sim signoff/dll.toml codereg --corner ff_cold``) made 240
errors in its 400 MHz run at the longest cell delay (815 ps), and none in the
other runs. Both groups took the two words that came without ``upd``. At that
spacing clk180 falls 380 ps after CLK0, just as the bench changes ``d`` and
``upd``. The ``upd`` latch shut one or two gate delays before the master,
whose enable passes a NAND and an inverter, so the master took the new word
while the ``upd`` latch kept the old, high ``upd``. The ``upd`` latch is now
switched through three more inverters and shuts after the master, so a word
is only ever paired with an ``upd`` sampled at the same time or later. Either
such pair is harmless, because the logic changes ``d`` only with ``upd``
high.

10. Group 24 took a word that came with upd falling
---------------------------------------------------

With the ``upd`` latch shutting after the master (failure 9), the same 400 MHz
deck at ff_cold, run from a script outside the repository, made 120 errors,
all on the group 24 lines, and group 13 made none. At that spacing clk180
falls 13 ps after ``d`` and ``upd`` cross half the supply, so the master
takes the new word cleanly. The group 24 window opens on that clk180 edge,
56 ps after it, while the new, low ``upd`` still had to pass the latch, two
inverters and the window NAND, which let ``h24b`` rise only 160 ps after the
edge. The slaves copied the new word in between. The case needs a change of
``d`` with ``upd`` falling, which the logic never makes, but the bench counts
it.

The ``upd`` pin now enters the group 24 NAND beside the latched ``upd``
(``h24b = NAND3(clk270, upd_s, upd)``), through a 4 um pmos, so a falling
``upd`` holds the window shut within one gate of the pin, before the word
it came with has passed the master. A rising ``upd`` still needs the latched
value, so a window never opens on an ``upd`` that the latch did not take.
The deck, run with the change on the bench's settings of that time (5 ps,
first three control cycles, from a script outside the repository), made no
error at ff_cold, and the settle figures at ss_hot moved from 343.5 and 369.5
ps to 355.4 and 390.0 ps. The rows of the whole bench are in
``codereg_design.rst``.

11. Group 24 window gated by the master enable, too slow
---------------------------------------------------------

The first fix tried for failure 10 opened the group 24 window only once the
master had shut, with ``mb`` in place of ``upd_s`` in the window NAND and the
``upd`` pin as its third input. It cleared the ff_cold deck, but the window
then opened 158 ps later at ss_hot, and the quarter-period deck settled group
24 in 577.9 ps against the 469 ps limit. The master shuts 140 to 210 ps after
clk180 falls, because its enable drives the 40 pass gates. That fix was
dropped for the one in failure 10.

12. Keeper gates on the code line
---------------------------------

With the slave's keeper taken from the code line, in place of the inverter
that the line driver made redundant, the long keeper devices (0.42 um wide,
1 and 2 um long) added 10 to 14 fF of gate to a line of 14 fF. At ss_hot the
quarter-period deck settled group 13 in 402.3 ps with the keeper sizes of the
earlier design, and in 422.1 ps (group 24 in 445.3 ps) with both devices
2 um long, where the group 13 lines rose in 232 ps (10 to 90 %) against 158
ps before. Both keeper devices are now 0.5 um long, which keeps them ratioed
against the pass gates and brought the deck to 355.4 and 390.0 ps.

13. Slaves not written high at ss_cold
--------------------------------------

At ss_cold (ss, 1.71 V, -40 C) the ``codereg`` bench could not write a slave
from low to high (``crossing_failures.rst``, failure 1). The regular pmos of
the pass gate and the master output pmos are at their weakest there, and the
0.5 um keeper nmos of failure 12 held the slave node at 0.55 V, below the
0.754 V trip point of the line driver. The keeper nmos is now 1 um long and
the master output pmos 3 um wide, which lifts that node to 1.19 V with the
keeper fully on (``codereg_design.rst``, section 4.1). A keeper cut off by the
window was also run and worked, but it costs 80 transistors.

14. Settling over the idle quarter less the code setup
------------------------------------------------------

With the settle taken from the tap edge through the register clock buffer,
the limit is T/4 - 150 ps = 319 ps at 533 MHz. The first block of the
``clk_ctrl`` gate, with the earlier bit cell (pmos and nmos pass gates into
a slave kept from its code line), settled in 457 ps at ss_hot. Its path is
six gates: the two of the buffer (120 to 130 ps with the register pin and 10
fF of route), the window NAND and inverter (57 and 62 ps), the pass gate and
the line driver. The nmos pass gate needs the second gate, and a falling
slave node drives the slow rising edge of the line, so the two slow parts
add. The slave is now written from both sides through nmos only (``mx`` and
``my`` from the master), which drops the pmos enable line and lets the window
NAND drive only the enable inverter, and the sizes were balanced along the
path. The table below gives the runs, each the 50 % settling deck of the
bench at ss_hot on the schematic, run one deck at a time by scripts outside
the repository.

=====================================================================  ===============
Block                                                                  settle_ps
=====================================================================  ===============
pmos and nmos pass, driver 1.26/2.52 um, NAND 12 um, inverter 10/3 um  456.7
the same, driver 1.68/3.36 um                                          439.2
the same as the first, NAND 16 um, inverter 16/4 um                    440.1
both changes                                                           422.5
nmos write from both sides, pass 0.84 um, NAND 4 um, inverter 16/4 um  423.1
pass 1.26 um, NAND 6 um, inverter 24/6 um                              407.4
pass 1.68 um, master outputs 2 um, driver 1.68/3.36 um, inverter 32/8  388.2
pass 2 um, master outputs 3 um, driver 2.1/4.2 um, inverter 48/12      374.3
the same, NAND 14 um, inverter 40/10 um (chosen)                       363.5
=====================================================================  ===============

The chosen block misses the row by about 45 ps. Of its path, the register
clock buffer takes about 120 ps and the window NAND and enable inverter
about 110 ps. The buffer is the line's output buffer, kept for the load
matching of the cell outputs, so the remaining gain would have to come from
a window that opens through one gate, which the polarity of the tap and of
an nmos pass gate does not allow with static gates. The row stays at 319 ps
on the pending list.

15. Group 24 window three cells wide
------------------------------------

The group 24 window suggested for the new crossing, clk360 high and clk90
low, is bounded by taps three cell delays apart. Its width is
min(3D mod T, T - 3D mod T) and vanishes where 3D is a whole period, at 625
ps a cell at 533 MHz and 833 ps at 400 MHz, both inside the range from the
low to the high preset. Group 24 now copies while clk180 is high and clk270
low, one cell delay wide like the other windows.

16. Master half written in a 190 ps window
------------------------------------------

At ff_cold, 533 MHz, with the cells at their shortest delay (190 ps), the
``clk_ctrl`` edges of ss_hot and 40 % duty, the capture run made 2 errors.
The word at its latest arrival came 0.5 ns before the first master window
after ``clk_ctrl`` fell, and that window, which also took ``upd`` high, is
only 190 ps wide. The master enable rose through two stacked 6 um pmos after
the clk270 inverter, so the master was open for too short a time to write
every ``mq`` node, and both groups copied 12 of the 24 changed bits, then
the rest one period later. With an earlier word the master had many such
windows to settle in, and no other run failed. The stacked pmos of the enable
NOR are now 12 um and the clk270 inverter 1.68/3.36 um, which opens the
master about twice as fast. The failing deck, run alone from a script
outside the repository on the kit header of ff_cold, gave 2 errors before
the change and 0 after it.
