Loop run time
======================================  ======  =========  =========  ==============================
Run                                     Cycles  Simulated  Wall time  Sharing the machine
======================================  ======  =========  =========  ==============================
Diagnostic start, both presets          90      168.9 ns   33.3 min   two loop starts, short benches
Full start, both presets, final CI run  256     480.3 ns   83.0 min   other benches, first 25 min
======================================  ======  =========  =========  ==============================

2. Rate
-------

The full start of the final ``.ci/run`` ran from 19:05 to 20:28 UTC, 10.4 s of wall time for
each nanosecond of simulated time, against 11.8 s in the diagnostic start, which shared the machine with more runs.
The single-edge decks that measure the line delay at the final codes took 2.2 minutes more. The wall time of one start
is over the 30 minutes a corner for which the specification lets the whole loop stand.

3. Corner plan
--------------

The specification lets the whole loop stand for a corner only where a start takes 30 minutes or less. A start takes
more than that at tt, so the two-run form (a behavioural settling run and ten transistor cycles from lock) is needed at
every corner, and is pending as ``loop_two_run_form``. The whole loop stays at tt as the first lock on transistors.
The register and TDC blocks hold three quarters of the devices, and they are the first place to look for a cheaper
deck.

4. Failures
-----------

The first full start at tt was stopped by the bench's 60-minute time-out in ``signoff/dll.toml`` and gave no figure.
The time-out now stands at 180 minutes, so a start on a machine shared with the other benches still finishes. The
first starts that did finish, at 90 cycles, showed the register failure recorded as failure 7 in
``notes/codereg_failures.rst``.
