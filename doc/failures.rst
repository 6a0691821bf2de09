..
   failures.rst    Design failures met and their fixes

===============
Design failures
===============

Each entry gives what failed, its cause and the fix, in the order met.

1 Behavioural loop kicked by the divider's first edge
=====================================================

The first behavioural loop at tt pulled vctrl to -0.3 V before it
recovered. The XSPICE divider started at a count of zero and raised its
output at time zero, so the PFD saw a divider edge 4 ns before the first
reference edge and drove DN for a whole reference period. The divider now
starts at a count of one, and the reference is placed against the
divider's first counted edge.

2 Timestep too small on the oscillator and divider
==================================================

The oscillator and divider run at tt stopped with a timestep too small on
a ring node whenever the largest step was 4 ps or 5 ps, at the same time
in every run, with Sparse or KLU. With 2 ps or 3 ps it ran through. The
tuning runs use 2 ps.

3 Timestep too small on the reference edge of the whole loop
============================================================

The first whole-loop run at tt stopped at the start of a reference
falling edge (a source breakpoint) with a timestep too small, with trap or
Gear and with Sparse or KLU, also once the source corners were rounded to
whole picoseconds. A largest step of 1 ps or a relative tolerance of 1e-4
ran through. The loop deck uses a relative tolerance of 1e-4 at 2 ps,
which costs less than a 1 ps step.

4 Band-search run too short for the slow bands
==============================================

The first tuning run measured 40 ring cycles in 11 ns, which the middle
band (about 3.1 GHz at tt) does not reach, so the measure failed. The
band search now times ten cycles from the fifth, and only the run at the
chosen operating point waits for two divider edges.
