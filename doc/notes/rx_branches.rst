=================================
dll_rx branch matching
=================================

1. Design
=========

``dll_rx`` receives the clock from the pad with one inverter into a single
``clk0`` node, and four equal inverters drive the branches from that node, so
every branch is in phase with the pad. The input and branch drivers use lvt
nmos. ``clk0_line``, ``clk0_out`` and ``clk0_pd`` are matched, because their
skews enter the CLK90 error (``clk0_line`` against ``clk0_out`` with weight 1,
``clk0_pd`` against ``clk0_line`` with weight 1/4). ``clk0_aux`` is not
matched. The block has 18 transistors, 8 of them in the replica loads below.

The ports are listed in the table below.

=============== === ==========================================================
Port            Dir Load
=============== === ==========================================================
``pad``         in  clock from the package, 50 ohm source
``clk0_line``   out input of cell 1 (``dll_cell``)
``clk0_out``    out input of the CLK0 ``dll_obuf``
``clk0_pd``     out ``ref`` of ``dll_bbpd``
``clk0_aux``    out ``clk`` of ``dll_div8`` and ``clk`` of ``dll_tdc``
=============== === ==========================================================

2. Load matching
================

Each matched branch carries one cell input, one buffer input and one detector
``ref`` input, real or dummy, so the branches stay matched when any of those
inputs is resized. The receiver holds the replicas of the detector input
itself. The core must place the dummies listed in the table below, beside the
real loads and on wires of equal length.

=============== ===================== ====================================================================
Branch          Real load             Dummies
=============== ===================== ====================================================================
``clk0_line``   cell 1                ``dll_obuf`` (output open), ``dll_bbpd`` ref replica in ``dll_rx``
``clk0_out``    CLK0 ``dll_obuf``     cell input, ``dll_bbpd`` ref replica in ``dll_rx``
``clk0_pd``     ``dll_bbpd`` ref      cell input, ``dll_obuf`` (output open)
=============== ===================== ====================================================================

A dummy cell input is two ``dll_nand2`` with input ``a`` on the branch, one
with ``b`` tied high and one with ``b`` tied low, as the first forward and
turn gates of the coarse line are, one of them enabled. The replicas in
``dll_rx`` must be kept equal to the ``ref`` devices of ``dll_bbpd``.

3. Failures
===========

With only the detector on ``clk0_pd``, the skew of ``clk0_pd`` against
``clk0_line`` was -2.6 ps at tt and -3.1 ps at ss_hot once the ``dll_nand2``
pfet grew from 1.0 to 1.4 um (``signoff sim signoff/dll.toml rx --corner
CORNER``, schematic). A trim capacitor would have had to follow every change
of the cell, so the branches are now matched by composition as above.

The first bench loaded ``clk0_aux`` with the whole ``dll_tdc`` and did not
finish within the signoff time limit at tt. The TDC clock reaches only its
launch and strobe flops, so two kit ``dfxtp_1`` clock pins stand in for it.

4. Results
==========

The bench drives ``pad`` at 533 MHz through 50 ohms with 80 ps edges for ten
cycles at the edge step of ``benches/spice.py`` (2.5 ps). Cell 1 runs at
coarse code 2 and fine code 15 and is loaded by the CLK90 buffer and the next
cell's input gates. The dummies of section 2 are in place, and ``fb`` of the
detector is driven from the CLK0 buffer output so that its input pair
switches. Skews are taken at mid-supply on rising edges, which the detector
and the CLK90 error use. Falling-edge skews are printed as well
(``skew_line_out_fall_ps``, ``skew_pd_line_fall_ps``) and stay within 0.3 ps
at every corner. The table below gives the schematic results of the ``rx``
bench in the ``.ci/run`` of commit 438a2bc (``signoff run signoff/dll.toml
-j 8``), with the ngspice analysis time and the wall time that the bench
prints for its one run. The skews are those of the earlier runs with
``signoff sim signoff/dll.toml rx --corner tt,ss_hot,ff_cold -j 2`` to the
hundredth of a picosecond. The times are longer because the CI run shared the
machine with up to seven other jobs.

=========== ================== ================== =============== ============== ==========
Corner      Line minus out, ps Pd minus line, ps  Pad to line, ps Thread-minutes Wall, min
=========== ================== ================== =============== ============== ==========
tt          -0.05              -0.10              89.1            1.70           1.75
ss_hot      +0.01              -0.44              108.3           1.68           1.74
ff_cold     -0.11              +0.34              74.0            1.85           1.90
=========== ================== ================== =============== ============== ==========

The CI run folders do not record memory. In the earlier runs the largest
ngspice process of the three corners held 0.36 GB (peak resident size). The
bench is within its budget of 5 thread-minutes and 20 minutes of
wall time a corner, and its step is the project's edge step, so no half-step
run is needed. ``doc/notes/solver_study.rst``, section 6, holds the runs at
2 ps and 1 ps.

5. Corner crossings
===================

The bench ran once outside CI at the four crossings of
``signoff/crossings/dll.toml``. ``doc/crossings.rst`` gives the command and the
figures.
