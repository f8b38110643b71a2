=================================
Carry settings by boundary parity
=================================

1. Design
=========

A carry moves the coarse code by one and the fine code by FPC units the other
way, and it should move the line by about the one fine step it replaces. The
FPC register holds two fields. FPC_EVEN serves the carries across a boundary
whose lower coarse code is even (0/1, 2/3, ...), and FPC_ODD those whose lower
coarse code is odd (1/2, 3/4, ...), in both directions. ``dll_ctrl`` takes the
field of the boundary it crosses (``doc/notes/logic_ctrl.rst``, section 5), and
both fields cross into ``clk_ctrl`` in one word (``doc/notes/logic_regs.rst``,
section 4).

Software writes both fields in one access once the TDC pass has loaded the
coarse code, from the rule ``fpc(tdc_code, frequency)`` of ``model/fpc.py``.
For each TDC code and frequency the rule takes the boundary below the code and
the boundary above it, and sets the field of each parity by the minimax of
``doc/notes/model.rst``, section 4, over the corners that share the code there.

2. Cause
========

The model bench was fitted again at tt, ss_hot and ff_cold once the fine unit
was drawn, with ``dll_fine`` simulated from its extracted layout and the other
blocks from the schematic (``signoff sim signoff/dll.toml model --corner
CORNER``, fit files ``fit/fit.json`` of each run folder). On these fits the
coarse step of the line alternates between boundaries above even and above odd
coarse codes. The steps of one cell at ff_cold are given in the table below
(model figures fitted on the extracted fine unit), with the FPC that would suit
each boundary alone.

========= ========================= ======================= ============ ==================
Boundary  Coarse step a cell, ps    Fine step a cell, ps    Ratio        Best FPC alone
========= ========================= ======================= ============ ==================
3/4       66.3                      3.74                    17.7         19
4/5       56.9                      3.83                    14.9         16
5/6       66.3                      3.79                    17.5         18
6/7       56.8                      3.66                    15.5         16
========= ========================= ======================= ============ ==================

At tt the even boundaries 2/3 and 4/5 want 18 and the odd ones 1/2 and 3/4
want 21 and 20. The loop in lock carries across both boundaries of its TDC
code, one even and one odd, so a single FPC leaves at least one of them far
from its step. With the single-FPC table regenerated from the new fits, the
model bench's carry drift at ff_cold moved the line by -2.17 fine steps at the
carry between coarse 4 and 5, over the limit of two steps of
``model_carry_jump``.

3. Fix and result
=================

FPC was split into the two fields of section 1, and ``model/fpc_table.json``
was regenerated from the three fits with ``python3 -m model.fpc FIT_tt
FIT_ss_hot FIT_ff_cold``. The new table is given below.

======== ============== ======== =======
TDC code Band, MHz      FPC_EVEN FPC_ODD
======== ============== ======== =======
1        457 to 533     23       23
2        400 to 456     21       23
2        508 to 533     18       21
3        435 to 507     18       20
4        400 to 434     18       20
4        491 to 533     16       19
5        437 to 490     16       18
6        400 to 436     16       18
======== ============== ======== =======

The table was rebuilt since with stand-ins between the corners (section 4),
which changed its rows and moved the figures of this section.

The carry figures below come from the ``figures`` step of ``benches/model.py``
run on the same three fit files without a new fit, so they are model figures
fitted on the extracted fine unit. The single-FPC column uses the table that
``model/fpc.py`` gave with one field for the same fits, and the two-field
column the table above. Each drift starts two fine steps above fine 0 of a TDC
code of the range, crosses the boundary below it and the one above it and
returns.

======== ============================== ============================== ====================
Corner   carry_jump_steps, single FPC   carry_jump_steps, two fields   carry_lock_drops
======== ============================== ============================== ====================
tt       1.85                           0.57                           0
ss_hot   1.00                           0.50                           0
ff_cold  2.17                           0.49                           0
======== ============================== ============================== ====================

Every carry stays within 0.6 fine steps with two fields, against the limit of
two, and no carry drops LOCK. The ``model`` bench itself was not rerun with the
new table, so the rows ``model_carry_jump`` and ``model_carry_lock`` take these
values only once a run of that bench gives them. On these fits no two corners
give the same TDC code at one frequency, so every row of the table serves one
corner. Where corners do share a code, they share the pair that holds the
worse corner's move down.

The logic bench keeps the case ``carry_parity``. It writes unequal fields in
reset, drifts the period of the tt model across an even and an odd boundary in
lock, compares every edge with the cycle model and fails on a carry that moves
the line over two fine steps. With ``dll_ctrl`` changed to take the other field
for an upward carry (a copy in the build folder), the case failed on 1,008
differences from the cycle model and on moves of +2.75 and -2.85 steps, and
passed on the RTL as built (``make logic``).

4. Parts between the fitted corners
===================================

The rule knows a part only by its TDC code and its frequency, and the table is
built from the three fitted corners. The design review of the change (``doc/design_review.rst``, section 10) ran the
model bench's carry drift on stand-in models that blend the delay and tap
tables of two fits linearly (mix@t, weight t on the second corner), which are
not fits of any corner. Two faults showed there, and the rule was changed for
both.

* A part 1.5 % faster than ff_cold read TDC code 7 at 400 MHz, which had no
  row, and took the reset pair 22/22: its carries moved 5.85 steps and LOCK
  fell four times. The table now spans 300 to 760 MHz, so every code that a
  fit reaches has a row, and such a part takes 16/18 and moves 0.49 steps.
  The rows inside 400 to 533 MHz are unchanged.
* Between tt and ss_hot a code can sit between the band of one corner and the
  band of the other. ``fpc()`` now interpolates each field in frequency
  between the nearest edges of the two bands of that code and rounds it.

The worst carry moves on the blends are given in the table below, from
``build/integ/probe_wide.py`` (a copy of the review's probe) run with the
table of each rule (model figures, fits on the extracted fine unit).

==================== ============================ ===========================
Model                Table of 400 to 533 MHz,     Table of 300 to 760 MHz,
                     nearest band                 interpolated
==================== ============================ ===========================
tt, ss_hot, ff_cold  0.57, 0.50, 0.49             0.57, 0.50, 0.49
tt-ss_hot@0.5        2.00                         2.00
tt-ss_hot@0.6        2.25                         1.96
tt-ss_hot@0.7        2.51                         2.27
tt-ss_hot@0.8        2.79                         1.65
tt-ff_cold@0.4       1.57                         0.88
ff_cold 1.5 % faster 5.85, LOCK fell 4 times      0.49
==================== ============================ ===========================

A part between tt and ss_hot could still move its line by up to 2.27 steps at
a carry with that table. LOCK did not fall in any of these runs. A code and a
frequency do not tell such a part from a fitted corner that reads the same
code, so two changes followed.

* ``dll_ctrl`` learns each field after a carry in lock from the two decisions
  that follow it, one unit a carry and at most four units from the written
  value (``doc/notes/logic_ctrl.rst``, section 5.1). The cycle model does the
  same, so every model run below learns.
* Learning cannot mend the first carry across a boundary, which takes the
  field as written. The table is therefore built from the three fits and from
  stand-ins that blend the tt fit with each other fit at weights 0.1 to 0.9, so
  the minimax of each TDC code and frequency covers the parts between the
  corners that read that code there (``python3 -m model.fpc FIT_tt FIT_ss_hot
  FIT_ff_cold``, on the same three ``fit.json`` files, which give the table of
  the three corners alone exactly as before).

The worst carry moves of the model bench's drift are given in the table below,
from ``carry_run`` of ``benches/model.py`` on the ``fit.json`` of the three
``model`` runs of section 3 and on stand-ins blended from them (model figures,
fits on the extracted fine unit). Each cell gives the worst move over every
carry in lock, and after it the worst over the second carry across each
boundary, which is the first that can take a learned field. The stand-ins at
0.55, 0.65 and 0.75 lie between the weights from which the table was built.

==================== ================= ================= ================= =================
Model                Three corners,    Three corners,    With stand-ins,   With stand-ins,
                     no learning       learning          no learning       learning
==================== ================= ================= ================= =================
tt                   0.57, 0.57        0.57, 0.57        0.84, 0.74        0.84, 0.74
ss_hot               0.50, 0.50        0.50, 0.50        1.00, 1.00        1.00, 1.00
ff_cold              0.49, 0.49        0.49, 0.49        0.49, 0.49        0.49, 0.49
tt-ss_hot@0.5        1.98, 1.98        1.98, 1.03        1.63, 1.10        1.63, 1.03
tt-ss_hot@0.55       2.11, 2.11        1.90, 1.14        1.14, 1.14        1.14, 1.14
tt-ss_hot@0.6        1.95, 1.40        1.95, 1.24        1.24, 1.24        1.24, 1.24
tt-ss_hot@0.65       2.10, 1.55        2.10, 1.37        1.05, 0.55        1.05, 0.55
tt-ss_hot@0.7        2.25, 1.70        2.25, 0.70        1.20, 0.70        1.20, 0.70
tt-ss_hot@0.75       1.35, 0.84        1.35, 0.84        1.35, 0.84        1.35, 0.84
tt-ss_hot@0.8        0.78, 0.74        0.78, 0.74        1.50, 0.98        1.50, 0.74
tt-ff_cold@0.4       0.88, 0.88        0.88, 0.88        0.88, 0.88        0.88, 0.88
tt-ff_cold@0.5       1.37, 1.37        1.37, 1.37        0.76, 0.76        0.76, 0.76
tt-ff_cold@0.7       1.62, 1.34        1.62, 1.00        0.96, 0.96        0.96, 0.96
==================== ================= ================= ================= =================

No run dropped LOCK. With both changes every carry stays within 1.63 steps,
against 2.25 before. Learning brings the second carry within 1.03 steps on
every stand-in between tt and ss_hot, and on the fitted corners it acts on no
carry, because a move between about zero and two steps gives it no verdict.
The price of the wider table is on the fitted corners, whose worst moves rise
from 0.57 and 0.50 to 0.84 and 1.00 steps at tt and ss_hot, since a code there
now shares its pair with the stand-ins that read it at the same frequency.
The first carry is still set by the table alone, so a part further from every
model in the table than these stand-ins can move more on its first carry.

The ``model`` bench prints the worst move on the stand-ins between the tt model
of ``model/tt_table.json`` and its own fit at weights 0.5 to 0.8 as
``carry_blend_steps``, the project row ``model_carry_blend`` (at most two fine
steps). Its runs are given in the table below (``signoff sim signoff/dll.toml
model --corner CORNER`` on the current tree, each fitting its own corner, so
these are fits of this run and not the ``fit.json`` files above).

======== ================= ================== ================== ==================
Corner   carry_jump_steps  carry_blend_steps  carry_lock_drops   carry_blend_drops
======== ================= ================== ================== ==================
tt       0.83              0.84               0                  0
ff_cold  0.49              0.96               0                  0
======== ================= ================== ================== ==================

At tt the stand-ins blend two fits of the same corner, the reference table and
the run's own fit, so that row shows only that the two agree. At ff_cold the
worst move is on tt-ff_cold@0.7 (-0.96 steps at the boundary 4/5). The ss_hot
run, which judges the family of the review, stopped in its fit and gave no
figure (``doc/notes/model.rst``, section 6.3). The ``figures`` step of the bench on the ss_hot ``fit.json`` of section 3, with the
tt model of ``model/tt_table.json`` as reference, gives carry_blend_steps 1.63
(worst moves of -1.63 on tt-ss_hot@0.5, -1.24 on @0.6, -1.20 on @0.7 and
-1.50 on @0.8, the first carry down from coarse 1 but at 0.6, where it is a
carry down across 1/2) and carry_jump_steps 1.00, with no fall of LOCK (``doc/notes/model.rst``, section 6.3).

5. Writes of one value
======================

The APB bus has no byte strobes, so software of the older format that wrote
FPC as one value (16, say) left FPC_ODD at 0, and the pair (16, 0) was put in
use. Every carry across an odd boundary then kept the fine code at its end,
which moves the line by a whole coarse step and drops LOCK.

``dll_regs`` now sends FPC_EVEN in place of an FPC_ODD of 0, and
``model/control.py`` does exactly the same (``fpc_in_use``), so one value
serves both parities as before. The register still reads back as written.
FPC_EVEN of 0 is used as written, which is a misuse but safe
(``doc/notes/logic_regs.rst``, section 5).

The logic bench case ``carry_single`` runs the ramp of ``carry_parity`` with
FPC written in reset as the even field of the rule pair alone. The results of
``make logic`` on the tt model are given in the table below.

============ ============== =============== ======================================== ==========
Case         FPC register   FPC in use      Carry moves, fine steps                  LOCK falls
============ ============== =============== ======================================== ==========
carry_single (18, 0)        (18, 18)        -2.87, +2.75 (1/2), +0.13, -0.57 (2/3)   0
============ ============== =============== ======================================== ==========

Each move must equal the analog model's move for that value at its boundary
within 0.01 fine steps, and carries of both parities must occur in lock.
With the old ``dll_regs`` (a copy in the build folder), the case failed on the
pair in use (18, 0), on moves of -19.66 and +20.55 steps at boundary 1/2 and
on 2,698 differences from the cycle model.
