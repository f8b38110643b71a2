=============================
dll_regs register block
=============================

1. Design
=========

``dll_regs`` (``rtl/dll_regs.sv``) is an APB slave on ``pclk`` that holds the
control and status registers of the DLL. It never inserts wait states
(``pready`` is tied high), so a bus access completes even when ``clk_ctrl``
has stopped. The data bus is 32 bits wide and ``paddr`` carries a 64-byte
window (``paddr[5:0]``). Registers are word aligned. The register flops are
reset by the bus reset ``presetn`` alone, released on ``pclk`` through two
flops, so they keep their contents while the DLL reset ``rst_n`` is low.

The flops of the crossings are reset by either reset on both sides. Each reset
is asserted at once and released through two flops on the clock of the side it
resets, as given in the table below. A bus reset alone therefore restarts every
handshake in both domains together, and ``dll_ctrl`` runs on.

========================== ======================== ==============================================
Flops                      Reset                    Release
========================== ======================== ==============================================
registers                  ``presetn``              two ``pclk`` flops
``pclk`` crossing side     ``presetn``, ``rst_n``   two ``pclk`` flops
``clk_ctrl`` crossing side ``presetn``, ``rst_n``   two ``clk_ctrl`` flops for ``presetn``, the
                                                    synchroniser of ``dll_ctrl`` for ``rst_n``
STANDBY synchroniser       ``rst_n``                the synchroniser of ``dll_ctrl``
ENABLE synchroniser        none                     filled by the two edges that release
                                                    ``dll_ctrl``
========================== ======================== ==============================================

The watchdog counter belongs to the ``pclk`` side and FPC in use to the
``clk_ctrl`` side.

``pslverr`` is asserted in the access phase of a read or write of an address
that holds no register or is not word aligned, and of a write to ``LIVE`` or
``PUB``. Such a write changes nothing. Read data is zero outside the access
phase of a read.

2. Register map
===============

The registers are listed in the table below. Offsets are in bytes, and every
bit not listed reads 0 and ignores writes.

====== ========= ====== ======= ============= ===== ====================================================
Offset Register  Access Bits    Field         Reset Function
====== ========= ====== ======= ============= ===== ====================================================
0x00   CTRL      RW     0       ENABLE        1     0 holds the logic in Off, with the line off and all
                                                    state cleared except FPC. 1 starts it as from reset
0x00   CTRL      RW     1       STANDBY       0     1 enters Standby from Search or Locked, 0 leaves it
0x04   COMMAND   W      0       RECALIBRATE   0     write 1 to restart from Preset, as from reset.
                                                    Reads 0
0x08   FPC       RW     4:0     FPC_EVEN      22    fine units per coarse step of a carry across a
                                                    boundary whose lower coarse code is even (0/1,
                                                    2/3, ...), in either direction
0x08   FPC       RW     12:8    FPC_ODD       22    the same for a lower coarse code that is odd
                                                    (1/2, 3/4, ...). 0 uses FPC_EVEN, so a write of
                                                    one value sets both. Both fields in use return
                                                    to 22 with the register on a bus reset
0x0C   CODE      RW     3:0     LOAD_COARSE   0     software coarse code, clamped to 9 when loaded
0x0C   CODE      RW     12:8    LOAD_FINE     0     software fine code
0x0C   CODE      RW     15      CODE_LOAD     0     1 starts the loop at LOAD_COARSE and LOAD_FINE in
                                                    place of the preset code and the TDC pass, from
                                                    reset, ENABLE or RECALIBRATE
0x10   STATUS    R, W1C 0       LOCK          0     LOCK, forced to 0 while NO_CLOCK is set
0x10   STATUS    R, W1C 1       LOSS          0     set when LOCK falls after four decisions of one
                                                    sign, sticky. Write 1 to clear
0x10   STATUS    R, W1C 2       UNDERFLOW     0     TDC tap 0 clear at the last coarse load
0x10   STATUS    R, W1C 3       OVERFLOW      0     TDC tap 10 set at the last coarse load
0x10   STATUS    R, W1C 4       NO_CLOCK      0     no ``clk_ctrl`` edge by the 19th ``pclk`` edge
0x10   STATUS    R, W1C 5       BUSY          0     a write to FPC, COMMAND or LOSS has not yet
                                                    reached ``clk_ctrl``
0x10   STATUS    R, W1C 10:8    MODE          0     mode of ``dll_ctrl`` (section 3)
0x14   LIVE      R      3:0     COARSE        0     coarse code of the line
0x14   LIVE      R      12:8    FINE          0     fine code of the line
0x18   PUB       R      3:0     COARSE_PUB    0     published coarse code
0x18   PUB       R      12:8    FINE_PUB      0     published fine code
====== ========= ====== ======= ============= ===== ====================================================

3. Mode field
=============

The MODE field takes the values in the table below. ``doc/notes/logic_ctrl.rst``
gives the transitions.

===== ============= =========================================================
Value Mode          Meaning
===== ============= =========================================================
0     Preset        preset code loaded, after reset or ENABLE set
1     Calibrate     TDC pass
2     Search        bang-bang search, LOCK low
3     Locked        bang-bang tracking, LOCK high
4     Standby       line and TDC off, codes held
5     Fault         TDC out of range, code held at the bound
6     Recalibrate   preset code loaded after a RECALIBRATE command
7     Off           ENABLE low
===== ============= =========================================================

4. Clock domain crossings
=========================

The register block contains every crossing between ``pclk`` and ``clk_ctrl``.
They are listed in the table below. A latency of three rising edges means that
``dll_ctrl`` acts on the new value at the third rising edge of ``clk_ctrl``
after the bus write, provided the write ends at least one ``pclk`` cycle
before the first of them.

==================== ============================== ================================ ===========================
Signals              Direction                      Method                           Latency
==================== ============================== ================================ ===========================
ENABLE, STANDBY      ``pclk`` to ``clk_ctrl``       two-flop synchroniser per bit    third rising edge
FPC, COMMAND,        ``pclk`` to ``clk_ctrl``       one word with request and        third rising edge, or one
LOSS clear                                          acknowledge toggles              round trip later when busy
CODE                 ``pclk`` to ``clk_ctrl``       none, static while read          at once
status and codes     ``clk_ctrl`` to ``pclk``       snapshot with request and        one round trip
                                                    acknowledge toggles
beat of ``clk_ctrl`` ``clk_ctrl`` to ``pclk``       toggle flop, two-flop            three ``pclk`` cycles
                                                    synchroniser, edge detector
==================== ============================== ================================ ===========================

The word crossing sends both FPC fields and the pending commands as one word
and holds it until its acknowledge returns. A write made while a word is
in flight is sent after the acknowledge, so no write is lost and the bus never
waits on ``clk_ctrl``. RECALIBRATE and the LOSS clear cross as toggles inside
the word, and each written 1 gives one command. BUSY is set from the write
until the word that carries it has been taken in ``clk_ctrl``. FPC in use is
the pair of fields of the last word taken, held on the ``clk_ctrl`` side, so a
carry never sees one field new and the other old. The word carries FPC_EVEN in
place of an FPC_ODD of 0, because the bus has no byte strobes and a write of
one value in the older format leaves FPC_ODD at 0. After a reset of ``rst_n``
alone an FPC register that differs from its reset value is sent again and
reaches ``clk_ctrl`` at the fifth rising edge after the release.

A bus reset returns the registers, FPC in use and both sides of every
handshake to their reset values, so the toggles of the two sides agree again
and no command is left half sent. A command written but not yet taken is
dropped. The ``clk_ctrl`` side leaves the bus reset on the second rising edge
after ``presetn`` rises, so a word written just after it arrives two edges
later than usual, and STATUS, LIVE and PUB read zero until the first
snapshot. Note that ``presetn`` falls asynchronously to ``clk_ctrl`` while
``dll_ctrl`` runs. If it falls within the setup time of a ``clk_ctrl`` edge at
which a word arrives or the fine code carries, the flops of ``dll_ctrl`` can
take a mixed result at that edge. Software therefore asserts ``presetn`` alone
only while BUSY reads 0, which leaves a carry at that edge as the one exposed
path, and the search corrects a wrong code with its next decisions. This case
was not simulated.

The ENABLE synchroniser has no reset, because a reset value of either level
is wrong for one of the starts. The divider stops while ``rst_n`` is low, and
the two ``clk_ctrl`` edges that release ``dll_ctrl`` fill the synchroniser with
the register, so ``dll_ctrl`` acts on the written ENABLE from its first
edge. An ``rst_n`` pulse with ENABLE 0 goes from reset straight to Off with
``tdc_en`` and ``line_en`` low, and a start with ENABLE 1 keeps its timeline.
A reset value of 1 ran Preset and one control cycle of Calibrate with
``tdc_en`` high before Off, and a reset value of 0 would move every start by
two control cycles.

The CODE register goes to ``dll_ctrl`` without a synchroniser. ``dll_ctrl``
reads it only in reset, Off, Preset and Recalibrate, where it drives the code
lines and is taken at the end of Preset. Software must therefore write CODE
only while ``rst_n`` is low, while the logic is Off, or ahead of a RECALIBRATE
command, and never in the two control cycles of Preset or Recalibrate. The
flow must treat the path as static (a false path).

The snapshot crossing takes LOCK, LOSS, UNDERFLOW, OVERFLOW, MODE and both
codes in ``clk_ctrl`` on one edge and copies them to ``pclk`` together, then
asks for the next at once. A read never mixes two snapshots. With ``pclk`` at
least four times as fast as ``clk_ctrl`` a new snapshot is taken every third
rising edge of ``clk_ctrl``, and it shows the state before that edge.

The watchdog counts ``pclk`` cycles since the last edge of the beat, after
the beat's three-flop synchroniser, and sets NO_CLOCK at 16, so NO_CLOCK is set
by the 19th rising ``pclk`` edge after the last rising edge of ``clk_ctrl``. The beat toggles on every rising edge of ``clk_ctrl``, so the
count restarts once a control period and ``pclk`` must run below 15 times the
``clk_ctrl`` frequency (1 GHz at 533 MHz). It must also run faster than twice
the beat, which toggles at half the ``clk_ctrl`` frequency, so ``pclk`` must be
50 MHz or more over the 400 to 533 MHz range. At 33.3 MHz with a 533 MHz input
and at 25 MHz with a 400 MHz input the beat aliased in an Icarus run, and
NO_CLOCK read 1 with the loop locked. The beat flop is reset by ``rst_n``
directly, so NO_CLOCK is also set when ``clk_ctrl`` never starts after reset.
While the clock is stopped the snapshot is not refreshed, LOCK reads 0 and the
other status fields hold their last values.

5. Software sequences
=====================

The sequences below use only the registers above.

* Start: after reset the logic runs Preset, Calibrate and Search with the
  register reset values. Software polls STATUS for LOCK and reads UNDERFLOW
  and OVERFLOW, which mean that the TDC found no code in range (Fault).
* FPC: software writes both fields of FPC in one access once the coarse code
  is known (the rule ``fpc(tdc_code, frequency)`` gives the pair and is
  described with the model in ``doc/notes/model.rst``). The new pair is used
  from the next carry.
* Start in lock: with ``presetn`` released and ``rst_n`` still low, software
  writes FPC and then CODE with CODE_LOAD set and the lock code in one access,
  and releases ``rst_n``. The code lines hold that code from the write on, no
  TDC pass runs, Search starts at the fourth rising edge of ``clk_ctrl``, the
  search steps one fine unit at a time and LOCK rises at the first reversal.
  The same start follows ENABLE set from Off or a RECALIBRATE command while
  CODE_LOAD is set. Writing CODE with CODE_LOAD clear restores the TDC pass.
* Frequency change: RECALIBRATE restarts the sequence, and clears UNDERFLOW,
  OVERFLOW and a Fault.
* Standby: STANDBY set holds the codes and lowers ``line_en`` and ``upd``.
  ``dll_core`` has no gate on the line in this revision, so the line keeps
  running. STANDBY clear restarts the search from the held codes, and LOCK
  rises at the first reversal if the logic was locked when it entered Standby.

The rules below keep the logic out of states that it does not flag.

* A start in lock loads only a code that a lock at the same frequency and
  corner published. The TDC pass that follows the load keeps the code only
  within the guard's window around the TDC's code, and otherwise sets CODE_RANGE and
  searches from the TDC's code, so a far code costs a full search but never
  locks the line on two periods.
* ``presetn`` is asserted alone only while BUSY reads 0. Afterwards the
  registers hold their reset values, ENABLE 1 included, so software writes
  FPC again as its first access, and CTRL where it was changed. Until then
  both fields are 22, and a carry can move the line by up to 6.2 fine steps
  (ff_cold, model).
* FPC is written with a pair from the rule. A write of one value (FPC_ODD
  left 0) puts that value in use in both fields, as the older single FPC did,
  and the register still reads back as written. FPC_EVEN of 0 is used as
  written. A carry across an even boundary then leaves the fine code at its
  end (31 going up, 0 going down), which is a jump of a whole coarse step, so
  the loop cannot hold lock at that boundary. The codes stay in range and no
  mode hangs, and the next FPC write restores the carry.
