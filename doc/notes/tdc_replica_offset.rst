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

Both terms come from the fit of the ``model`` bench (``sim/fit.py``). ``T_k`` comes from the TDC pass of the
``dll_tdc`` instance inside ``dll_core`` at 533 MHz, with the receiver branch, the line, the divider and the
detector around it, as the loop runs it, and from the setup time of the TDC's sampling latch at the same corner (the
setup probes of the ``tdc`` bench).
``D(k, 0)`` comes from the line table of the same fit: the cell deck mapped onto the line in ``dll_core`` by the
codes measured there. The taps next to the locked coarse code are the ones that decide the landing row, and the
offsets at those taps are listed with the landing margins in section 3.

3. Results
==========

The table below gives, for each corner and frequency, the TDC code that the model reads, the coarse code of the
hold after lock from reset, the offsets of the two taps around that code, how far the period could move before the
code flips, and how far every tap boundary would have to move for the TDC to miss the locked code by two steps. The
last column spans the offsets that the fit stores (``replica_offset_s`` in the notes of ``fit/fit.json``), which
cover the taps of the cell rows it measured below the last tap that the replica edge reached. The figures come from
the ``model`` bench in the ``.ci/run`` of commit 438a2bc (``signoff run signoff/dll.toml -j 8``, schematic, MAX_STEP
at 2.5 ps). They replace the figures of earlier ``signoff sim signoff/dll.toml model`` runs on an earlier replica
and fit, which read offsets of -20 to -56 ps.

=======  ===  ========  =============  ===============  =================  ==============  =============  ====================
Corner   MHz  TDC code  Locked coarse  Offset at c, ps  Offset at c+1, ps  Code flips, ps  Miss of 2, ps  Stored taps, ps
=======  ===  ========  =============  ===============  =================  ==============  =============  ====================
tt       533  3         3              +18.1            +9.1               100             418            +4.7 to +22.5 (1-6)
         400  5         5              +22.5            +13.8              78              396
ss_hot   533  1         1              +21.7            +12.7              75              507            +6.3 to +21.7 (0-4)
         400  3         3              +14.3            +6.3               117             549
ff_cold  533  5         5              +10.0            -1.6               0               239            -3.4 to +17.9 (1, 4-8)
         400  7         7              +11.8            -3.4               125             368
=======  ===  ========  =============  ===============  =================  ==============  =============  ====================

The fit of the ``loop`` bench in the same ``.ci/run`` measures the line in the core again around the lock code at
533 MHz (the walk of ``sim/fit.py``), and its stored offsets are given in the table below. Both fits read the
same TDC word at every corner.

=======  ========================================  ===========================
Corner   Stored offsets, ps (tap)                  Model fit at the same taps
=======  ========================================  ===========================
tt       +6.1 (1), -2.2 (2), +11.3 (3), +2.3 (4)   +13.0, +4.7, +18.1, +9.1
ss_hot   +10.1 (0), +15.6 (1), +8.3 (2), +4.9 (4)  +17.6, +21.7, +12.7, +6.3
ff_cold  +17.3 (1), +2.3 (4), +16.9 (5), +1.5 (6)  +17.9, +0.6, +10.0, -1.6
=======  ========================================  ===========================

The two fits differ by up to 7.5 ps at one tap, which is the accuracy of these offsets. The offsets near the lock codes
are now mostly positive: the replica is up to 22.5 ps slower than the line in ``dll_core``, so the tap reads set at a
period longer than the line delay it stands for and the TDC can read one code low. The replica has been redesigned
since the earlier runs, with a second buffer input a cell, sampling latches and two delay gates ahead of the strobe
(``doc/notes/tdc_replica.rst``, section 3). That change was expected to bring the offsets at taps 3 and 4 at tt to
about +3 and -10 ps, and the two fits read them 8 to 19 ps later. The offsets alternate by 8 to
15 ps between odd and even taps at tt and ff_cold, and at ss_hot they fall by about 3 ps a tap.

The TDC reads the locked coarse code at 400 and 533 MHz at every corner in both fits, so the miss is 0. The closest
case is ff_cold at 533 MHz. There the captured word (``00000111111``) disagreed with the measured boundary of tap 5,
and the fit held that boundary to 0.1 ps below the period (``tdc_bounds_adjusted`` = 1 in the notes of both fits), so
the period lies on the tap 5 boundary within the timing accuracy of the TDC pass and the code flips 0 ps away. A
replica slower by a few picoseconds would read code 4 there and miss by one step, which the specification's landing
limit allows. The ``tdc`` bench, which drives the TDC alone from its own clock source, read code 4 at 533 MHz at
ff_cold. A miss of two steps needs every boundary to move by 239 ps or more (ff_cold, 533 MHz).

4. Centring
===========

The offset is stated as the TDC's error and has not been centred. The earlier runs suggested slowing the replica's
launch by about 35 ps at tt, for example with one more ``dll_nand2`` on the ``start`` net of ``cells/dll_tdc.spice``.
With the present offsets that change would move the boundaries near the lock codes further from the line, so it is
not proposed. The offsets near the lock codes span -3.4 to +22.5 ps, so no single shift of every boundary brings
them all within 10 ps of zero. No centring change was made or simulated here, and the offsets above hold for the
replica of commit 438a2bc.
