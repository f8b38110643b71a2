=============================
Co-simulation build failures
=============================

1. Library named ``.so``
========================

The first ``ngspice vlnggen`` build of the wrapper from ``.sv`` sources wrote
a hidden library called ``.so`` and an object folder ``_obj_dir``. The script
takes the library name from the first argument that ends in ``.v`` and finds
none among ``.sv`` files. ``make cosim`` now links ``rtl/dll_cosim.sv`` into
``build/cosim`` as ``dll_cosim.v`` and passes that name first, which gives
``build/cosim/dll_cosim.so``. Verilator parses the linked file as
SystemVerilog like the others.

2. Port order differs from the declaration
==========================================

In the same build the generated header listed ``ctrl_out`` first, ahead of
``pins_in``, ``fine_out`` and ``mon_out``, although it is declared second.
Verilator groups the ports by storage size, and ``ctrl_out`` is the only 16-bit
one. A deck written in declaration order would have driven the fine code into
the coarse and control pins. The pin order in ``benches/cosim_walk.cir`` is
taken from the header, and ``make walk`` fails if the header and the deck ever
disagree.

3. Read-back sampled the next step
==================================

The first unit test of the read-back check, on a synthetic table with four
points a step, failed on every step because the check took the first row at or
after the sample time, which belonged to the next step in that table. It
passed on the real 5 ps ngspice table only by the density of points. The check
now takes the last row at or before the sample time (``tests/test_cosim.py``).
