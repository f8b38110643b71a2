=======================================
Livqs master DLL: design review record
=======================================

1. Scope
========

The plan (architecture revision 2) was reviewed against the specification before design work. Each finding below gives its
failing case, its severity, the fix that is now in the design, and the test or run that covers it. Findings R1 to R12
came from the first review of the plan. Findings S1 to S6 came from a second review of the same plan, which worked the
cases by reading alone; each was then checked against the design as built. "Pending" names the part that the covering
test waits for, and every such part is listed in ``signoff/pending``.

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
     - ``loop.locked`` over the last 64 cycles; the behavioural loop (``make behav``). The cocotb drift case is
       pending with the logic bench.
   * - R4
     - A code update while an edge is in the line can split a pulse or move CLK90 by a coarse step.
     - serious
     - ``dll_codereg`` updates cells 1 and 3 on CLK90 and cells 2 and 4 on CLK180, each in its idle quarter, and
       only in a cycle with an update.
     - ``update`` bench (rows ``update_idle_runts`` and ``update_idle_delay``); the ``agree`` rows are pending.
   * - R5
     - The planned gate delay was 1.8 times too fast, so the minimum delay missed 430 ps at ss_hot.
     - blocker
     - Four-gate minimum path, lvt nmos, nine coarse stages, sizes taken from the cell bench.
     - ``cell`` rows at every corner; ``model.bringup_failures`` is pending with the model.
   * - R6
     - The CLK90 budget left out the receiver branch skew and the load of cell 1.
     - serious
     - One clk0 node with four load-matched branches, and every cell output loaded by a cell input and a buffer
       input (dummies on cells 2 to 4, a dummy cell input on cell 4).
     - ``rx`` bench (rows ``rx_skew_line_out`` and ``rx_skew_pd_line``) at every corner; ``loop.clk90_error_ps``.
   * - R7
     - A stopped clock freezes lock detection and the registers with LOCK high.
     - serious
     - Register block on ``pclk`` and a no-clock watchdog.
     - Pending with the register block.
   * - R8
     - The power row judged the analog part alone.
     - serious
     - ``loop.power_mw`` adds the logic's power from OpenSTA on the synthesised logic.
     - The loop bench prints the transistor part as ``power_analog_mw``; the power row stays pending until the
       synthesised logic exists.
   * - R9
     - The ripple budget took a supply sensitivity below the kit's.
     - serious
     - lvt nmos in the cells and buffers.
     - Pending with the ``line`` bench.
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
     - Pending with the ``agree`` bench.
   * - R12
     - The lock-code table broke the plan's own TDC rule.
     - minor
     - Table recomputed.
     - The TDC codes measured by the ``tdc`` and ``loop`` benches; the datasheet table is pending.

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
     - Fixed by the one-cycle latency of R3: ``early`` is sampled on the falling edge of the control clock.
     - Behavioural loop; the cocotb drift case is pending with the logic bench.
   * - S3
     - The code registers can capture a mix of old and new codes from the control-clock domain.
     - serious
     - Fixed in the code registers: one front latch a bit samples ``d`` and ``upd`` together at the CLK0 edge,
       about 1.2 ns after they change at 533 MHz, and both slave banks copy that one word through one master. The flow constraint on
       the ``d`` paths waits for the flow.
     - ``codereg`` bench (``d`` and ``upd`` changing 0.1 to 1.5 ns after CLK0, row ``codereg_capture``); the flow
       constraint is pending.
   * - S4
     - At ss_hot the new codes could reach the cells after their idle quarter has ended.
     - serious
     - Still open at ss_hot and listed. The register settles 417.5 ps after its clock pin at ss_hot (316.8 ps at
       tt), and the clock buffer on the cell output adds to that, so at 533 MHz a carry can land just after the
       idle quarter ends. See N1.
     - ``codereg`` bench (row ``codereg_settle``, from the clock pin); ``update`` bench (row ``update_idle_delay``,
       3.2 ps outside at ss_hot, pending).
   * - S5
     - Two cycles of latency give a four-code dither, which breaks the 25 ps CLK90 budget.
     - serious
     - Fixed as S2: one cycle of latency gives a two-code dither.
     - ``loop.clk90_error_ps``.
   * - S6
     - One typical FPC value makes carries jump at other corners while in lock.
     - serious
     - Pending. FPC keeps its reset value of 22; a per-corner table waits for the model.
     - Pending with the model and the ``agree`` bench.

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
     - Open. Proposed: an AND chain on the coarse lines (a line is high only if the line below it is high), so
       every word the cells see is a thermometer code, and a power-up case in the ``codereg`` bench.
     - Pending as ``codereg_reset``.
   * - N7
     - The front latch closes one register clock buffer delay after CLK180 falls, and at some codes that instant lands
       0.2 to 0.5 ns after CLK0, where ``d`` changes. Worked by hand with kit-buffer delays: at ff_cold and 400 MHz
       from the high preset (cell delay 690 to 750 ps) a multi-bit coarse load can be captured half done.
     - serious
     - Open. Single-step coarse changes in the search change one bit and cannot tear. The AND chain of N6 makes a
       torn load a legal code that the next period corrects.
     - Pending as ``codereg_reset``; the ``codereg`` bench runs at 533 MHz only.
   * - N8
     - The window of the cells 2 and 4 slaves (CLK90 and CLK180 high) is the difference between half a period and
       the cell delay. At ss_hot and 400 MHz from the high preset (1400 ps cells) it is 150 ps, against 200 ps that
       the reviewer's kit latch needs, and a window that does not write keeps cells 2 and 4 at their old code.
     - serious
     - Open at 400 MHz. At 533 MHz the ``codereg`` bench writes every word at the longest cell delay of each corner
       (1055 ps at tt, a 117 ps window, no error). A window that does not shrink near half a period is to be drawn
       from other phases.
     - ``codereg`` bench (``errors_longest``); the 400 MHz case is pending with the ``codereg_window_400`` row.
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
