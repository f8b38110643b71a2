Loop check failures
===================

The loop check runs in one of two forms (``benches/loop.py``). The two-run form is the ``loop`` bench of
``signoff/dll.toml`` at every corner. The whole form, ``dll_core`` with ``dll_ctrl`` in d_cosim from both presets,
is ``make loop`` at tt. The notes below record what did not work, with the cause and the fix.

1. CI over its time limit
-------------------------

With the whole form as the ``loop`` bench at tt, one start took 83 minutes of one ngspice thread and a whole
``.ci/run`` about 100 minutes on this machine. On the CI machine the run was stopped at 7,200 s, during the planted
fault runs that follow the main run, so it gave no verdict. The specification lets the whole loop stand only where a
start takes 30 minutes or less a corner. The ``loop`` bench now takes the two-run form at every corner, tt included,
and the whole form stays as ``make loop``, a make target whose results are recorded in ``doc/loop_runtime.rst``.

2. Settling run off by up to three fine units
---------------------------------------------

The first two-run check at tt fitted the behavioural line with four times the delay of one cell from the cell deck
(a cell driven by a cell, loaded by a cell and a buffer). The settling run locked on coarse 3, fine 8 and 9, and on
transistors those codes put CLK360 59 ps and 70 ps after CLK0. The cells of ``dll_core`` carry the register clock
taps and the receiver branch that the lone cell lacks, and four of them are about 47 ps slower than four lone cells,
at nearly the same slope. The fit then took the line delay from two single-edge decks of ``dll_line`` with kit
buffers on the code lines, at coarse 1 and 6, fine 16, and mapped the cell table onto the line with their offset and
slope. That centred the dither pair at tt (coarse 3, fine 5 and 6, as in the whole loop) and at ss_hot, but at ff_cold
the pair 4/15 and 4/16 still sat 20 ps and 37 ps late on transistors. The line in ``dll_core`` takes its codes from
the code registers, not from kit buffers, and is slower again at ff_cold. The two line points now come from the first
edge of a short ``dll_core`` run at those codes, the same deck as the ten-cycle runs, and at ff_cold the pair 4/13 and
4/14 then read -10.2 ps and +8.3 ps.

3. Operating point of the cycle runs
------------------------------------

With the code latches forced by ``.ic``, the initial solution of each ``dll_core`` run took minutes before the first
time step, and a run of three reference cycles cost as much as one of ten (about 10 minutes at ff_cold, four runs
sharing the machine). The operating point alone, without the forced nodes, takes 30 s. The cycle runs now skip the
operating point (``uic``) and start from the preset voltages, with every node not named at 0 V, and hold the
reference low while the line flushes what that start leaves in it. The bench fails a run whose line output moves in
the last nanosecond before the reference starts, or is high then. A first hold of 3 ns failed that check at ff_cold,
where a transition left over from the start came out of the line at coarse 6 after 2.0 ns, so the hold is now 6 ns,
more than the line delay at coarse 6 at ss_hot. A check on the line output alone could miss an edge still inside the
line, so the bench now requires all four cell outputs to rest low for the last 1.5 ns, longer than one cell delay at
the codes it runs.

4. Out of memory in CI
----------------------

In the first ``.ci/run`` of the two-run form, ngspice runs of the loop bench at tt ended with exit -9, killed by the
kernel for want of memory. Each ``dll_core`` run holds about 2.2 GB on the kit's continuous models, the TDC bench's line
deck about 4 GB, and the bench started four ``dll_core`` runs at once at each of three corners, beside the other
benches, on a machine of 23 GB. The bench now runs at most three decks at once at a corner and only one ``dll_core``
run among them (``spice.run_jobs``). In the next ``.ci/run`` the machine's used memory peaked at 19.1 GB.

5. Settling run without the register block
------------------------------------------

The first two-run form ran ``dll_ctrl`` alone in ``tb/behav_loop.sv``, around a behavioural line that the loop bench
fitted from the cell deck at both fine ends of every coarse code and from two first-edge runs of ``dll_core``, with
the taps of a standalone TDC deck. The register block, its crossings and the reset of ``dll_logic`` were never in
the settling run, and the project held a second behavioural line beside ``model/loop.py``, fitted another way. The
standalone TDC deck also read code 4 at ff_cold where the TDC inside ``dll_core`` loads 5 (V3). The settling run is
now ``dll_logic`` closed around the model that ``sim/fit.py`` fits at the corner, whose TDC pass is the one
inside ``dll_core`` and whose line near lock is measured code by code in ``dll_core`` (T3). ``tb/behav_loop.sv``
and ``make behav`` are gone.

The first full run of the new form, ``signoff sim signoff/dll.toml loop --corner tt`` on the schematic, gave the
figures in the table below. It took 64 minutes of wall time on a loaded machine (the fit about 40, the four
transistor cycle runs about 25, two at a time), and its largest ngspice run held 1.8 GB. Both settling runs loaded
TDC code 3, raised LOCK after 112.7 reference cycles with no difference from the cycle model, and dithered between
3/6 and 3/7, one fine code above the pair of the old behavioural line (3/5 and 3/6). On transistors the pair reads
-9.4 ps and +12.3 ps at the detector, so it straddles lock.

=================== ===============
Figure              tt
=================== ===============
``locked``          1
``tdc_miss_coarse`` 0
``lock_periods``    0.9941
``clk90_error_ps``  2.64 ps
``power_mw``        3.660 mW
``power_analog_mw`` 2.875 mW
``power_logic_mw``  0.785 mW
=================== ===============

6. Settling run could not import the model
------------------------------------------

In the first run of the new form at tt the fit finished after 48 minutes and the settling run stopped at once. The
simulator takes its Python path from the bench, which puts ``benches/`` ahead of the project root, so
``import model.control`` found ``benches/model.py``. The cocotb module now puts the project root first, and
``tests/test_tworun.py`` runs the settling runs from a path that holds ``benches/`` ahead of the root.

7. Register preset on nodes that no longer exist
------------------------------------------------

The first ``model`` run at tt after the code registers lost their slave inverters (the keepers now take the code
line, ``notes/codereg_design.rst``) read the long anchor, coarse 4, fine 16, at 1.99 ns where it had read 2.38 ns,
and the fitted line slope fell from 0.99 to 0.60. ``preset_state`` still set ``s13`` and ``s24`` of every bit,
which ngspice ignored with a warning, so the slaves and their code lines started at 0 V against the preset word.
The preset now sets the master, the slave inputs ``s13b`` and ``s24b`` and the code lines ``a`` and ``b`` that the
slaves drive, and every ``dll_core`` run of the fit and of the loop check fails when its log shows an initial
condition on a node that does not exist (``preset_missed``).

8. Loop bench over its share of the CI time
-------------------------------------------

With the fit of the first round, the ``loop`` bench took 64 minutes of wall time at tt, about 40 of them in the fit,
against 35 minutes at its slowest corner and 40 thread-minutes a corner. Each figure of the bench and what it reads
is given below, and every run outside those reads was cut.

================== =================================================================================================
Run                Change, and the reason it leaves the figures as they were
================== =================================================================================================
``fit_walk``       the codes of the 533 MHz lock and one either side (four codes, seven cycles), not the walk to
                   493 MHz, because the settling run only locks at 533 MHz. The deck holds ``dll_core_lean``.
``fit_cells``      the coarse codes of the anchors and one either side of the 533 MHz TDC code, four rows at tt
``fit_setup``      the probes of the ``tdc`` bench over -50 to +150 ps, not -300 to +200 ps
``fit_div``        40 reference periods, four control periods after the release, not 190
dither runs        ten reference cycles as before, on ``dll_core_lean`` with the resting TDC's supply current
                   from its operating point added to the power (0.08 uW at tt)
outer runs         four reference cycles on ``dll_core_lean``: the first edge for the period count and two judged
                   decisions, of one sign each
quiet start        4.5 ns in place of 6 ns, because at codes near one period the walk of the fit rests from 3 ns
================== =================================================================================================

``signoff sim signoff/dll.toml loop --corner tt`` then took 23.9 minutes of wall time and 37.6 thread-minutes, with the
whole setup sweep (190 s of it, since the narrow sweep came after this run). It gave the same dither pair as failure
5's run (3/6 and 3/7, -9.3 ps and +12.5 ps at the detector), ``lock_periods`` 0.9942 against 0.9941 and
``clk90_error_ps`` 2.61 ps against 2.64 ps. The analog power fell from 2.875 mW to 2.857 mW and the logic power from
0.785 mW to 0.721 mW, with the code registers' device cut and the logic's changes made between the two runs. The runs
of every corner are listed in ``doc/loop_runtime.rst``.

9. Outer run above the pair at ff_cold
--------------------------------------

In the ``.ci/run`` of commit 438a2bc the settling run at ff_cold held 5/0 and 5/1, at the bottom of coarse 5, and
the low outer run took 4/20, two units below 5/0 carried with the reset value of FPC (22). The line there is about
two fine units longer than at 5/1, because the coarse step at ff_cold is about 17.6 fine units, so the run meant to
read early read late (+58 ps). ``locked`` still held, since the run at 5/0 gave judged early decisions, but the
outer run did not test what it stands for. The settling run did not write FPC at all, unlike the bring-up software.
It now writes FPC by the rule once the mode reads Search (17 at ff_cold, 19 at tt, 23 at ss_hot), prints it, and
the outer codes carry with it (``tworun.offset_code``), so the low outer code at ff_cold is 4/15.

10. Whole form without the power row
------------------------------------

The whole form printed ``power_analog_mw`` alone, so the ``power`` row found no ``power_mw`` and ``make loop`` exited
non-zero on a locked loop. The whole form now fits the model at its corner without a walk (``fit.fit(where,
walk=None)``), takes the logic's power from OpenSTA on the synthesised ``dll_logic`` with the activity of a
gate-level lock around that model, as the two-run form does, and prints ``power_mw`` with both parts
(``loop.whole_figures``). The analog part is the larger of the two starts over their last 64 cycles.
``tests/test_loop.py`` checks the sum in both orders of the starts and fails a missing start or logic power. The
whole form was not run after this change.

11. Revision 4 crossing
-----------------------

With the crossing of revision 4 the code registers copy a word on the four reference edges on which ``clk_ctrl`` is
low, so a word set at a rising edge of ``clk_ctrl`` reaches cells 3 and 4 five edges later and the whole line six
edges later, and ``dll_logic`` samples ``early`` at the rising edge and acts on it there. The transistor cycle runs
hold one code with ``upd`` high and release the divider, so they copy the same word while ``clk_ctrl`` is low, and the
fit's ``dll_core`` runs hold the divider in reset, where ``clk_ctrl`` rests low and the registers copy on every edge
(``doc/notes/model.rst``, section 3). The walk of the fit measured cells 3 and 4 as those that take a new code on its
copying edge, where the registers before revision 4 gave cells 2, 3 and 4.

``signoff sim signoff/dll.toml loop --corner tt`` on the working tree with the registers and the logic of revision 4
(schematic with the extracted fine unit) met every row. It took 18.4 minutes of wall time and 26.9 thread-minutes,
with a peak of 1.63 GB, beside the code register benches of other work. The figures are given below against those of
the CI run of commit ed8b4d8.

=========================== ========================== ==========================
Figure                      Revision 4, tt             ed8b4d8, tt
=========================== ========================== ==========================
``locked``                  1                          1
``tdc_miss_coarse``         0                          0
Dither pair                 2/12, 2/13                 2/12, 2/13
Settling, reference cycles  144.7 (both presets)       144.7
Phase error at the pair     -2.1, +19.4 ps             -2.4, +19.0 ps
``lock_periods``            1.0095 T                   1.008 T
``clk90_error_ps``          4.40 ps                    4.38 ps
``power_mw``                4.297 mW                   3.65 mW
``power_analog_mw``         3.153 mW                   2.89 mW
``power_logic_mw``          1.144 mW                   0.77 mW
=========================== ========================== ==========================

The ten cycles at 2/12 read early on every judged edge and those at 2/13 late, the outer runs (2/10 and 2/15) read
-36.6 ps and +52.6 ps with early and late decisions, and the period count is one in every run. The settling runs
matched the cycle model with no difference. The analog power rose by 0.26 mW with the register clock buffer on
CLK360, the ``clk_ctrl`` buffer and the window enable latches, which switch on every edge, and the logic's by 0.37
mW with the candidate words and the decision multiplexer. ``dll_codereg`` was reworked again after this run, and
the bench was not rerun on the later netlist, nor run at ss_hot or ff_cold.
