=================================
dll_fine layout
=================================

1. Design
=========

The fine unit is drawn by ``layout/dll_fine.tcl``, one Magic script that
places the kit's generated devices (``magic::gencell``) and paints every wire,
tap and label at fixed coordinates. It holds the driver inverter and the 31
capacitor units of ``cells/dll_fine.spice`` with the schematic's sizes, and
LVS matches all 33 devices and 35 ports. The layout is 20.3 by 9.4 um.

The capacitor units stand in three rows at one column pitch of 1.6 um. The two
upper rows hold the 21 units on ``in`` (11 and 10 units, w 0.58 um, l 0.35 um)
and the lower row the 10 units on ``out`` (w 0.66 um, l 0.5 um). Every row has
its gate bus on metal1 above it, so a unit on ``in`` and a unit on ``out``
carry the same length of bus. Below each unit a metal1 strap joins source and
drain, and a via takes it to the unit's own code line on metal2. The code
lines run down to the bottom edge on three tracks per column, one per row.

The driver stands at the left end of the rows, its pmos in the rows' nwell and
its nmos below the nwell on one poly gate. ``in`` enters at the pmos gate
contact and reaches the two upper buses through a 2.2 um metal1 spine. The
joined drains form ``out``, which continues straight into the bus of the
lower row. The vdd rail runs along the top edge over the nwell tap, which ties
the nwell of every pmos, and the vss rail along the bottom edge over the only
substrate tap, beside the nmos.

The ports are listed in the table below, in the order of the schematic.

================== ======= ==============================================
Port               Layer   Place
================== ======= ==============================================
``in``             metal1  spine left of the capacitor rows
``out``            metal1  joined drains of the driver
``f0`` to ``f30``  metal2  bottom edge, one line per unit
``vdd``            metal1  rail along the top edge
``vss``            metal1  rail along the bottom edge
================== ======= ==============================================

2. Results
==========

The figures below come from the extracted layout (Magic, capacitance only),
from ``signoff run signoff/dll_fine.toml --only drc,lvs,pex`` and ``signoff
extract signoff/dll_fine.toml dll_fine``, with the net totals summed by
``layout/fine_caps.py`` from ``build/extracted/dll_fine.spice``. Every total
includes the coupling to other nets.

========================== ================ ====================================
Figure                     Value            Note
========================== ================ ====================================
Magic and KLayout DRC      0 errors         antenna and density rules not run
netgen LVS                 matched          33 devices, 35 ports
``dll_fine.area_um2``      191.56 um²
``dll_fine.wiring_fF``     55.71 fF         17.8 fF of it between vdd and vss
Wiring on ``in``           9.54 fF          21 units, 0.45 fF a unit
Wiring on ``out``          6.79 fF          10 units and the driver drains
Wiring on a code line      1.11 to 1.66 fF  ``f0`` 1.55 fF, lower row shortest
========================== ================ ====================================

The wiring of ``out`` replaces the 2 fF estimate that the schematic carried
before the layout was drawn. The wiring of ``in`` was not estimated before.
About 3.9 fF of it is coupling to the code lines, mostly from each unit's
gate to its own strap and code line. It does not change with the code because
every code line is driven. The
delay step ``fine.step_max_ps`` on this extraction is measured by the ``fine``
bench of ``signoff/dll_fine.toml`` and is not given here.

3. Commands
===========

``make layout`` runs the script in batch Magic with the kit's magicrc inside
``build/layout`` and writes ``build/layout/dll_fine.gds`` (2 s). The checks
take 9 s and about 0.4 GB. ``plots/plot_fine.py``, run with
``$PYTHON_EXE``, draws ``doc/fine_layout.png`` from the GDS with a 5 um scale
bar.

::

    make layout
    signoff run signoff/dll_fine.toml --only drc,lvs,pex
    signoff extract signoff/dll_fine.toml dll_fine
    python3 layout/fine_caps.py build/extracted/dll_fine.spice
    $PYTHON_EXE plots/plot_fine.py build/layout/dll_fine.gds doc/fine_layout.png

4. Planted fault
================

``tests/faults/fine_code_line_open.patch`` leaves out the via from the strap
of unit 7 to its code line, a slip that DRC does not see. On a patched copy
of the project (``make layout``, then ``signoff run signoff/dll_fine.toml
--only drc,lvs``) DRC stayed clean and LVS failed with port ``f7`` lacking the
two terminals of its unit and one unmatched net in the layout. The
``faults`` check of ``signoff run signoff/dll_fine.toml`` caught it (1 of 1
items passed, 10 s).

The circuit fault of ``signoff/dll.toml``, ``cell_units_on_output``, was a
patch to ``cells/dll_fine.spice`` while the benches simulated the schematic.
Once they simulated the extraction, the patch no longer reached them, and the
``.ci/run`` of commit b486880 reported that no item of ``fine_range`` went
from pass to fail. The same slip is now planted in the layout script: the
gate bus of the two rows on ``in`` is wired to the driver drains, with the
``in`` port moved onto the driver's gate contact, and the fault rebuilds the
layout (``build = "make layout"``). On a copy with the patch, ``signoff sim
signoff/dll.toml cell --corner ss_hot`` read ``fine_range`` 0.59 coarse
steps against 1.2, and ``signoff extract`` refused the layout against the
schematic (port ``in`` lacking 21 gates, port ``out`` holding 21 more).

5. Layout failures
==================

1. Every device landed at half its intended place, which gave several hundred
   DRC errors and overlapping units. ``snap internal`` also sets the units of
   ``getcell`` to internal units, while the script gave it lambda. The script
   now sets ``units internal`` itself and converts every coordinate from um.
2. The vdd strap of the driver pmos stood 0.065 um from the pmos source strip
   (metal1 spacing 0.14 um), because the generator draws the strip 0.335 um
   from the device centre. The strap was moved 0.1 um to the left.
