=============================
dll_regs register block
=============================

1. Design
=========

``dll_regs`` (``rtl/dll_regs.sv``) is an APB slave on ``pclk`` that holds the
control and status registers of the DLL. It never inserts wait states
(``pready`` is tied high), so a bus access completes even when ``clk_ctrl``
has stopped. The data bus is 32 bits wide and ``paddr`` carries a 64-byte
window (``paddr[5:0]``). Registers are word aligned. Every flop of the block
has an asynchronous reset from ``rst_n``, released on ``pclk`` through two
flops for the bus side and on ``clk_ctrl`` through the synchroniser of
``dll_ctrl`` for the control side.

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
0x08   FPC       RW     4:0     FPC           22    fine units per coarse step of the carry
0x0C   CODE      RW     3:0     LOAD_COARSE   0     software coarse code, clamped to 9 when loaded
0x0C   CODE      RW     12:8    LOAD_FINE     0     software fine code
0x0C   CODE      RW     15      CODE_LOAD     0     1 loads LOAD_COARSE and LOAD_FINE in place of the
                                                    TDC result at the end of Calibrate
0x10   STATUS    R, W1C 0       LOCK          0     LOCK, forced to 0 while NO_CLOCK is set
0x10   STATUS    R, W1C 1       LOSS          0     set when LOCK falls after four decisions of one
                                                    sign, sticky. Write 1 to clear
0x10   STATUS    R, W1C 2       UNDERFLOW     0     TDC tap 0 clear at the last coarse load
0x10   STATUS    R, W1C 3       OVERFLOW      0     TDC tap 10 set at the last coarse load
0x10   STATUS    R, W1C 4       NO_CLOCK      0     no ``clk_ctrl`` edge seen for 16 ``pclk`` cycles
0x10   STATUS    R, W1C 5       BUSY          0     a write to FPC, CODE, COMMAND or LOSS has not yet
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
FPC, CODE, COMMAND,  ``pclk`` to ``clk_ctrl``       one word with request and        third rising edge, or one
LOSS clear                                          acknowledge toggles              round trip later when busy
status and codes     ``clk_ctrl`` to ``pclk``       snapshot with request and        one round trip
                                                    acknowledge toggles
beat of ``clk_ctrl`` ``clk_ctrl`` to ``pclk``       toggle flop, two-flop            three ``pclk`` cycles
                                                    synchroniser, edge detector
==================== ============================== ================================ ===========================

The word crossing sends FPC, the CODE register and the pending commands as one
word and holds it until its acknowledge returns. A write made while a word is
in flight is sent after the acknowledge, so no write is lost and the bus never
waits on ``clk_ctrl``. RECALIBRATE and the LOSS clear cross as toggles inside
the word, and each written 1 gives one command. BUSY is set from the write
until the word that carries it has been taken in ``clk_ctrl``. Note that the
CODE register is one word, so LOAD_COARSE, LOAD_FINE and CODE_LOAD must be
written in one access. Written in two, the second waits for the first to cross
and reaches ``clk_ctrl`` three rising edges later.

The snapshot crossing takes LOCK, LOSS, UNDERFLOW, OVERFLOW, MODE and both
codes in ``clk_ctrl`` on one edge and copies them to ``pclk`` together, then
asks for the next at once. A read never mixes two snapshots. With ``pclk`` at
least four times as fast as ``clk_ctrl`` a new snapshot is taken every third
rising edge of ``clk_ctrl``, and it shows the state before that edge.

The watchdog counts ``pclk`` cycles since the last edge of the beat and sets
NO_CLOCK at 16. The beat toggles on every rising edge of ``clk_ctrl``, so the
count restarts once a control period and ``pclk`` must run below 15 times the
``clk_ctrl`` frequency (1 GHz at 533 MHz). The beat flop is reset by ``rst_n``
directly, so NO_CLOCK is also set when ``clk_ctrl`` never starts after reset.
While the clock is stopped the snapshot is not refreshed, LOCK reads 0 and the
other status fields hold their last values.

5. Software sequences
=====================

The sequences below use only the registers above.

* Start: after reset the logic runs Preset, Calibrate and Search with the
  register reset values. Software polls STATUS for LOCK and reads UNDERFLOW
  and OVERFLOW, which mean that the TDC found no code in range (Fault).
* FPC: software writes FPC once the coarse code is known (the rule
  ``fpc(tdc_code, frequency)`` is given with the model in ``model/fpc.py``).
  The new value is used from the next carry.
* Start in lock: CODE is written with CODE_LOAD set and the lock code before
  the end of Calibrate (within four control cycles of reset release at
  533 MHz), or at any time followed by RECALIBRATE. The search then steps one
  fine unit at a time and LOCK rises at the first reversal.
* Frequency change: RECALIBRATE restarts the sequence, and clears UNDERFLOW,
  OVERFLOW and a Fault.
* Standby: STANDBY set turns the line off with the codes held. STANDBY clear
  restarts the line from the held codes, and LOCK rises at the first reversal
  if the logic was locked when it entered Standby.
