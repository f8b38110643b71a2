===============================
dll_logic through the ORFS flow
===============================

1. Flow
=======

``dll_logic`` is placed and routed by the stock OpenROAD flow scripts (ORFS)
of this machine on the ``sky130hd`` platform. ``flow/run.sh`` calls the ORFS
Makefile at ``$FLOW_HOME`` with ``flow/config.mk`` as the design
configuration and points ``WORK_HOME`` at a folder of its own, so logs,
objects, reports and results land there and nothing is written under
``$FLOW_HOME``. ``make flow`` runs it through the bench script
``benches/flow.py`` into ``build/flow/orfs``, and the ``flow`` bench of
``signoff/dll.toml`` into its run folder. Every run starts from an empty
folder.

The SystemVerilog sources are read by the flow's own slang front end
(``SYNTH_HDL_FRONTEND = slang``), which calls ``read_slang`` in Yosys with
every file at once. No other route was needed. Synthesis keeps the flow's
default flattening, and no latch is inferred.

The settings that differ from the platform defaults are given in the table
below.

========================== ======================== ==================================================
Variable                   Value                    Reason
========================== ======================== ==================================================
``CORNERS``                ``slow fast``            the repair works on both corners, not one
``SLOW_LIB_FILES``         ``ss_100C_1v60``         covers the slow corner (1.71 V, 125 C), below
``FAST_LIB_FILES``         ``ff_n40C_1v95``         covers the fast corner (1.89 V, -40 C), below
``CORE_UTILIZATION``       35 %                     room for the repair buffers of the port paths
``CORE_ASPECT_RATIO``      1                        pins on all four sides
``CORE_MARGIN``            4 um                     room between the rows and the pins
``PLACE_DENSITY``          0.55                     a short route at this size
``HOLD_SLACK_MARGIN``      0.1 ns                   hold repaired with some margin at both corners
``TNS_END_PERCENT``        100                      every violating endpoint is repaired
``SKIP_CTS_REPAIR_TIMING`` 1                        repair runs from ``POST_CTS_TCL`` instead
``POST_CTS_TCL``           ``flow/post_cts.tcl``    SDC read again on the built tree, then repair
``IO_CONSTRAINTS``         ``flow/io.tcl``          pin sides, below
``PRE_*_TCL``              ``flow/padding.tcl``     tie cell padding before each legalisation
``POST_FINAL_REPORT_TCL``  ``flow/final_slack.tcl`` worst slack of each corner in the final metrics
``NUM_CORES``              2                        the flow's share of the machine
========================== ======================== ==================================================

The kit's Liberty folder holds two slow corners at high temperature, both at
100 C (1.40 and 1.60 V), and four fast corners at -40 C (1.56, 1.65, 1.76
and 1.95 V). ``ss_100C_1v60`` is the slow corner nearest to 1.71 V at 125 C
that is not faster than it. Its supply is 0.11 V below, and in the kit's
tables supply moves the delay far more than temperature does. From 1.60 to
1.76 V at -40 C the clock-to-Q delay of ``dfxtp_1`` falls from 0.70 to 0.49
ns and the fall delay of ``nand2_1`` from 0.096 to 0.062 ns. Over the 140 C
from -40 to 100 C at 1.60 V the first moves by 8 % and the second by 22 %, so
the 25 C from 100 to 125 C cannot make up for 0.11 V less. ``ff_n40C_1v95`` is the only fast corner
at -40 C whose supply is not below 1.89 V, so it is faster than the fast
corner and the hold checks made on it are safe. The figures are table entries
at the third slew and load index of each file, whose indices differ slightly
between files.

The closing notes of the sign-off tool give two settings for every kit:
both corners with their Liberty files and a hold margin, and port budgets
that follow the built tree. The SDC sources ``/opt/signoff/sdc.tcl`` and
counts the budgets of the ordinary ports from ``at_mean_arrival``, which is
the clock port before the tree and the register nearest the mean clock
arrival after it. ``flow/post_cts.tcl`` sets ``::clock_tree_built``, reads
the SDC again from ``DLL_LOGIC_SDC`` (the flow has unset ``SDC_FILE`` by
then), repairs timing and legalises. On ``sky130hd`` a ``conb_1`` tie cell
against some cells breaks the kit's npc.2 rule, which the router's DRC does
not check, so each tie cell keeps one free site on either side. The routed
layout of section 4 has 25 tie cells, and none has a cell other than fill
within one site.

The pins are placed in groups as listed below.

======== ==================================================================
Side     Pins
======== ==================================================================
top      ``c``, ``f`` and ``upd``, towards the code registers
left     APB bus (``pclk``, ``presetn``, ``psel``, ``penable``, ``pwrite``,
         ``paddr``, ``pwdata``, ``prdata``, ``pready``, ``pslverr``)
bottom   ``clk_ctrl``, ``rst_n``, ``early``, ``q``, ``preset_high``,
         ``tdc_en``, ``line_en``
any      monitor outputs
======== ==================================================================

2. Constraints
==============

The constraints are in ``flow/constraint.sdc``. ``clk_ctrl`` is the 533 MHz
reference divided by eight (15.01 ns). The register block is specified for
a ``pclk`` of 100 MHz (10 ns). Both clocks carry 0.1 ns of setup and 0.05 ns
of hold uncertainty, and every cell and net delay is derated by 5 % early and
late at both corners. The clock ports and the ordinary inputs are driven by
a kit ``buf_2``, an estimate of the two-inverter buffer that drives
``clk_ctrl`` in ``dll_div8`` and of the bus drivers. ``early`` is driven by
the ``dfxtp_1`` that retimes it in ``dll_bbpd``.

The constraints on the ports are given in the table below. Delays count from
the rising edge of the clock named.

==================================== ============ ============ ============ ==============================
Ports                                Clock        Max (ns)     Min (ns)     Reference
==================================== ============ ============ ============ ==============================
``early``                            ``clk_ctrl`` 14.161       0.628        rising edge at the port
``c``, ``f``, ``upd`` (out)          ``clk_ctrl`` 7.520        -0.409       rising edge at the port
``rst_n``, ``q``, ``preset_high``    ``clk_ctrl`` 3.002        0            mean register arrival
monitors, ``tdc_en``, ``line_en``    ``clk_ctrl`` 3.002        0            mean register arrival
APB inputs and outputs               ``pclk``     2.0          0            mean register arrival
==================================== ============ ============ ============ ==============================

Loads are estimates. Each code output carries 20 fF for the line to the
master latches of the code registers, and every other output 10 fF.

2.1 Detector input
------------------

``early`` is sampled by the rising-edge flop ``decision`` of ``dll_ctrl``. It
moves 1.13 to 1.33 ns after each CLK0 rising edge, once a reference period
(1876.2 ps at 533 MHz), and ``clk_ctrl`` rises 302.5 to 501.7 ps after one,
with the register gate's buffer on it (``doc/notes/bbpd_offset.rst``, ``div8``
bench at ff_cold and ss_hot). Taking the extremes of both ranges together,
``early`` is stable from 1876.2 - 1330 + 302.5 = 849 ps before each rising edge
at the ``clk_ctrl`` pin to 1130 - 501.7 = 628 ps after it. The input delay
counts from the previous rising edge, so its maximum is the period less 0.849
ns and its minimum 0.628 ns. It is given against the clock port and not the
mean arrival, because both ``early`` and ``clk_ctrl`` come from CLK0 edges
outside the block, and the clock tree inside the block delays the sampling
edge. The branch skew between ``clk0_pd`` and ``clk0_aux`` and the bridge
delays of the co-simulation are not included.

2.2 Code register crossing
--------------------------

The code outputs ``c[8:0]`` and ``f[30:0]`` drive ``d[39:0]`` of
``dll_codereg`` and ``upd`` its ``upd`` pin. A word and its ``upd`` leave on a
``clk_ctrl`` rising edge, which follows a CLK0 rising edge by the divider rise
delay d_r. The code registers copy a word only while ``clk_ctrl`` is low, so
the first copy can come four reference periods and the divider fall delay d_f
after that CLK0 edge. In lock the first copy comes a period later, but away
from lock (the TDC word at the low preset, a software code load, an input duty
off 50 %) a master latch can shut at any time after ``clk_ctrl`` falls.

The ``codereg`` bench measures the aperture of the master latch at the register
pins against its closing tap edge (CLK360 rising at the input of the register
clock buffer), at 533 MHz on the schematic, in sweeps of the time at which
``d`` changes with a final step of 2.5 ps. A word is taken whole when it is
settled from t_su = -93.7 ps to t_h = 194.0 ps after that edge at ss_hot. The
setup time is negative because the master shuts through the buffer and one NOR
gate after the tap edge. The update latch shares the master's enable, and
``upd`` gated by ``not clk_ctrl`` reaches it through the gate's own buffer and
two gates, 251 ps after ``clk_ctrl`` falls and 277 to 309 ps after it rises at
ss_hot (the bench's 533 MHz deck with the gate output saved, run outside the
bench). A copy is taken only by a closing edge whose aperture sees the gated
``upd`` high. The earliest such edge can shut t_h before the gated ``upd``
rises, so a word settled t_su + t_h (the aperture, 100.3 ps) before ``clk_ctrl``
falls is settled in its aperture, the gate's delay not credited. The budget
from the ``clk_ctrl`` edge at the port is therefore 4T + d_f - d_r - (t_su +
t_h), with the values given in the table below.

=========================== ============ =====================================
Term                        Value        Source
=========================== ============ =====================================
T, reference period         1876.2 ps    533 MHz
d_f, divider fall delay     587.5 ps     ``div8.fall_delay_533_ps``, ss_hot
d_r, divider rise delay     501.7 ps     ``div8.rise_delay_533_ps``, ss_hot
t_su + t_h, latch aperture  100.3 ps     ``codereg`` bench, ss_hot
Budget                      7490.3 ps
=========================== ============ =====================================

The budget is set as an output delay of 15.01 - 7.490 = 7.520 ns against the
clock port, so the clock tree of the block counts against it. The same budget
is applied at the fast corner, where the latch and the divider are faster.

The last copy is taken by a closing edge whose aperture still sees the gated
``upd`` high, which it can do until the gate shuts, at most 309 ps after
``clk_ctrl`` rises. A word must therefore hold for that delay and the aperture,
0.409 ns after the ``clk_ctrl`` edge at the port, which is set as a minimum
output delay of -0.409 ns. It does not count on the divider delay between the last CLK0
edge and ``clk_ctrl``. The gate delay was measured at ss_hot only, where its
gates are slowest, and the aperture there is the wider of the two corners run
(ff_cold: t_su -75.2 ps, t_h 135.3 ps, 60.1 ps).

2.3 Crossings and static inputs
-------------------------------

``pclk`` and ``clk_ctrl`` are asynchronous. Every crossing passes a two-flop
synchroniser or a word that a synchronised toggle hands over
(``doc/notes/logic_regs.rst``, section 4). The paths between the two clocks
are therefore bounded by ``set_max_delay -ignore_clock_latency`` of one bus
period (10 ns) and have no hold check, in place of clock groups, so the word
and its toggle stay within one edge of each other and no crossing is left
unbounded. The asynchronous resets ``rst_n`` and ``presetn`` have the same
bound and no hold check, because every release passes a two-flop
synchroniser.

The CODE register reaches the code outputs through the start code of Preset,
and it is written only while the logic is in reset or Off, or ahead of
RECALIBRATE, so those paths are false. ``preset_high`` reaches them in
Preset only and is static from reset to the coarse load, so its paths to the
code outputs are false too. Their paths into the registers keep their
bounds.

3. Bench
========

The ``flow`` bench (``python3 benches/flow.py``, a command bench of
``signoff/dll.toml`` without corners) runs the flow and prints the six figures
of the locked rows. The slacks come from the final report stage of the flow,
on the parasitics that it extracts from the routed layout. Its stock metrics
hold one worst setup and one worst hold slack over both corners, so
``flow/final_slack.tcl`` adds the worst slack of each corner and check, over
every path group, to the same metrics in the same session
(``finish__timing__setup__ws__corner:slow`` and so on). The bench takes these
and fails unless the lesser of the two corners equals the stock worst slack.
The violations are those of the detailed router at its last iteration
(``detailedroute__route__drc_errors``) and the nets of its antenna check
(``detailedroute__antenna__violating__nets``). A failed flow, a missing
metrics file, a missing key or a value that is not a number stops the bench
with no figure printed. KLayout DRC and the flow's LVS are not run, the latter
because it fails as installed.

4. Results
==========

The figures below come from the routed layout of ``dll_logic`` with ``early``
sampled on the rising edge and the candidate flops of
``doc/notes/logic_ctrl.rst`` (section 5), run by ``make flow``
(``benches/flow.py build/flow``) on the working tree with the constraints of
section 2 (budget 7472.2 ps, minimum output delay -0.409 ns) and the second
hold pass of section 5.2, with the slow and fast Liberty corners of section 1.
The run took 5 minutes 10 s of wall time on two threads beside two ``dll_core``
runs, and its largest step held 726 MB.

=================================  ============  =========
Figure                             Value         Limit
=================================  ============  =========
``setup_slack_slow_ns``            0.0725        0 or more
``hold_slack_slow_ns``             0.2809        0 or more
``setup_slack_fast_ns``            0.6101        0 or more
``hold_slack_fast_ns``             0.0919        0 or more
``drc_violations``                 0             0
``antenna_violations``             0             0
=================================  ============  =========

The layout is summarised in the table below.

=============================  =================================================
Quantity                       Value
=============================  =================================================
Die                            47,557 um2 (218.1 um square)
Core                           43,362 um2
Cells other than fill          2,281
Cell area other than fill      18,610 um2
Utilisation                    43.0 %
Synthesised cells              1,512 (15,446 um2)
=============================  =================================================

The time of each step is given in the table below.

=================  ==========  ===========
Step               Wall time   Peak memory
=================  ==========  ===========
Synthesis          9 s         136 MB
Floorplan          8 s         161 MB
Placement          22 s        256 MB
Clock tree         9 s         186 MB
Global route       1 min 20 s  285 MB
Detailed route     3 min 15 s  726 MB
Fill and report    10 s        402 MB
=================  ==========  ===========

The least setup slack at the slow corner is that of ``early`` into the
``decision`` flop, which carries the hold cell of section 5.2 and meets setup
by 0.07 ns and hold by 0.75 ns. The code ports meet their budget by 0.91 ns at
the slow corner (``c[4]``, 6.47 ns from the ``clk_ctrl`` edge at the port) and
by 5.15 ns at the fast one, and their hold by 2.29 and 0.53 ns. The worst code
port path starts at the flop of ``preset_active``, which selects between the
start code and the selected candidate, and passes three gates before its
output buffer. These come from OpenSTA on the final database and parasitics of
the same run, read by hand. The table of steps below is that of the run on
the constraint of section 5.5, which gave the same cells within five.

The run before it, on a budget of 7187.8 ps (t_su standing at 386.6 ps) and a
minimum output delay of 0, gave setup slacks of 0.0729 and 0.6049 ns, hold
slacks of 0.2735 and 0.0854 ns, no violation, 2,282 cells and 18,608 um2, in
6 minutes 24 s. Its code ports met the smaller budget by 0.62 ns at the slow
corner.

5. Failures
===========

5.1 Code outputs and decision path
----------------------------------

On the logic that sampled ``early`` on the falling edge of ``clk_ctrl``, the
routed layout missed setup by 3.25 ns at the slow corner and 0.50 ns at the
fast one. All 41 code outputs missed a budget of 1065 ps, which allowed one
reference period from the ``clk_ctrl`` edge to the next CLK0 edge, because
they were decoded to thermometer form after the state flops (0.9 ns of clock
tree, 1.3 ns of clock-to-Q and 2 ns of decoding at the slow corner). Nine
state flops missed setup by up to 1.35 ns on the half-cycle path from the
falling-edge sample through the step, carry and clamp. Both were mended in the
design and not in the flow. The code registers now copy only while
``clk_ctrl`` is low, which gives the budget of section 2.2, and ``dll_ctrl``
holds the next state for both decisions in flops, code words included, so a
code port is a flop and a multiplexer after the clock tree and the decision
path has a whole control cycle (``doc/notes/logic_ctrl.rst``, section 5).

5.2 Hold on early
-----------------

The first run on the new logic (``make flow``, working tree, 5 minutes 57 s,
728 MB, with t_su still
standing at 386.6 ps) met every setup check, but missed hold on
``early`` at the slow corner by 0.245 ns (hold at the fast corner 0.086 ns,
setup 0.642 and 0.986 ns). The clock tree delays the ``decision`` flop by
1.31 ns there, later than the 0.705 ns for which ``early`` is held, and the
resizer left the path with only the input buffer. Its hold repair inserts
only its largest delay cell (``dlygate4sd3_1``, 1.17 ns at the slow corner)
and refused it because the setup slack of the path, about 1.05 ns, was
shorter than that delay. Run again on the database of the clock tree stage
with ``-allow_setup_violations`` (placement parasitics, OpenROAD alone), it
inserted the cell, which left setup slacks of 0.26 and 0.67 ns and hold slacks
of 0.55 and 0.54 ns at the slow and fast corners.
``flow/post_cts.tcl`` therefore runs a second hold pass with that option after
the stock repair, and the final report judges both checks on the routed
layout.

5.3 First run
-------------

The first run wrote its work under ``$FLOW_HOME``, because the work folder
was given relative to the project and ``make -C`` runs in the flow's own
folder. That output was removed, and ``flow/run.sh`` now makes the folder
absolute before it calls the flow.

5.4 Time-out in CI
------------------

In the ``.ci/run`` of commit 40f79d8 the bench stopped its own flow run after 20 minutes, in detailed routing, with
the machine at a load of about 18, so the six rows went unmeasured and the run failed. The bench's own time-out was
removed, and the bench time-out of ``signoff/dll.toml`` (60 minutes) bounds the run. In the ``.ci/run`` of commit
ed8b4d8 the bench took 18.3 minutes and gave the figures of section 4.

5.5 Code port constraint taken from lock
----------------------------------------

The first constraint of the new crossing took the master latch's setup time
alone as t_su (-69.5 ps, budget 7643.9 ps) and a minimum output delay of
+0.088 ns, the divider rise delay less the latch hold. Both counted on the
lock case, where the last copy's latches shut on a CLK0 edge a divider delay
before ``clk_ctrl`` rises. Away from lock the closing edge can fall anywhere,
and a copy is taken by any edge whose aperture sees the gated ``upd`` high, so
the word must be settled for the whole aperture before ``clk_ctrl`` falls and
held for the gate's delay and the aperture after it rises. A positive minimum
output delay also allows the word to change before the edge, the opposite of
what was meant. The constraint now takes the aperture and the gate delay
(section 2.2), and the routed block of that first constraint (setup slacks
0.0811 and 0.6074 ns, hold slacks 0.2813 and 0.0929 ns, 2,276 cells, 5 minutes
51 s) met it as well, its code ports holding 0.53 ns at the fast corner.

