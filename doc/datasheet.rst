======================================
Livqs master DLL for SKY130, datasheet
======================================

1. Description
==============

Livqs is the master delay-locked loop of a DDR3-800/1066 read path on SKY130 at 1.8 V (±5 %) from -40 to 125 °C. It
locks a line of four equal delay cells to one period of the controller clock between 400 and 533 MHz, so each cell
delays by a quarter period and the line gives CLK90, CLK180, CLK270 and CLK360. The slave strobe lines copy its
published coarse and fine codes.

Each cell is a coarse line of nine NAND mirror stages and a fine unit of 31 MOS capacitor units on their own code
lines. A one-pass TDC built from replicas of the line's own stages loads the coarse code, and a bang-bang loop then
searches and tracks the fine code, carrying into the coarse code at the ends of the fine range by FPC fine units. The
control logic runs on a clock of CLK0 divided by eight, and an APB register block on the bus clock holds control,
status and code readback.

The main features are listed below.

- 400 to 533 MHz reference, lock from reset within 152.6 reference cycles at every corner (model, worst at ff_cold
  and 400 MHz)
- four matched cells, phase spacing within ±11.8 ps (3σ, 30 mismatch samples)
- CLK90 error within 6.1 ps at every corner, line delay within 1.3 % of one period in lock
- 4.52 mW at 533 MHz, typical corner, logic included
- Standby with held codes, relock from standby within 32 reference cycles (model)
- software code load, recalibration for a change of frequency, TDC range and no-clock faults reported in STATUS
- C bring-up code for a platform's register access

The block diagram is given below. The receiver feeds one ``clk0`` node that drives four load-matched branches, and the
code registers take their capture windows from line taps one cell apart, so each cell changes code only in its idle
quarter.

::

   CLK_P --50R--> [dll_rx] --clk0_line--> [cell 1] -CLK90-> [cell 2] -CLK180-> [cell 3] -CLK270-> [cell 4] -CLK360-+
                     |                        |                                                                  |
                     +--clk0_out--> [dll_obuf] -> CLK0_OUT         [dll_obuf] -> CLK90_OUT                       |
                     +--clk0_pd---> [dll_bbpd] <---------------------------------------------------------------+
                     +--clk0_aux--> [dll_div8] -> clk_ctrl            |  early
                     +--clk0_aux--> [dll_tdc]  -> q[10:0]             v
       APB (pclk, presetn) --> [dll_logic: dll_regs (registers, synchronisers, watchdog) + dll_ctrl (clk_ctrl)]
                                                      | c[8:0], f[30:0], upd, tdc_en
                                          [dll_codereg: cells 1, 3 | cells 2, 4, windows from line taps] --> cells

2. Pins
=======

The IP is the analog core ``dll_core`` and the logic ``dll_logic``. The pins of the two together are listed in the
table below. The code lines, ``upd``, ``tdc_en``, ``early``, ``clk_ctrl`` and the TDC taps connect the two inside the
IP.

===================================== ====== ============ ====================================================================
Pin                                   Dir    Domain       Function
===================================== ====== ============ ====================================================================
``CLK_P``                             in     analog       reference clock, 400 to 533 MHz, through a 50 Ω source
``CLK0_OUT``                          out    analog       buffered CLK0
``CLK90_OUT``                         out    analog       buffered CLK90
``vcc``                               supply              receiver, register storage, detector, divider and logic, 1.8 V
``vdd_line``                          supply              cells, their buffers, code-line drivers and the TDC, 1.8 V
``vss``                               supply              ground
``rst_n``                             in     async        DLL reset, active low
``preset_high``                       in     static       preset select: 0 starts from code 0/0, 1 from 9/31
``pclk``                              in     bus          APB clock, 50 to 100 MHz
``presetn``                           in     async        APB reset, active low
``psel``, ``penable``, ``pwrite``     in     ``pclk``     APB control
``paddr[5:0]``                        in     ``pclk``     APB byte address
``pwdata[31:0]``                      in     ``pclk``     APB write data
``prdata[31:0]``                      out    ``pclk``     APB read data
``pready``                            out    ``pclk``     always high
``pslverr``                           out    ``pclk``     unmapped address, misaligned access or write to a read-only register
``lock``                              out    ``clk_ctrl`` LOCK
``coarse_pub[3:0]``                   out    ``clk_ctrl`` published coarse code, for the slave lines
``fine_pub[4:0]``                     out    ``clk_ctrl`` published fine code, for the slave lines
``coarse[3:0]``, ``fine[4:0]``        out    ``clk_ctrl`` live code (monitor)
``loss``, ``underflow``, ``overflow`` out    ``clk_ctrl`` status (monitor)
``mode[2:0]``                         out    ``clk_ctrl`` mode (monitor)
``fpc_even[4:0]``, ``fpc_odd[4:0]``   out    ``clk_ctrl`` FPC pair in use (monitor)
===================================== ====== ============ ====================================================================

3. Modes and start-up
=====================

``dll_ctrl`` moves between the modes of the table below at rising edges of ``clk_ctrl``. ``line`` is the line enable,
and ``upd`` lets the code registers copy the code word. The detector decision is sampled on the rising edge of
``clk_ctrl`` and acts at that edge, which selects one of two next states computed during the cycle before. The code
registers copy a word only while ``clk_ctrl`` is low, in the fifth to eighth reference periods after the edge that set
it, so the word has four reference periods to reach them and every decision sees the code set by the one before it.

============ ========= ========== ========== ======================================================
Mode         ``line``  ``tdc_en`` ``upd``    Codes
============ ========= ========== ========== ======================================================
Preset       on        low        high       preset or software code
Calibrate    on        high       low        preset or software code, then the search start
Search       on        low        on change  gear-shifted bang-bang search, LOCK low
Locked       on        low        on change  dither between two codes, published code held
Standby      gated     low        low        codes, published code and search state held
Fault        on        low        low        held at the bound, LOCK low
Recalibrate  on        low        high       preset or software code, as Preset
Off          on        low        high       preset or software code, all state cleared except FPC
============ ========= ========== ========== ======================================================

``rst_n`` must stay low until ``vcc`` and ``vdd_line`` are both within their tolerance and the reference runs,
because the TDC sits on ``vdd_line`` and a pass on an unpowered line reads UNDERFLOW and leaves the logic in Fault.
``pclk`` must run at 50 to 100 MHz. The watchdog's beat toggles at half the ``clk_ctrl`` frequency, and a slower
``pclk`` can alias it (at 25 MHz with a 400 MHz reference NO_CLOCK reads 1 on a running clock).

After ``rst_n`` rises the logic spends two control cycles in Preset, runs one TDC pass in Calibrate and loads its coarse
code, waits one control cycle for the line to carry it, then searches. It raises LOCK at the fourth reversal of the detector's decisions and drops it, setting LOSS, after
four decisions of one sign. A TDC pass with tap 0 clear (the line longer than a period at the shortest code) sets
UNDERFLOW, and one with tap 10 set sets OVERFLOW. Either leaves the logic in Fault until a RECALIBRATE command or a
reset. A watchdog on ``pclk`` sets NO_CLOCK and clears the reported LOCK on the 19th rising ``pclk`` edge after the
last rising edge of ``clk_ctrl``, which is three edges of its synchroniser and 16 counted. With no ``clk_ctrl`` edge
since ``presetn`` and ``rst_n`` were released, it sets NO_CLOCK on the 18th edge after the release.

A software code (CODE with CODE_LOAD set) is written while ``rst_n`` is low, in Off or before a RECALIBRATE
command. It takes the place of the preset code on the code lines, and the TDC pass still runs. The software code
is taken when its coarse part (LOAD_COARSE clamped to 9) lies one step below the TDC code, at it, or one step above
it with a fine code no higher than 31 less the FPC field of that boundary (a line no longer than at the TDC code and
fine 31). The search then starts at the software code in unit steps and LOCK rises at the first reversal, so a DLL can be started in lock. A code outside
that window can start the line past 1.4 periods at ss_hot, where the search would lock on the second. The logic then
sets CODE_RANGE and searches from the TDC code as it does after reset. Either way Search begins on the seventh
``clk_ctrl`` edge after ``rst_n`` rises, and a pass out of range enters Fault.

Software writes the FPC pair once the TDC pass has loaded the coarse code, from the table of ``model/fpc.py`` for that
TDC code and frequency (section 6), because the corner shows only in the TDC code. A change of frequency enters Standby, changes the clock, and writes RECALIBRATE, which
runs the TDC pass again. The bring-up code of ``sw/`` runs these sequences (section 9).

In Standby the line stops at its head. The logic holds ``upd`` low for one control cycle, then lowers ``line_en``,
which two flops on CLK0 falling retime into a clock gate of the line branch of ``dll_rx`` (a latch open while CLK0 is
low and a NOR), so the line stops and restarts on whole CLK0 pulses with every tap low while it is stopped. The codes
stay on the static slaves of the code registers, and the receiver, the divider and the logic keep running. The gate
stops the clock only. ``vdd_line`` must stay powered in Standby, because the fine units' wells and the code-line drivers
sit on it and the register storage on ``vcc`` holds the codes. ``line_en`` is high in reset and in Off, so only Standby stops the line.

4. Register map
===============

.. include:: registers.rst

5. Electrical characteristics
=============================

The figures below come from the ``.ci/run`` of a clean clone of commit ed8b4d8, ``signoff run signoff/dll.toml``, but
for the lock, relock and power rows, whose runs are given below the table. They cover the three corners of the
specification: tt at 1.8 V and 27 °C, ss_hot at 1.71 V and 125 °C with resistors and capacitors high, and ff_cold at
1.89 V and -40 °C with them low. The transistor figures come from the schematics of every block but the fine unit,
which is simulated from its extracted layout (capacitance only). The model figures come from the model of ``model/``
fitted at each corner from those transistor runs.

============================================== ================ ========== ========== ========== =================
Parameter                                      Limit            tt         ss_hot     ff_cold    Source
============================================== ================ ========== ========== ========== =================
Cell delay at the shortest code                ≤ 430 ps         245.0 ps   334.4 ps   193.6 ps   transistors
Cell delay at the longest code                 ≥ 690 ps         1097.9 ps  1462.1 ps  847.9 ps   transistors
Largest fine step of a cell                    ≤ 12 ps          5.72 ps    7.38 ps    4.59 ps    transistors
Fine range, in coarse steps                    ≥ 1.2            1.52       1.40       1.50       transistors
Largest fine step, fine unit alone             ≤ 12 ps          5.60 ps    7.24 ps    4.45 ps    extracted layout
Line delay in lock at 533 MHz, in periods      0.95 to 1.05     1.008      0.987      0.992      transistors
CLK90 error at 533 MHz, dither included        ≤ 25 ps          4.38 ps    6.08 ps    3.82 ps    transistors
CLK90 jitter, 50 mV at 20 MHz on ``vdd_line``  ≤ 90 ps p-p      58.1 ps    61.2 ps    46.6 ps    transistors
Duty-cycle distortion at 533 MHz               ≤ 3 % (stretch)  0.58 %     1.07 %     1.15 %     transistors
CLK90 random jitter, rms (estimate)            none             211 fs     274 fs     247 fs     estimate
Detector offset                                ±10 ps           -2.1 ps    -1.6 ps    -4.1 ps    transistors
Code register settle after its clock           ≤ 469 ps         306.3 ps   386.6 ps   252.1 ps   transistors
Lock from reset at 400 MHz, reference cycles   ≤ 512            128.7      144.7      152.6      model
Lock from reset at 533 MHz, reference cycles   ≤ 512            120.7      120.8      136.7      model
Relock from standby, reference cycles          ≤ 32 (stretch)   31.2       31.3       31.2       model
Line move at a carry in lock, fine steps       ≤ 2              0.57       0.50       0.49       model
Power in lock at 533 MHz                       ≤ 8 mW (tt)      4.52 mW    4.15 mW    5.07 mW    transistors, STA
============================================== ================ ========== ========== ========== =================

The lock, relock and power rows come from the ``.ci/run`` of a clean clone of commit cb7ce22, which holds the present
logic and receiver (``loop_runtime.rst``, section 15).

The phase spacing of the four cells comes from 30 fixed-seed mismatch samples at tt, each at its own 533 MHz lock code.
Its 3σ spread about the mean of the line is 10.5, 8.6, 8.4 and -11.8 ps for cells 1 to 4, within the limit of ±30 ps.

The random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient. It is the white channel noise at the mid-swing bias of each switching node from ``.noise``, weighted by the
edge shift that charge kicks give in one transient.

6. Lock codes
=============

The codes that the loop holds in lock at each corner are listed in the table below, with the TDC code and the FPC pair
that the table of ``model/fpc.py`` sets for that corner and frequency (R12). The 533 MHz codes come from the loop bench
and agree with the model, and the 400 MHz codes from the model bench. The loop dithers between the two codes of the
pair and publishes the lower one.

======== =============================================== ===============================================
Corner   533 MHz: TDC code, dither pair, FPC even/odd    400 MHz: TDC code, dither pair, FPC even/odd
======== =============================================== ===============================================
tt       2, 2/12 and 2/13, 18/21                         4, 4/11 and 4/12, 18/20
ss_hot   1, 1/6 and 1/7 (model 1/8 and 1/9), 23/23       2, 2/15 and 2/16, 21/23
ff_cold  4, 4/4 and 4/5, 16/19                           6, 6/13 and 6/14, 16/18
======== =============================================== ===============================================

The TDC finds a code in range from 533 MHz down to the frequencies of the table below, in the model fitted at each
corner by the ``model`` bench of the same CI run, whose TDC pass reached all 11 taps.
Below them the pass reads tap 10 set and the logic reports OVERFLOW. The line itself reaches 300 MHz at tt and
ss_hot, where the loop locks, but 300 MHz lies outside the specification.

======== ==========================================
Corner   Lowest frequency with a TDC code in range
======== ==========================================
tt       237 MHz
ss_hot   176 MHz
ff_cold  306 MHz
======== ==========================================

7. Area
=======

The fine unit of the cell is drawn (``layout/dll_fine.tcl``) and measures 20.3 by 9.4 µm, 191.56 µm², so the four
cells hold 766 µm² of fine units. The other analog blocks are not drawn yet. The logic, placed and routed by
``make flow`` on sky130hd, holds 2,281 cells (291 flip-flops) on 18,610 µm² of a 47,557 µm² block at 43 %
utilisation, with no DRC or antenna violation. Its setup slack is 0.07 ns at the slow corner and 0.61 ns at the fast
one, and its hold slack 0.28 and 0.09 ns (``notes/flow.rst``, section 4).

8. Power
========

The power in lock at 533 MHz is given by part in the table below, from the ``.ci/run`` of a clean clone of commit
cb7ce22. The core figure is the mean power of ``vdd_line`` and ``vcc`` together over ten transistor cycles at the
lower dither code in the loop bench (schematic with the extracted fine unit). The logic figure comes from OpenSTA on
the synthesised ``dll_logic`` with the toggle rates of a gate-level lock at each corner, on the typical Liberty.

================================================ ========== ========== ==========
Part                                             tt         ss_hot     ff_cold
================================================ ========== ========== ==========
Core, ``vdd_line`` and ``vcc``                   3.27 mW    2.86 mW    3.79 mW
Logic, ``clk_ctrl`` 66.6 MHz, ``pclk`` 100 MHz   1.25 mW    1.29 mW    1.28 mW
Total                                            4.52 mW    4.15 mW    5.07 mW
================================================ ========== ========== ==========

The resting TDC draws under 1.3 µW at every corner and is included. The loop bench records the two supplies together.
The last split was measured in the ``.ci/run`` of commit ed8b4d8, which predates the present logic and receiver, and
gave ``vdd_line`` 1.74 of the core's 2.89 mW at tt.

In Standby at tt and 533 MHz the core draws 0.49 mW against 2.53 mW with the line running at code 2/12, and with the
logic's 1.25 mW added to both (the toggle rates of a lock, an upper bound for Standby) the total is 1.75 mW against
3.78 mW, a ratio of 0.46 (``standby`` bench in the same ``.ci/run`` of commit cb7ce22, schematic with the extracted
fine unit, at most 0.5).

9. Bring-up
===========

The bring-up code in ``sw/`` is C99 for gcc, built by ``make sw`` into a shared library. It reaches the DLL through
three platform hooks (a 32-bit register read, a register write and a wait counted in reference cycles), so it runs on a
controller's bus as it does against the model through the ctypes layer of ``sw/livqs.py``. The register offsets and
fields come from ``sw/livqs_regs.h``, which ``sw/regmap.py`` generates from ``sw/registers.toml``, the source of the
table of section 4. ``doc/notes/bringup.rst`` gives the API.

Each sequence returns one of the status codes of the table below. A request outside 400 to 533 MHz also sets an
out-of-specification flag in the result, whatever the status. Every sequence ends by reading back the FPC pair and the
live and published codes into its result, a failed one too, and copies a one-line message for its status. Codes 6 to 8
refuse a call before any register access, and the message then names the argument and its value. The requested
frequency must lie in 1 to 2000 MHz, a pointer argument may be NULL only where ``doc/notes/bringup.rst`` allows it,
and each FPC row must keep its pair in 1 to 31.

====== ================= =====================================================================================
Code   Name              Meaning
====== ================= =====================================================================================
0      ``OK``            locked, and the requested frequency lies in 400 to 533 MHz
1      ``OUT_OF_SPEC``   locked, but the requested frequency lies outside 400 to 533 MHz
2      ``UNDERFLOW``     the TDC pass found tap 0 clear (reference too fast for the line)
3      ``OVERFLOW``      the TDC pass found tap 10 set (reference too slow for the line)
4      ``NO_CLOCK``      no ``clk_ctrl`` edge by the 19th rising ``pclk`` edge
5      ``LOCK_TIMEOUT``  LOCK, or the mode a sequence waits for, did not arrive within its bound
6      ``NULL_ARGUMENT`` a required pointer argument is NULL
7      ``BAD_FREQUENCY`` the requested frequency lies outside 1 to 2000 MHz
8      ``BAD_FPC_TABLE`` the FPC table is longer than 1024 rows, or a row lies outside its fields
9      ``CODE_RANGE``    locked, but a software code load lay more than one coarse step from the TDC code, so the
                         search started from the TDC code
====== ================= =====================================================================================

``CODE_RANGE`` ranks below the failures and above ``OUT_OF_SPEC``. The bring-up code never loads a code itself, so it
is met only after a code load that the caller made, in the coarse load and lock polling steps and in a later change of
frequency.

A start from reset enables the logic, waits for the coarse load, writes the FPC pair of the rule for the TDC code and
the frequency, and polls LOCK every control cycle for at most 576 reference cycles (the 512 of the lock-time row and
64 for the TDC pass). A change of frequency enters Standby, lets the platform change the clock, leaves Standby with a
RECALIBRATE command and runs the same coarse load and lock. The table below gives the cases that the ``model`` bench
runs at each corner on the model it has fitted, with the results of the same CI run. Every case met its expected
result, so ``bringup_failures`` read 0 at every corner.

=========================== =================================== ==================================================
Case                        Expected                            Result (tt / ss_hot / ff_cold)
=========================== =================================== ==================================================
Lock from reset, 400 MHz    OK                                  OK, published 4/11, 2/15, 6/13
Lock from reset, 533 MHz    OK                                  OK, published 2/12, 1/8, 4/4
Change 533 to 400 MHz       OK                                  OK, published 4/11, 2/15, 6/13
Standby at 533 MHz          OK, codes held                      OK, codes equal before, in and after standby
300 MHz                     OUT_OF_SPEC at tt and ss_hot,       OUT_OF_SPEC locked at 7/4, OUT_OF_SPEC locked at
                            OVERFLOW or UNDERFLOW at ff_cold    4/12, OVERFLOW
100 MHz                     OVERFLOW or UNDERFLOW               OVERFLOW at every corner
No reference clock          NO_CLOCK                            NO_CLOCK at every corner
=========================== =================================== ==================================================

10. Agreement of the model
==========================

The model of ``model/`` is held to the transistors by the ``agree`` bench at every corner. ``dll_core`` on
transistors with the logic co-simulated starts in lock at 533 MHz, the reference steps to 493 MHz, and the code
trajectory is compared with the model's from the same code and dither phase. The table below gives the same CI run
at a 10 ps maximum step (schematic with the extracted fine unit, and the model).
Both figures are within the 20 % of the specification at every corner. At 5 ps the figures have not been shown
converged on the extracted fine unit (``notes/agree.rst``).

======== ================================ ================================= ============ ============
Corner   Change, units (transistors,      Settling, control cycles          Trajectory   Settling
         model)                           (transistors, model)              error        error
======== ================================ ================================= ============ ============
tt       +9.0, +8.5                       11, 11                            0 %          0 %
ss_hot   +7.5, +7.5                       9, 10                             0 %          11.1 %
ff_cold  +10.0, +9.5                      12, 12                            0 %          0 %
======== ================================ ================================= ============ ============

11. Plots
=========

The plots below name the runs that made them.

.. figure:: tuning_curves.png

   Cell delay at coarse codes 0 to 9 at the three corners, from the ``cell`` bench runs named in the figure
   (schematic with the extracted fine unit, commit 59e041c). ``plots/plot_tuning.py``.

.. figure:: model_lock.png

   Lock at 533 MHz from both presets in the model of ``model/tt_table.json``, fitted at tt on the extracted fine unit.
   ``plots/plot_model_lock.py``.

.. figure:: lock_tt_533.png

   Lock transient of the whole transistor loop with the logic in d_cosim at tt, 533 MHz, from the ``make loop`` run in
   the ``.ci/run`` of commit f577ca4, on the schematic fine unit and the blocks of that commit. ``plots/plot_lock.py``.

.. figure:: jitter_sources.png

   CLK90 random jitter by noise source, an estimate, from the ``jitter`` bench runs at the three corners named in the
   figure (schematic with the extracted fine unit, commit 59e041c). ``plots/plot_jitter.py``.

.. figure:: fine_layout.png

   The drawn fine unit, ``layout/dll_fine.tcl``, rendered by KLayout (``plots/plot_fine.py``).
