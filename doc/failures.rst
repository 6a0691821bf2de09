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

In the loop bench runs of the first release, vctrl fell by about 23 mV
when the pump left hold, 1.5 ns before the first compare, because the
pump's side of the hold switch was not at vctrl after the supply ramp.
The phase error grew from 59 to 83 ps in the first cycle at tt before
the loop pulled it in. In a release deck at tt with the loop deck's
timing, the dump node sat near 6 mV at 3.7 ns. The bias amplifier's
200 fF compensation held the pump bias back for 10 ns, the replica loop
rang with a 3 ns period, and the two dump followers could source only
28 uA against the whole down current. One follower with a 390 uA
pull-up, 40 fF of compensation and a faster replica loop now settle about
3.5 ns after the ramp, and the step at release was under 0.7 mV at every
corner in the charge_pump block deck. The loop bench prints it (0.24 mV
at ff in a loop bench run of this release).

18 Prescaler miscount at low ring rates
=======================================

With mc held low, the prescaler's output period alternated between one
and two ring cycles below about 2.0 GHz at tt and 2.5 GHz at ss, found
with the swallow_counter block deck at low rates. The cause was charge
sharing in the first stage. The node between the q2 and mc devices
charged high while mc was low, and q2 rising after a clock edge shared
that charge onto a1, which floats low while the clock is high. a1 rose to
about 0.25 V and slowly discharged b1, which made a second output edge in
a long clock-high phase. The mc device now sits next to a1 and the q2
device next to ground, with no device added. In a scratch sweep deck from
0.8 to 6.5 GHz the repaired prescaler divides by exactly 2 and 3 at tt,
ss and ff, at both temperature ends and at the fast-hot crossing, and the
divider bench finds no miscounting band at any corner.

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

20 Divide by 17 at the fast-hot crossing
========================================

At ff devices, 125 C, 0.665 V and passives at 0.8, the loop bench tuned
band 25 to 4.504 GHz but the divider gave 17 ring cycles a period, so the
loop ran away. The charge sharing of entry 18 is stronger when hot and
made the prescaler miscount at divide-by-2 up to 4.5 GHz there, so N = 18
gave 17 and N = 14 gave 10 to 11. After the repair of entry 18 the loop
bench locks at that crossing with 4.24 ps and a divider period of
4.0005 ns (18 ring cycles).

21 Divider bench counted a settling edge
========================================

At ss and 125 C the divider bench released reset at 0.30 ns while the
stopped ring's held node was still charging after the supply ramp, and
that rise was counted as a ring edge. Reset is now released at 0.60 ns,
the ring starts at 0.65 ns, and the bench fails if the ring output moves
in between.

22 Nested continue in an ngspice control loop
=============================================

ngspice 45 applied a continue inside a nested while to the outer loop. A
forced short run of the divider deck then looped without end on band 0.
The deck now uses if and else only.

23 Timestep stops of the prescaler decks at ff
==============================================

Prescaler-only decks stopped with a timestep too small at 2 to 3 ps
steps at ff and -40 C and ran at 1 ps. The block decks use 1 ps for the
prescaler and 1.5 ps for the counter as their largest step. An 8 ps
step in the divider bench ran faster at 125 C but stopped most runs at
-40 C and hid a marginal false edge of the first prescaler, so the bench
starts at 3 ps.

24 Upper controller outputs lost in co-simulation
=================================================

The first co-simulated manual start read band 0 and trim 51 for a
written 45 and 19, while sel was right. The d_cosim shim for Verilator
tests output bits with a 32-bit shift, so bits above 31 of the 38-bit
output vector were lost. reg_rdata was taken out of the vector, which is
now 30 bits wide, and register reads are checked in the logic bench
only.

25 Standby synchroniser against the wake time
=============================================

Two rising-edge synchroniser stages on the standby pin would put run up
to 12 ns after the pin falls, past the 10 ns wake limit. The second stage
now uses the falling edge of the reference, so exit starts within 8 ns of
the pin. The logic bench checks this at eight phases.

26 Gated force ladder
=====================

The first force block switched its ladder on and off with a PMOS head
and an NMOS foot to save power. Their resistance of about 300 ohm each
sat in the divider, so the taps read 29 mV high and 19 mV low and the
0.2 V gain step shrank by about a quarter. The ladder now stays on and
draws 125 uA (about 88 uW at tt).

27 Frequency counter too slow at the slow corner
================================================

The first frequency counter, a 4-bit low part and a 10-bit incrementer
with reset flip-flops, missed 3.25 GHz by 115 ps in a Yosys and OpenSTA
check against the slow ASAP7 cells with ideal clocks. It is now split
into 4-bit groups with registered carries and no reset on the data
flip-flops, which gave 29 ps of slack in the same check (not the flow).

28 Manual write on the decision edge
====================================

After recalibration was allowed to close directly on manual codes, a
CTRL write on the fifth edge after reset, the edge on which the sequencer
decides, still skipped calibration. The logic bench's case at the window
edge caught it, and writes on that edge are now refused.

29 Impulse sensitivity read at the wrong phase
==============================================

The first impulse sensitivity run read the kick phase on the untouched
ring, and all kicks had one sign, so the phase shifts piled up and 8 fC
kicks left a gap from 0.68 to 0.88 of a cycle. The phase is now read on
the kicked ring, the kick sign alternates, and each point is weighted by
its share of the cycle. Sensitivity from 2 fC and 8 fC kicks then agrees,
and the tt jitter estimate moved from 0.690 to 0.684 ps.

30 Singular matrix in pump operating points
===========================================

The pump noise deck with both sides off at tt, N = 14, with mismatch
seed 14, hit a singular matrix during gmin stepping. A 1 Tohm rshunt on
every node of the pump and noise decks removes it without changing any
current.

31 Behavioural loop quantised and offset
========================================

At 2 ps steps the XSPICE bridges quantised the model's divider edges in
2 ps steps, and with 1 ps logic delays and unequal bridges the model
settled toward a phase error of a few ps. The model now runs at 0.5 ps,
every logic delay is 10 fs, and both edges are read after the same
bridge.

32 Seed option ignored
======================

A .option seed placed after the corner header was ignored, because
ngspice keeps the first seed it reads. The model's seed decks now draw
their offsets in Tcl with the project's mismatch library, in the same
order as the offset bench, so they no longer use ngspice's seed.

33 Offset from single current-setting devices
=============================================

The offset bench at tt gave about 25 ps of static phase offset at the
worst of 16 seeds with the first pump. Operating-point sensitivities put
12 ps rms on the replica, base and segment devices, all in weak
inversion, and about 3 ps rms on the dump follower's offset, which moves
the segment nodes at each switch-over by 0.15 to 0.45 ps per mV. Denser
mirrors, the replica in 8 separate units and split bias devices brought
the worst seed to 8.3 ps, still above 3 ps.

34 Self-balancing pump replica
==============================

Driving the replica amplifier from the dump node, so that the main
devices balance themselves, removed the replica but left up to 20 mV of
dump offset from the loop's finite gain, and 7 seeds gave up to 16 ps of
offset in the offset bench. It was dropped.

35 Replica error at the ends of the window
==========================================

The replica amplifier's finite gain left 4 mV of error at vctrl 0.20 V
and -11 mV at 0.50 V at tt, which gave 1.8 ps of offset at ss. Doubling
its gain brought ss to 1.44 ps. ff at 0.20 V stays at 1.84 ps, and a
larger replica capacitor (640 fF) slowed settling too much.

36 Offset bench probe disturbed at ss
=====================================

Two settling cycles after each vctrl step left the first probe of the
offset bench disturbed at ss. The bench now waits three.

37 Duty pump replica start-up
=============================

From zero the duty pump's reference and down bias took over 20 ns to
settle (1 pF on the bias against a 13 kohm load, 4 pF on the reference),
so the duty loop ran open and the duty climbed from 55 to 84 % in the
corrector bench at tt. The follower now has 32 fins and 4 kohm, the bias
line has no capacitor and the reference has 1 pF.

38 Integrator amplifier without gain
====================================

The duty integrator's summing node drifted 45 mV below the reference and
vc moved the wrong way, because the 50 uA tail sat in triode and the
40 nm loads gave a gain near one. The amplifier now has a resistor tail,
100 nm loads and smaller capacitors.

39 Duty offset from the output buffer
=====================================

The settled duty at code 0111 was 52.2 % at tt. The buffer widened both
ck (1.9 points) and ckb (0.7 point), and a pump sensing both reads only
their difference. Sensing ck alone through a local complement gave
50.3 %.

40 Code-dependent gain error from the duty dump
===============================================

The dump current of the duty pump swung from 35 to -40 uA over the codes
and the dump sat 16 to 34 mV off the summing node, which gave -0.94 and
1.08 points at codes 0000 and 1111 in the duty_pump block deck. Running
every unit at all times and steering unselected groups to the dump keeps
the dump current at one unit at every code and gave -0.48 and 0.46.

41 Shorted balance load and floating group node
===============================================

A MOS gate load with drain, source and bulk tied stopped the transient
at an internal node, so the ckb balance load is now a dummy inverter.
The node between two open switches of an unselected group floated and
the operating point failed, so a 1 Mohm tie to the dump holds it.

42 Duty loop relaxation at ss
=============================

The slope modifiers toggled only for vc from 0.30 to 0.35 V at ss, and
with the amplifier tails in triode the duty loop oscillated between
stuck outputs. A 25 kohm ramp floor, resistor tails and wider pairs made
ss settle. A 15 kohm floor reached only 47.6 and 54.0 % from 35 and 65 %
ring duty at ff and 3.5 GHz and was rejected. The slow-cold crossing
still oscillated, and the vc clamp came later (entry 55).

43 Duty seed spread from single-device amplifiers
=================================================

The first seeds gave 47.8 % (seed 2, still moving at the end of its
window) and 50.8 and 51.2 % (seed 1) at code 0111 at tt. Splitting the
pump amplifiers' pairs and loads, the dump follower and the clock-sense
inverter into four instances brought seeds 1 to 6 to 49.9 to 51.2 %.

44 Corrector pump-current deck convergence
==========================================

The static operating points of the corrector bench's pump-current deck
meet a singular matrix in gmin stepping on some mismatch seeds. Holding
the dump, a 1 Tohm shunt and retries with other shunt and gmin settings
help on some seeds but not on seeds 7 and 13, so the bench stops at tt.
This is not solved.

45 Start error short at ss
==========================

With the controller in the loop deck and the ring started about 24 ns
into the run, the loop bench at ss started from 42.9 ps against the
50 ps that lock_start asks, with the reference placed 58 ps ahead of the
divider's predicted first edge. A tuning run with the same late start
moved that edge by 4.4 ps only, so the shortfall comes from the
reference path at ss. The reference is now placed 75 ps ahead.


46 Calibration model trimmed one code low
=========================================

The first oscillator model of the calibration run took a least-squares
quadratic through all five tuning levels of the chosen band. Its step
between the two gain levels came out 3 % above the ring's own (110.4
against 107.0 counts at tt, N = 14), so the controller trimmed to 13
instead of 14. The model now takes the quadratic through the two gain
levels and the centre, which matches the ring at the force taps.

47 Controller outputs read as a missing band
============================================

The controller's outputs read 0 until d_cosim first evaluates, about
2.1 ns into the calibration run, and the band table's miss flag counted
that as time on a band outside the table. The miss integral now starts
one reference period after the first edge.

48 Oscillator frequency read on a moving vctrl
==============================================

Reading the model oscillator at the switching threshold of a force edge
gave a 2.7 MHz error, because vctrl had already started to move. It is
now read on the far side of each edge, at 10 % or 90 % of the supply.

49 Compare times rounded to zero error
======================================

The calibration deck printed compare times with six digits, 10 ps at
these times, and every phase error read exactly zero. The difference is
now taken inside ngspice as a parameter.

50 Register read stored over the band outputs
=============================================

The first model run with register reads stopped because the calibration
result had no BAND read. The read was stored under the same key as the
band outputs and overwrote them. Each register now has its own key.

51 Coarse time step biased the duty reading
===========================================

Shortening the corrector bench, an 8 ps largest step read the duty 0.6
point low. A step that divides the period read 0.16 point low, and a
free-running 5 ps step swung about 0.15 point between windows. The step
is now chosen to slip a quarter step each period, and the duty is read
over windows of a multiple of four periods, which agrees with 2 ps runs
within 0.01 point at tt and 0.2 point on some codes at ff.

52 Duty windows one period short
================================

Duty windows that ended at arbitrary times held one period fewer than
intended, which spoiled the averaging over the window. They now end on a
rising edge.

53 Settling check at ss and ff
==============================

With shorter settling, the corrector bench's settling check failed at ss
and ff, where a settled loop swings about 0.1 point between four-period
windows and the first case needs 10 ns and a ring duty change 12 ns. The
check now compares overlapping eight-period windows against 0.15 point,
and codes settle for 4 ns.

54 Duty loop stuck after a start from ground at ss
==================================================

With vc at ground and 35 % ring duty at ss, the output stayed stuck for
5 ns and then overshot to 60 %. The clamp allows 111 ps a ramp, but the
high half at 35 % is only 78 ps, and clamping for 78 ps would cut off
the 65 % operating point (vc 0.235 V at ss). The main corrector bench
starts from half supply, and the starts from ground and supply run in
their own bench with 15 ns of settling.

55 vc clamp does not cure the slow-cold crossing
================================================

Each ramp source of the slope modifier now has a quarter-size replica at
the same vc, and a follower holds vc when a replica's current falls
under about 0.4 uA, so that both ramps cross within half a 4.5 GHz
period at ss. It leaves vc free from 0.225 to 0.47 V at tt, 0.20 to
0.475 V at ss and 0.25 to 0.47 V at ff. At the slow-cold crossing
(ss, -40 C) the loop still swings vc from 0.30 to 0.46 V: at 4.5 GHz and
35 % ring duty the outputs toggle only for vc near 0.355 to 0.38 V, the
combiner's output reaches about 0.58 V, and the integrator moves vc
about 20 mV a cycle, so it crosses that window within a cycle and winds
up. A lower slope-modifier gain at cold or a stronger combiner, traded
against the correction range at ff, is the fix still to be made.

56 Duty at code 0111 over seeds
===============================

The corrector bench's seeds were first drawn by its own writer, and seed
15 gave 51.93 % at code 0111 at tt against 51.5 %. With the shared
mismatch writer, which every bench now uses, the worst of the 16 seeds
is 51.30 % (seed 14, 65 % ring duty), with the circuit unchanged. Most
of the spread comes from the integrator's input-pair offset (0.036
point per mV, 0.235 point rms), because the PMOS down units sit at
0.17 V across and lose about 1.5 % of current per 10 mV at the summing
node. A lower reference (16 kohm follower resistor) cut the sensitivity
by about 25 % and a 100 nm integrator pair with degenerated loads moved
the 65 % reading by 0.06 point. Neither was adopted, and the row's 0.2
point of margin rests on the seed set.

57 Settling run stopped on the time step
========================================

In the loop bench's two-run form the settling run stopped with "timestep
too small" at every largest step tried from 5 to 20 ps, at a different
compare each time. With a largest step of 4 ps, and one retry at 3 ps,
every corner of the sign-off run of commit 2c63fd6 ran to the end. The
cause inside ngspice was not found; the retry stays in the bench.

58 Model agreement at ss
========================

In the same run the model error was 10.1 % at ss against 2.3 % at tt and
8.1 % at ff. The ring in the ten-cycle run sat 2.6 MHz slower at the
settled vctrl than the characterisation gave, so the transistor phase
error drifts away from the model's over the eight compared cycles. The
row holds with 10 points of margin; the ring's gain is characterised at
the window centre, not at the settled vctrl, which is the fix if the
margin shrinks.

59 Lock window at doubled wire load
===================================

With 0.30 fF of wire on every net the lock window's trip points moved to
12.3 and 12.7 ps at tt and to 10.7 to 13.8 ps at ss and ff, against 6 to
9.5 ps, and the offset bench stopped at the 11 ps end of its search. The
late path sets its delay with Rw (50 kohm) into node s1r, whose only other
load is one inverter gate, so the wire capacitor there sets most of the
window. The controller then raised the lock flag with 11 to 13 ps of phase
error, and lock_flag failed at tt and ff. Rw is now 8.5 kohm into the
gates of a 17-fin NMOS and a 17-fin PMOS at s1r, about 1.6 fF, driven by a
4-fin inverter. The lock window block deck then moved by at most 1.2 ps
between 0.15 and 0.30 fF at any corner, and the offset bench gave trip
points of 7.72 to 8.29 ps at 0.15 fF and 7.25 to 8.25 ps at 0.30 fF at ss
and ff.

60 Static phase offset at ss and doubled wire load
==================================================

At 0.30 fF the offset bench noted 1.54 ps at ss and vctrl 0.465 V against
1.5 ps (1.44 ps at 0.15 fF). The row has 0.06 ps of margin at 0.15 fF.
The pump nodes whose load moves the offset were not separated, so no fix
is proposed yet. Runs with the wire doubled on the pump alone, and then
on its replica alone, would show which node sets it.

61 Band choice at ss and doubled wire load
==========================================

At 0.30 fF and ss the model bench stopped at N = 14 because the controller
chose band 6 and the transistor search band 7. The slower ring put 3.5 GHz
0.6 MHz from the midpoint of the two bands, inside one count of the band
search, and the controller's loop locked on band 6. The bench's agreement
check should accept either neighbour within one count of the midpoint.

62 Counter increment as a half-adder ripple
===========================================

The first run of the controller through the ORFS flow missed setup by
27 ps at the slow corner, on the pclk path from group0[1] to group0[3].
The platform's adder map had turned the four-bit increment into a
ripple of three half-adder cells, which ABC cannot restructure. With the
adder map left out of the flow configuration and ABC timed at 307 ps,
the increment maps to plain gates and the counter closed without a
change to the RTL.

63 Routed counter past its repaired slack
=========================================

With a setup margin of 5 ps in the flow's repair, the routed counter
missed by 1 ps at the slow corner (carry1 to group2[3]) in the flow
bench's sign-off timing, in agreement with the flow's own final report.
The routed wires cost about 6 ps against the estimate after the clock
tree. A 20 ps setup margin, with the cells padded by two sites, gave
5.4 ps of slack on the same path.

64 Lock window at the passive crossings
=======================================

The lock window block deck, run once at the crossings of passives
against devices, gave trip points of 13.9 to 14.2 ps with ff devices and
passives at 1.2, and 3.9 to 4.2 ps with ss devices and passives at 0.8,
against 6 to 9.5 ps. The window is the RC delay of the late path less
gate delays. At the locked corners the resistor and the gates move the
same way and the difference holds, but at the crossings they move apart.
The window of the first release, with 50 kohm into the inverter gate,
gave 13.1 and 2.5 ps there. A delay whose passive and device parts track
is still to be found, and the case stands in the pending list.

65 Controller bench loop that never locked
==========================================

The logic bench's behavioural loop took its gain at the present vctrl,
which is 0 V at a manual start, so the loop had no gain and never locked.
The bench now takes the gain at the lock point of its tuning curve.

66 Force taps recorded by change of value
=========================================

The logic bench recorded the force taps that the controller visited when
the code changed, and missed the case in which the locate tap is also the
low tap of the gain pair. Taps are now recorded at the start of each
count.

67 Slow Verilator build of the logic bench
==========================================

The logic bench's build went from about 15 s to 47 s, because the nested
functions of the tuning curve were inlined into a loop over 64 bands. The
pure functions are marked no_inline.

68 Standby write fault that changed nothing
===========================================

A first planted change that let writes through in standby failed no case,
because the state condition already refused those writes before it. A
change that opens the writes in standby made the cases fail, so the cases
do cover the rule.

69 Force switches against settling, leakage and power
=====================================================

The five-tap force block cannot meet a 0.2 mV settling error 512 ns after
a 50 mV step at ss with the passives at 1.2, a small off leakage at ff and
125 C, and the old ladder power together. The whole source resistance must
stay under about 1.24 kohm for that settling, the ladder alone is 1.6 kohm
at 90 uW, and the product of on resistance at ss and -40 C and leakage at
ff and 125 C is about fixed for a given switch. The ladder was made
273 uW, which meets the settling for neighbouring taps everywhere and
leaves 0.25 to 0.34 mV after two-tap steps at ss, about 3 % of that
residual in a 1024-cycle count. The off leakage is 0.65 nA at ff and
125 C against 0.45 nA before.

70 OSDI device names in a block deck
====================================

Devices named with a P prefix in the force block failed with a missing
model definition, because OSDI device instances must start with N.

71 Operating point under a large drive resistor
===============================================

The force block deck read its tap voltages through a 1e15 ohm drive
resistor and returned 2.3e19 mV at ff with the passives at 1.2, with no
warning. The resistor is 1e9 ohm, which loads the tap by under 0.1 uV.

72 Pump matching at the 5 uA unit
=================================

Cutting the pump unit from 7 to 5 uA through the bias current alone left
the pump's unit mirrors at 5 uA per fin at l = 40 nm and the bias output
in five instances instead of seven. The gm/Id of the units rose from
about 10.3 to 12.6 /V, and the pump current over the 16 seeds at tt
spread 0.784 to 1.241 of nominal, which put bandwidth_seeds at 7.66 MHz
against 8. The unit mirrors were lengthened to 80 nm
(NMOS) and 64 nm (PMOS), which brings their gm/Id back to about 10.6 /V,
and the bias gives the pump 20 uA from seven instances into a pump input
of four instances. Lengths alone left 7.76 MHz at the worst seed, because
the two-instance pump input and the bias amplifier set most of the
spread. The pump current over the seeds then spreads 0.913 to 1.196 and
the bandwidth 8.69 to 11.18 MHz (model_seeds at tt on commit ca0db86).
The worst seed's static offset is 12.0 ps, against 14.6 ps before the
repair and 8.3 ps with the 7 uA unit, and its cause was not found.

76 Loop bench runs in one output folder
=======================================

Two loop bench runs started together in one worktree stopped the second
with "another run is using build/signoff/fcpll.sim.loop". Runs that go
together need their own --out folder.

73 End sentinel of the calibration deck at zero
===============================================

The calibration deck's end sentinel was written with braces inside a
B-source expression ({tstop-1n}), which ngspice left at zero, so every
measure that waited for it failed. The sentinel takes the bare parameter.

74 Gain pair at the end of the ladder
=====================================

At ss, N = 14 the lock point lies 46 mV above the window centre. The
outer pair of taps is centred 22 mV below it, and on the curved tuning
line the gain count reads 0.986 GHz/V where the local gain is 0.899, so
the trim is about 10 % low and the bandwidth 8.57 MHz. The five-tap
ladder reaches a lock point only within 37.5 mV of the centre with the
12.5 mV placement. The row is met, but the error is over the
architecture's 1.6 % for the gain measurement, and the case stands in the
pending list.

75 Offset bench without the ring's cells
========================================

The offset bench's first calibration through the controller failed,
because the bench's netlist held only the reference buffer, PFD, lock
window, pump and bias. The bench now lists the loop's cells, which the
calibration needs.

77 Ring rate of the whole deck against the ring alone
=====================================================

The ten transistor cycles of the loop bench started 4 to 10 ps from the
settling run's final error and drifted 2 to 3 ps a cycle. Ring and
divider runs at a held vctrl at tt gave 4.49996 GHz with band 15 set from
time zero and 4.49759 GHz, rising to 4.49961 GHz over 30 ns, with the
band written 3 ns before the ring started, as the controller did in the
whole deck. The write opens band switches whose capacitor plates sit at
ground and settle through the bank's resistors, which slows the ring for
tens of ns. A slope modifier load on out_dcc changed nothing. The
whole-deck runs set the band from time zero, as the calibration does in
the part, and an open run of the whole deck gives the rate and the first
divider edge. A first run with the plates still settling had met within
0.8 ps but fitted a loop gain of 1.16.

78 Reference delay taken from the first error
=============================================

With the open run in place the first two transistor cycles still came
out at -5.25 and -3.72 ps from the settled error at tt. The bench took
the reference delay as the 75 ps lead less the settling run's first error,
which also holds 6.3 ps of drift of the behavioural block during the
supply ramp and the ring's start. The delay is now read at the PFD in
the settling run (0.89 ps at tt), and the cycles meet within 1.6 ps at
every corner.

79 Smaller core for a shorter detailed route
============================================

Detailed routing of the controller takes 290 to 410 CPU s of the flow
bench's 470 to 620, because the first pass leaves about 550 violations
(mostly M2 end-of-line keep-out) in 65 of its 81 tiles and a second
full pass repairs them. A core at 45 % utilisation and 0.55 placement
density (28.6 um) left 532 violations after the first pass, took 333 s
to route and cut the slow-corner setup slack from 8.0 to 1.6 ps. The
30 % core was kept. Routing on M2 to M5 only and less global-routing
capacity on M2 and M3 gave the same passes.

80 Corrector cases ended by a settling test
===========================================

The corrector bench's cases were ended once eight 8-period duty windows
agreed within 0.12 point, to replace the fixed case lengths. At tt that
stopped seed 14 at 35 % ring duty at 51.12 %, where a 20 ns run of the
same deck settles at 51.01 %, because a seed's start leaves a slow tail
of about 0.1 point. Twelve windows within 0.1 point left seed 9
unsettled at 11 ns and cost more than the fixed lengths, since each
check rescans the whole record. The fixed lengths were kept. The pump
currents now come from one DC sweep through the 32 code and clock
points in Gray order instead of 32 operating points with gmin stepping,
and agree with them to six digits at tt.

81 Dynamic counter flop with an inverted output
===============================================

The first dynamic single-phase flop of the swallow counter had three
inverting stages, so q was the inverse of d and div never rose in the
block deck. The output is now taken from the third stage through an
inverter, and reset pulls the precharged node low, so the count is held
at either clock level while rst is high.

82 Extra divider edge after a band switch with the ring stopped
===============================================================

In the divider bench's single transient, switching a band bit on with
the ring stopped kicks the weakly held ring node low, and the stop clamp
took up to 0.2 ns to pull it back at ss and -40 C. A release in that
time gave an extra out_div edge, which the bench's own check caught at
ss, -40 C and at tt, 125 C. The deck now waits until out_div and out_dcc
rest before it releases reset and restarts the ring.

83 Larger steps in the divider transient
========================================

Fixed steps of 7 to 10 ps, and steps left to the truncation error
control, stopped the ring with a timestep too small at the ring node,
and a tight charge tolerance drove the steps under 3 ps. The divider
transient runs at a 5 ps largest step with retries at 3, 2.2 and 1.6 ps.
At 5 ps the ring reads about 0.1 % slow against 3 ps.

84 Calibration counts with a digital prescaler clock
====================================================

Feeding the prescaler clock to the co-simulated controller digitally,
instead of through the analog bridges, halved the calibration run's CPU
time but changed GAIN at tt and N = 14 from 130 to 129, because the
counter's window edges are quantised by the analog time points. Only
changes that leave the time points identical up to the loop's close were
kept in the calibration deck, and its returned band, trim, GAIN, locate
and pair are identical at every corner.

85 Measures in the calibration deck
===================================

Measure lines beside a control block made ngspice run the calibration
transient twice in batch mode, and a measure's vector kept only six
digits, which quantised the last-compare errors to 10 ps. Every measure
now runs inside the control block, with one trig and targ measure per
compare. A control-mode measure with from=$&name did not parse in the
oscillator deck, so the time is passed through a string variable.

86 Offset probes read before the pump had settled
=================================================

The offset bench stepped vctrl inside one run and probed three 1 ns
cycles after each step. At ss those cycles were too few, and at ff the
first level was still moving after the 3.5 ns start from zero. Decks
that started settled and ran six more cycles gave 0.50, -0.17 and
0.60 ps at ss (trim 36), where the bench had read 0.50, 0.43 and
1.17 ps, and 2.43, -0.47 and -0.02 ps at ff against 2.86, -0.26 and
-0.58 ps. Each vctrl level is now a deck of its own that starts from
its operating point.

87 Window flags that follow the time grid
=========================================

Near its trip point the lock window's flag depends on where the 3 ps
time steps fall: repeated compares at a set phase of 7.9 ps read 7.78,
8.05 and 7.87 ps in turn, and only the first was inside. A trip point
can therefore move by one step of the 17-point phase grid when the
compares land differently (seed 8 read 9.74 ps and then 10.29 ps with
its threshold between 9.82 and 9.96 ps). Not mended. Largest steps of
10 to 20 ps in the offset decks stopped with a timestep too small at the
reference buffer or moved offsets by up to 9 ps, so the 4 ps step stays,
and the window deck still starts from zero because its MOS capacitors
leave the operating point singular without gmin stepping.

88 Settling run stopped between paced edges
===========================================

The settling run's largest step was raised from 4 ps to 200 ps, with
time points forced around the reference edges. With fixed 8 to 20 ps
steps or narrow forced windows the run stopped with a timestep too small,
at the reference buffer on a falling pad edge, at the first compare
about 250 ps after a rising edge while the PFD and lock window were
still switching, and about 120 ps after a falling edge when the divider
edge arrived. Points every 16 ps on the rising edges moved the early
phase errors by up to 1.5 ps against a 4 ps run. The forced windows now
run from 60 ps before to 400 ps after each rising edge at 8 ps, and to
200 ps after each falling edge at 16 ps, and the first 15 compares agree
with a 4 ps run within 0.15 ps at tt.

89 Supply-ramp kick in the short whole-deck start
=================================================

The whole-deck runs now start the ring 1 ns after time zero instead of
about 20 ns. The supply ramp then leaves vctrl 1.2 to 3.8 mV low when
the ring starts, which slowed the ring by about 0.5 MHz over the first
divider period and put the two runs 2.7 ps apart at tt against the
3 ps limit. The open run reads that kick just before the ring starts and
the ten-cycle run moves its preset by it. The settling run's filter is
preset to the vctrl at which its behavioural ring runs at exactly
N x fref, because the open run's own vctrl holds the kick and started
the loop 0.8 MHz off.

90 Spur estimate leaked the mean of vctrl
=========================================

The spur's 250 MHz component of vctrl was integrated by trapezoids over
the unevenly spaced time points, which let the 0.34 V mean leak in at
the window ends. The component is now integrated exactly over straight
lines between samples with interpolated window ends, and the old 4 ps
record at tt gives -72.96 dBc instead of -67.95 dBc.

91 Half a ring period left at the restart
=========================================

A stopped ring holds ring1 high and ring1 falls first at the start, so
with the divider tapping ring1 its first rising edge came half a ring
period after the start, and every divider edge after a restart sat half
a period off a whole count (74.6 ps from the compare at tt, N = 18, with
no replica). No count preset can remove half a period, and a replica on
refclk cannot follow a delay that moves with N. The divider now taps
ring3, which first rises five sixths of a period after the start, so the
ring's part of the restart path comes within 2.4 to 5.4 ps of a whole
period, and the spare buffer moved to ring1 so that the three nodes keep
the same load.

92 Restart replica too fast
===========================

The first replica in the PFD's reference branch delayed the reference by
99.7 ps against 148.7 ps of the restart path at tt, because it left out
the start flop's power-up capacitor and several of the real stages'
loads. The copy now carries that capacitor, the tap buffer and dummy
gate loads sized as the real nodes, and tracks the path within 4.7 ps at
every corner and both temperature ends.

93 Paced settling run stopped behind the replica
================================================

With the replica's 145 ps in the reference branch, the loop bench's paced
settling run stopped with a timestep too small on inwin 230 ps after a
falling pad edge, outside its forced windows, and the fixed-step fallback
cost 274 s. The windows now run to 550 ps after each rising edge and
400 ps after each falling edge.

94 Two controller libraries in one deck
=======================================

A deck with the controller's main view and its hold view ran both d_cosim
instances, but the hold view's outputs stayed at 0. d_cosim opens every
library with RTLD_GLOBAL and vlnggen gives every library the same class
names, so the second instance called into the first. Each library is now
linked again with -Bsymbolic. Two instances that declare the same
irreversible index also crashed ngspice, so the hold view declares 2.

95 Whole-deck start left the duty integrator at a rail
======================================================

The first standby run at tt held ck high from the restart on. The decks
start from zero with uic, and the duty integrator keeps vc less its
summing node on its capacitor, so with vc preset and the summing node at
0 V the amplifier pulled vc up by the whole reference level and the
slope modifiers stopped toggling. The summing node is now preset to the
duty pump's reference, from an operating point of the bias and the duty
pump.

96 Pacer corners every 2 ps
===========================

The first standby deck held the step near 2 ps where the ring runs by
pacer corners every 2 ps, and ran at about 37 CPU seconds a simulated
nanosecond against 12 for the loop bench's whole deck. ngspice cuts the
step to a tenth after every breakpoint, so each 2 ps took about four
time points. A sine on a capacitor of a node that connects to nothing
else now holds the truncation error control near that step where the
ring runs, and pacer corners are kept only around the reference edges
and the supply ramp, where the step is otherwise free.

97 Standby entry of five cycles
===============================

The first standby sequence took a falling reference edge for each of
its five steps, so the ring ran for six reference cycles after the pin's
second stage, all of them whole-deck time in every standby run. The duty
pump is now held with the PFD and the pump, a cycle before the gate
closes, and the divider with the gate, and the ring stops three cycles
after the pin's second stage.

98 Corrector bench with the idle hold block
===========================================

The corrector decks carried the duty hold block, idle with code 0, as
vc's load, and the bench's CPU time at tt rose from 838 s to 1580 s. Outside
standby the block passes no current into vc or the summing node, so a
0.5 fF capacitor for its comparator's input gate now stands for it there.
The duty pump's own new hold devices still leave the bench at 1271 s.

99 vc drifts in hold
====================

In the standby bench at tt, code 1111, vc fell from 0.353 V at the duty
pump's hold to 0.310 V at the exit, with a time constant of about 30 ns,
although the held duty pump steers every group to the dump. The servo's
packets of about 0.3 mV a cycle cannot hold it, so the held vc is the
drift's end point and the first cycles after the exit run at the wrong
duty until the duty loop recovers (the narrowest pulse, 36.5 % at tt,
comes there). The cause is not found yet.

100 Manual start in standby kept the reset codes
================================================

The first wake run at tt and 125 C ran the ring at 2.92 GHz with vctrl at
the rail and never locked. Its standby pin was high from reset, so the
controller refused the BAND and TRIM writes of the manual start, as it
refuses every write in standby, and the loop closed on band 32 and trim
32. The behavioural relock deck ignores the band code and did not show it.
The relock and wake decks now raise the pin after the manual start's
last write and before the close, and the wake bench fails if the ring
runs before the exit.

101 Short first cycle after the restart at ss
=============================================

At ss, code 0000, the first ring cycle after the restart gave a 40.8 ps
low pulse on the output, 18.37 % of the period against 35 %, while the
entry and the held cycles were clean. The gate opens with the ring still
stopped and passes its first edge, so the ring's start shapes the first
output cycle. Not mended.

102 No relock on the whole deck at tt and 125 C
===============================================

From the held state at N = 14 (band 22, trim 31), with the start error
of the restart path at 1.93 ps and the droop at 0.07 mV, the whole deck
did not raise lock within 48 reference cycles of the exit, where the
model relocks in 13. The run's record was not kept, so the cause is not
known yet.

103 duty_center on the new draws
================================

The duty pump's hold switches changed the order in which offsets are
drawn, so every later device of the corrector deck took a new offset.
On these draws the worst of the 16 seeds at tt gives 52.16 % at code
0111 against 51.5 %, seed 14 again, where the former draws gave 51.42 %.
Not mended; the sensing-path offsets of review finding T18 are the
known cause.

104 Loop released for the first 3 ns of every whole deck
========================================================

The cause of entry 102. The co-simulated controller's outputs read 0 V
until its first falling reference edge at 3.02 ns, because Verilator
starts every flop at 0 and the reset synchroniser's output never falls,
so no asynchronous reset edge is seen. The flops whose reset level is 1
(pump_hold, pfd_clear, div_reset) took it only on that edge. In the wake
deck at tt and 125 C the live pump drove vctrl from its 0.3557 V preset
to 0.667 V by 3.07 ns and left the filter's zero node 27 mV high, so the
loop woke about 27 MHz off and never flagged lock. An Icarus reset test
cannot show this, because Icarus treats x to 0 as an edge. Every control
that holds the loop is now an enable (div_enable, pfd_enable,
pump_enable, duty_enable), so 0 V holds it at time zero and at an
operating point, and the logic bench reads the outputs before the first
clock edge. The wake bench at tt and 125 C then relocked in 13 cycles
(wake bench of commit 39bd919).

105 ckb crossings skewed against ck's
=====================================

The output buffer's NAND and NOR had mirrored fin counts, but ckb's edges
pass through p devices where ck's pass through n devices, and the weaker
p stack left ckb falling 4.95 ps late and rising 3.5 ps early at ss
(3.4 and -2.2 ps at tt, 2.3 and -1.4 ps at ff). ckb's low pulse was then
8.5 ps shorter than ck's high pulse, 35.37 % at code 0000 at ss, at the
edge of standby_glitch. The NOR pull-up now has 6 fins, the NAND pull-up
and NOR pull-down 3, and the last drivers 136 n and 170 p fins on ck and
128 n and 170 p on ckb. The skews are within 0.37 ps at every corner
(output_buffer restart block deck of commit f5fa7d1).

106 Enable latch open at the ring's restart
===========================================

The gate rises 2 ns before the start edge, so the restarted ring's first
combiner pulse reached the outputs. With vc held at ss and N = 18 ck's
first high pulse was 4.1 ps short at code 0000 and 5.8 ps short at code
1111, and ckb's first low pulse was 33.5 % of the period. A three-stage
count in the output buffer, cleared while the gate is low, now passes
the gate from the third combiner pulse on, and the first pulse on ck is
within 0.12 ps of the settled one at every corner, N and code. The
second pulse was already within 0.15 ps of settled with vc held, so the
50.8, 58.4 and 75.1 ps pulses of the earlier standby run came from the
held vc drifting with the duty pump's summing node after the supply
ramp rather than from the ring.

107 Block deck's duty loop too slow for a short settle
======================================================

Started from the duty pump's operating point, the restart block deck's
closed duty loop passed the code's duty after 6 ns at ss and drifted on
to 34 % by 14 ns, because the pump's bias and reference nodes settle
over about 150 ns from a uic start. The deck now holds vc at the level
where the running ring gives the code's ideal duty, found by a vc
staircase in the same deck.

108 Standby deck stops at ff with a timestep too small
======================================================

At ff and -40 C the guard period of 48 ps let the time step grow to 4
to 5.5 ps between ring edges. A step of that size that landed on the
start of an out_div edge (about 6 ps from 10 to 90 %) stopped the whole
deck with a timestep too small as the prescaler changed state, 3.2 ns
into the ring's first run. The co-simulation's pclk bridge was not the
cause: with pclk into the controller from a fixed source the deck still
stopped at the same prescaler phase, 40.75 ns in, and an iteration limit
of 40 gave the same run point for point. Capacitance on pclk, on out_div
or on the prescaler's dynamic nodes moved the stop by at most half a
ring cycle, so no node was mended. A run that stops is now repeated with
a guard period of 32 ps, which holds the steps under 3.7 ps, and both
codes then ran the whole deck at ff (standby bench of commit 628f254).

109 Output clock never starts after power-up
============================================

At tt and 4.5 GHz the first close after a supply ramp left ck without an
edge. The controller holds the duty pump from reset, and the held
integrator left vc on its upper clamp at 0.4986 V, where the rising
slope cannot take ck_ld through the combiner's threshold within a half
period at 65 % ring duty, so the combiner stopped high. The output
buffer passes the combiner only after counting three of its pulses, so
ck stayed low, and the duty pump, which senses ck, read 0 % and held vc
on the clamp. On the circuits of commit 9d8dc19 a first form of the
corrector_power_up bench (held state read at 300 ns) read 0 % at tt for
65 % ring duty at both 3.5 and 4.5 GHz. No bench had run
this close: every one started vc at half supply or at settled values.

Clamps inside the range of vc over which the outputs toggle were ruled
out by scratch runs of the slope modifier, combiner and buffer with vc
forced, not kept: at 4.5 GHz the ranges for 35 and 65 % ring duty share
0.29 to 0.40 V at tt, only about 5 mV at ss, and nothing at ss and
-40 C. The attempts below were scratch runs of uncommitted circuits at
ss, with the standby bench and its N = 18, code 1111 deck. A first
rescue held the pump until the output buffer's en, a new
pin, rose, and meanwhile drove the summing node from the combiner through
two switched resistors, about 16 uA up and 25 uA down. It started the
tt close, but the standby deck's first close at ss, from vc at 0.147 V,
then raised vc far more slowly than the pump alone, which reads the
stopped ck as 0 % and raises vc at about 100 uA. vc was 0.206 V at the
standby entry, far below the loop's level, and at N = 18 and code 1111 ck
had not restarted by the deck's end after the exit. A rescue of about
four times those currents leaked 5 to 25 nA into the summing node at ss
and 125 C, and the loop was still not settled at the standby entry, so
the narrowest pulse fell to 34.35 %.
The pump now runs as before except while en is low and the combiner is
high: then it is held, and one 150 nm branch of 16 to 28 uA lowers vc
until the combiner falls. A combiner stopped low is started by the pump
alone, as before, and the branch leaks 2.6 nA at ss and 125 C. With
that logic driving the pump's hold line through a gate and a driver,
the standby deck at ss still gave 34.24 %, where the circuits of
commit 9d8dc19 gave 35.76 % in a standby bench run of the same day: the delay moved the entry and exit kicks
against ck and narrowed the pulses around the exit by about 3 ps. The
enable now reaches the hold line through a transmission gate that is
off only in the stopped state, and the same deck then gave 35.69 % at
N = 18 and code 1111, as did the sign-off run of commit 0376bc4.

110 Corrector bench at ff stops on a numerical swing
=====================================================

In a scratch run with an intermediate duty pump of failure 109 the
corrector bench at ff stopped at code 1110, whose early and late windows read 61.534 and 61.318 %. At
the 5 ps step the duty of single periods there moved between 61.04 and
61.73 % with the ring clock exact, and the same deck on the circuits of
commit 9d8dc19 showed the same swing, its windows agreeing by chance (61.361 and
61.363 %). A 2.5 ps run of the same deck reads single periods of 61.45
to 61.63 % and windows of 61.596 and 61.597 %, so the swing is the time
grid's, not the loop's. A run in which a case reads as still moving is
now run once more at 2.5 ps, and that run's figures count.

111 Duty at code 0111 low with fast devices at 125 C
====================================================

With ff devices at 125 C, code 0111 and 35 % ring duty at 3.5 GHz, the
duty loop settles at 47.45 % at 0.735 V and 47.88 % at 0.665 V against
48.5 % (corrector_centre bench, sign-off run of commit 2d23bed, whose
circuits are those of commit 12d0a65). The corrector bench ran ff only at -40 C, and of the
crossings only corrector_power_up ran ff at 125 C, at 0.665 V, where the
same miss stood without a cause (duty_power_up_hot).

The figures below are from scratch runs of the bench's 3.5 and 4.5 GHz
decks at ff and 125 C, with the cells edited where an attempt says so.
At 0.735 V, vc averages 0.566 V with 28 mV of ripple either way, and the
summing node averages 0.335 V against the reference's 0.381 V. Two
limits meet there:

- The upper vc clamp pulls 0.05 uA at vc 0.54 V, 24 uA at 0.57 V and
  171 uA at 0.60 V (DC sweep of the slope modifier). It trips at about
  0.16 V below the supply, as at ss and 125 C, where it must: there the
  4.5 GHz case at 35 % ring duty gives 73.4 % with vc forced to 0.50 V,
  83.7 % at 0.53 V, 94.9 % at 0.54 V and no edges from 0.55 V.
- With vc forced, the 3.5 GHz case at 35 % gives 47.2 % at 0.56 V,
  48.3 % at 0.58 V, 49.1 % at 0.60 V and 50.7 % at the supply, so the
  loop needs about 0.60 V; at 0.665 V it needs about 0.52 V (49.4 %).
- The integrator's balanced output sits near its load's gate, 0.20 V,
  and it reaches 0.57 V only with its input 40 to 46 mV below the
  reference. With the summing node held 50 mV low the pump's up current
  at code 0111 falls from 102.4 to 98.6 uA and its down current rises
  from 102.3 to 106.7 uA, about 2 points of duty. Without the clamp's
  pull device vc stops at 0.574 V and ck reads 47.89 %.

At the root, the slowest rising slope, the floor resistor's alone with
vc at the supply, reaches the combiner's output 173 ps after the ring's
edge at ss and 0.665 V and 87 ps at ff, 125 C and 0.735 V (a scratch
deck of the slope modifier and combiner), a spread of 2.0 times, while
the two ends allow 1.67 at most: at ss the combiner must fall within the
144 ps that a 35 % ring leaves low at 4.5 GHz, and at ff and 3.5 GHz the
slow path must take about 86 ps for 48.5 %, 3 ps more than the 83 ps at
which the loop now stops. The clamp's trip current spreads by 1.9 times
the same way (its replica carries 0.77 against 0.40 uA where the pull
reaches 10 uA), and the duty pump's current at code 0111, drawn from the
bias, by 1.87 times (102.4 against 54.8 uA), so neither can take up the
difference.
Three attempts, all scratch runs, were not kept:

1. Lower clamp trip currents (Rchi_ref 1 Mohm and Rclo_ref 800 kohm
   from 560 kohm): 47.88 % at 0.735 V and 48.22 % at 0.665 V, with the
   ss and tt cases unchanged to 0.02 point; vc then stops at 0.574 V,
   where the integrator's input is 40 mV low. At ss the clamp's pull
   would then pass 10 uA only at 0.53 V, 15 mV below where the 4.5 GHz
   case stops.
2. Ramp capacitors of 4 fF from 3 fF, with the clamps of attempt 1:
   48.51 % at 0.735 V, 48.76 % at 0.665 V. At ss the 4.5 GHz case at 65 %
   read 51.80 %, and 49.86 and 50.37 % with a larger integrating
   capacitor or a weaker upper clamp added, and with 4.5 and 5 fF the
   4.5 GHz cases at ss ended without a steady clock, the loop relaxing
   between stuck outputs (seen at 5 fF). A larger ramp raises the
   loop's gain, the likely cause.
3. The integrator. A 60 nm load (from 100 nm) with 4 fF and the clamps
   of attempt 1 met all four cases at both supply ends (49.11 to 51.18 %
   at 0.735 V), but raised the tt cases without mismatch by 0.20 to 0.36
   point, toward duty_center's worst seed, on the ramps of attempt 2; an
   80 nm load gave 48.82 % at 0.735 V and raised tt by 0.10 to 0.25
   point. A load of twice the fins, or of 40 nm, moved both ends
   together: 35 % at 3.5 GHz rose by 0.5 to 0.6 point while 65 % went to
   51.9 to 52.0 %. A current-mirror output stage gave 47.46 %, and 51.6
   to 54.9 % at 65 %. A two-stage integrator held the summing node at
   the reference wherever vc was free, but vc then stopped on the clamp
   (47.60 %), the tt cases settled 0.4 to 0.8 point higher, and the
   4.5 GHz case at 65 % read 63.4 % at ss. The seeds of duty_center were
   not run for any attempt.

The row duty_center_hot stands in signoff/pending with the figures of
the circuits as they are. A floor that follows the period rather than
the corner, as a switched-capacitor resistor clocked by the ring would,
is the design that the spread above asks for; it was not built.

112 README table read rows with two limits by their highest value
=================================================================

The README results table gave the highest value of a corner for every
row with a max, so a row with both limits showed its highest value even
where a lower one stood nearer or past its min: duty_center_hot read
47.88 % at ff where the run's two supply ends gave 47.88 and 47.45 %,
and bandwidth_seeds read 11.18 MHz at tt where 8.666 MHz stands nearer
its 8 MHz limit. A row with both limits now shows the value with the
least margin to either, with tests of both orders.
