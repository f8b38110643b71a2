=======================================
Livqs master DLL: design review record
=======================================

1. Scope
========

The plan (architecture revision 2) was reviewed against the specification before design work. Each finding below gives its
failing case, its severity, the fix that is now in the design, and the test or run that covers it. Findings R1 to R12
came from the first review of the plan. Findings S1 to S6 came from a second review of the same plan, which worked the
cases by reading alone; each was then checked against the design as built. Later reviews read each change to the
design: the code registers (N6 to N10), the two-run loop check (L1 to L7), revision 3 of the plan (T1 to T5), the first
loop as built (V1 to V3), the changes of revision 3 (W1 to W11), the two carry fields (P1 to P6), the routed logic
(F1, F2), revision 4 of the plan (X1 to X7), the design as built in its third turn (Y1 to Y9) and the changes that
closed Y2 to Y9 (Z1 to Z5). "Pending" names
the part that the covering test waits for, and every such part is listed in ``signoff/pending``.

2. First review (R1 to R12)
===========================

The first review found the following faults.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A TDC enable from the control clock launches and samples eight times, so no corner reads the right code.
     - blocker
     - A CLK0-domain one-shot in ``dll_tdc`` launches on the first CLK0 edge after ``en`` rises, samples on the next
       and holds ``q`` until ``en`` falls.
     - ``tdc`` bench, rows ``tdc_one_shot`` and ``tdc_thermometer`` at tt and ss_hot (``en`` held 8 and 16 periods at
       400 and 533 MHz); ``loop.tdc_miss_coarse``.
   * - R2
     - The d_cosim output vector is corrupted from bit 31 up.
     - blocker
     - Every wrapper port is at most 31 bits wide, and the pin order is taken from the Verilator header.
     - ``make walk``: a d_cosim deck that walks a one through every wrapper bit, run by ``make`` before the tests.
   * - R3
     - A held code with a two-state detector cannot see drift, and a strict alternation rule never calls lock.
     - blocker
     - The line keeps dithering in lock and only the published code is held. Lock counts reversals, and four
       same-sign decisions clear it. ``early`` is sampled on the falling edge of the control clock, so the latency
       is one control cycle and the dither is two codes (see S2 and S5).
     - ``loop.locked`` (the settling run holds LOCK for 64 control cycles); the ``logic`` bench cases of slow drift
       of each sign with LOCK held.
   * - R4
     - A code update while an edge is in the line can split a pulse or move CLK90 by a coarse step.
     - serious
     - ``dll_codereg`` updates cells 1 and 3 on CLK90 and cells 2 and 4 on CLK180, each in its idle quarter, and
       only in a cycle with an update.
     - ``update`` bench (rows ``update_idle_runts`` and ``update_idle_delay``); the ``agree`` bench, run by hand
       (``make agree``).
   * - R5
     - The planned gate delay was 1.8 times too fast, so the minimum delay missed 430 ps at ss_hot.
     - blocker
     - Four-gate minimum path, lvt nmos, nine coarse stages, sizes taken from the cell bench.
     - ``cell`` rows at every corner; ``model.bringup_failures`` at every corner, with 300 MHz read as
       OVERFLOW at ff_cold and locked out of specification at tt and ss_hot (``notes/bringup.rst``).
   * - R6
     - The CLK90 budget left out the receiver branch skew and the load of cell 1.
     - serious
     - One clk0 node with four load-matched branches, and every cell output loaded by a cell input and a buffer
       input (dummies on cells 2 to 4, a dummy cell input on cell 4).
     - ``rx`` bench (rows ``rx_skew_line_out`` and ``rx_skew_pd_line``) at every corner; ``loop.clk90_error_ps``.
   * - R7
     - A stopped clock freezes lock detection and the registers with LOCK high.
     - serious
     - Register block on ``pclk`` and a no-clock watchdog, which sets NO_CLOCK and clears the reported LOCK on the
       19th rising ``pclk`` edge after the last ``clk_ctrl`` edge (three synchroniser edges and 16 counts).
     - ``logic`` bench (stopped-clock case), ``tests/test_logic_model.py`` and the bring-up case ``no_clock_533``
       of the ``model`` bench at every corner.
   * - R8
     - The power row judged the analog part alone.
     - serious
     - ``loop.power_mw`` adds the logic's power from OpenSTA on the synthesised logic.
     - ``loop.power_mw``, printed with its two parts ``power_analog_mw`` and ``power_logic_mw``
       (``sim/logic_power.py``), and ``tests/test_loop.py`` for the sum.
   * - R9
     - The ripple budget took a supply sensitivity below the kit's.
     - serious
     - lvt nmos in the cells and buffers.
     - ``line`` bench (row ``ripple_jitter``) at every corner.
   * - R10
     - The CPU-time budget was shorter than the loop's own sequence.
     - serious
     - Gear-shifted search, two parallel starts, the rate measured on the first loop. A start took 83 minutes at
       tt, so the ``loop`` bench takes the two-run form at every corner.
     - The wall time of one whole loop start at tt and of the two-run form at each corner is recorded in
       ``doc/loop_runtime.rst``.
   * - R11
     - The agreement figures measured code rounding, not agreement.
     - serious
     - Codes averaged over two control cycles, aligned on the divider phase.
     - ``tests/test_agree.py``; the ``agree`` bench, run by hand (``make agree``).
   * - R12
     - The lock-code table broke the plan's own TDC rule.
     - minor
     - Table recomputed.
     - The TDC codes measured by the ``tdc``, ``model`` and ``loop`` benches; the datasheet table is pending.

3. Second review (S1 to S6)
===========================

The second review found the following cases. Each line says whether the case held for the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An upward coarse carry can put a runt on a cell output if the turn-around NAND closes before the new return
       path has settled.
     - serious
     - Did not hold as built. The ``update`` bench sweeps a carry (coarse +1, fine -22) and a fine step across the
       whole period at tt, ss_hot and ff_cold and finds no runt at any update time, because the turn gate of the
       new stage and the return gate above it switch within one gate delay of each other.
     - ``update`` bench, rows ``update_idle_runts`` (in the idle quarter) and the printed busy-quarter runts.
   * - S2
     - With two control cycles of latency the normal dither has runs of three, so a drift of one unit clears LOCK.
     - serious
     - Fixed by the one-cycle latency of R3. Since revision 4 ``early`` is sampled on the rising edge of the control
       clock and acts at that edge through two candidate states, and the code registers take the word in the fifth
       reference period after it, so every decision still sees the code set by the one before it.
     - ``logic`` bench cases of slow drift of each sign with LOCK held.
   * - S3
     - The code registers can capture a mix of old and new codes from the control-clock domain.
     - serious
     - Fixed in the code registers: one master latch a bit is shared by both slave groups and shuts with the
       ``upd`` latch on the same clock edge, so both groups copy one word with the ``upd`` sampled beside it, and the
       ``upd`` pin also holds the window of cells 2 and 4 shut when it falls (``codereg_design.rst``). The plan's
       front latch was removed. Since revision 4 the registers copy only while ``clk_ctrl`` is low, four reference
       periods after the word leaves (F1, X5).
     - ``codereg`` bench (``d`` and ``upd`` changing at their latest and earliest arrival at 533 and 400 MHz, row
       ``codereg_capture``); ``flow`` rows ``flow_setup_slow`` and ``flow_setup_fast``.
   * - S4
     - At ss_hot the new codes could reach the cells after their idle quarter has ended.
     - serious
     - Still open at ss_hot and listed after three recorded attempts (``notes/cell_update.rst``). With the current
       registers the coarse-line output of a carry that lands about 220 ps before the next input edge moves 1.79 ps
       outside the old and new delays at ss_hot, and by nothing at tt and ff_cold.
     - ``codereg`` bench (row ``codereg_settle``, from the clock pin); ``update`` bench (row ``update_idle_delay``,
       pending with its best figure).
   * - S5
     - Two cycles of latency give a four-code dither, which breaks the 25 ps CLK90 budget.
     - serious
     - Fixed as S2: one cycle of latency gives a two-code dither.
     - ``loop.clk90_error_ps``.
   * - S6
     - One typical FPC value makes carries jump at other corners while in lock.
     - serious
     - Fixed by software: FPC is written from the table of ``model/fpc.py`` (TDC code and frequency), built from the
       fits of the three corners, once the TDC pass has loaded the coarse code (``doc/design.rst``, section 2.8).
     - ``model`` bench, row ``model_carry_jump`` at every corner.

4. Review of the changes (N1 to N5)
===================================

The changes in ``doc/design.rst`` were reviewed in the same way, by a reviewer who read only the specification, the plan
and that document and worked its cases with kit cells and small decks of its own. Each finding is given below with the
answer in the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With kit latches, gated kit clock buffers and kit line drivers, the register path from the window opening to
       the code line took 583 to 801 ps (cells 1 and 3) and 690 to 942 ps (cells 2 and 4) at tt and ss_hot, longer
       than the 469 ps idle quarter at 533 MHz.
     - serious
     - The registers as built are custom latches with one kit buffer a line and settle 316.8 ps (tt), 417.5 ps
       (ss_hot) and 268.3 ps (ff_cold) after the clock pin. With the clock buffer on the cell output the ss_hot path
       still ends just after the idle quarter, so the case stays open at ss_hot (S4).
     - ``codereg`` and ``update`` benches; ``update_idle_delay`` pending at ss_hot.
   * - N2
     - One start of the whole transistor loop costs about 80 minutes of one thread at tt, over the 30 minutes a
       corner for which the specification allows the whole loop, and the ``agree`` deck has no cheaper form.
     - serious
     - The ``loop`` bench takes the two-run form at every corner, tt included: a settling run of the logic around a
       line fitted to transistor decks at that corner, and ten reference cycles on transistors at its codes. The
       whole loop is ``make loop`` at tt, with its runs recorded. The ``agree`` bench waits for a CPU budget.
     - ``loop`` bench at every corner; ``doc/loop_runtime.rst``; pending row ``agree_bench``.
   * - N3
     - Single-transistor pmos units load the node even with their code low, which could push the minimum delay at
       ss_hot over 430 ps.
     - serious
     - Did not hold as built. The ``cell`` bench measures the minimum delay with every unit in place, 257.1 ps at
       ss_hot. The TDC replica carries the same ``dll_fine`` with its codes low.
     - ``cell`` row ``cell_delay_min`` at every corner; ``tdc`` bench offsets.
   * - N4
     - Register clocks toggling every period could draw about 1.4 mW at tt, over the 0.6 mW budget row.
     - minor
     - The analog power of the loop in lock is printed as ``power_analog_mw``. The power row stays pending until the
       logic's share is added (R8).
     - ``loop`` bench at tt.
   * - N5
     - The design notes stated that a pmos unit loads the falling edge of its node more, the reverse of the physics.
     - minor
     - Text corrected in ``doc/design.rst``, ``doc/notes/cell_delay.rst`` and ``cells/dll_fine.spice``. The 21/10
       split comes from the cell bench.
     - ``cell`` bench (rise and fall delays of every code in ``cell_delays.csv``).

The reviewer also worked the following cases and found that they held: the one-cycle decision latency at ss_hot, the
master opening after the slave of cells 1 and 3 closes, the coupling of a 22-line carry into a quiet node, the carry
landing within one unit across corners with a fixed FPC, the ripple row with regular pmos (67 ps estimated against
90 ps), the fine step with unequal units, and the lock time with four reversals (200 reference cycles against 512).
The detector offset with the complement inverter across corners, the slew matching of the receiver branches to the cell
outputs, start-up with unknown latch contents and the flow constraint on ``early`` were not examined by the reviewer.

5. Review of the code register change (N6 to N10)
=================================================

The front latch of section 2.2 in ``doc/design.rst`` was reviewed by a reviewer who read only the specification, the
plan and that document. The reviewer stood kit cells in for the register's custom latches and buffers (``clkbuf_4``
into 30 um of gate, ``dlxtp_1``, ``buf_2``) in decks of its own, so its delays are those of kit parts, not of
``dll_codereg``. Each finding is given below with the answer in the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N6
     - The latches have no reset and every register clock comes from the line. 502 of the 512 nine-bit coarse words
       are not thermometer codes, and a word that stops cell 1 or cell 2 stops the clocks that could replace it, so
       a power-up word can freeze the loop. The loop bench starts the latches at the preset code and does not see it.
     - critical
     - Did not hold as built. The coarse line turns at its first low code bit and its return path passes every
       word with the delay of the thermometer code of its leading ones, so no word stops the line and the register
       clocks load the preset in the first periods (``notes/codereg_powerup.rst``). No AND chain was added.
     - ``powerup`` bench at every corner: ``dll_core`` from alternating latch states in both banks, and the coarse
       line at all 512 words (row ``powerup_preset``).
   * - N7
     - The front latch closes one register clock buffer delay after CLK180 falls, and at some codes that instant lands
       0.2 to 0.5 ns after CLK0, where ``d`` changes. Worked by hand with kit-buffer delays: at ff_cold and 400 MHz
       from the high preset (cell delay 690 to 750 ps) a multi-bit coarse load can be captured half done.
     - serious
     - The front latch is gone. A multi-bit load captured while ``d`` changes is a word that runs the line (N6), and
       the next period replaces it while ``upd`` stays high.
     - ``codereg`` bench at 533 and 400 MHz; ``powerup`` bench (row ``powerup_preset``).
   * - N8
     - The window of the cells 2 and 4 slaves (CLK90 and CLK180 high) is the difference between half a period and
       the cell delay. At ss_hot and 400 MHz from the high preset (1400 ps cells) it is 150 ps, against 200 ps that
       the reviewer's kit latch needs, and a window that does not write keeps cells 2 and 4 at their old code.
     - serious
     - Fixed with T4: every window is taken from two line taps one cell apart, so it lasts one cell delay or a period
       less one cell delay and never closes (``doc/design.rst``, section 2.2).
     - ``codereg`` bench at 533 and 400 MHz, swept across a cell delay of half a period (row ``codereg_capture``).
   * - N9
     - With kit parts the cells 1 and 3 lines settle 521 ps (tt) and 878 ps (ss_hot) after CLK90, after the falling
       edge has entered cell 1.
     - minor
     - As built the lines settle 316.8 ps after the clock pin at tt. The ss_hot case is S4, still open.
     - ``codereg`` and ``update`` benches; ``update_idle_delay`` pending at ss_hot.
   * - N10
     - A start of the whole loop costs about 80 minutes of one thread, over 30 minutes at tt as well, so the
       two-run form is needed at every corner, and CI runs longer than its 30-minute aim.
     - serious
     - The ``loop`` bench takes the two-run form at every corner, tt included, and the whole loop is ``make loop``.
     - ``loop`` bench at every corner; ``doc/loop_runtime.rst``.

The reviewer also worked the following cases and found that they held: the one-inverter overlap of the master and
the cells 1 and 3 slaves, the five-inverter gap before the cells 2 and 4 slaves close, the low preset at every corner
and both frequencies, a code change at code 0, the high preset at 533 MHz, the hold margin in lock at ff_cold, and the
step to 493 MHz.

6. Review of the two-run loop check (L1 to L7)
==============================================

The two-run form of the loop check (``doc/design.rst``, section 4) was read by a reviewer who had the specification
and the change, and who ran the unit tests and short Python cases against the figure code but no simulation. The
table lists what was found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Nothing required the dither pair to be in lock on transistors. A pair one fine unit long (both codes judged
       late) still gave ``locked`` = 1 when the outer runs gave one judged decision of each sign.
     - serious
     - The shorter code of each dither pair must never be judged late, nor the longer one early.
     - ``tests/test_tworun.py`` (``test_figures_not_locked``); ``loop`` bench at every corner.
   * - L2
     - The behavioural divider had a fixed 150 ps delay and the detector no offset, so they were not fitted to their
       benches at the corner.
     - minor
     - The bench runs the ``div8`` and ``bbpd`` decks at the corner and passes the divider delay and the detector
       offset to the settling run.
     - ``tests/test_tworun.py`` (``test_behav_offset_moves_the_lock``); ``loop`` bench.
   * - L3
     - The code that composes the figures had no tests, so a test suite that passed would not catch ``or`` for
       ``and`` in the lock rule, a dropped supply factor or a moved window.
     - minor
     - The composition is ``tworun.figures``, and the analysis of one cycle run has a known-answer test.
     - ``tests/test_tworun.py``.
   * - L4
     - Only the first of the two TDC passes was read, so a second pass with other taps went unseen.
     - minor
     - Both passes must capture the same taps, or the bench fails.
     - ``loop`` bench.
   * - L5
     - Short or long ``+taps`` strings, an eleventh table line and a fractional fine code were accepted.
     - minor
     - The settling run rejects them, and the line scaling takes integer fine codes only.
     - ``tests/test_tworun.py`` (``test_behav_rejects_*``, ``test_scale_to_line_garbled_fails``).
   * - L6
     - The rest check watched the line output for 1 ns, less than the line delay, so an edge still inside the line
       could pass it and be counted as the first edge.
     - minor
     - All four cell outputs must rest low for the last 1.5 ns before the reference, longer than one cell delay.
     - ``tests/test_tworun.py`` (``test_cycle_run_with_a_stray_edge_fails``).
   * - L7
     - The design text claimed the CLK90 error of every cycle and outer codes around both pairs.
     - minor
     - The text now says cycles 2 to 8 and the pair of the low start.
     - ``doc/design.rst``, section 4.

The reviewer found no swap of sign between the detector, the logic and the behavioural detector, found the carry of
``tworun.offset_code`` equal to two steps of ``dll_ctrl`` for every code, and found the tap order of ``+taps`` right.

7. Review of revision 3 (T1 to T5)
==================================

Revision 3 of the plan (modes, register block, model, the corner benches and the CI plan) was read against the
specification and the design as built by one reviewer who had no part in it. The table gives each finding with the
fix in the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The planned agree run of 100 reference cycles cannot settle after a 533 to 493 MHz step (up to eleven control
       cycles of ramp at ff_cold), and a run that settles takes 66 to 102 minutes of one thread, past the CI limit.
     - blocker
     - The agree deck starts in lock at its own fit's lock code through the software code load (``presetn`` apart
       from ``rst_n``, CODE with CODE_LOAD written in reset), steps two control cycles after Search begins, and stops
       seven control cycles after the model's predicted settling. It holds the core without its TDC
       (``fit.lean_core``). A run still simulates about 370 ns and takes 50 to 75 minutes of one thread with its fit, so the bench
       runs by hand (``make agree``, ``signoff/agree/dll.toml``) and its two rows stay pending.
     - ``agree`` bench at every corner (``doc/notes/agree.rst``, with wall time and peak memory);
       ``tests/test_agree.py``.
   * - T2
     - Fits running at the same time under ``signoff run -j 8`` held more than the machine's 23 GB.
     - blocker
     - Every deck over 1 GB takes a share of a machine-wide pool of 20 GB (``sim/memory.py``), and decks save
       only the vectors they read.
     - ``tests/test_memory.py``; the peak memory of the CI run in ``doc/loop_runtime.rst``.
   * - T3
     - The agreement figure flips with the dither phase at the step: a model started two units away from the
       transistors reads 20 to 31 % where the same circuits read 11 to 15 % one cycle later.
     - serious
     - The fit measures the line per code in ``dll_core`` over every code from the 533 MHz lock to the 493 MHz lock
       (``fit.fit(where, walk=(533, 493))``), and the model starts from the code that the transistors hold at the
       step, lined up on the divider phase.
     - ``tests/test_agree.py`` (both dither parities of the same trajectories, a start one unit away); the ``agree``
       bench.
   * - T4
     - The window of cells 2 and 4 closes where a cell delays half a period, which the high preset reaches at
       476 MHz at tt, and the loop then never loads cells 2 and 4.
     - serious
     - Every register window is taken from two line taps one cell apart (``doc/design.rst``, section 2.2).
     - ``codereg`` bench swept across a cell delay of half a period at 533 and 400 MHz (row
       ``codereg_capture``); ``logic`` bench case ``high_preset_476``.
   * - T5
     - Relock from standby needs 40 to 48 reference cycles against the 32 of the stretch row.
     - minor
     - Standby keeps every search flop, the edge that leaves it makes no decision, and with LOCK high on entry the
       reversal count restarts one short of four, so LOCK returns at the first reversal around the held pair, 24 to
       32 reference cycles after the write (``doc/notes/logic_ctrl.rst``, section 4).
     - ``model.relock_cycles`` at every corner (stretch row ``relock_time``); ``logic`` bench standby case.

8. Review of the first loop (V1 to V3)
======================================

The first loop as built (the CI run of d3cb3b2) was read as a designer reads it, and a ten-cycle ``dll_core`` deck
was rerun with other solver settings. The table gives the three findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The detector phase of the ten-cycle deck at tt (coarse 3, fine 5) read +5.2 ps at the loop bench's 20 ps
       step and -22.3 ps at 2.5 ps, so the transistor figures moved with the solver's step.
     - serious
     - A convergence study of that deck and of the cell deck set the solver settings of every timing deck
       (``doc/notes/solver_study.rst``): 2.5 ps for the ``dll_core`` decks, where the detector phase moves by 0.8 ps
       when the step is halved. Each bench on another step records a run at half of it in its note, and the model
       is fitted on the step of the transistor runs it is compared with.
     - ``make convergence``; the half-step tables in the notes of the ``cell``, ``line``, ``phases``, ``update``,
       ``codereg``, ``tdc``, ``powerup`` and ``agree`` benches.
   * - V2
     - At a converged step a simulated nanosecond of ``dll_core`` cost more than twice as much, so the agree run
       could not fit.
     - serious
     - Not met. The code registers went from 1,656 to 688 transistors and the TDC from 992 to 772 (656 simulated
       devices), decks that run no TDC pass hold the core without it (``fit.lean_core``), and ``bypass=1`` is in the
       solver options. At 2.5 ps the ten-cycle deck ran at 32.8 s/ns before, 24.1 s/ns for the whole core after
       (26 % less) and 19.5 s/ns for the lean core (41 % less), in three runs made side by side. The code registers
       are now 10 % of the lean rate and the divider 2 %, and the rest is the line that the deck measures, so a
       further cut needs fewer time points rather than fewer devices. Listed as ``core_rate``.
     - ``studies/convergence.py`` (``cost_whole_again``, ``cost_current``, ``cost_lean`` and the swaps,
       ``doc/loop_runtime.rst``, section 5, and ``doc/notes/cost_study.rst``).
   * - V3
     - The whole loop at ff_cold loaded TDC code 5 and locked at 4/16, while the two-run form's own TDC deck read 4.
     - serious
     - The two-run form takes its TDC pass from the TDC inside ``dll_core`` (the fit's anchor run), and the replica's
       offset against the line is measured at every corner and given as the TDC's error
       (``doc/notes/tdc_replica_offset.rst``). The replica now carries the line's buffer loads and two NAND2 gates
       ahead of the strobe that centre it.
     - ``loop`` bench (``tdc_miss_coarse`` at every corner); ``tdc`` bench offsets.

9. Review of the changes of revision 3 (W1 to W11)
==================================================

The changes in ``doc/design.rst`` (sections 2.2, 2.7 to 2.9 and 3) were reviewed by a reviewer who read only the
specification and that document, and who ran cases of its own on a copy of the sources: ngspice decks one at a time,
Icarus benches of the logic and Python runs of the model. The table gives each finding with the answer in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The TDC's sampling latch could not clear a stored 1 at -40 C: at ff_cold every setup probe read 1, and a lone
       latch held 1 with its input low at ff, tt and ss at -40 C. A latch that powers up at 1 corrupts the first pass,
       and a RECALIBRATE after a frequency rise keeps the old taps.
     - serious
     - The pmos pair of the latch's input stage is now 0.84 um wide, so it overcomes the keeper nmos. A lone latch
       writes both levels at ff_cold, tt and ss at -40 C and ff at 1.71 V and -40 C. The ``tdc`` rows now run at
       ff_cold too (``notes/tdc_replica.rst``, section 5).
     - ``tdc`` bench at every corner (rows ``tdc_one_shot`` and ``tdc_thermometer``); the ``tdc`` crossings in
       ``doc/crossings.rst``.
   * - W2
     - With FPC from the rule, a carry in lock can move the line by up to a step the wrong way (-0.76 and -0.89
       steps on carries up at tt), so the decisions that follow take four of one sign and LOCK falls with LOSS set,
       while ``carry_jump_steps`` reads 1.79 and passes. No FPC at tt both keeps the move within two steps and keeps
       its sign, because the coarse step alternates between odd and even codes.
     - serious
     - A carry restarts the count of decisions of one sign (``rtl/dll_ctrl.sv``, ``model/control.py``), because the
       coarse step less FPC units can land up to two fine steps either side of the step it replaces. The model bench
       prints the falls of LOCK in its carry drift runs, and a project row holds them at 0.
     - ``tests/test_control.py`` (``test_carry_restarts_the_count_of_one_sign``); ``model`` bench, row
       ``model_carry_lock`` at every corner.
   * - W3
     - A bus reset alone (``presetn`` low for three ``pclk`` cycles) after a RECALIBRATE gave a second, spurious
       RECALIBRATE, and after an FPC write left the register at 22 while the logic kept the written value.
     - moderate
     - Both sides of every crossing and the FPC in use are reset by either reset, asserted at once and released
       through two flops of the side's own clock (a ``clk_ctrl`` synchroniser of ``presetn`` was added). The FPC in
       use is held in the word crossing, so a bus reset leaves no handshake half done and the FPC in use at 22 with
       the register (``notes/logic_regs.rst``, sections 1 and 4; ``notes/logic_ctrl.rst``, 9.6). Software asserts
       ``presetn`` alone only while BUSY reads 0.
     - ``logic`` bench cases ``bus_reset_recalibrate`` and ``bus_reset_fpc``; ``tests/test_control.py``
       (``test_bus_reset_after_recalibrate_gives_no_second_command``,
       ``test_bus_reset_returns_fpc_in_use_to_the_register``, ``test_crossing_waits_two_edges_after_bus_reset``).
   * - W4
     - With ``pclk`` at 33.3 MHz and a 533 MHz input, or 25 MHz and 400 MHz, the watchdog beat aliased and NO_CLOCK
       read 1 with the loop locked.
     - moderate
     - ``pclk`` must run at 50 MHz or more (``notes/logic_regs.rst``, section 4); the specification names no bus
       clock, and the datasheet will give the range.
     - ``logic`` bench (``pclk`` at 250 MHz of simulation time), ``tests/test_logic_model.py``.
   * - W5
     - A start in lock from a coarse code far from the lock code (6/16 at tt and 533 MHz) locked the line on two
       periods with LOCK high, and CODE_LOAD left set makes every later RECALIBRATE skip the TDC pass.
     - moderate
     - Software rule: a start in lock loads only a code that a lock at the same frequency and corner published, and
       CODE_LOAD is cleared once the start is made (``notes/logic_regs.rst``, section 5). The bring-up code will
       follow it.
     - Pending with the C bring-up code (``bringup_code``).
   * - W6
     - With ENABLE written 0, an ``rst_n`` pulse ran Preset and one control cycle of Calibrate with ``tdc_en`` high
       before the logic entered Off.
     - moderate
     - The ENABLE synchroniser has no reset. The two ``clk_ctrl`` edges that release ``dll_ctrl`` fill it with the
       register, so an ``rst_n`` pulse with ENABLE 0 goes from reset to Off with ``tdc_en`` and ``line_en`` low, and
       a start with ENABLE 1 keeps its timeline (``notes/logic_ctrl.rst``, 9.7).
     - ``logic`` bench case ``enable_off_reset``; ``tests/test_control.py``
       (``test_reset_with_enable_low_stays_off``, ``test_reset_with_enable_high_keeps_the_start_timeline``).
   * - W7
     - The fine range at ss with 1.71 V and -40 C is 1.238 coarse steps against 1.2, a margin of 3 %.
     - moderate
     - Met. The crossing is recorded in ``doc/crossings.rst``. On the extracted fine unit it reads 1.22 coarse
       steps, a margin of 2 %.
     - ``cell`` bench at the crossings.
   * - W8
     - At tt the line and the TDC reach 300 MHz, so a 300 MHz input locks at 7/17 and cannot give the failure that the
       bring-up case of the specification expects.
     - moderate
     - The bring-up code reports any requested frequency outside 400 to 533 MHz as out of specification, and the
       datasheet gives the lowest frequency at which the TDC finds a code at each corner.
     - Pending with the C bring-up code (``bringup_code``).
   * - W9
     - The agree rows are binding at every corner but do not run in CI.
     - moderate
     - One agree run takes 50 to 75 minutes of one thread a corner with its fit and signoff starts it after the benches of the
       rows above it, so it does not fit beside the other benches in the 75 minutes of CI. It runs by hand
       (``make agree``) and its rows stay pending with their best figures.
     - ``doc/notes/agree.rst``; ``signoff/pending``.
   * - W10
     - ``line_en`` drives nothing, so the line keeps running in Standby, where the plan turns it off.
     - minor
     - ``dll_rx`` gates the line branch with two flops on CLK0 falling, a latch open while CLK0 is low and a NOR on
       the receiver's inverted node, with like gates held open in the other three branches. The logic drives
       ``line_en`` into ``dll_core`` and lowers it only in Standby, a control cycle after ``upd``
       (``notes/rx_branches.rst``, ``notes/standby.rst``).
     - ``standby`` bench rows ``standby_power_ratio`` (tt), ``standby_restart`` and ``standby_restart_codes``
       (ss_hot, ff_cold) and ``standby_hold`` (ss_hot); ``rx`` rows ``rx_gate_*`` at every corner.
   * - W11
     - The pending list held rows of the earlier design; STATUS, LIVE and PUB are separate snapshots; FPC 0 is
       taken without a flag.
     - minor
     - The pending list was rewritten. The register note gives the snapshot rule and the FPC rule.
     - ``signoff/pending``; ``notes/logic_regs.rst``.

The reviewer also suspected, without showing them, that the CI run could pass 75 minutes (an estimate of 60 to 71
minutes on 8 cores), that the memory pool could let the machine run out of memory because decks under 1 GB take no
share, that a read of CODE at the end of Preset could be metastable, and that the code registers could fail to write
at -40 C, where the ``codereg`` bench has no cell spacings.

10. Review of the two carry fields (P1 to P6)
=============================================

With the fine unit drawn, the coarse step of the line alternates between boundaries above even and odd coarse codes,
and FPC was split into FPC_EVEN and FPC_ODD (``notes/carry_parity.rst``). The change was reviewed by a reviewer who
read only the specification and the changed notes, and who ran cases on a copy of the sources with the cycle model,
the loop model on the three fits of the extracted fine unit, stand-in models blended from two fits, and Icarus. No
ngspice run was made. The RTL took the field of the boundary it crossed in every case tried (every boundary both
ways, the ends of the coarse range, fields of 1, 0 and 31, and an FPC word landing on a carry edge). The table gives
the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - On stand-in models between tt and ss_hot the table of the three corners gave carries of up to 2.79 fine
       steps (mix@0.8, code 3 at 397 MHz, the pair of tt's band 435 to 507 MHz), against two.
     - moderate
     - The table spans 300 to 760 MHz and ``fpc()`` interpolates each field between the two bands of a code. The
       worst move on the blends fell to 2.27 steps (mix@0.7). A part between corners that reads the same code as a
       fitted corner cannot be told from it, so the rest stays open.
     - ``tests/test_model_fpc.py`` (``test_lookup_between_two_bands_interpolates_each_field``). ``dll_ctrl`` now
       learns each field from the two decisions after a carry in lock, within 4 units of the written value, and
       the table is built from the fits and blends toward them (``notes/logic_ctrl.rst``, section 5.1;
       ``notes/carry_parity.rst``, section 4). Row ``model_carry_blend`` (blends at 0.5 to 0.8, every corner).
   * - P2
     - A part 1.5 % faster than ff_cold read TDC code 7 at 400 MHz, which had no row, took 22/22, moved its line
       5.85 steps at a carry and dropped LOCK four times.
     - moderate
     - The table spans 300 to 760 MHz, so code 7 has a row (16/18), and the part moves 0.49 steps.
     - ``notes/carry_parity.rst``, section 4; ``model`` bench at every corner.
   * - P3
     - A single-value FPC write, the format of the earlier map, left FPC_ODD at 0, and carries at odd boundaries
       moved 16 to 17 steps.
     - minor
     - An FPC_ODD of 0 takes the value of FPC_EVEN in the logic and the cycle model, and the register reads back as
       written (``notes/logic_regs.rst``, section 5; ``notes/carry_parity.rst``, section 5).
     - ``logic`` bench case ``carry_single`` (carries at both parities after a write of 18 move as the model gives
       for 18 in both fields; on the logic before the mend, moves of -19.66 and +20.55 steps); ``tests/test_control.py``;
       ``tests/test_logic_model.py``.
   * - P4
     - A bus reset in lock returns both fields to 22 until software writes FPC again, and the carries that follow
       move up to 6.2 steps at ff_cold. This was so with one field too.
     - minor
     - Software writes FPC first after ``presetn`` is released (``notes/logic_regs.rst``, section 5).
     - ``logic`` bench cases ``bus_reset_recalibrate`` and ``bus_reset_fpc``.
   * - P5
     - The software of the logic cases and of the loop bench's settling run took FPC from the corner's own fit,
       not from the table that bring-up software reads, so a stale table would pass those benches.
     - minor
     - Both take FPC from ``model/fpc_table.json`` by the coarse code read once Search shows, as bring-up software
       does. The cases ``carry_parity`` and ``carry_single`` keep pairs of their own, since they test the field
       that the logic takes.
     - ``tests/test_logic_software.py``; ``logic`` bench; ``loop`` bench settling runs.
   * - P6
     - A repeated name in ``notes/logic_ctrl.rst``, section 7.
     - minor
     - Mended.
     - None needed.

The reviewer found no added transistor run: the walk of the fit plans the same number of codes with the pair.

11. Findings of the routed logic (F1, F2)
=========================================

The logic was placed and routed by the stock flow with the constraints of ``notes/flow.rst`` (``make flow``), which
gave the first timing of ``dll_logic`` on the kit's slow and fast Liberty with a 5 % derate. Hold, DRC and antenna
checks were met, and setup was missed at both corners. The findings come from the flow's final report and from
OpenSTA run on its final database and parasitics. Both are mended by revision 4 of the plan (section 12), and the
last column names the rows that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The code outputs ``c``, ``f`` and ``upd`` leave on a ``clk_ctrl`` edge, 424.6 ps after a CLK0 edge at
       ss_hot, and the master latches of the code registers shut on the next CLK0 edge, one period later. On the
       routed logic the clock tree (about 0.9 ns), the flop (1.29 ns) and the thermometer decode (about 2 ns) put
       the code outputs 2.5 to 4.3 ns after the clock pin at the slow corner, against 1.07 ns, so a word can be
       copied while it still changes. Even ``upd``, straight from a flop, arrives at 2.54 ns. The fast corner
       misses by 0.50 ns.
     - serious
     - The crossing needs more than a period. Either the word must leave half a control cycle before the ``upd``
       that lets the registers take it (``upd`` from the falling edge of ``clk_ctrl``, with the model's latency
       following), or the registers must take the word on a CLK0 edge that the divider marks a set time after the
       control edge. Both change the decision latency of ``notes/logic_ctrl.rst`` and the model, so they go through
       a review of their own.
     - Mended by revision 4 (X5): the code registers copy only while ``clk_ctrl`` is low, and the ports take
       4T + d_f - d_r - t_su. Covered by the ``flow`` rows ``flow_setup_slow`` and ``flow_setup_fast`` and by
       ``codereg_capture`` (latest and earliest arrival cases).
   * - F2
     - The path from the falling-edge flop of ``early`` through the step, the carry with its FPC field and the
       clamp into the code flops takes 8.6 ns at the slow corner against half a control cycle (7.5 ns), so nine
       state flops miss setup by up to 1.35 ns. The fast corner meets it.
     - moderate
     - Compute the next code for both decisions in the first half of the cycle, and let the sampled decision
       select one of them, which leaves a multiplexer on the half-cycle path. The cycle model does not change.
     - Mended by revision 4: ``early`` is sampled on the rising edge and selects one of two candidate states
       computed during the cycle before. Covered by the ``flow`` rows ``flow_setup_slow`` and
       ``flow_setup_fast``, and by ``logic_bench``.

12. Review of revision 4 (X1 to X7)
===================================

Revision 4 of the plan moves the code word crossing (F1, F2), gates the line in Standby and plans the slave strobe
line, the duty-cycle corrector and a range mode that follow the specification. It was reviewed by reading and
arithmetic against the specification, the plan and the design as built, by a reviewer who had no part in it. The
reviewer found the crossing sound in lock at 400 and 533 MHz at tt, ss_hot and ff_cold, and the stopped state of
Standby static. The table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - ss_hot, 533 MHz, lock at 1/6 and 1/7, drift carries the published code from 1/31 to 2/9. ``pub`` settles
       2.9 to 4.7 ns after the CLK0 edge, and a slave register of the ``dll_codereg`` design samples every period
       while ``slave_upd`` is high, so it can take 2/31 or 1/9, about 129 ps off, and the next burst reads with
       DQS90 130 ps from a quarter period.
     - serious
     - ``dll_slavereg`` gates ``slave_upd`` with ``not clk_ctrl`` as ``dll_codereg`` gates ``upd``, and the
       published ports take the code word's budget.
     - No test until the slave line is built (a slave bench case with ``pub`` changing at its latest arrival
       while ``slave_upd`` is high); listed as ``slave_line``.
   * - X2
     - ss_hot, 533 MHz, input at 60 % duty, in lock. The group 24 window was bounded by the falling edges of
       CLK180 and CLK270, (d + 0.5)T to (d + 0.75)T after a CLK0 edge, and its lines settled 105 ps into the
       transit of cell 2's rising edge, so every group 24 update landed under an edge.
     - serious
     - Every window of ``dll_codereg`` is bounded by rising taps (``notes/codereg_design.rst``).
     - ``codereg`` bench at 40 % and 60 % input duty (row ``codereg_capture``); ``update`` bench at 40 % and
       60 % duty (rows ``update_idle_runts`` and ``update_idle_delay``), every corner.
   * - X3
     - 667 MHz, T = 1500 ps, ss_hot. Group 24 settles in 386.6 ps against an idle quarter of 375 ps, and the
       high preset (1462.1 ps a cell) leaves every window 37.9 ps wide, zero at 684 MHz, so the TDC word never
       loads and LOCK never rises with no range flag.
     - serious
     - The DDR3-1333 mode is not offered until a lower high preset and a group settle under T/4 less the clock
       buffer are measured at 667 MHz.
     - No test until the mode is built (``codereg`` at 667 MHz and the high preset in a transistor cycle run).
   * - X4
     - In the CI run of ed8b4d8 the work outside the ``dll.toml`` benches took 13.3 minutes and the loop bench
       47.3 minutes. Started at minute 0, agree at ff_cold runs at about 0.44 of its speed beside the other
       benches and ends near 68 minutes, so CI ends near 81 minutes.
     - serious
     - Cut the agree run's own cost (stop four control cycles after the transistors settle, start in lock as
       near the step as the model allows), add a CPU token beside the memory token, and claim the time only from
       a recorded CI run.
     - The agree run stops at the first pause where both code sequences have settled and held four control
       cycles, and its step comes three edges before the first decision (``notes/agree.rst``, sections 1 to 3; 27 %
       fewer time points at tt, ``loop_runtime.rst``, section 12). Every simulator process holds one token of a CPU
       pool of the machine's cores beside the memory pool (``tests/test_cpu.py``). The quiet CI runs of e47c8f9
       (48.4 minutes, a planted fault missed) and 6959956 (93.8 minutes, 14.1 GB, the agree run at ff_cold spanning
       77 minutes) are recorded in ``loop_runtime.rst``, sections 13 and 14; listed as ``ci_time``.
   * - X5
     - ss_hot, 533 MHz. The 8.57 ns budget holds only in lock. At the low preset the first copy shuts at
       9,111.7 ps, after a software code load of 714 to 938 ps a cell it comes right after ``clk_ctrl`` falls
       (7.18 to 7.63 ns), and an input at 40 % duty costs another 188 ps.
     - moderate
     - The code ports are constrained to 4T + d_f - d_r - t_su, with t_su the master latch's setup time from the
       ``codereg`` bench (``notes/flow.rst``, section 2.2).
     - ``flow`` rows ``flow_setup_slow`` and ``flow_setup_fast``; ``codereg`` latest-arrival cases at cell
       delays from the low preset to the high one.
   * - X6
     - The reset state of the RTL holds ``line_en`` low, and Off reuses it. With a gate on the line the line and
       every code window stop through reset, so the ``powerup`` bench finds every tap stopped and
       ``powerup_preset`` fails.
     - moderate
     - ``line_en`` is high in reset and in Off, and only Standby gates the line.
     - The state holds a stop request, so the reset word and a state of zeros run the line. Tests: ``powerup`` row
       at every corner with the gate; the ``logic`` bench's Standby cases and the cycle model check ``line_en``
       high in reset and Off.
   * - X7
     - ``line_en`` reaches the gate 2.96 ns after a CLK0 edge at ss_hot and under 1.74 ns at ff_cold, so some
       frequency from 400 to 533 MHz puts it on CLK0 rising, where the gate latch shuts and can pass a runt.
     - moderate
     - Two flops on CLK0 falling retime ``line_en`` ahead of the gate latch.
     - ``rx`` rows ``rx_gate_runts``, ``rx_gate_pulse``, ``rx_gate_restart`` and ``rx_gate_branches`` (16 phases of
       ``line_en`` at 533 and 400 MHz, every corner); ``standby`` rows ``standby_restart`` and
       ``standby_restart_codes`` (eight phases in ``dll_core``, ss_hot and ff_cold).

13. Review of the built design, third turn (Y1 to Y9)
=====================================================

The design as built at commit ec02079 was read as a designer reads it (every netlist under ``cells/``, the bench
decks and ``signoff/dll.toml``), and cases were run against the model, the RTL and the C library. The table gives
the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - At 533 MHz a bank is idle for T/4 = 469 ps from its tap edge to the next edge into the cell, and the
       ``update`` bench counts an update clean only when the code reaches the cell pins 150 ps before that edge.
       ``codereg_settle`` read 386.6 ps at ss_hot from the register pin against a row of 469 ps, so updates and
       carries at ss_hot landed in the zone that the ``update`` bench excludes: the standing
       ``update_idle_delay`` miss.
     - serious
     - The settle is measured from the tap edge through the register clock buffer and held to T/4 - 150 ps
       (319 ps), and the window, slave and line-driver path is made faster (``notes/codereg_design.rst``).
     - ``codereg_settle`` on that definition and ``update_idle_delay``, every corner.
   * - Y2
     - CODE_LOAD 15/31 at 533 MHz, tt. The logic clamps to 9/31, skips the TDC, starts one reversal short of
       LOCK, and LOCK rises at 8/10 with the line at 1.997 periods, in the RTL under Icarus and in the cycle
       model alike.
     - serious
     - The TDC pass runs after a code load too, and a loaded code more than one coarse step from the TDC's code
       sets CODE_RANGE (STATUS bit 6) and is replaced by the TDC code at fine 0 with the full reversal count
       (``notes/logic_ctrl.rst``, section 9.14). A code within one step is still taken, so the ``agree`` bench
       starts in lock through the load.
     - The ``logic`` cases ``code_load_15_31_533``, ``code_load_15_31_400``, ``code_load_0_0_533`` and
       ``code_load_0_0_400`` check LOCK with the line within 0.95 to 1.05 periods and CODE_RANGE set. All four
       pass on the guarded RTL (0.995 T at 533 MHz, 0.998 T at 400 MHz). On the RTL before the guard they fail
       (1.996 T at 533 MHz, no LOCK at 400 MHz).
   * - Y3
     - The detector's offset moves several ps per fF on ``fbb``, whose inverter sits in ``dll_line`` with no wire
       estimate, while the ``bbpd`` bench loads it with 0.5 fF, drives ``fb`` and ``ref`` from 50-ohm sources
       with 80 ps edges, and runs no skewed process corner.
     - moderate
     - The ``fbb`` inverter and its 0.5 fF of wire sit inside ``dll_bbpd``. Its nmos is 0.42 um long, not 0.6,
       because the core's drive moved the offset to -8.03 ps at tt (``notes/bbpd_offset.rst``, failure 1). The
       ``bbpd`` bench drives ``ref`` from the ``clk0_pd`` branch of a ``dll_rx`` and ``fb`` from a ``dll_cell``
       with cell 4's load in the line, and the offset is run at sf and fs as crossings.
     - ``bbpd_offset`` -0.42, -2.18 and -0.63 ps at tt, ss_hot and ff_cold, and -8.14 to +6.27 ps at six sf and
       fs crossings (``crossings.rst``, section 6), with no wrong decision; tests in ``tests/test_bbpd.py``.
   * - Y4
     - The 80 code lines (two cells each) and the register clock nets (about 30 um of gate each) carried no
       route in any core bench, while the ``codereg`` bench assumes 10 fF of route a code line; the detector
       compares ``clk0_pd`` with ``clk360`` across the four-cell line with no floorplan stated.
     - moderate
     - Marked wire estimates on the code lines and the register clock nets in ``dll_core`` and ``dll_line``.
       ``dll_core`` states the floorplan they rest on, a line folded once with the receiver, detector, divider
       and TDC at its input end and the registers at the fold. From it ``clk360`` carries 4 fF (20 um) to the
       detector, and ``clk0_pd`` the 5 fF (25 um) of the matched branches in ``dll_rx``.
     - Every bench that holds the core, re-measured in CI. After the detector change, ``standby`` at tt read a
       power ratio of 0.461 and ``powerup`` at tt no preset error.
   * - Y5
     - A fine unit's p+ junctions sit on a code line driven from ``vcc`` inside a well tied to ``vdd_line``.
       With ``vdd_line`` 0.5 V below ``vcc`` and a code high, they forward-bias, and every bench ties the two
       supplies together but for the ripple.
     - moderate
     - The Standby gate stops the clock, never ``vdd_line``, and the datasheet says so. The two supplies at
       opposite ends of their tolerance are run as a crossing.
     - Run as a crossing (``crossings.rst``, section 4). Three misses showed: ``fine_range`` 1.00 at ss -40 C with
       ``vcc`` low, the TDC codes two coarse codes off at ss -40 C, and the ripple row at ss -40 C. Hand runs with
       the code drivers and the TDC replica on ``vdd_line`` met each. The code-line drivers of ``dll_codereg`` and
       the whole TDC now sit on ``vdd_line``, and the crossings read ``fine_range`` 1.295, ``code_miss`` 0 at all
       six split corners and ``clk90_djpp`` 86.16 ps at ss -40 C (``crossings.rst``, sections 3 and 4).
   * - Y6
     - With the clock stopped low, node ``o`` of each TSPC stage floats, and at 125 C leakage takes a high
       ``o`` low within microseconds, which can give a stray ``clk_ctrl`` edge when the reference stops.
     - minor
     - Keepers on the TSPC nodes were tried and let the floating low nodes rise instead, so the divider is three
       static master-slave stages (``notes/div8_reset.rst``, section 7). It is 70 ps slower rising and 88 ps
       falling at ss_hot, which the flow constraint and the ``codereg`` bench take.
     - ``div8`` rows ``div8_stopped_edges`` and ``div8_stopped_drift`` (clock stopped low and high for 10 us at
       125 C on every corner's process).
   * - Y7
     - In the line each cell output drives one cell input and two buffer inputs, while the ``cell`` bench gives
       the cell under test one cell and one buffer, and its driving cell only the cell under test; ``jitter``
       lacks the register clock buffer too.
     - minor
     - Both cell outputs of the ``cell`` bench carry one cell input and two ``dll_obuf`` inputs, each buffer
       into a flop clock pin and 50 fF of route. ``jitter`` adds the register clock buffer on the output of
       the cell under test and two buffers on its driver's output (``notes/cell_delay.rst``, section 2).
     - ``tests/test_cell.py`` and ``tests/test_jitter.py`` check the loads of both taps in the decks.
       ``signoff sim signoff/dll.toml cell --corner CORNER`` met the four cell rows at tt, ss_hot and ff_cold:
       the minimum delay grew by 9.0 to 11.8 ps (346.2 ps at ss_hot against 430 ps), the maximum by 8.5 to
       16.2 ps (856.4 ps at ff_cold against 690 ps), the fine step by at most 0.09 ps (7.40 ps) and the range
       stayed at 1.40 coarse steps or more. The ``jitter`` estimate reads 209.3, 266.4 and 253.5 fs at tt,
       ss_hot and ff_cold (``notes/jitter.rst``, section 3).
   * - Y8
     - The receiver input is benched only at 533 MHz with 60 to 80 ps edges, and the duty-cycle distortion is
       measured from ``clk0_line`` onward, so the receiver's own distortion is not judged.
     - minor
     - Every ``rx`` deck runs at 533 and 400 MHz, each with 80 ps and 375 ps pad ramps (300 ps from 10 to
       90 %), and every ``rx`` row takes the worst of the four. ``dcd_pad_pct`` measures the duty-cycle
       distortion from the pad to CLK0_OUT and to CLK90_OUT through cell 1, held to 3 % by the new row
       ``rx_duty_distortion`` (``notes/rx_branches.rst``, section 5).
     - ``tests/test_rx.py`` (duty, distortion and worst-of picks with known answers in both orders, garbled
       and missing outputs). ``signoff sim signoff/dll.toml rx --corner CORNER`` met every ``rx`` row at tt,
       ss_hot and ff_cold (``rx_duty_distortion`` judged at tt and ss_hot, its figure read from the run at
       ff_cold). The slow edges set the worst figures: ``dcd_pad_pct`` 2.21 % (ss_hot, 533 MHz) and
       ``gate_pulse_min`` 0.948 (ff_cold, 533 MHz), with the skews within 0.03 ps of the fast case. Both
       moved by less than a tenth of their margins with the steps halved.
   * - Y9
     - ``dll_div8`` throughout, and parts of ``dll_bbpd``, ``dll_codereg``, ``dll_fine``, ``dll_cell``,
       ``dll_tdc``, ``dll_nand2`` and ``dll_rx``, carry no reason for the size of their devices.
     - minor
     - A short reason beside each device. ``dll_codereg`` has one beside every device. ``dll_cell`` (output
       stage), ``dll_nand2`` (pull-down stack), ``dll_fine`` (driver and capacitor units, comments only) and
       ``dll_coarse`` (code inverters) now carry one, and ``dll_rx`` and ``dll_obuf`` had one beside every
       device group.
     - None; a reading. ``dll_bbpd`` and ``dll_tdc`` now carry one beside every device or device group, with the
       changes of Y3 and Y5.

14. Review of the changes for Y2 to Y9 (Z1 to Z5)
=================================================

The harmonic guard of the code load, the code-line drivers and the TDC on ``vdd_line``, the detector with its own
``fbb`` inverter and the bench loads of Y7 and Y8 were reviewed against the specification by a reviewer who had no
part in them, with short runs of the model, of the RTL under Icarus through the cocotb harness and of one ngspice
operating point. No fault was shown in the range of 400 to 533 MHz at any corner, in the headroom of any stage
with the supplies split, or in the time of any bench against its own time-out. The table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Z1
     - ss_hot, 533 MHz, TDC code 1. A code load of 2/24 to 2/31 lay one coarse step above the TDC code, so the
       guard took it, the line started at 1.44 to 1.52 periods, and the search locked at 5/10 to 5/12 on two
       periods, in the RTL (cases with the ss_hot fit) and the model alike.
     - serious
     - One step above the TDC code the guard takes a fine code only up to 31 less the FPC field of that boundary,
       so the loaded line is never longer than at the TDC code and fine 31 (``notes/logic_ctrl.rst``,
       section 9.14).
     - ``model`` row ``model_code_load_period`` at every corner, loading every code that the guard takes at 400
       and 533 MHz; ``logic`` cases ``code_load_3_31_533`` and ``code_load_3_8_533``;
       ``tests/test_control.py`` and ``tests/test_model_bench.py``.
   * - Z2
     - 400 MHz, ``pclk`` at 25 MHz. The watchdog's beat, which toggles at 25 MHz, aliases, NO_CLOCK reads 1 on 104
       of 125 ``pclk`` edges with the clock running, and the bring-up code returns NO_CLOCK on a working DLL.
     - moderate
     - The datasheet and ``sw/livqs.h`` give ``pclk`` as 50 to 100 MHz, the range the watchdog was designed for
       (``notes/logic_regs.rst``, section 4).
     - None beyond the ``logic`` bench, which runs ``pclk`` inside that range; the rule is stated, not checked.
   * - Z3
     - ``vcc`` up before ``vdd_line``. With the TDC on ``vdd_line`` a pass made while ``vdd_line`` is off reads
       no tap, sets UNDERFLOW and leaves the logic in Fault after the supply comes up.
     - moderate
     - The datasheet requires ``rst_n`` low until both supplies are within tolerance and the reference runs.
     - None; a rule of use. A second pass on an all-low word is not built.
   * - Z4
     - ff, 125 C, ``vcc`` 1.71 V and ``vdd_line`` 1.89 V. A low code-line driver leaks 4.00 µA against 0.52 µA
       with its gate at ``vdd_line``, about 0.60 mW from ``vdd_line`` at code 0/0 and 0.39 mW at 2/12, against
       17 µW at 27 C. No row fails, because the power row is judged at tt.
     - minor
     - Run the split supplies at ff and 125 C as crossings and record the resting ``vdd_line`` current.
     - Not run; listed as ``supply_split_ff_hot``.
   * - Z5
     - The agree run at ff_cold held 3.80 GB over 292 ns before the code load ran a TDC pass, which adds 45 ns,
       so it can hold about 4.4 GB against its token of 4.0 GB.
     - minor
     - The agree run's token is 4.5 GB.
     - The peak of the agree runs in the next whole CI run (``loop_runtime.rst``).
   * - Z6
     - The datasheet gave 0.77 mW of logic and lock within 145 cycles (run of ed8b4d8), against 1.25 mW and
       152.6 cycles in the run of 6959956.
     - minor
     - Figures from the run of cb7ce22.
     - None; documents only.
