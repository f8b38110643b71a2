Code register power-up
======================

1. Design
---------

The code latches have no reset and take any value at power-up. The line
still runs for every word they can hold, so the register clocks, which come
from the line, load the preset code in the first periods after the reference
starts. No decoding and no reset is added for it.

The coarse line of a cell turns at its first low code bit. If bit k is the
first low bit, the forward gate of stage k holds the next forward node high
and every stage above k is static. The return input of stage k is then high
for every word. Stage k + 1 either turns, which drives its return output high,
or passes, in which case its forward output is low, stage k + 2 is held, and
the return output of stage k + 1 repeats that of stage k + 2. The top stage
always turns. Any word therefore passes both edges with the delay of the
thermometer code of its leading ones, and no word stops the line. A coarse
load captured while ``d`` changes is such a word too, and the next period
replaces it while ``upd`` stays high.

The one power-up state that could hold the loop was a group 24 word whose cell
delay is half a period, where the first design never opened the group 24
window (``codereg_design.rst``). Every window is now at least one short cell
delay wide.

2. Testbench
------------

The ``powerup`` bench (``benches/powerup.py``) holds ``dll_core`` on
transistors at 533 MHz, with the code lines, ``upd`` and ``tdc_en`` driven
through the kit ``buf_1`` buffers that the logic drives them with, at the
levels the logic holds after reset: the low preset (every code line low) with
``upd`` high. The latches are held in the state below through the operating
point, so the line rests with every tap low, and the reference starts 1 ns
into the run.

========================  =============================================
Latch                     Start level of bit k
========================  =============================================
Master                    high for even k, low for odd k
Group 13 slave            low for even k, high for odd k
Group 24 slave            high for even k, low for odd k
``upd`` latch             low (no update sampled)
========================  =============================================

A slave is held on its storage node (``s13b``, ``s24b``), which carries the
inverse of its bit, and its code line follows through the line driver.

After eight reference cycles every line tap (``clk0_line`` to ``clk360``) must
still rise in each of the last two cycles, and every master, slave storage
node and code line at the cell pins must stay within a fifth of the supply of
the preset level (inverted on the storage nodes) over those two cycles, with
the ``upd`` latch high. The ``dll_core`` deck takes the count step of
``sim/spice.py`` (20 ps), because every figure is a count.

A run that starts from 0 V on every node but the latches (``uic``) is no
test. The line and the clock buffers settle through one or two false edges in
the first 0.5 ns, which load the preset before the reference starts.

Beside that run, a second deck holds the coarse line of one cell, loaded by
its fine unit at code 0, with its codes and fine lines driven through kit
``buf_2`` buffers. It takes the operating point at all 512 coarse words, with
the input low and then high, in one nested DC sweep of the input and of a
word voltage, from which each code source takes its bit. The output must
follow the input for each word. A word that blocks the return path would hold
the output at one level.

The figures are given in the table below. The ``powerup_preset`` row holds
``errors`` at 0 at every corner.

==================  ==============================================================
Figure              Meaning
==================  ==============================================================
``stopped_taps``    line taps without a rising edge in each of the last two cycles
``wrong_latches``   latches away from the preset level (``upd`` latch high)
``wrong_lines``     code lines at the cell pins away from the preset level
``blocking_words``  coarse words at which the coarse line output does not follow
                    its input
``errors``          sum of the counts
==================  ==============================================================

3. Results
----------

The table below gives the figures of the ``powerup`` bench in the ``.ci/run``
of commit 438a2bc (``signoff run signoff/dll.toml -j 8``) on the schematic
of the final block, with the ngspice analysis time and peak memory that the
bench prints. That run shared the machine with up to seven other jobs. The tt row
replaces an earlier one taken with the register before the last change of
failures 9 and 10 in ``codereg_failures.rst``, and the ff_cold row is the
first run of the final block at that corner.

=========  ============  =============  ===========  ==============  ======  ========  ======  ======
Corner     stopped_taps  wrong_latches  wrong_lines  blocking_words  errors  Thread-   Wall    Peak
                                                                             minutes   (min)   (GB)
=========  ============  =============  ===========  ==============  ======  ========  ======  ======
tt         0             0              0            0               0       5.20      3.77    1.50
ss_hot     0             0              0            0               0       4.70      3.35    1.50
ff_cold    0             0              0            0               0       11.24     7.06    1.50
=========  ============  =============  ===========  ==============  ======  ========  ======  ======

The word deck takes most of the extra time at ff_cold, 421 s of analysis
against 99 to 109 s at the other corners (``words/words.log`` of each run
folder).

Every figure is a count, so an earlier ss_hot run of the final block
(``signoff sim signoff/dll.toml powerup --corner ss_hot --out
build/f1/powerup_ss_hot``) was made again at half the count step with
``python3 studies/halfstep.py powerup ss_hot build/f1/powerup_ss_hot``,
which runs the bench's ``main()`` outside ``signoff`` on the header and
netlist of that run folder with ``STEP`` halved, one ngspice run at a time.
The table below compares both runs. Every count stayed at 0.

=========  =====  ============  =============  ===========  ==============  ======  ========  ======  ======
Corner     Step   stopped_taps  wrong_latches  wrong_lines  blocking_words  errors  Thread-   Wall    Peak
           (ps)                                                                     minutes   (min)   (GB)
=========  =====  ============  =============  ===========  ==============  ======  ========  ======  ======
ss_hot     20     0             0              0            0               0       2.33      1.72    1.50
ss_hot     10     0             0              0            0               0       4.23      4.49    1.51
=========  =====  ============  =============  ===========  ==============  ======  ========  ======  ======

The full-step run took two decks at a time under ``signoff`` and the
half-step run one at a time, so only the thread-minutes compare.

In the runs of the earlier register, at both corners, the first reference
edge passed the line at the start codes (cells 1 and 3 at coarse 0, cells 2
and 4 at coarse 1, half the fine units on), and every code line was at the
preset 1.4 reference cycles after the first edge at ss_hot.

The first form of the bench ran a transient of one cell through all 512
words, one pulse a word, and did not finish within the 30-minute limit of the
bench at tt, so the word check is made on operating points. The second form
took each of the 1,024 operating points as its own ``op`` command, about 0.4 s
each at tt, because ngspice sets up the kit models again for every analysis,
and the word deck alone took about 7 minutes. One nested sweep sets them up
once.

4. Copies gated by clk_ctrl
===========================

The registers now copy only while ``clk_ctrl`` is low. At ss_hot the first
run of the gated block (eight cycles, ``signoff sim signoff/dll.toml powerup
--corner ss_hot``, schematic) made 40 errors: group 13 took the preset at
3.8 ns, in the first period after the first master window, but group 24
took it only at 13.6 ns, inside the judged last two cycles. ``clk_ctrl``
rose after the second reference edge and held the group 24 window shut from
its first opening until it fell four periods later. The bench now runs
twelve cycles and judges the last two, while ``clk_ctrl`` is high again and
the lines are held. The update latch is no longer a target, because it
takes ``upd`` gated by ``clk_ctrl`` and is low over those cycles. The run on
that bench made no error at ss_hot (2.41 thread-minutes, 2.10 minutes of
wall time, 1.64 GB). The other corners were not run.
