=================================
TDC replica offset in the loop
=================================

1. Design
=========

The TDC loads the largest coarse code whose line delay at fine 0 is shorter than one period. Its replica stands for
the line, so the code it reads is right only as far as the replica's tap boundaries track the line inside
``dll_core``. The offset of tap k is

``offset_k = T_k - D(k, 0)``

where ``T_k`` is the shortest launch-to-capture period at which tap k reads set and ``D(k, 0)`` is the rising delay
of the line in ``dll_core`` from ``clk0_line`` to CLK360 at coarse k, fine 0. A negative offset means that the
replica is faster than the line, so the tap reads set at a period shorter than the line delay it stands for, and the
TDC can read one code high.

2. Measurement
==============

Both terms come from the fit of the ``model`` bench (``benches/fit.py``). ``T_k`` comes from the TDC pass of the
``dll_tdc`` instance inside ``dll_core`` at 533 MHz, with the receiver branch, the line, the divider and the
detector around it, as the loop runs it, and from the setup time of a kit flop on the strobe net at the same corner.
``D(k, 0)`` comes from the line table of the same fit: the cell deck mapped onto the line in ``dll_core`` by the
codes measured there. The taps next to the locked coarse code are the ones that decide the landing row, and the
offsets at those taps are listed with the landing margins in section 3.

3. Results
==========

The table below gives, for each corner and frequency, the TDC code that the model reads, the coarse code of the
hold after lock from reset, the offsets of the two taps around that code, how far the period could move before the
code flips, and how far every tap boundary would have to move for the TDC to miss the locked code by two steps. The
last column spans the offsets of every tap that the replica edge reached. The figures come from the schematic, in
``signoff sim signoff/dll.toml model --corner CORNER`` (the tt run through ``make model-table``), with the cells as
they stood in the working tree at the time of each run and MAX_STEP at 2.5 ps.

=======  ===  ========  =============  ===============  =================  ==============  =============  ===============
Corner   MHz  TDC code  Locked coarse  Offset at c, ps  Offset at c+1, ps  Code flips, ps  Miss of 2, ps  Taps 0 to 9, ps
=======  ===  ========  =============  ===============  =================  ==============  =============  ===============
tt       533  3         3              -30.6            -41.6              140             456            -42 to -25
         400  5         5              -29.9            -40.1              121             437
ss_hot   533  1         1              -31.7            -40.4              25              456            -56 to -32
         400  3         3              -38.7            -46.5              168             599
ff_cold  533  5         5              -22.2            -42.6              39              282            -44 to -20
         400  7         7              -28.2            -44.4              81              323
=======  ===  ========  =============  ===============  =================  ==============  =============  ===============

Every offset is negative: the replica is 20 to 56 ps faster than the line in ``dll_core`` at every corner. The line
in ``dll_core`` is longer than four lone cells by 33 to 69 ps (the line map of ``doc/notes/model.rst``), and the
replica, built from the same gates with the line's loads but without the receiver branch and the register clock
buffers, follows the lone cells. The offsets alternate by about 10 ps between odd and even taps, and at ss_hot they
grow by about 3 ps a tap. The TDC reads the locked coarse code at 400 and 533 MHz at every corner, so the miss is 0.
The closest case is ss_hot at 533 MHz, where the period lies 25 ps below the boundary of tap 2. A replica faster by
25 ps more would read code 2 there and miss by one step, which the specification's landing limit allows. A miss of two
steps needs every boundary to move by 282 ps or more (ff_cold, 533 MHz).

4. Centring
===========

The offset is stated as the TDC's error and has not been centred. Centring would slow the replica's launch by
about 35 ps at tt, for example with one more ``dll_nand2`` in series on the ``start`` net of ``cells/dll_tdc.spice``
ahead of the first replica cell, a gate delay that tracks the corners as the line does. That would take the offsets
near the lock codes to within about 10 ps of zero and leave the growth over the taps at ss_hot. It was neither made
nor simulated here, and the replica's cells are being changed by their owner, so the offsets above hold for the
replica as it stood in these runs.
