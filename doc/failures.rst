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
falling edge (a pulse corner) with a timestep too small, with trap or
Gear, with Sparse or KLU, and with the corners rounded to whole
picoseconds. A deck of the reference buffer alone with the same pulse
stopped the same way, and one with capacitors in place of the buffer did
not. A relative tolerance of 1e-4 ran through once and stopped at the
next try with the edge moved. Every bench stimulus is now a tanh edge
without corners, and the loop deck runs at the default tolerance.

4 Band-search run too short for the slow bands
==============================================

The first tuning run of the loop bench measured 40 ring cycles in 11 ns,
which the middle band (about 3.1 GHz at tt) does not reach, so the measure failed. The
band search now times ten cycles from the fifth, and only the run at the
chosen operating point waits for two divider edges.

5 Ring stopped by its own operating point at ff
===============================================

With run low, the operating point of the oscillator failed at ff (-40 C),
with gmin and source stepping and with KLU, because leakage at -40 C is
too small to set the floating stack nodes of the stopped ring and of the
static latches. The oscillator, tuning and loop decks now start from zero
with uic and a supply ramp, and the ring starts on a smooth run edge.

6 Deck title read as a failure
==============================

A loop run that had finished was reported as failed, because the deck
title held the word error and the log check matched it. The check now
matches ngspice's own message lines only.

7 Oscillator span narrower than the corner spread
=================================================

The first band plan assumed about 30 % spread of ring speed over the
corners. The spread measured with the vco block deck was about 0.6 times tt at ss and 1.6 to 1.8
times at ff, so the bands were widened to 1.8 to 7.5 GHz at tt. In the oscillator bench
of the sign-off run the slow corner reaches 4.60 GHz in band 0, 2 % above the top of the output
range.

8 Floating band plates drifted
==============================

A band plate whose switch was off floated, and its voltage drifted so
that band 0 moved by 3.5 % over 20 cycles in the vco block deck at tt. Each plate is now tied to its
ring node by a resistor scaled to the plate's weight.

9 PFD reset pulse too long at ss
================================

In the pfd block deck, a resistor in the PFD reset path gave 47 ps at
tt and 63 ps at ss,
against 30 to 60 ps, and barely narrowed the spread because the gate
loads are near 0.5 fF. The reset delay now comes from the gates alone,
43 ps at tt, 58 ps at ss and 33 ps at ff.

10 Lock window with hysteresis
==============================

The first lock window, an arbiter frozen by a C-element, resolved slowly
near the window edge and kept its previous state, which gave edges of
+6.0 and -9.1 ps at tt in the lock_window block deck. Static master-slave sampling flip-flops replaced
it, and the window is now 7.2 to 7.8 ps at every corner.

11 Charge pump up current collapsed at high vctrl
=================================================

An 8-fin hold switch and shared 16-fin steering switches dropped 0.10 to
0.15 V, so the up current fell from 147 to 92 uA near the top of the
window in the charge_pump block deck. A 128-fin hold switch and per-segment switches at a fixed 2 fins
per unit fixed this and also removed a trim-dependent replica error.

12 Pump phase offset from the dump follower
===========================================

A 7.7 mV offset of the follower that holds the dump node at vctrl moved
the segment nodes at each switch-over, for a static phase offset of 2 ps
at ss in the charge_pump block deck. A two-stage follower (offset under 1.6 mV) brought it to -0.2 ps.

13 Duty pump output resistance
==============================

The first duty pump switched its sources straight onto vc, and in the
duty_pump block deck at tt its zero-crossing duty at code 0111 moved from 53.0 % to 41.8 % over vc from
0.15 to 0.55 V. The pump now feeds an integrator whose summing node an
amplifier holds still, with degenerated, always-on sources steered by
group.

14 Combiner output stuck by its latch
=====================================

A full-strength cross-coupled keeper held the combiner node low while the
slow ramp crossed, so the output never switched. A static C-element whose
keeper paths pass through both inputs replaced it.

15 Prescaler false edge
=======================

The first prescaler logic left one TSPC stage with a 1-to-1 transition,
whose dip would have made a false prescaler edge. The logic was derived
again so that no stage-3 output holds 1 across a clock edge.

16 Ring node stop that moves with the step
==========================================

Even with corner-free stimuli, some oscillator and divider runs stopped
with a timestep too small on the first ring node, long after the ring had
started (band 31 at ff stopped at 2 ps and 1.8 ps and ran at 1.5 ps). The
cause is not found. The oscillator bench and the loop benches repeat such
a run with a shorter largest step and say so in their log.

17 Pump release dip in the loop run
===================================

In the loop bench runs of this release, vctrl fell by about 23 mV when the pump
left hold, 1.5 ns before the first compare, because the pump's side of
the hold switch was not at vctrl after the supply ramp. The phase error
grew from 59 to 83 ps in the first cycle at tt before the loop pulled it
in. It is not yet fixed, and the standby exit will meet the same step.

18 Prescaler miscount at low ring rates
=======================================

With mc held low, the prescaler's output period alternates between one
and two ring cycles below about 3 GHz (2.0 GHz at tt, 2.5 GHz at ss),
likely because its first-stage discharge is slow against a long clock-high
phase. This was found with the swallow_counter block deck at low rates.
The loop never runs there, but the band search will visit such bands at
ss. It is not yet fixed.

19 Cut charge pump lost lock in the loop
========================================

A charge pump cut from 171 to 80 devices (trim moved into the bias path,
one output device a side, the down bias driven by the replica amplifier)
passed its block deck at tt, ss and ff. In loop bench runs at tt and ss, with a swallow
counter cut from 120 to 60 devices in the same run, vctrl rose by about
30 mV within 15 ns and stayed there while the divider ran ahead, at tt and
at ss, so the phase error grew by 25 ps a cycle. The likely cause is the
replica loop that sets the down bias, which needs 20 to 40 ns to settle
after a vctrl step and so cannot follow the pump's one-sided pulses. The
loop run does not separate the two blocks. The first cuts are kept.
