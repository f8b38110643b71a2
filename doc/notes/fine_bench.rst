=================================
Fine unit bench
=================================

1. Testbench
============

The ``fine`` bench of ``signoff/dll_fine.toml`` (``benches/fine.py``) holds one ``dll_fine`` as signoff gives it in
``$SIGNOFF_NETLIST``, which is the extraction of ``build/layout/dll_fine.gds`` by default and the schematic under
``signoff sim ... --schematic``. The instance is connected by the port names of that netlist. The unit sits between
the coarse line's output gate and the cell's output stage, as in ``dll_cell``, with the parts listed below.

==================== ==========================================================================================
Part                 Circuit
==================== ==========================================================================================
Clock                PWL source with 60 ps edges through 50 ohm, one pulse a fine code
Shaping stage        ``dll_nand2`` with its other input high, as ``xt0`` and ``xr1`` of ``dll_coarse``
Output gate          ``dll_nand2`` as ``xr0`` of ``dll_coarse``, in two decks (below)
Output stage         the two MOSFETs and wire estimate of ``dll_cell``, read from ``cells/dll_cell.spice``
Output load          the next cell's first forward and turn gates and ``c0`` inverter (``cell.next_input``),
                     two ``dll_obuf`` inputs with 50 fF on each output
Code lines           ``f0`` to ``f30`` from PWL sources through ``sky130_fd_sc_hd__buf_2``, as in the ``cell``
                     bench
==================== ==========================================================================================

The output gate switches on its ``b`` input (``t0``) at coarse code 0 and on its ``a`` input (``r1``) at every other
coarse code, with the other input high. The bench runs both as two decks side by side (``turn`` and ``return``).
Each deck steps the fine code from 0 to 31 as a thermometer, units 0 to k-1 on at code k. A unit is on while its
code line is high, because the pmos channel then forms whenever its gate is below ``vdd - |Vtp|``. The code lines
change at the start of each window and the clock rises 400 ps later. A delay runs from the output gate's input
(``drive``) to the output stage's output (``out``) at mid-rail, so it contains the output gate's delay into the units
on ``in``. The edge is named by ``out``, which moves as the cell output does (a falling ``drive`` gives a rising
``out``).

2. Figures
==========

The bench prints the figures below over both decks and both edges. It exits non-zero when a run fails, a window has
no clean edge, or a step is negative or not finite. ``step_max_ps`` is the figure of the row ``fine_step_drawn``
(at most 12 ps at every corner on the extracted layout). The others are printed for this note.

=================== =====================================================================================
Figure              Rule
=================== =====================================================================================
``step_max_ps``     largest delay step between adjacent fine codes
``step_min_ps``     smallest such step
``range_rise_ps``   delay at code 31 less delay at code 0, rising edge, the smaller of the two decks
``range_fall_ps``   the same for the falling edge
``delay_code0_ps``  the longest delay at code 0
=================== =====================================================================================

The delays of every code are written to ``fine_delays.csv`` in the run folder. A comment line of the output gives
the maximum step, a digest of the circuit (netlist and the cell files that the deck includes) and the peak memory.

3. Results
==========

Every figure below comes from ``signoff sim signoff/dll_fine.toml fine --corner CORNER`` at the default step of
2.5 ps (``spice.MAX_STEP``), one corner a call. The schematic rows add ``--schematic`` and ran on
``cells/dll_fine.spice`` without the wire estimate on ``out`` (circuit digest ``4cf2c07dc6fc``). The extracted rows
ran on the Magic extraction of the layout that passed DRC and LVS (``doc/notes/fine_layout.rst``, digest
``33e9a23350ed``).

======== ================ ========= ========= ========== ========== ===========
Corner   Netlist          Step max  Step min  Range rise Range fall Delay at 0
                          (ps)      (ps)      (ps)       (ps)       (ps)
======== ================ ========= ========= ========== ========== ===========
tt       schematic        5.85      3.01      133.6      131.5      157.9
ss_hot   schematic        7.55      3.93      160.2      177.9      209.2
ff_cold  schematic        4.71      2.42      113.9      101.5      129.9
tt       extracted layout 5.60      3.05      132.8      129.4      213.7
ss_hot   extracted layout 7.24      4.15      157.6      175.7      294.5
ff_cold  extracted layout 4.45      2.50      113.8      99.1       175.6
======== ================ ========= ========= ========== ========== ===========

The row ``fine_step_drawn`` is met at every corner on the extracted layout, with 4.8 ps to spare at ss_hot. The
largest step is a falling edge at a unit on ``out``, whose pmos loads the rising ``out`` of the fine driver. The
extraction adds 56 ps (tt) to 85 ps (ss_hot) at code 0 against the schematic, from the wiring on ``in`` and ``out``,
and moves the largest step by less than 0.35 ps.

4. Convergence
==============

The bench reads ``FINE_HALF_STEP=1`` to run at half of ``spice.MAX_STEP``. The table below gives the figure at both
steps, each pair on one circuit. The margin is 12 ps less the figure of the finer run.

======== ================ ============== =============== ======== ====================
Corner   Netlist          Step max at    Step max at     Move     Share of the margin
                          2.5 ps (ps)    1.25 ps (ps)    (ps)
======== ================ ============== =============== ======== ====================
tt       schematic        5.855          5.864           0.009    0.002
ss_hot   schematic        7.546          7.872           0.326    0.079
ss_hot   extracted layout 7.244          7.244           0.001    0.000
======== ================ ============== =============== ======== ====================

Every move is below a tenth of the margin, so the figure is converged at 2.5 ps by the project's rule. The half-step
run was not made at ff_cold, where the margin is largest. The move of the schematic at ss_hot is a change of which step is largest (code 8 to 9 of the ``return`` deck at 2.5 ps, code 5 to 6 of the
``turn`` deck at 1.25 ps) more than a drift of the steps. Single steps moved by up to 0.64 ps and the mean step of
each sweep by 0.013 ps or less.

5. Run times
============

The table below gives the wall time of each ``signoff sim`` call (two ngspice runs side by side) and the analysis
time that ngspice reported, on a machine shared with other benches. Every deck peaked at 0.18 GB.

================ ======== ========== ============= ==================
Netlist          Corner   Step (ps)  Wall (min)    Analysis (thread-min)
================ ======== ========== ============= ==================
schematic        tt       2.5        1.4           2.4
schematic        ss_hot   2.5        1.5           2.7
schematic        ff_cold  2.5        1.7           3.2
schematic        tt       1.25       2.8           5.3
schematic        ss_hot   1.25       2.8           5.4
extracted layout tt       2.5        2.0           3.7
extracted layout ss_hot   2.5        3.5           6.7
extracted layout ff_cold  2.5        2.2           4.1
extracted layout ss_hot   1.25       5.5           10.4
================ ======== ========== ============= ==================

6. Failures met
===============

The first half-step pair at ss_hot moved ``step_max_ps`` by 0.65 ps, more than a tenth of its margin, and every delay
by 7 to 8 ps. The wire estimate on ``out`` had been taken out of ``cells/dll_fine.spice`` between the two runs, so
they saw two circuits. Both steps were run again on the present schematic (section 4), and the bench now prints a
digest of the circuit, so a pair on two circuits can be seen from the output.
