=================================
dll_rx branches and Standby gate
=================================

1. Design
=========

``dll_rx`` receives the clock from the pad with one inverter into a single
``clk0`` node, which is the inverse of the pad and so high while CLK0 is low.
Four equal NOR gates drive the branches from that node, each taking ``clk0``
and a stop line of its own, so every branch is in phase with the pad. The
input and branch pull-downs use lvt nmos. ``clk0_line``, ``clk0_out`` and
``clk0_pd`` are matched, because their skews enter the CLK90 error
(``clk0_line`` against ``clk0_out`` with weight 1, ``clk0_pd`` against
``clk0_line`` with weight 1/4). ``clk0_aux`` is not matched. Only the stop
line of ``clk0_line`` is live: it comes from the Standby gate of section 3,
and the other three are held low, so those branches never stop. The block
has 86 transistors: 50 in the five enable latches, 8 in the replica loads
below, 16 in the branch gates and 12 in the input stage, the latch clock
inverter and the stop drivers.

The ports are listed in the table below.

=============== === ==========================================================
Port            Dir Load or source
=============== === ==========================================================
``pad``         in  clock from the package, 50 ohm source
``line_en``     in  ``line_en`` of ``dll_logic`` through a kit buffer, any phase
``clk0_line``   out input of cell 1 (``dll_cell``)
``clk0_out``    out input of the CLK0 ``dll_obuf``
``clk0_pd``     out ``ref`` of ``dll_bbpd``
``clk0_aux``    out ``clk`` of ``dll_div8`` and ``clk`` of ``dll_tdc``
=============== === ==========================================================

2. Load matching
================

Each matched branch carries one cell input, one buffer input and one detector
``ref`` input, real or dummy, so the branches stay matched when any of those
inputs is resized. The receiver holds the replicas of the detector input
itself. The core must place the dummies listed in the table below, beside the
real loads and on wires of equal length.

=============== ===================== ====================================================================
Branch          Real load             Dummies
=============== ===================== ====================================================================
``clk0_line``   cell 1                ``dll_obuf`` (output open), ``dll_bbpd`` ref replica in ``dll_rx``
``clk0_out``    CLK0 ``dll_obuf``     cell input, ``dll_bbpd`` ref replica in ``dll_rx``
``clk0_pd``     ``dll_bbpd`` ref      cell input, ``dll_obuf`` (output open)
=============== ===================== ====================================================================

A dummy cell input is two ``dll_nand2`` with input ``a`` on the branch, one
with ``b`` tied high and one with ``b`` tied low, as the first forward and
turn gates of the coarse line are, one of them enabled. The replicas in
``dll_rx`` must be kept equal to the ``ref`` devices of ``dll_bbpd``. Every
branch gate has its own stop driver, a minimum inverter. The line's takes
the gate latch and the other three take ``vdd``, so each NOR sees the same
source on its stop input.

3. Standby gate
===============

The gate is a clock gate of the kind used in logic, a latch open while CLK0
is low followed by a NOR, on the line branch only. ``line_en`` arrives at any
phase of CLK0, so two flops on CLK0 falling retime it ahead of the gate
latch. Each flop is a master latch open while CLK0 is high and a slave latch
open while CLK0 is low, clocked by ``clk0`` and its inverse ``clk0_true``.
Every latch is a static clocked-inverter latch of minimum devices. The
retimed enable passes the second slave and the gate latch on a CLK0 falling
edge, and the stop driver moves the NOR's stop input three gate delays
later, while CLK0 is still low. The gate latch shuts on the next CLK0 rising
edge, so its input never changes near its closing edge.

The branch is a NOR of ``clk0`` and the stop line, the NOR form of a NAND of
CLK0 and the enable. A NAND on CLK0 would need either a second inverter in
the branch or a CLK0-polarity node ahead of it, and its output would be
inverted. On the inverted ``clk0`` the NOR keeps the branch one gate deep with
CLK0 polarity, as the inverter it replaces, and a high stop holds it low.
The stop line moves only while ``clk0`` is high, when the ``clk0`` nmos
already holds the branch low, so no runt can pass. The series pmos pair
(9.0 um on the stop input at the supply, 4.5 um on ``clk0`` at the output)
pulls up as the former 3.0 um pmos did.

The line stops on the second or third CLK0 rising edge after ``line_en``
falls and restarts on a whole pulse with the same latency. Over the sweep
runs of section 5 at every corner, the first blocked edge came 1.53 to 2.55
periods after ``line_en`` crossed mid-supply, and the first passed edge 1.51
to 2.47 periods after it rose. Every cell is non-inverting: each path through the NAND mirror of
``dll_coarse`` crosses an even number of gates (``k`` forward, one turn and
``k + 1`` return gates for turn stage ``k``), and the driver inverter of
``dll_fine`` is undone by the cell's output stage. A low ``clk0_line``
therefore leaves CLK90, CLK180, CLK270 and CLK360 low at any code, and with
every tap low the master window of ``dll_codereg`` (CLK270 to CLK360 rising)
is shut. The sweep of section 5 checks cell 1's output in the low rail band
in every stop. The gate stops the clock only: ``vdd_line`` stays up in
Standby, and the receiver and its gate run on ``vcc``.

The latches have no reset. In silicon they power up in any state, and since
``line_en`` is high in reset the line runs within 2.5 periods of the first
clock edge. For simulation each latch carries an ``.ic`` at the state that a
high ``line_en`` leaves, so every deck runs the line from its first edge as
before the gate existed.

While the line is stopped its NOR no longer switches, which lightens
``clk0``, and the other three branches run about 1 to 2 ps early. The
largest move of one of their edges from its median delay is printed as
``gate_branch_shift_ps`` and reads 1.66 to 2.36 ps over the corners (section
5). It includes up to 1.2 ps by which the divider's input moves ``clk0_aux``
while the line runs (tt). No output is compared with the line in Standby,
so the shift is printed and not judged, and the ``rx_gate_branches`` row
counts missing, extra and cut pulses of those branches instead.

4. Failures
===========

With only the detector on ``clk0_pd``, the skew of ``clk0_pd`` against
``clk0_line`` was -2.6 ps at tt and -3.1 ps at ss_hot once the ``dll_nand2``
pfet grew from 1.0 to 1.4 um (``signoff sim signoff/dll.toml rx --corner
CORNER``, schematic). A trim capacitor would have had to follow every change
of the cell, so the branches are now matched by composition as above.

The first bench loaded ``clk0_aux`` with the whole ``dll_tdc`` and did not
finish within the signoff time limit at tt. The TDC clock reaches only its
launch and strobe flops, so two kit ``dfxtp_1`` clock pins stand in for it.

The first cut of the gate kept the input stage and gave each NOR a 6.0 um
pmos pair. The four NORs and the latch clocks nearly doubled the load on
``clk0``, and the pad to ``clk0_line`` delay rose from 89.1 to 102.9 ps on
rising edges and from 91.8 to 120.6 ps on falling edges (tt, schematic, a
run of the ``rx`` deck outside ``signoff``). The input stage grew from 3.0
and 6.0 um to 4.5 and 10.0 um, and the pmos pair was split 9.0 um on stop and
4.5 um on ``clk0``, which gave 87.9 and 90.1 ps.

With the stop inputs of the three held branches tied to ``vss`` while the
line's came from an inverter, ``skew_line_out_ps`` read -0.32 ps at tt
against -0.05 ps before the gate. A stop driver for each branch brought it
back to -0.05 ps.

At ff_cold the operating point leaves ``clk0`` near 1.5 V and ``line_en``
near 0.9 V at the start of the run (the receiver without the gate leaves
``clk0`` at 1.36 V), so the first ff_cold sweep counted a seventeenth
``line_en`` rise and stopped with an error. The sweep now judges each run
from its second period, and its lead of four periods keeps every enable edge
in the judged part.

Wired to the co-simulated logic, ``line_en`` read low from the start of a
run until the first rising edge of ``clk_ctrl`` (a 3 ns d_cosim deck of
``dll_logic`` with ``rst_n`` held low, ``build/rx_gate/cosim_line_en``:
``logic_line_en`` stayed at 0 V, and with a clock from 1 ns it rose at
1.16 ns). The reset of ``dll_logic``
asserts on a falling edge of ``rst_n``, which starts low in the decks, so the
Verilator model keeps its zero state until a clock edge, while the flops in
silicon are held by the reset level. ``clk_ctrl`` rests while the divider is
in reset, so the gate would stop the line through the whole reset. The
state of ``dll_ctrl`` now holds the complement of ``line_en``, so a state of
zeros runs the line (``notes/logic_ctrl.rst``, section 9.13). The same deck
then read ``logic_line_en`` high 35 ps after the start, and the co-simulated
decks (the whole form of ``loop`` and ``agree``) take ``line_en`` from the
logic through a kit buffer as the other driven lines do.

The gate latches first started with ``q`` at 1.9 V, above every corner's
supply. At ss_hot (1.71 V, 125 C) the ``uic`` start of the fit's ``dll_core``
anchor deck then crawled: 0.6 ns of it had not ended after 3 minutes of one
thread, and the anchor, 543 s before the gate, ran past 16 minutes. Started at
1.71 V the same 0.6 ns took 10.7 s (copies of the ss_hot anchor deck outside
``signoff``). The latches now start at 1.71 V, a high at every corner.

5. Results
==========

Every deck of the bench runs under the four input conditions listed in the
table below, and every row takes the worst of the four. The pad source is a
full-swing ramp through 50 ohms, so the slow ramp of 375 ps is 300 ps from
10 to 90 %. Its duty cycle is 50 % at mid-supply.

========= ========= ========== =================
Frequency Pad ramp  10 to 90 % Cell 1 code
========= ========= ========== =================
533 MHz   80 ps     64 ps      coarse 2, fine 15
533 MHz   375 ps    300 ps     coarse 2, fine 15
400 MHz   80 ps     64 ps      coarse 4, fine 15
400 MHz   375 ps    300 ps     coarse 4, fine 15
========= ========= ========== =================

The 400 MHz code is two coarse steps above the 533 MHz one, about the 156 ps
by which the quarter period grows. Both are near lock at tt only.

The main deck drives ``pad`` for ten cycles at the edge step of
``sim/spice.py`` (2.5 ps), with ``line_en`` tied high. Cell 1 is loaded
by the CLK90 buffer and the next cell's input gates. The dummies of section
2 are in place, and ``fb`` of the detector is driven from the CLK0 buffer
output so that its input pair switches. Skews are taken at mid-supply on
rising edges, which the detector and the CLK90 error use. Falling-edge skews
are printed as well (``skew_line_out_fall_ps``, ``skew_pd_line_fall_ps``)
and stay within 0.3 ps at every corner. A skew row takes the figure farthest
from zero, with its sign.

The duty-cycle distortion is measured from the pad, so that the receiver's
own distortion is judged with the line's. The duty cycle of ``pad``, of
CLK0_OUT (``clk0_o``) and of CLK90_OUT (``clk90_o``, through cell 1 and its
buffer) is the median high time over the sum of the median high and low
times at mid-supply, over the cycles after the fourth. ``dcd_pad_pct`` is the larger change from the
pad to either output, in percent of a period. The ``line`` bench's
``dcd_pct`` starts at ``clk0_line`` and leaves the receiver out.

Four sweep decks hold the same loads under the four conditions and drive
``line_en`` from a kit ``buf_2``. It falls at 16 phases of CLK0, one sixteenth of a
period apart, and rises 3.5 periods after each fall, so its rising edges take
16 phases too. A ``clk0_line`` pulse is a runt if it is narrower than 0.9 of
the input's own high or low time or stays 10 % of the supply short of a
rail. After each fall the line must hold no rising edge from 2.5 periods
on, and keep ``clk0_line`` and cell 1's output in the low rail band from 3
periods on, until a period after the next rise. After each rise it must pass
every CLK0 pulse from 2.5 periods on. The other three
branches must lose, gain or cut no pulse. The rows are listed in the table
below.

====================== ======================= ============ ==================================================
Row                    Figure                  Limit        Counts
====================== ======================= ============ ==================================================
``rx_gate_runts``      ``gate_runts``          at most 0    runts on ``clk0_line``, every condition
``rx_gate_pulse``      ``gate_pulse_min``      at least 0.9 narrowest ``clk0_line`` pulse over the input's own
``rx_gate_restart``    ``gate_missed``         at most 0    enable edges with no clean stop or restart
``rx_gate_branches``   ``gate_branch_changes`` at most 0    missing, extra or cut pulses of the other branches
``rx_duty_distortion`` ``dcd_pad_pct``         at most 3 %  duty change from the pad to CLK0_OUT or CLK90_OUT
====================== ======================= ============ ==================================================

The table below gives the rows of ``signoff sim signoff/dll.toml rx --corner
CORNER`` on the schematics, with the extracted fine unit in cell 1, one
corner at a time and two ngspice runs at a time, each the worst of the four
conditions. The thread-minutes are the ngspice analysis time of the eight
runs, and the wall time and peak resident size are those that
``/usr/bin/time`` gave for the command. Every row is met at every corner.
The row ``rx_duty_distortion`` was added to ``signoff/dll.toml`` after these
runs, so ``signoff`` judged it in second runs at tt and ss_hot (met at
1.60 % and 2.21 %, every figure repeated to its last digit). At ff_cold its
figure is read from the run's output.

=========== ========== ========== ======== ======= ====== ======= ====== ======= ====== ======= ===== =====
Corner      Line minus Pd minus   Pad to   Dcd     Runts  Pulse   Missed Branch  Shift  Thread- Wall  Peak
            out (ps)   line (ps)  line     from                   edges  changes (ps)   minutes (min) (GB)
                                  (ps)     pad (%)
=========== ========== ========== ======== ======= ====== ======= ====== ======= ====== ======= ===== =====
tt          -0.05      -0.11      109.1    1.60    0      0.958   0      0       3.22   16.04   9.05  0.35
ss_hot      +0.01      -0.44      141.9    2.21    0      0.973   0      0       3.74   15.70   9.43  0.35
ff_cold     -0.10      +0.31      79.0     2.19    0      0.948   0      0       2.69   17.45   11.96 0.35
=========== ========== ========== ======== ======= ====== ======= ====== ======= ====== ======= ===== =====

The table below gives each condition of the same runs. The fast conditions
at 533 MHz repeat the figures of the single-condition bench before the slow
edges were added (87.9, 106.3 and 71.6 ps from the pad to ``clk0_line``,
pulse 0.997, 0.996 and 0.997).

======= ======= ===== ========== ========== ======== ========= ========== ======
Corner  MHz     Pad   Line minus Pd minus   Pad to   Dcd to    Dcd to     Pulse
                ramp  out (ps)   line (ps)  line     CLK0_OUT  CLK90_OUT
                                            (ps)     (%)       (%)
======= ======= ===== ========== ========== ======== ========= ========== ======
tt      533     fast  -0.046     -0.107     87.88    0.590     0.459      0.9975
tt      533     slow  -0.048     -0.085     109.05   1.468     1.598      0.9575
tt      400     fast  -0.046     -0.100     87.87    0.443     0.350      0.9981
tt      400     slow  -0.048     -0.078     109.05   1.102     1.195      0.9680
ss_hot  533     fast  +0.006     -0.438     106.31   0.556     1.042      0.9957
ss_hot  533     slow  +0.004     -0.423     141.89   0.604     2.205      0.9731
ss_hot  400     fast  +0.005     -0.431     106.31   0.417     0.769      0.9967
ss_hot  400     slow  +0.001     -0.411     141.89   0.453     1.640      0.9798
ff_cold 533     fast  -0.097     +0.279     71.62    0.341     1.031      0.9974
ff_cold 533     slow  -0.096     +0.297     79.01    2.190     1.500      0.9483
ff_cold 400     fast  -0.097     +0.288     71.62    0.256     0.778      0.9981
ff_cold 400     slow  -0.096     +0.308     79.00    1.644     1.122      0.9613
======= ======= ===== ========== ========== ======== ========= ========== ======

The slow pad edges move every duty figure and the narrowest gated pulse,
and leave the skews within 0.03 ps. The input inverter is skewed (4.5 um
lvt nmos against 10.0 um pmos), so its threshold sits away from mid-supply,
and a 300 ps edge crosses it at a different time on its rising and falling
ramps. At tt and ss_hot the narrow high pulse passes into cell 1, whose own
distortion at ss_hot adds to it at CLK90_OUT. At ff_cold the CLK0_OUT
branch shows it most. The largest figure, 2.21 % at ss_hot and 533 MHz, is
41 ps of a period, against the 3 % (56 ps) of the row. The narrowest gated
pulse, 0.948 of the input's own at ff_cold, is the same distortion seen at
``clk0_line``.

In these runs, which shared the machine with other simulations, each sweep
deck took 2.4 to 3.8 thread-minutes and each main deck 0.6 to 1.4. The sweeps run at a 10 ps maximum step
because they judge whole pulses, not edge times. Before the slow edges, the
sweep ran again at 5 ps at ss_hot on the header
and netlist of its run folder, outside ``signoff`` and one ngspice run at a
time (``build/rx_gate/half_ss_hot``). The table below compares both runs,
with the thread-minutes of the two sweep decks alone. The narrowest pulse
moved by 0.0001 against a margin of 0.096 to its limit.

=========== ====== ====== ======== ======== ======== ====== ========
Corner      Step   Runts  Pulse    Missed   Branch   Shift  Thread-
            (ps)                   edges    changes  (ps)   minutes
=========== ====== ====== ======== ======== ======== ====== ========
ss_hot      10     0      0.9957   0        0        2.36   3.07
ss_hot      5      0      0.9956   0        0        2.38   5.85
=========== ====== ====== ======== ======== ======== ====== ========

The main deck ran again alone at 1.25 ps at ss_hot in the same way
(``build/rx_gate/half_main_ss_hot``, 1.11 thread-minutes). The skews moved
by less than 0.002 ps and the pad to ``clk0_line`` delay by 0.01 ps
(``skew_line_out_ps`` +0.007, ``skew_pd_line_ps`` -0.437, 106.3 ps).

The slow pad edges set the worst figures, so their decks ran again with
every step halved (1.25 ps for the main deck, 5 ps for the sweep) on the
header and netlist of their run folder, outside ``signoff``
(``build/rx_slow/half_CORNER``). At ss_hot, where the distortion binds, both
slow conditions ran, two ngspice runs at a time. At ff_cold, where the
narrowest pulse binds, the 533 MHz slow condition ran alone. The table below
compares the runs.

======= ===== ======= ============ ============ ========== ========== ========
Corner  MHz   Step    Line minus   Pd minus     Dcd to     Dcd to     Pulse
              (ps)    out (ps)     line (ps)    CLK0_OUT   CLK90_OUT
                                                (%)        (%)
======= ===== ======= ============ ============ ========== ========== ========
ss_hot  533   2.5/10  +0.004       -0.423       0.604      2.205      0.9731
ss_hot  533   1.25/5  +0.005       -0.423       0.604      2.187      0.9730
ss_hot  400   2.5/10  +0.001       -0.411       0.453      1.640      0.9798
ss_hot  400   1.25/5  +0.007       -0.416       0.453      1.623      0.9797
ff_cold 533   2.5/10  -0.096       +0.297       2.190      1.500      0.9483
ff_cold 533   1.25/5  -0.102       +0.310       2.190      1.497      0.9483
======= ===== ======= ============ ============ ========== ========== ========

The distortion moved by 0.018 % at most against a margin of 0.79 %, the
narrowest pulse by 0.0001 against a margin of 0.048, and the skews by
0.013 ps at most against margins of 1.5 ps and more. The half-step runs took
10.38 thread-minutes and 7.2 minutes of wall time at ss_hot and 5.17
thread-minutes and 5.9 minutes at ff_cold, at 0.35 GB peak.

In every main deck above the first CLK0 edge reached ``clk0_line``, 88, 107
and 72 ps after the pad at tt, ss_hot and ff_cold with fast edges and 110,
143 and 79 ps with slow ones, the ff_cold start of section 4 included. The main deck also ran for 6 ns from a ``uic`` start at each
corner, the start of the core decks, with the same first edges. A gate that
powers up stopped is a restart, which the sweep makes 32 times a corner.

The ``powerup`` bench holds ``dll_core`` from a hostile register state with
``line_en`` tied high, as the logic holds it in reset (X6). It ran with the
gate at each corner outside ``signoff``, one ngspice run at a time, on the
corner's header and a netlist of the present cells
(``build/rx_gate/powerup_CORNER``). The results are listed in the table
below.

=========  ======  ==============  ========  ======  ======
Corner     errors  blocking_words  Thread-   Wall    Peak
                                   minutes   (min)   (GB)
=========  ======  ==============  ========  ======  ======
tt         0       0               2.59      2.76    1.70
ss_hot     0       0               2.29      2.45    1.70
ff_cold    0       0               5.24      5.37    1.70
=========  ======  ==============  ========  ======  ======

6. Corner crossings
===================

The bench ran once outside CI at the four crossings of
``signoff/crossings/dll.toml``, before the Standby gate was added.
``doc/crossings.rst`` gives the command and the figures, which have not been
taken again with the gate.
