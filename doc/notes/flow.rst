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
the rising edge of the clock named unless a falling edge is given.

==================================== ============ ============ ============ ==============================
Ports                                Clock        Max (ns)     Min (ns)     Reference
==================================== ============ ============ ============ ==============================
``early``                            ``clk_ctrl`` 14.02        0.77         falling edge at the port
``c``, ``f``, ``upd`` (out)          ``clk_ctrl`` 13.945       0            rising edge at the port
``rst_n``, ``q``, ``preset_high``    ``clk_ctrl`` 3.002        0            mean register arrival
monitors, ``tdc_en``, ``line_en``    ``clk_ctrl`` 3.002        0            mean register arrival
APB inputs and outputs               ``pclk``     2.0          0            mean register arrival
==================================== ============ ============ ============ ==============================

Loads are estimates. Each code output carries 20 fF for the line to the
master latches of the code registers, and every other output 10 fF.

2.1 Detector input
------------------

``early`` is sampled by the falling-edge flop of ``dll_ctrl``. It moves 1.13
to 1.33 ns after each CLK0 rising edge, and ``clk_ctrl`` falls 0.29 to 0.49 ns
after one (``doc/notes/bbpd_offset.rst``), so ``early`` is stable from 0.99 ns
before each falling edge at the ``clk_ctrl`` pin to 0.77 ns after it. The
input delay counts from the previous falling edge, so its maximum is the
period less 0.99 ns. It is given against the clock port and not the mean
arrival, because both ``early`` and ``clk_ctrl`` come from the same CLK0 edge
outside the block, and the clock tree inside the block delays the sampling
edge.

2.2 Code register crossing
--------------------------

The code outputs ``c[8:0]`` and ``f[30:0]`` drive ``d[39:0]`` of
``dll_codereg`` and ``upd`` its ``upd`` pin. A word and its ``upd`` leave on a
``clk_ctrl`` rising edge, which follows a CLK0 rising edge by the divider
delay, 424.6 ps at ss_hot (``div8.rise_delay_533_ps``). In lock the master
latches sample on the next CLK0 edge, one period (1876.2 ps at 533 MHz)
after the first, and ``upd`` is high in every control cycle in which the
code moves, so a word that is still changing there is copied mixed. The
setup time of the master latch is not measured (``codereg_design.rst``,
section 8). It is allowed the 386.6 ps of ``codereg_settle`` at ss_hot, in
which a latch of the same block passes a new word onto its loaded code line,
which bounds the master latch that drives only one gate. The budget from the
``clk_ctrl`` edge at the port is thus 1876.2 - 424.6 - 386.6 = 1065 ps, set as
an output delay of 15.01 - 1.065 = 13.945 ns against the clock port, so the
clock tree of the block counts against it. The clock buffer between the line
and the latch pins is not credited.

The next word leaves after the CLK0 edge that samples the last one, by at
least the divider delay (265.9 ps at ff_cold), so the minimum output delay is
0. That rests on the clock buffer of the code registers and the hold time
of their master latches together being shorter than 265.9 ps, which was not
simulated.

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

The figures below come from the routed layout of ``dll_logic``, run by ``make
flow`` (``benches/flow.py build/flow``), with the slow and fast Liberty
corners of section 1. The run took 8 minutes 43 s of wall time on two threads
beside other jobs (load average 8), and its largest step held 714 MB. ``signoff
sim signoff/dll.toml flow`` gave the same six figures in 7 minutes 56 s and
713 MB, and judges the two setup rows missed.

=================================  ============  =========
Figure                             Value         Limit
=================================  ============  =========
``setup_slack_slow_ns``            -3.2506       0 or more
``hold_slack_slow_ns``             0.0933        0 or more
``setup_slack_fast_ns``            -0.5031       0 or more
``hold_slack_fast_ns``             0.0801        0 or more
``drc_violations``                 0             0
``antenna_violations``             0             0
=================================  ============  =========

The layout is summarised in the table below.

=============================  =================================================
Quantity                       Value
=============================  =================================================
Die                            31,957 um2 (178.8 um square)
Core                           28,703 um2
Cells other than fill          1,736 (186 flops, 779 gates, 51 inverters, 304
                               repair buffers, 32 clock buffers and inverters,
                               384 taps)
Cell area other than fill      14,548 um2
Utilisation                    50.7 %
Synthesised cells              1,065 (10,206 um2)
=============================  =================================================

The time of each step is given in the table below. Global routing includes
the repair after it, which spends most of its time on the code outputs.

=================  ==========  ===========
Step               Wall time   Peak memory
=================  ==========  ===========
Synthesis          7 s         135 MB
Floorplan          17 s        160 MB
Placement          20 s        252 MB
Clock tree         22 s        185 MB
Global route       2 min 47 s  280 MB
Detailed route     4 min 9 s   714 MB
Fill and report    15 s        399 MB
=================  ==========  ===========

Every hold check and every setup check away from the two failures of section
5 is met at both corners. At the slow corner the least setup slack elsewhere
is 1.33 ns (``prdata``), ``early`` meets setup by 0.89 ns and hold by 0.09
ns, and the crossings meet their bound by 2.97 ns or more. These come from
OpenSTA on the final database and parasitics of the same run, read by hand.

5. Failures
===========

5.1 Code outputs
----------------

All 41 code outputs miss the budget of section 2.2 at both corners, by up to
3.25 ns at the slow corner and 0.50 ns at the fast one. The code outputs are
decoded after the flops: ``c`` and ``f`` are thermometer codes of the binary
codes, selected by ``preset_active`` between the start code and the state.
At the slow corner the path of ``f[0]`` is 0.90 ns of clock tree, 1.29 ns of
clock-to-Q of the ``dfstp_2`` that holds ``preset_active``, and 2.0 ns of
decoding and buffers. Even ``upd``, which leaves its flop straight through
an output buffer, arrives 2.54 ns after the ``clk_ctrl`` edge at the port
against the 0.97 ns that the budget leaves after uncertainty.

The flow cannot close this. The outputs must leave flops of their own that
hold the thermometer code of the next state, placed near the root of the
clock tree, which is a change of ``dll_ctrl``. Even then, a ``dfxtp`` and an
output buffer take about 0.9 ns at the slow corner before any clock tree, so
the budget itself must grow too. The 386.6 ps allowed for the latch is the
largest part that is not measured, and the setup time of the master latch at
ss_hot from the ``codereg`` bench would replace it. If the code registers
could sample on the second CLK0 edge after a ``clk_ctrl`` edge, the budget
would grow by one period. Neither was changed here.

5.2 Decision path
-----------------

Nine flops of the state of ``dll_ctrl`` (``upd`` and eight bits of ``r``) miss
setup at the slow corner by up to 1.35 ns on the half-cycle path from the
falling-edge flop of ``early`` to the next rising edge. The decision is
applied through the step, the fine adder, the carry with FPC and the clamp,
which take 8.6 ns at the slow corner against the 7.5 ns of half a control
cycle. The fast corner meets it. This needs a change of ``dll_ctrl`` too:
both next states can be computed from the state during the first half cycle
and the sampled decision then selects one, which leaves a multiplexer on the
half-cycle path.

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
