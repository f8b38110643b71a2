==============================
Bring-up code and register map
==============================

1. Design
=========

The bring-up code is C99 in ``sw/livqs.c`` with its API in ``sw/livqs.h``. It reaches the DLL only through three
hooks that the platform supplies in ``struct livqs_platform``: a 32-bit register read, a register write and a wait.
The wait is counted in reference cycles at the frequency that the platform was asked for, and the platform must time
it on its own clock, so a wait returns when the reference has stopped. Every bound below is in the same unit, because
the specification gives the lock time in reference cycles. ``make sw`` builds the code with gcc (``-std=c99 -O2 -Wall
-Wextra -Werror -fPIC``) into ``build/sw/liblivqs_bringup.so``, and ``make all`` includes it. ``make sw SW_DIR=DIR
SW_EXTRA=FLAGS`` builds a second library with extra flags in its own folder, which the tests use for a build under
AddressSanitizer and UndefinedBehaviorSanitizer.

The register map has one source, ``sw/registers.toml``, which gives each register's offset and access and each field's
bits, reset value and function. ``python3 sw/regmap.py`` writes the C header ``sw/livqs_regs.h`` (offsets, shifts,
masks, reset values and the MODE values) and the datasheet table ``doc/registers.rst``. Both are committed with a
first line that names the generator. ``model/control.py`` takes its ``FIELDS`` from the same source.
``tests/test_regmap.py`` regenerates both files and fails if the committed ones differ, and it holds the model's
fields and addresses and the address parameters, read data and write decode of ``rtl/dll_regs.sv`` to the source.

2. API
======

The functions are listed in the table below. Every sequence fills a ``struct livqs_result`` with the last STATUS word,
the MODE field, the TDC code, the reference cycles waited and a message of at most 95 characters. It ends by reading
back FPC, LIVE and PUB into the result whatever its status, so a failed sequence reports the codes it left (9/0 after
OVERFLOW at 100 MHz at tt). The TDC code is taken from LIVE once the pass has ended, in Fault too, and stays 0 when the
pass never ended (NO_CLOCK, or a timeout on the way).

============================== ==========================================================================================
Function                       Action
============================== ==========================================================================================
``livqs_bringup``              reset and enable, coarse load, FPC from the rule, lock polling and code readback, for
                               a requested frequency in MHz and the rows of the FPC rule
``livqs_reset_enable``         ENABLE cleared, MODE polled for Off, CODE and FPC written to their reset values (no
                               software code load), ENABLE set
``livqs_coarse_load``          MODE polled until Search, Locked or Fault, then UNDERFLOW, OVERFLOW and the TDC code
                               (LIVE) read
``livqs_wait_lock``            STATUS polled for LOCK up to a bound, failing on NO_CLOCK, UNDERFLOW or OVERFLOW
``livqs_standby_enter``        STANDBY set, MODE polled for Standby, held codes read
``livqs_standby_exit``         STANDBY cleared, LOCK polled, codes read
``livqs_change_frequency``     standby, new frequency set by the platform's retune hook, STANDBY cleared and
                               RECALIBRATE written, BUSY polled clear, then coarse load, FPC and lock
``livqs_read_codes``           LIVE and PUB, each in one access, so the coarse and fine codes of one register
                               come from one snapshot of the register block
``livqs_fpc_pair``             FPC pair of the rule for a TDC code and frequency (band, interpolation between two
                               bands, nearest band, or the reset pair 22/22 for a code the table lacks, which
                               clears ``from_table``)
``livqs_status_name``          name of a status code
``livqs_status_message``       one sentence for a status code, the one a sequence copies into its result
============================== ==========================================================================================

The status codes are given in the table below.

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
                         search started from the TDC code (STATUS.CODE_RANGE)
====== ================= =====================================================================================

A sequence returns the failure that ended it, and STATUS is judged in the order NO_CLOCK, UNDERFLOW, OVERFLOW, because
the other fields hold their last values while the clock is stopped. With no failure, ``CODE_RANGE`` comes before
``OUT_OF_SPEC``, which is returned only when neither applies. The ``out_of_spec`` flag of the result is set for every
request outside 400 to 533 MHz whatever is returned, so a 300 MHz request that the TDC cannot serve reads
``OVERFLOW`` with the flag set.

The API never loads a code itself, because ``livqs_reset_enable`` writes CODE with CODE_LOAD clear, so
``livqs_bringup`` cannot meet ``CODE_RANGE``. A caller that loads a code (CODE written while MODE reads Off, then
ENABLE) meets it in ``livqs_coarse_load`` and ``livqs_wait_lock``, and in a later ``livqs_change_frequency``, whose
RECALIBRATE keeps CODE. The flag stays set until the next TDC pass, so it is judged from the last STATUS word of the
sequence. The other single steps never return it.

The arguments are checked before any register access, and a refused call leaves the DLL as it was. When the result
pointer is valid, the code is also written to its status and the message names the argument and its value (``FPC row 0
has FPC_EVEN 40, outside 1 to 31``). ``livqs_bringup`` and ``livqs_change_frequency`` clear the result and set its
``out_of_spec`` flag before the checks. A call without a result, and ``livqs_read_codes`` and ``livqs_fpc_pair``,
return the code alone. The rules are given in the table below.

========================================== ======================================================= =================
Argument                                   Rule                                                    Refused with
========================================== ======================================================= =================
``platform`` and its ``read``, ``write``   never NULL, in every call that takes a platform         ``NULL_ARGUMENT``
and ``wait`` hooks
``result``                                 never NULL                                              ``NULL_ARGUMENT``
requested frequency (``unsigned``, MHz)    1 to 2000                                               ``BAD_FREQUENCY``
``rows``                                   NULL only with a count of 0                             ``NULL_ARGUMENT``
``count``                                  at most 1024                                            ``BAD_FPC_TABLE``
row ``tdc_code``                           0 to 15 (the width of the coarse field)                 ``BAD_FPC_TABLE``
row ``low_mhz``, ``high_mhz``              1 ≤ ``low_mhz`` ≤ ``high_mhz`` ≤ 2000                   ``BAD_FPC_TABLE``
row ``fpc_even``, ``fpc_odd``              1 to 31                                                 ``BAD_FPC_TABLE``
``live``, ``published``                    either may be NULL to skip its read, but not both       ``NULL_ARGUMENT``
``fpc_even``, ``fpc_odd`` (outputs)        never NULL                                              ``NULL_ARGUMENT``
``from_table``, ``retune``                 may be NULL (a NULL ``retune`` leaves the clock change
                                           to the caller)
========================================== ======================================================= =================

The first bad row is named. The FPC fields hold 0 to 31, and 0 is refused with the values beyond the field, because a
carry of no fine units per coarse step would move the line by a whole step, and the rule's own table
(``model/fpc.py``) refuses it as well. The ceiling of 2000 MHz lies above the frequency at which the TDC reads
UNDERFLOW at every corner (995, 765 and 1244 MHz from the tap 0 boundaries of the tt, ss_hot and ff_cold fits of the
latest ``model`` bench runs, model figures), so it refuses only values that cannot be a request, such as a negative
count wrapped to ``unsigned``.

3. Sequences and bounds
=======================

STATUS is polled once every 8 reference cycles (one control cycle). The bounds are given in the table below.

=========================== ================= ===================================================================
Wait                        Bound (cycles)    Reason
=========================== ================= ===================================================================
MODE reaches Off or Standby 96                three control edges of synchroniser and one snapshot round trip,
                                              with margin
TDC pass (coarse load)      160               the wait above plus 64 for Preset and Calibrate
LOCK from the ENABLE write  576               512 of the specification's lock-time row plus 64 for the TDC pass
LOCK after standby exit     512               the lock-time row, because a loop that was not locked on entry
                                              searches again
BUSY after RECALIBRATE      96                as for MODE
=========================== ================= ===================================================================

After RECALIBRATE the code waits four control cycles once BUSY reads 0. BUSY clears only once the command has been
taken in ``clk_ctrl``, and a snapshot taken after that edge has arrived four cycles later, so a Search or Locked mode
from before the command is never taken as the end of the new pass.

4. Register layer on the model
==============================

``sw/livqs.py`` loads the library with ctypes and gives it hooks on the model (``ModelPlatform``). A read or write is
one bus cycle of ``Control.read_register`` or ``write_register`` between two reference edges of the ``Loop`` that holds
the control model, and a wait runs ``Loop.run(n)``. With the reference stopped (the no-clock case) a wait passes as
``pclk`` cycles at 100 MHz, the rate the register block is specified for, through ``Control.idle`` with no reference
edge, and each bus transfer adds its own two ``pclk`` edges once it has been served. With the reference running the
transfers add none, because the loop holds still during them. The reference frequency is a property of the platform that
the loop's period function reads, and the retune hook of a frequency change sets it. An exception raised in a hook is
kept and raised once the C call returns, because ctypes would otherwise drop it, and a bus error (PSLVERR) is recorded
and fails the case.

A platform built or retuned at a frequency that is not positive and finite raises ``BringupError`` naming the value.
The ``Library`` calls refuse a frequency that is negative, fractional, not finite, or outside 1 to 2000 MHz, and a row
value that is not a whole number fitting ``unsigned``, before the C call, because ctypes would wrap or cut it (-1 became
4294967295 and 1e12 became 3567587328). A call that the C code refuses raises ``BringupError`` with its result
attached.

5. Cases
========

The model bench runs the cases of ``sw/cases.py`` at its own corner on the model it has just fitted, and prints
``bringup_failures``, the number of cases whose result differs from the expected one, with one comment line per case.
The cases and their expected results are given in the table below. A lock case also requires the published code to
give a line of 0.95 to 1.05 periods in the model, and the standby case requires the published code before standby,
in standby (64 reference cycles) and after relock to be equal.

============================== ================ ====================== ========================================
Case                           Corners          Run                    Expected
============================== ================ ====================== ========================================
``lock_400``                   every corner     from reset at 400 MHz  OK, codes in range
``lock_533``                   every corner     from reset at 533 MHz  OK, codes in range
``change_533_to_400``          every corner     lock at 533 MHz, then  OK at 400 MHz, codes in range
                                                a change to 400 MHz
``standby_533``                every corner     lock at 533 MHz,       OK, codes equal before, in and after
                                                standby and exit       standby
``out_of_range_300_ff_cold``   ff_cold          from reset at 300 MHz  UNDERFLOW or OVERFLOW, flag set
``out_of_spec_300``            tt, ss_hot       from reset at 300 MHz  OUT_OF_SPEC (the loop locks)
``out_of_range_100``           every corner     from reset at 100 MHz  UNDERFLOW or OVERFLOW, flag set
``no_clock_533``               every corner     533 MHz requested, no  NO_CLOCK
                                                reference edge
============================== ================ ====================== ========================================

The bench also prints, as a comment, the lowest whole MHz down to which the TDC of the fitted model finds a code in
range at every whole MHz from 533 MHz.

6. Results
==========

The figures below come from the model, not from transistor runs. They were made by ``signoff sim signoff/dll.toml
model --corner CORNER`` at each corner on a copy of the working tree after the fit's TDC pass was lengthened (section
7), each on the model that the bench fitted in that run. Every case met its expected result, so
``bringup_failures`` read 0 at every corner, and the bench's other figures were those of the CI run of commit 3b36a6c.
The ``.ci/run`` of commit ed8b4d8 gave the same results at every corner. The pytest cases of
``tests/test_bringup.py`` give the same tt results on ``model/tt_table.json``, which was regenerated from that tt fit.

=========================== ============================ ============================ ============================
Case                        tt                           ss_hot                       ff_cold
=========================== ============================ ============================ ============================
``lock_400``                OK, TDC 4, FPC 18/20, 4/11   OK, TDC 2, FPC 21/23, 2/15   OK, TDC 6, FPC 16/18, 6/13
``lock_533``                OK, TDC 2, FPC 18/21, 2/12   OK, TDC 1, FPC 23/23, 1/8    OK, TDC 4, FPC 16/19, 4/4
``change_533_to_400``       OK, 4/11                     OK, 2/15                     OK, 6/13
``standby_533``             OK, 2/12 held                OK, 1/8 held                 OK, 4/4 held
300 MHz                     OUT_OF_SPEC, locked at 7/4   OUT_OF_SPEC, locked at 4/12  OVERFLOW, flag set
``out_of_range_100``        OVERFLOW, flag set           OVERFLOW, flag set           OVERFLOW, flag set
``no_clock_533``            NO_CLOCK                     NO_CLOCK                     NO_CLOCK
Lowest frequency with a     237 MHz                      176 MHz                      306 MHz
TDC code in range
=========================== ============================ ============================ ============================

The codes are the published ones. The lock cases took 184 to 216 reference cycles of waits from the first write, of
which about 40 are the wait for Off before ENABLE is set again, and the no-clock case reported NO_CLOCK after 88. Since
the model's watchdog counts the rising ``pclk`` edges of the bus transfers (two each) while the reference is stopped,
the no-clock case reports NO_CLOCK after 40 reference cycles at every corner, and the lock cases take 184 to 240 (the
cases run on the fits of the latest runs in ``build/signoff/dll.sim.model.CORNER``, model figures, with no failure).
Each bench run took about 6 minutes of wall time with a peak of 1.50 GB, and the cases themselves take well under a
second.

The API's own checks are in ``tests/test_bringup_args.py`` (114 cases). Each of the 45 NULL cases runs one call in a
child process (``tests/capi_child.py``), so a crash fails its case with the exit code, and asserts the code, the
message and that no register was touched. Six of them and a whole lock and frequency change run again against a
library built by ``make sw SW_EXTRA="-fsanitize=address,undefined -fno-sanitize-recover=all"``, loaded into Python
with the ASan runtime preloaded. The same file holds the frequency and FPC table cases in C and in the ctypes layer,
the failed sequences that must report the codes they read, and the ``CODE_RANGE`` cases in both orders of a near and
a far load. ``python3 -m pytest -q tests/test_bringup.py tests/test_bringup_args.py`` passed all 138 cases in 11 s with
a peak of 87 MB.

7. Failures met
===============

**300 MHz at tt read OVERFLOW in the model.** The fit took the tap boundaries of the TDC from the pass inside its
anchor run of ``dll_core``, which ended 3.6 ns after the launch. At tt that run reached taps 0 to 7 (ss_hot 0 to 4),
and the fit gave the unreached taps boundaries just past the end of the run (3.293 to 3.295 ns at tt). A 300 MHz
period (3.333 ns) is longer, so the model's TDC read tap 10 set and the logic went to Fault with OVERFLOW, while the
line of the same fit reaches 300 MHz at coarse 7. The anchor run now goes on 6.4 ns after the launch
(``fit.TDC_SPAN``), past tap 10 at every corner (its boundary lies near 5.7 ns at ss_hot), which adds about 3 ns to
one run of each fit. The model bench's other figures stayed as they were at all three corners, while the
anchor delays of the tt fit moved by up to 1.6 ps. The loop and agree benches were not rerun on it before CI. With it the tt case passes, and its test
(``test_tt_300_mhz_locks_out_of_spec``) is an ordinary one.

**The API crashed on NULL arguments and took any frequency.** The sequences cleared the result and called the hooks
with no check, so a NULL result, platform, hook, row table or FPC output ended the process (exit 139). The requested
frequency was not checked either, so 0 MHz ran a whole sequence to OUT_OF_SPEC, and through ctypes -1 and 1e12 arrived
as 4294967295 and 3567587328 MHz. A platform built at 0 MHz raised a bare ``ZeroDivisionError``. The checks of
sections 2 and 4 now refuse each of these with its own code and message.

**A failed sequence left its result empty.** At 100 MHz at tt the result reported TDC code 0 and codes 0/0 while LIVE
read 9/0, because the codes were read only on the way to a lock. Every sequence now reads FPC, LIVE and PUB back at
its end, and the coarse load takes the TDC code in Fault too.

**An FPC beyond its field was written masked.** A row with FPC 40 was reported as 40/40 and written as 8/8, the value
cut to five bits. The table is now checked before the first access, and the result reports the FPC register as read
back.
