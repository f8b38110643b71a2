=================================
Logic bench and logic power
=================================

1. Design
=========

The ``logic`` bench closes ``dll_logic`` around the loop model and checks it against the cycle model edge by
edge. ``dll_logic`` runs under Icarus through cocotb, built and started from Python by the runner of
``cocotb_tools`` (``tb/logic_run.py``), so ``pip install -r requirements.txt`` is the whole set-up. The reference
clock, the divider, the detector, the TDC and the code registers come from ``model/loop.py`` with the analog model
fitted at tt (``model/tt_table.json``), and the RTL takes the place of ``model/control.py``.

``tb/logic_harness.py`` gives the RTL the interface of ``Control``. ``Loop.run()`` goes on in a cocotb bridge
thread, and every rising ``clk_ctrl`` edge that it asks for is made in the simulator at the loop's own time, the
reference edge plus the fitted divider delay, with ``early`` and ``q`` set just before it. The harness makes the
falling edge itself, four reference periods and the fitted fall delay after the same reference edge, as soon as the
loop has passed that time (at the next bus access, reset, stop or rising edge), so a slot sees the clock low as it
does in the circuit. A ``Control`` object is fed the same ``early`` and ``q`` at the same rising edges, and after
every edge the bench compares every output of ``dll_logic`` with it (``c``, ``f``,
``coarse``, ``fine``, both published codes, ``upd``, ``tdc_en``, ``line_en``, ``lock``, ``loss``, the range flags,
``mode`` and ``fpc``). Every register read made by a case is compared with the model's read too. A difference fails
the case.

The APB bus runs on ``pclk`` with twelve ``pclk`` cycles in the longest control cycle of a case. This keeps
``pclk`` fast enough for the bus side of the cycle model (four cycles or more a control cycle) and slow enough that
the watchdog, which sets NO_CLOCK on the 19th ``pclk`` edge without one, stays quiet while ``clk_ctrl`` runs. Software acts in a slot one
reference cycle after a falling ``clk_ctrl`` edge, one access a slot, so every write ends more than one ``pclk``
cycle before the next rising edge. The harness counts an access that would end later as a failure of the case.
Bring-up software reads MODE until it reads Search, then COARSE, and writes both FPC fields from the table of
``model/fpc.py`` (``fpc(tdc_code, frequency)`` on ``model/fpc_table.json``) in the next slot, so a table that no
longer fits the logic or the model fails the cases that lock. The settling run of the loop bench uses the same
software, and ``start_in_lock`` writes the table pair of its TDC code.

Each case asserts ``presetn`` and ``rst_n`` together and releases ``presetn`` first. A case that starts in lock
writes FPC and CODE (with CODE_LOAD set) over the bus while ``rst_n`` is still low, and the cycle model takes the
same writes, before ``rst_n`` is released half a reference period ahead of the loop's first CLK0 edge. A reset in
a case drives ``rst_n`` alone, and the cycle model restarts with its registers kept. A bus reset in a case drives
``presetn`` alone low for three ``pclk`` cycles from a bus slot and releases it before the next rising ``clk_ctrl``
edge, and the cycle model takes it at the release. The harness counts a later release as a late bus access.

``benches/logic.py`` runs every case and then the reset test of ``tb/reset_test.py`` from both presets. It prints
``failures`` (the cases that failed, a case that left no result included) and ``reset_unknown_outputs``, and exits
non-zero only when it cannot run (a missing tool, model or source, or a build that fails). It is the ``logic``
command bench of ``signoff/dll.toml`` with no corners, and ``make logic`` runs it into ``build/logic``.

2. Cases
========

Every case starts from reset. The cases and their pass rules are listed in the table below. A lock passes when
LOCK rises within 512 reference cycles of the release of ``rst_n`` (or of the event named), never falls in the hold
of 64 control cycles that follows, no range flag is set, LOSS reads as expected and the line holds 0.95 to 1.05
periods over the hold.

========================= ==========================================================================================
Case                      Stimulus and pass rule
========================= ==========================================================================================
``lock_533_low``          533 MHz from the low preset: a lock, and the TDC code within one step of the published
                          coarse code
``lock_533_high``         the same from the high preset
``lock_400_low``          400 MHz from the low preset, as ``lock_533_low``
``lock_400_high``         400 MHz from the high preset
``high_preset_476``       476 MHz from the high preset, where a cell at the high preset delays half a period (T4)
``start_in_lock``         533 MHz, FPC and the model's own lock code written in reset: the logic drives that code at
                          release, the code lines and the line hold it until the first decision, the TDC pass
                          runs and keeps the code, Search begins on the seventh control edge with CODE_RANGE
                          clear, and LOCK rises within eight control cycles and holds as in a lock
``code_load_15_31_533``   CODE_LOAD of 15/31 at 533 MHz: the TDC pass sets CODE_RANGE, Search starts from the
                          TDC's code at fine 0, and the case fails on LOCK with the line outside 0.95 to 1.05
                          periods
``code_load_15_31_400``   the same at 400 MHz
``code_load_0_0_533``     CODE_LOAD of 0/0 at 533 MHz, as ``code_load_15_31_533``
``code_load_0_0_400``     the same at 400 MHz
``drift_longer``          lock at 533 MHz, 200 control cycles with no drift and LOCK held, then the period grows by
                          40 fine steps of the locked code, one step in 128 reference cycles. LOCK and LOSS never
                          change, and the line ends within 1 % of the period
``drift_shorter``         the same with the period shrinking
``step_533_493``          lock at 533 MHz, then 493 MHz: a lock after the step, LOSS set
``standby_relock``        lock, STANDBY for 64 reference cycles, then cleared: MODE reads Standby, ``line_en`` is
                          low, the codes and the published code hold, and LOCK returns within 32 reference cycles
                          of the write that ends standby
``recalibrate``           lock at 533 MHz, the reference moves to 400 MHz and RECALIBRATE is written: MODE passes
                          through Recalibrate, the TDC code of 400 MHz is loaded, and a lock follows
``no_clock``              lock, then the reference stops for 40 ``pclk`` cycles: STATUS reads NO_CLOCK 0 on the 18th
                          rising ``pclk`` edge after the last ``clk_ctrl`` edge and 1 on the 19th, in the RTL and the
                          model, and LOCK 0. After eight control cycles of running it reads NO_CLOCK 0 and LOCK 1
``reset_in_lock``         lock, then ``rst_n`` alone low for two ``pclk`` cycles: LOCK 0, the low preset, mode
                          Preset and ``upd`` high at once, FPC kept, and a new lock
``reads_while_moving``    LIVE and PUB read back to back over the search from the high preset and a step from 533
                          to 493 MHz in lock. Every read gives a code that the logic held, as one word, at a rising
                          edge up to five control cycles before it, and ten or more codes are read while they move
``tdc_overflow_100``      100 MHz: STATUS reads OVERFLOW and mode Fault, LOCK never rises, coarse code 9
``tdc_underflow_1600``    1600 MHz: STATUS reads UNDERFLOW and mode Fault, LOCK never rises, coarse code 0
``bus_reset_recalibrate`` lock at 533 MHz, RECALIBRATE and a new lock, then ``presetn`` alone low for three
                          ``pclk`` cycles, and eight control cycles later the table FPC written again. FPC reads 22 in
                          the register and in use before that write and the table pair in both after it, BUSY
                          ends at 0, the mode reads Locked alone from the bus reset on and LOCK never falls
``bus_reset_fpc``         the same with a second FPC write (the table pair less one) in place of the RECALIBRATE
``enable_off_reset``      lock, ENABLE written 0, then ``rst_n`` alone low for two ``pclk`` cycles: ``tdc_en``
                          and ``line_en`` stay low, the mode reads Preset (the reset state) and then Off alone for
                          16 control cycles, and ENABLE 1 then gives a lock
``carry_parity``          FPC_EVEN and FPC_ODD written unequal in reset, lock at the 533 MHz TDC code, then the
                          period drifts down across the boundary below and up across the one above: carries in
                          lock cross boundaries of both parities and none moves the line by more than two fine
                          steps
``carry_single``          the ramp of ``carry_parity`` with FPC written in reset as one value, FPC_ODD left 0: the
                          register reads back as written, both fields in use hold the value, carries of both
                          parities occur in lock and each moves the line as the analog model does with that value
========================= ==========================================================================================

At tt the TDC finds a code in range from about 250 to 1290 MHz, since tap 10 reads set above a period of
about 3.99 ns and tap 0 above about 0.78 ns. A 300 MHz input loads coarse 7 there and locks, so the calibration
failures are taken at 100 and 1600 MHz. The model has no code register windows, so ``high_preset_476`` shows
the lock of the logic from the high preset at that frequency, while the window itself is the ``codereg`` bench's.

The cycle model is compared in every case, so every case also fails on any difference from it.

3. Results
==========

The results below come from the ``logic`` bench in the ``.ci/run`` of commit 438a2bc (``signoff run signoff/dll.toml
-j 8``), around the ``model/tt_table.json`` of that commit. They replace those of an earlier ``signoff sim
signoff/dll.toml logic`` run on an earlier table. All 16 cases passed with no difference from the cycle model and no
late bus access (``failures = 0``), and the reset test read ``reset_unknown_outputs = 0``. Lock counts are in
reference cycles.

======================= ====================================================================================
Case                    Result
======================= ====================================================================================
``lock_533_low``        TDC code 3, LOCK after 112.7 cycles, hold 3/6 and 3/7, published 3/6, 0.9961 periods
``lock_533_high``       the same as from the low preset, since the TDC pass does not depend on the preset
``lock_400_low``        TDC code 5, LOCK after 120.6 cycles, hold 5/5 and 5/6, published 5/5, 0.9976 periods
``lock_400_high``       the same as from the low preset
``high_preset_476``     TDC code 4, LOCK after 120.7 cycles, hold 4/0 and 4/1, published 4/0, 1.0016 periods
``start_in_lock``       code 3/6 with FPC 19 held from release, Search on the fourth control edge, LOCK after
                        40.7 cycles
``drift_longer``        LOCK held over 200 quiet control cycles and the whole ramp, 3/6 to 4/27 across one
                        carry, 0.9984 periods at the end
``drift_shorter``       LOCK held, 3/6 to 1/3 across two carries, 1.0045 periods at the end
``step_533_493``        LOCK back 120.2 cycles after the step, hold 3/15 and 3/16, LOSS set
``standby_relock``      codes held in standby, LOCK 27.2 cycles after the exit write
``recalibrate``         Recalibrate seen, TDC code 5 loaded at 400 MHz, LOCK 174.7 cycles after the command
``no_clock``            NO_CLOCK 1 and LOCK 0 while stopped, NO_CLOCK 0 and LOCK 1 after the restart
``reset_in_lock``       LOCK 0 and the low preset at once, LOCK again 115.7 cycles after the reset
``reads_while_moving``  507 reads, none foreign, 18 codes read while the codes moved
``tdc_overflow_100``    taps 11111111111, OVERFLOW, Fault, coarse 9
``tdc_underflow_1600``  taps 00000000000, UNDERFLOW, Fault, coarse 0
======================= ====================================================================================

The last three cases were added with the mends of the bus reset and of ENABLE
(``doc/notes/logic_ctrl.rst``, sections 9.6 and 9.7). The results below come from ``make logic`` on the
working tree after the mends, which gave ``failures = 0`` over all 19 cases of that time and
``reset_unknown_outputs = 0``. Before the mends the same three cases, run alone by ``benches/logic.py``, failed
as the second column gives.

========================= =============================================== ============================================
Case                      Result after the mends                          Failure before the mends
========================= =============================================== ============================================
``bus_reset_recalibrate`` FPC 22 in both after the reset, 19 in both      FPC in use kept 19 over a register of 22, a
                          after the write, Locked alone, no fall of LOCK  spurious RECALIBRATE at the FPC write, LOCK
                                                                          fell once
``bus_reset_fpc``         FPC 22 in both after the reset (18 written      FPC in use kept 18 over a register of 22
                          before it), 19 in both after the write
``enable_off_reset``      ``tdc_en`` and ``line_en`` low, modes Preset    ``tdc_en`` and ``line_en`` high, mode
                          and Off, LOCK 115.2 cycles after ENABLE 1       Calibrate for one control cycle
========================= =============================================== ============================================

The planted fault of section 5 ran as a fault of the same ``.ci/run`` (``signoff run signoff/dll.toml --only =spec
--items=logic_bench -j 2 --seed 0`` on the patched tree), and ``benches/logic.py`` printed ``failures = 13`` of 16
cases, which fails ``logic_bench``. Every case failed on its differences from the cycle model (411 to 5979 of them,
the first at the rising ``clk_ctrl`` edge 17 or 19, where the logic's fine code lags the model's by three units)
except the two calibration failures, which never reach the search, and ``start_in_lock``, whose search starts in
unit steps and never takes the wide step that the fault keeps.

With ``early`` sampled on the rising edge (``doc/notes/logic_ctrl.rst``, section 5) and the code registers
copying in the four reference periods with ``clk_ctrl`` low (``model/loop.py`` of the same working tree),
``signoff sim signoff/dll.toml logic`` gave ``failures = 0`` over all 21 cases of that time, with no difference
from the cycle model and no late bus access, and ``reset_unknown_outputs = 0`` (14 s of wall time, 104 MB). The lock figures
from that run are given in the table below, in reference cycles, around the ``model/tt_table.json`` of the working
tree.

======================= ====================================================================================
Case                    Result with the rising-edge sample
======================= ====================================================================================
``lock_533_low``        TDC code 2, LOCK after 144.7 cycles, 0.9997 periods (the same from the high preset)
``lock_400_low``        TDC code 4, LOCK after 112.6 cycles, 1.0020 periods (the same from the high preset)
``high_preset_476``     TDC code 3, LOCK after 104.7 cycles, 0.9974 periods
``start_in_lock``       Search on the fourth control edge, LOCK after 40.7 cycles
``drift_longer``        LOCK held, two carries, 0.9973 periods at the end
``drift_shorter``       LOCK held, two carries, 0.9931 periods at the end
``step_533_493``        LOCK back 111.5 cycles after the step
``standby_relock``      codes held, LOCK 27.2 cycles after the exit write
``recalibrate``         TDC code 4 loaded at 400 MHz, LOCK 164.1 cycles after the command
``reset_in_lock``       LOCK again 147.7 cycles after the reset
``reads_while_moving``  529 reads, none foreign, 19 codes read while the codes moved
``enable_off_reset``    LOCK 147.2 cycles after ENABLE 1
======================= ====================================================================================

4. Logic power
==============

``sim/logic_power.py`` gives the logic's share of ``loop.power_mw``. It synthesises ``dll_logic`` with
``benches/synth.py`` on ``sky130_fd_sc_hd``, simulates the netlist at gate level with the kit's functional cell
models under the same harness (``power_lock``, the low preset at the run's frequency), and writes a VCD of the
whole netlist from the first rise of LOCK for 256 control cycles (``tb/logic_dump.sv``). OpenSTA reads the netlist,
the ``tt_025C_1v80`` Liberty and the VCD, with ``clk_ctrl`` at eight reference periods and ``pclk`` at 100 MHz, and
``report_power`` gives the total. The specification names no bus clock, so 100 MHz stands for the APB clock, with
the bus idle in lock. The reader fails on a missing netlist, Liberty or VCD, on a report without its Total line or
activity annotation, and on any pin that the VCD left without activity.

The figures below come from the ``loop`` bench at tt in the ``.ci/run`` of commit 438a2bc, whose activity run locks
around the model fitted in that run (``power/synth/stat.json`` and ``power/sta/power.log`` of its run folder). They
replace the 0.785 mW of an earlier ``signoff sim signoff/dll.toml loop --corner tt`` run on earlier logic. The
netlist has 829 cells and 169 flip-flops, and the sequential group takes 0.584 mW of the total (82.7 %), nearly all
of it internal power at the clock pins. Part of the flip-flops run on ``pclk``, so the figure depends on the bus
clock that the system gives. OpenSTA annotated all 3280 pins from the VCD.

=============================== ============
Part                            Power
=============================== ============
Internal                        0.636 mW
Switching                       0.071 mW
Leakage                         0.000003 mW
Total (``power_logic_mw``)      0.707 mW
=============================== ============

The ``loop`` benches at ss_hot and ff_cold in the same run gave 0.690 and 0.717 mW, on the same ``tt_025C_1v80``
Liberty with the activity of a lock around the model of their own corner.

The logic with the rising-edge sample (1304 cells, 291 flip-flops) was run through ``logic_power(folder,
"model/tt_table.json", 533e6)`` of ``sim/logic_power.py`` on the working tree, outside the ``loop`` bench. It
gave 1.144 mW (1.039 mW internal, 0.105 mW switching) at a control clock of 66.6 MHz, with all 5126 pins annotated
from the VCD of a lock held 256 control cycles (5 s of wall time, 83 MB), against 0.707 mW for the logic with
186 flip-flops. The figure stays within the 1.5 mW that the power budget gives the logic. The ``loop`` bench was not
run on this logic.

With the harmonic guard of the code load (``doc/notes/logic_ctrl.rst``, section 9.14) the bench holds 25 cases, and
``signoff sim signoff/dll.toml logic`` on the working tree gave ``failures = 0`` over all 25 with no difference from
the cycle model and ``reset_unknown_outputs = 0`` (17.5 s of wall time, 0.10 GB). The four code-load cases lock at
0.995 periods at 533 MHz and 0.998 at 400 MHz with CODE_RANGE set.

5. Planted fault
================

``tests/faults/ctrl_first_reversal_wide.patch`` makes the step of ``dll_ctrl`` look only at the geared flag, which
the first reversal sets one decision late, so the search overshoots once by four fine units at the first
reversal. The ``[[fault]]`` entry ``ctrl_first_reversal_wide`` expects it to fail ``logic_bench``.

The patch was made again for the rising-edge sample. Applied to a copy of the working tree, it gave ``failures =
18`` of 21 cases in ``signoff sim signoff/dll.toml logic``, which fails ``logic_bench``. Every case that searches
failed on its differences from the cycle model, the first at the ninth to twelfth rising edge with the fine code
three units below the model's. ``start_in_lock`` and the two calibration failures passed, as before.

The case ``carry_parity`` came with the two carry fields (``doc/notes/carry_parity.rst``). With ``dll_ctrl``
changed on a copy to take the other field on a carry up, it failed on 1,008 differences from the cycle
model and moves of +2.75 and -2.85 steps, and ``make logic`` on the working tree gave ``failures = 0`` over the
20 cases. The case ``carry_single`` came with the rule that an FPC_ODD of 0 uses FPC_EVEN
(``doc/notes/carry_parity.rst``, section 5), and ``make logic`` then gave ``failures = 0`` over 21 cases.
