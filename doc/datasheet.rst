..
   datasheet.rst    FCPLL datasheet

================
FCPLL datasheet
================

1 Description
=============

FCPLL is a forwarded-clock PLL for a die-to-die chiplet link on ASAP7
low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.70 V within 5 % and from
-40 to 125 C. It multiplies a 250 MHz reference by N = 14 to 18 and drives
a 3.5 to 4.5 GHz clock and its complement into the link. A three-stage
inverter ring with 64 switched-capacitor bands is locked by a type-II
charge-pump loop. At the output a dual-slope pulsewidth control loop, after
the reference document on the dual-slope pulsewidth control loop (section
"Concept of correcting duty cycle"), corrects the ring's duty cycle and
programs it to (25 + code)/64 with no variable delay line.

A synchronous controller in SystemVerilog calibrates the band and the pump
trim after reset, detects lock and loss of lock, sequences standby and
holds the register block. It is co-simulated with the transistors through
d_cosim and Verilator. A manual start written in the first cycles after
reset skips calibration, and the transistor loop bench starts that way.

In standby the clock stops low (ckb high) after a complete high pulse,
the ring stops on a reference edge with band, trim, N and the duty code
held and the filter isolated, and the duty integrator's vc is converted
to a 7-bit code and held by a servo for as long as standby lasts. Exit
restarts the ring on a reference edge through a start flop whose delay a
replica in the PFD's reference branch copies, so the first compare
starts within a few picoseconds of lock.

This release holds every analog block on transistors, the controller,
the fitted behavioural model of the loop with its noise budget, the
corrector, offset, divider, standby, relock and wake benches, and the
controller's layout through the ORFS flow. Section 8 lists what is not
met.

2 Pins
======

The analog top level circuits/fcpll.sp has the pins below. The controller
sits beside it in co-simulation and drives the codes and controls, so
they are pins of this level.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.70 V within 5 %
   * - ref
     - input
     - 250 MHz reference, driven through 50 ohm into 100 fF of pin capacitance
   * - ck, ckb
     - output
     - Forwarded clock and complement, 3.5 to 4.5 GHz, 100 fF each
   * - band0 to band5
     - code
     - Oscillator band, frequency falls as the code rises
   * - trim0 to trim5
     - code
     - Pump current (24 + trim) x 5 uA nominal
   * - sel0 to sel2
     - code
     - Swallow count, N = 14 + sel, and divide-by-2 at sel = 0
   * - duty0 to duty3
     - code
     - Duty code, duty (25 + code)/64
   * - run, div_enable, pfd_enable, pump_enable, duty_enable, gate
     - control
     - Ring run (retimed by the start flop on refclk), divider, PFD,
       pump and duty pump enables and clock gate, from the controller's
       sequencer, each changed on a falling refclk edge. 0 V holds the
       loop on every one, so it is held from time zero
   * - hold_code0 to hold_code6
     - code
     - DAC code of the vc hold, 0 outside standby
   * - hold_up, hold_down
     - control
     - Servo packets of the vc hold, one a reference cycle, low outside
       standby
   * - hold_above
     - output
     - Comparator result of the vc hold, 1 when vc is above the DAC
       level, decided on each rising refclk edge
   * - force2 to force0
     - code
     - Force tap, 0 for none, 1 to 5 for vctrl at 12/28 to 16/28 of
       vdd (0.300 to 0.400 V in 25 mV steps at 0.70 V), 6 and 7 unused,
       for the band search and the gain measurement
   * - refclk
     - output
     - Buffered reference, the controller's clock
   * - pclk
     - output
     - Prescaler output, counted by the controller during calibration
       and, in the closed loop, over each 8-cycle lock window
   * - inwin
     - output
     - Lock window result of the last compare

The controller's own ports, registers and sequence are given in FCPLL
controller, sections 2 to 4. Its register map is repeated below.

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Address
     - Name
     - Bits
   * - 0
     - CTRL
     - N[4:0] (14 to 18, others refused with cfg_err; in the closed loop
       taken only with recalibrate), band_manual[5], trim_manual[6],
       recalibrate[7]
   * - 1
     - BAND
     - band[5:0], written with band_manual set
   * - 2
     - TRIM
     - trim[5:0], written with trim_manual set
   * - 3
     - STATUS
     - lock[0], lol[1], cal_done[2], cal_fail[3], cfg_err[4], state[7:5],
       read only
   * - 4
     - CLEAR
     - writing 1 clears lol[1] and cfg_err[4]
   * - 5
     - GAIN
     - count difference of the gain step over 1024 reference cycles, 255
       when saturated, read only

A write that the controller refuses, for its value, for its address
(STATUS, GAIN, 6 and 7) or for the state in which it arrives (calibration
or standby), sets cfg_err and changes nothing held. Lock rises after 8
reference cycles in which every inwin sample lies inside the window and
the pclk count over the same 8 cycles is 55 to 57 (7 pclk cycles a
divider period), so a stuck inwin or a wrong frequency never raises it.
In lock, 4 samples outside or one count out of range drop lock and set
lol. A counting window cut short by standby entry or recalibration is
discarded.

The band and trim are calibrated at the temperature of the time. A held
band does not reach across the temperature range, so codes calibrated at
one end of it, or at 25 C, lose lock at the other end and raise lol.
After a change of temperature the host writes CTRL with recalibrate.

3 Blocks
========

Each block is one subcircuit in circuits/, with the reason for each size
beside the device. The device counts below are flattened counts of
BSIM-CMG instances, which set the simulation time of the whole loop.

.. list-table::
   :header-rows: 1
   :widths: 20 62 12

   * - Block
     - Design
     - Devices
   * - reference_buffer
     - Two inverters that square the 60 ps pad edge to about 20 ps.
     - 4
   * - pfd
     - Tri-state PFD from two static rising-edge flip-flops, reset delay
       from gates alone (43 ps at tt), clear input, matched complements.
     - 72
   * - lock_window
     - Delayed copies of UP and DN clock two master-slave flip-flops that
       sample the other signal. Each delay is 8.5 kohm into about 1.6 fF
       of gate load, so that the wire on that node barely moves it.
     - 68
   * - charge_pump
     - Current-steering pump, 24 fixed and 6 binary trim segments of 5 uA
       with split base and large segments, a replica of 8 separate units
       with a doubled-gain amplifier, one dump follower with a 390 uA
       pull-up, hold switch. The unit mirrors are 80 nm (NMOS) and 64 nm
       (PMOS) long, so that 5 uA units keep the overdrive of the earlier
       7 uA units at 40 nm.
     - 212
   * - loop_filter
     - R = 3.25 kohm in series with C1 = 20 pF, C2 = 1.33 pF.
     - 0
   * - vctrl_force
     - Always-on ladder of 28 units of 64 ohm with five taps at 12/28 to
       16/28 of vdd, each reached through a stack of three switches
       gated by the tap code and its complement (NMOS for the lower
       three taps, PMOS for the upper two).
     - 17
   * - vco
     - Three-stage ring, 128-fin stages at l = 40 nm, fixed and vctrl
       footers, 6-bit binary band capacitors with plate resistors. The
       divider taps ring3, which first rises five sixths of a period
       after a start.
     - 48
   * - prescaler
     - TSPC divide-by-2/3 with static reset, mc device next to the
       evaluated node so that no charge is shared onto it.
     - 35
   * - swallow_counter
     - Program count of 7 on static master-slave flip-flops, mc from one
       complex gate, div from the count MSB.
     - 120
   * - bias
     - V/R reference, 2/7 vdd across 20 kohm x rscale, current-setting
       devices split into seven 1-fin instances at 64 nm, 20 uA to the
       pump (four 5 uA units) and 10 uA to the duty pump.
     - 45
   * - slope_modifier
     - Falling-slope and rising-slope modifiers steered by vc, with a
       25 kohm ramp floor and quarter-size replicas that clamp vc where a
       ramp current would fall under about 0.4 uA.
     - 10
   * - pulse_combiner
     - Static C-element combiner with keeper through both inputs,
       passgate complement, weak cross-coupled output pair.
     - 22
   * - duty_pump
     - 64 always-running units steered by group to the summing node or a
       held dump, replica of 5 groups of 8 units a side, integrator of
       0.5 pF with split amplifier pairs, ck sensed alone. In hold the code
       switches steer every group to the dump. Until the output
       buffer's en rises, ck is low and the pump raises vc, which starts
       a combiner stopped low; while en is low and the combiner is high
       the pump is held and a 150 nm rescue branch lowers vc instead.
     - 340
   * - output_buffer
     - Enable latch transparent while the clock is low, fed from gate
       through a three-stage count of the combiner's pulses so that the
       third pulse after gate rises is the first to pass, NAND and NOR
       paths sized to align the crossings of ck and ckb, three-stage
       drivers into 100 fF. en is a pin, read by the duty pump.
     - 51
   * - start_flop
     - Static master-slave flop on refclk that drives the ring's enable
       from the controller's run, powering up with the ring stopped.
     - 26
   * - restart_replica
     - Copies of the start flop's output path, the divider tap buffer, the
       prescaler's evaluate stage and the counter's output stage in the
       PFD's reference branch (145 ps at tt, 200 ps at ss, 109 ps at ff).
     - 42
   * - duty_hold
     - 7-bit R-2R DAC of 2.5 mV steps from 0.16 to 0.48 V with half a
       step added while the servo runs, pmos-input clocked comparator
       with NOR latch, resistor charge-packet servo into the summing
       node. No current at code 0 with the servo off.
     - 75

The whole loop holds 1187 devices, against 961 in the previous release
and 772 in the first. The standby path added 208 of them: the start flop,
the replica, the vc hold, the duty pump's hold switches and the output
buffer's pulse count. The pump,
bias and duty pump grew earlier for matching (review findings L1, L2 and
L7), and the force switches for the five taps of the gain measurement,
which the loop's run time pays for (section 7).

4 Operating corners
===================

Every row is judged at the three corners below. The passives are ideal
elements whose spread is carried by rscale and cscale, and every net
carries a wire load of 0.15 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - rscale, cscale
   * - tt
     - typical
     - 0.700 V
     - 25 C
     - 1.0
   * - ss
     - slow
     - 0.665 V
     - 125 C
     - 1.2
   * - ff
     - fast
     - 0.735 V
     - -40 C
     - 0.8

5 Results
=========

The figures below come from the sign-off run of commit b2c2b2a in a clean
clone (`bash .ci/run`, which runs `make test`), unless a row names
another run. Schematic figures are transistor runs with junction areas
and 0.15 fF of wire on every net, model figures come from the fitted
behavioural loop, and layout figures from the controller routed by the
ORFS flow. No analog block is drawn on ASAP7, so no analog figure comes
from an extracted layout. The README gives every row with its limit in
one table.

5.1 Oscillator and divider
--------------------------

The band set at each corner is given below (oscillator bench,
schematic). The divider bench found no miscounting band at any corner or
temperature end (divider_count 0 in all six runs), and counted N = 15 and
17 right at the visited band nearest 4.25 GHz in every run
(divider_ratios 0).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Lowest band frequency (GHz)
     - at most 3.5
     - 1.799
     - 1.019
     - 3.311
   * - Highest band frequency (GHz)
     - at least 4.5
     - 7.539
     - 4.598
     - 12.32
   * - Smallest overlap of adjacent bands (%)
     - at least 10
     - 50.4
     - 37.8
     - 61.9

5.2 Closed loop on transistors
------------------------------

The loop bench runs the two-run form of section 6.1 at N = 18 at each
corner (schematic, with the controller through d_cosim). Its figures are
given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Phase error over the last 8 cycles (ps)
     - at most 10
     - 3.94
     - 4.46
     - 3.38
   * - Start error (ps)
     - at least 50
     - 75.9
     - 69.2
     - 77.4
   * - Lock flag
     - 1
     - 1
     - 1
     - 1
   * - Model error, loop gain against the fitted gain (%)
     - at most 20
     - 1.99
     - 7.95
     - 0.34
   * - Reference spur (dBc)
     - at most -35
     - -71.7
     - -71.3
     - -76.9
   * - Supply power at 4.5 GHz (mW)
     - at most 20, tt
     - 3.39
     - 
     - 
   * - Compares until settled
     - at most 64
     - 45
     - 46
     - 38
   * - vctrl step at pump release (mV)
     - 
     - 0.02
     - -0.17
     - 0.11

In the ten-cycle runs the first two transistor cycles lay within 0.7 ps
of the settling run's final error at every corner (limit 3 ps), the
divider gave exactly one edge per reference period and 18 ring cycles
per divider period, and the whole deck's ring ran within 0.31 MHz of the
ring and divider alone at the same vctrl. The spur is 4 to 9 dB lower
than in the previous release mostly because of its measurement, whose
former trapezoid integration let the mean of vctrl leak in at the window
ends (the former tt record reads -72.96 dBc instead of -67.95 dBc with
the present integration). The supply power is now averaged with the
corrector running from the first cycle, where the former ten-cycle run
started it after 19 ns of stopped ring. The operating points come from
the controller's own calibration at each corner, as given below, with
Kvco the local gain at the lock point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - GAIN
     - Trim
     - vctrl (V)
     - Kvco (GHz/V)
   * - tt
     - 15
     - 167
     - 20
     - 0.340
     - 1.65
   * - ss
     - 0
     - 117
     - 39
     - 0.360
     - 1.18
   * - ff
     - 43
     - 196
     - 14
     - 0.356
     - 1.85

The lock transient at tt is plotted in doc/lock_tt.png, the ten-cycle
run on transistors with the fitted model from the same state (schematic
and model, loop bench at tt with FCPLL_PLOT set, run named in the
plot's title, from the bench code of commit 31fb4d9, before the
whole-deck runs were shortened; it is not redrawn in this release).

5.3 Model
---------

The model bench's figures are given below, as the values at N = 14 and
18 (model, with block characterisation at the corner and the
controller's own calibration).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Bandwidth, open-loop unity gain (MHz)
     - 8 to 12
     - 9.43, 9.52
     - 8.45, 8.92
     - 9.81, 10.31
   * - Phase margin (deg)
     - at least 55
     - 60.99, 60.99
     - 60.80, 60.45
     - 58.21, 58.61
   * - Jitter estimate, 10 kHz to 125 MHz (ps rms)
     - at most 4
     - 0.57, 0.57
     - 0.85, 0.75
     - 0.39, 0.39
   * - Ring figure of merit (dB)
     - 
     - -165.5, -165.5
     - -164.4, -165.6
     - -166.6, -166.5

The controller's codes and the lock points are given below, per corner
and N.

.. list-table::
   :header-rows: 1

   * - Corner, N
     - Band
     - GAIN
     - Trim
     - Lock point (V)
     - Kvco (GHz/V)
   * - tt, 14
     - 25
     - 130
     - 20
     - 0.349
     - 1.27
   * - tt, 18
     - 15
     - 167
     - 20
     - 0.340
     - 1.65
   * - ss, 14
     - 7
     - 96
     - 36
     - 0.378
     - 0.90
   * - ss, 18
     - 0
     - 117
     - 39
     - 0.360
     - 1.18
   * - ff, 14
     - 62
     - 149
     - 14
     - 0.377
     - 1.35
   * - ff, 18
     - 43
     - 196
     - 14
     - 0.356
     - 1.85

Every calibration read STATUS 0xa4 (closed loop, calibration done). At
ss, N = 14 the lock point lies 46 mV above the window centre, past the
reach of the five taps, and the gain pair centred 22 mV below it reads
GAIN about 10 % high, which gives the lowest bandwidth of the table
(pending item gain_pair_reach). Over the 16 mismatch seeds at tt the
bandwidth after trim spans 8.69 to 11.18 MHz and the phase margin is at
least 60.6 deg (model_seeds bench, model with pump currents from
schematic operating points). The phase noise by source at tt is plotted
in doc/phase_noise_tt.png (model bench at tt with FCPLL_NOISE_PLOT set,
run named in the plot's title, on the bench code of commit 31fb4d9).

5.4 Static phase offset and lock window
---------------------------------------

The offset bench's figures are given below (schematic). Offsets are read
at the trims that the controller's calibration chooses at N = 14 and 18
(20 and 20 at tt, 36 and 39 at ss, 14 and 14 at ff), and judged by
magnitude. The margin is the smallest, over every sample, side and vctrl
level, of the sample's own trip point on a side less its offset toward
that side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Static phase offset, nominal (ps)
     - at most 1.5
     - 0.96
     - 0.60
     - 2.39
   * - Trip point, reference leading (ps)
     - 6 to 9.5
     - 7.73
     - 7.74
     - 8.22
   * - Trip point, divider leading (ps)
     - 6 to 9.5
     - 8.15
     - 7.69
     - 8.25
   * - Smallest window margin (ps)
     - at least 4.5
     - -2.13
     - 7.14
     - 5.83

Over the 16 seeds at tt the worst static phase offset is -12.42 ps
(seed 8 at vctrl 0.50 V) against 3 ps, and the trip points span 4.10 to
11.85 ps against 6 to 9.5 ps. The smallest margin is seed 8's, its own
trip point of 10.29 ps with the divider leading against its offset of
-12.42 ps. These rows are open, and so is the nominal offset at ff (at
vctrl 0.20 V). Each vctrl level is now a deck that starts from its
operating point, and the offsets at ss and ff moved most (1.17 to
0.60 ps and 2.86 to 2.39 ps), because the former stepped deck read the
levels before the pump had settled (failure 86). A trip point can move
by one 0.55 ps step of the phase grid between runs, since the flag near
the trip point follows the time grid (failure 87).

5.5 Duty-cycle corrector
------------------------

The corrector bench's figures are given below, from the sign-off run of
commit 0376bc4 (schematic). The duty at code 0111 is the worst of 35 and
65 % ring duty at 3.5 and 4.5 GHz, and at tt the worst of 16 mismatch
seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Duty at code 0111 (%)
     - 48.5 to 51.5
     - 52.09
     - 50.62
     - 50.67
   * - Smallest step between codes (points)
     - at least 0
     - 1.57
     - 1.53
     - 1.20
   * - INL over 16 codes (points)
     - at most 1.0
     - 0.71
     - 0.43
     - 0.78

From the pump's current ratio over the 16 seeds at tt the smallest step
is 1.21 points and the INL 0.68 point. The duty at code 0111 misses the
limit at tt on the mismatch seeds (duty_center in section 8); without
mismatch it is met at the three locked corners. The INL stretch row (0.5 point) is
met at ss only. At the slow-cold crossing the corrector_start bench
gives no figure, because the duty loop does not settle after a start
from either rail (section 7.3).

The first close after power-up starts from the state that the supply
ramp leaves while the controller holds the duty pump, read when its
calibration ends: vc at 0.498 V at tt, 0.415 V at ss and 0.507 V at ff,
with the summing node 16 to 114 mV below the reference. At tt and 65 %
ring duty the combiner is stopped high there, so the pump is held and
the rescue branch (section 3) lowers vc until ck starts, 4.6 ns after
the release at 4.5 GHz. The table below gives the worst of the four
closes at code 0111 at each point, from the sign-off run of commit
0376bc4 (schematic).

.. list-table::
   :header-rows: 1

   * - Point
     - Limit
     - Worst duty at code 0111
   * - tt
     - 48.5 to 51.5 %
     - 50.59 %
   * - ss
     - 48.5 to 51.5 %
     - 50.61 %
   * - ff
     - 48.5 to 51.5 %
     - 50.68 %
   * - ss, -40 C
     - 48.5 to 51.5 %
     - no figure: ck starts, and the loop then relaxes between stuck
       outputs as after the starts from the rails
   * - ff, 125 C, 0.665 V
     - 48.5 to 51.5 %
     - 47.91 %, at 35 % ring duty and 3.5 GHz (48.74 % at 4.5 GHz)

With ff devices at 125 C the corrector's range is too narrow at 35 %
ring duty and 3.5 GHz, at both ends of the supply. The corrector_centre
bench runs code 0111 there from vc at half supply, at 35 and 65 % ring
duty and 3.5 and 4.5 GHz; its figures are given below, from the
sign-off run of commit 2d23bed (schematic), against 48.5 to 51.5 %.

.. list-table::
   :header-rows: 1

   * - Supply
     - 35 %, 4.5 GHz
     - 65 %, 4.5 GHz
     - 35 %, 3.5 GHz
     - 65 %, 3.5 GHz
   * - 0.735 V
     - 48.47 %
     - 50.85 %
     - 47.45 %
     - 51.45 %
   * - 0.665 V
     - 48.74 %
     - 50.55 %
     - 47.88 %
     - 50.98 %

At 35 % ring duty vc stops on the upper clamp, which trips about 0.16 V
below the supply at ff and 125 C as at ss, where it keeps the rising
slope within the half period, while the loop needs about 0.60 V at
0.735 V and 0.52 V at 0.665 V; near there the integrator's input stands
40 to 46 mV below the reference, which moves the pump's current ratio by
about 2 points (scratch runs of the bench's decks and a DC sweep of the
slope modifier, failure 111). The row (duty_center_hot) and the first
close after power-up at 0.665 V (duty_power_up_hot) miss for this reason
(section 8).

5.6 Logic and layout
--------------------

The logic bench gives no failure over its 38 cases and the reset test no
unknown output (Verilator and Icarus, RTL). The logic bench's
calibration at N = 14, 16 and 18 picks the nearest band and closes the
loop 3804 reference cycles (15.2 us) after reset. Lock rises 11
reference edges after the release of the PFD, two more than before,
because the pclk count of the window is read through the counter's
handshake.

The controller routed by the ORFS flow on the ASAP7 platform (layout,
flow bench) gives the figures below, with a 5 % derate, each corner timed
in its own session.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow corner
     - Fast corner
   * - Worst setup slack (ps)
     - at least 0
     - 8.0
     - 166.4
   * - Worst hold slack (ps)
     - at least 0
     - 64.7
     - 29.5
   * - Detailed-routing violations
     - at most 0
     - 0
     - 
   * - Unknown outputs in the reset test of the routed netlist
     - at most 0
     - 0
     - 

The block holds 2963 instances in a core of 32.5 um square (flow bench
run of commit 30328f9, whose slack is that of the table). Its worst
setup path is in the frequency counter at the 307 ps pclk period. The
routed layout is pictured in doc/controller_layout.png (`make flow-plot`),
and the controller document, section 9, gives the constraints and the
clock crossings.

5.7 Standby and relock
----------------------

Each figure of this section names the run that made it. They are
schematic figures unless marked as the model's.

The controller changes every control on a falling reference edge. On
entry the PFD is cleared, the pump isolated and the duty pump held on
the first falling edge after the pin's second stage, the gate closes and
the divider is held a cycle later, and the start flop stops the ring a
cycle after that. On exit run, the divider and the gate are
released on the edge on which the pin's second stage falls, the start
flop starts the ring on the next rising edge, and the PFD, pump and duty
pump leave hold on the falling edge after it. With the controller alone
and the pin at ten phases over a reference period, the start edge comes
4.04 to 7.96 ns after the pin (standby bench of commit 157e96a).

The table below gives the start error of the restart path, the first
divider edge at the PFD less the replica-delayed reference edge, from
the restart deck of benches/lib/restart.tcl (runs of commit 7df08c8).

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - N = 14
     - N = 18
     - Replica delay
   * - tt, 25 C
     - -0.05 ps
     - 2.22 ps
     - 145.9 ps
   * - tt, 125 C
     - 1.93 ps
     - 3.38 ps
     - 157.2 ps
   * - ss, 125 C
     - 4.65 ps
     - 4.22 ps
     - 201.1 ps
   * - ff, -40 C
     - -4.07 ps
     - -1.09 ps
     - 109.3 ps
   * - ff, 125 C
     - -1.56 ps
     - 0.87 ps
     - 126.9 ps

The leakage onto the filter in the held state, from an operating point
of the whole top level at 125 C, is 0.12 to 0.25 nA, a droop of 0.05 to
0.13 mV over 10 us against the 1.15 mV budget (relock bench runs before
the merge of the standby blocks). On the model the relock takes 13
reference cycles at tt and 125 C for both N, both droop signs and four
ring phases (relock bench of commit 7c8d6f9, model).

The standby and wake decks start from an operating point at full supply
with the filter and vc preset, and the controller's outputs read 0 V
there, which holds the loop. The table below gives the whole-deck
figures of the sign-off run of commit 0376bc4 (`bash .ci/run` in a clean
clone), schematic. The standby rows are judged at the corner's own
temperature and the relock row at 125 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Narrowest pulse from entry on (standby_glitch, at least 35 %)
     - 34.27 %
     - 35.69 %
     - fails at ff: a wake from held codes gives a first pulse under
       35 % and a first full cycle after more than 10 ns
   * - Pin to the first full cycle (standby_wake, at most 10 ns)
     - 9.072 ns
     - 9.145 ns
     - fails at ff: a wake from held codes gives a first pulse under
       35 % and a first full cycle after more than 10 ns
   * - Cycles from the pin to the lock flag at 125 C (relock_transistors)
     - 13
     - 17
     - 13

At tt the narrowest pulse is ck's low pulse at code 1111 and N = 18 just
after duty_enable rises at the exit. The duty pump's enable edges kick
vc and shorten the next output pulse by 3 to 6 ps, and the held vc
there sat 3.9 mV above the loop's own level (standby bench of commit
f0b1576, before the output buffer change). With the output buffer's gate
count the first pulse that reaches ck after the restart is within
0.12 ps of the settled pulse when vc is held (output_buffer block deck
of commit f5fa7d1), so the restart itself no longer sets the figure.
At ss the relock takes 17 cycles where the model takes 13, because the
start error at the first compare is +7.2 ps. At ff the standby deck
from the operating point stops with a timestep too small just after the
close at every try, including the 32 ps guard period that let the former
deck run through, and in the sign-off run the wake and relock benches stopped on the
droop operating point, whose log showed two singular matrices in a row
before gmin stepping completed. The log check now passes that case, and
the wake bench at ff and 125 C then relocked in 13 cycles (wake bench
of commit 3071e6b, 899.7 CPU s) and the relock bench in 13 on the model
(relock bench of the same commit). The loop bench at ss, which stopped
in the sign-off run on its first form of the filter check, met every
row when run alone on commit 3071e6b (lock 3.931 ps, model_agreement
9.25 %, spur -70.43 dBc).

The standby waveform below comes from the standby bench at tt, code 1111,
N = 18 (`make standby-plot`, commit ea5d431, schematic).

.. image:: standby_tt.png

The duty transfer curve can be drawn from a corrector log with
doc/duty_plot.tcl; it was not drawn for this release.

6 Verification
==============

The benches below are command benches run by `signoff run`. Each reads
the corner header and the netlist of its cells that sign-off supplies, and
every figure is simulated at that corner. Block decks for design work are
in benches/blocks/ and run one at a time with `make block CELL=... CORNER=...`;
they are not part of sign-off.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Bench
     - Cells
     - What it runs
   * - oscillator
     - vco, prescaler
     - All 64 bands with vctrl at 0.20 V and then vdd - 0.20 V in one
       run a band, loaded by the prescaler's clocked input devices and
       the next stages' inputs. Prints the lowest and highest frequency
       and the smallest overlap of adjacent bands.
   * - divider
     - vco, prescaler, swallow_counter
     - The band search for 3.5 and 4.5 GHz at the window centre, and
       every band between the two bands it ends on, at -40 and 125 C, in
       one transient a corner and temperature with a window for each
       band. Counts the prescaler at divide-by-2 and the divider at
       N = 14 and 18 edge by edge and prints the number of miscounting
       bands.
   * - offset
     - reference_buffer, pfd, lock_window, charge_pump, bias
     - Static phase offset of PFD and pump at each vctrl level of the
       window, each level a deck from its operating point, and both lock
       window trip points by a bisection that the deck runs itself, at
       every corner and over 16 mismatch seeds at tt.
   * - model
     - every block
     - Characterises the bands that the search visits for N = 14 and
       18, the oscillator gain in the chosen band, the PFD reset pulse
       and the filter, runs the controller's calibration through d_cosim
       in the fitted loop, measures the pump currents at the trim that
       the controller chose, then prints bandwidth and phase margin of
       the fitted loop and the jitter estimate at both N.
   * - model_seeds
     - every block
     - Bandwidth and phase margin of the fitted loop with the pump
       currents of the offset bench's 16 mismatch seeds at tt.
   * - corrector
     - slope_modifier, pulse_combiner, duty_pump, output_buffer, bias
     - A ring-like clock through a source impedance into the corrector
       with its output buffer and 100 fF loads. All 16 codes at 4.5 GHz
       in one transient, code 0111 at 35 and 65 % ring duty at 3.5 and
       4.5 GHz, and at tt 16 mismatch seeds. The pump's currents by code
       come from one DC sweep through the 32 code and clock points.
   * - corrector_centre
     - slope_modifier, pulse_combiner, duty_pump, output_buffer, bias
     - The corrector bench's circuit and clock at code 0111, 35 and 65 %
       ring duty at 3.5 and 4.5 GHz, each case from vc at half supply;
       run with ff devices at 125 C at 0.735 and 0.665 V.
   * - corrector_power_up
     - slope_modifier, pulse_combiner, duty_pump, output_buffer, bias
     - The same circuit after a 10 ns supply ramp with the duty pump
       held, the gate low and the ring stopped, read 16 us later, when
       the controller's calibration ends; from that state the gate opens
       and the ring starts, and the duty pump is released 4 ns later. Code 0111 at 35 and 65 % ring duty at 3.5
       and 4.5 GHz, each close from the same held state.
   * - loop
     - every block
     - Band search and operating point at N = 18, a settling run with
       a behavioural ring and divider and the controller's manual start
       through d_cosim from a 75 ps phase step, then ten cycles of the
       whole transistor deck on the controller's codes from lock with a
       75 ps reference step, the divide ratio check, the lock flag and
       the fitted model from the same state.
   * - standby
     - every block
     - The whole deck on transistors with the controller through
       d_cosim (both output vectors), from an operating point at full
       supply: a manual start, two compares, the standby pin high, the
       vc conversion and servo with the ring stopped, and an exit with
       the pin 100 ps after a rising pad edge, at code 0000 with N = 14
       and code 1111 with N = 18 at every corner. It fails if vctrl
       moves more than 1 mV before the close or the duty pump's summing
       node (its mean over four output periods) moves more than 1 mV
       across the hold. Prints the narrowest high or low pulse on ck and
       ckb from entry on and the time from the pin to the end of the
       first full ck cycle, and in its log the entry order, the held
       code and vc, the filter charge step across entry and exit, and
       each ck and ckb pulse after the exit against the settled pulse.
       A run that stops with a timestep too small is repeated with a
       32 ps guard period. The controller alone is run with the pin at
       ten phases over a reference period.
   * - relock
     - every block
     - At 125 C: the controller's calibration, the pump and the lock
       window's trip points at N = 14 and 18, the droop of 10 us of
       standby from an operating point of the whole held deck, and the
       start error of the restart path from a transistor deck of the
       ring, divider, start flop and replica. The fitted loop with the
       controller then restarts from standby at both N, both droop signs
       and four ring phases, and each case prints its reference cycles
       from the pin to the lock flag.
   * - wake
     - every block
     - At 125 C: the relock cases of the model at one ring phase pick
       the worst N and droop sign, and the whole deck on transistors
       closes into standby from the manual start at the controller's
       band and trim, from an operating point at full supply with the
       filter at the lock point moved by the droop, and exits. It fails
       if vctrl moves more than 1 mV before the close. Prints the reference cycles from the pin to the
       lock flag, after checking that lock was low at exit and that the
       phase error stayed under 10 ps over the compares that raised it.
   * - logic
     - none
     - The self-checking controller bench in Verilator around a
       behavioural loop, and the reset test in Icarus.
   * - flow
     - none
     - The controller through the ORFS flow on ASAP7, its routed timing
       at the slow and fast corners with a 5 % derate, the router's
       violations, and the reset test on the routed netlist with the
       platform's cell models.

6.1 Loop bench
--------------

The loop bench runs in the two-run form at every corner, at N = 18. It
starts from the band and trim that the controller's own calibration
chooses at its corner: the controller runs through d_cosim in the
behavioural loop of section 6.2 and calibrates it from reset, and the
bench prints the codes and GAIN that it read back. In the settling run
the controller is reset and written the manual band, trim and N in the
first reference cycles, drives the codes and raises the lock flag, and
the bench fails unless band, trim, divider select, force code and duty
code at the first compare are the calibration's. In the closed loop the
controller only holds those codes, so the whole-deck runs take them from
bench sources from time zero and leave the controller out. Their ring
starts 1 ns after time zero, and the divider leaves reset 0.8 ns later.

The ring's rate at a held vctrl is not the same in the whole deck as in
the ring and divider alone. The largest part came from the band code:
written by the controller 3 ns before the ring starts, it opens switches
whose capacitor plates sit at ground and settle through the bank's
resistors over tens of ns, which slowed the ring by 2.4 MHz over the
first compares at tt. In the part the band is set microseconds before
the loop closes, so the bench sets the band from time zero. An open run
of the whole deck on transistors (PFD held clear, pump held, filter at
the lock point of the ring alone, the ring released as in the ten-cycle
run) then gives the ring's rate over its first divider period, the delay
from the ring's release to its first divider edge, and the step that the
supply ramp leaves on vctrl before the ring starts (1.2 to 3.8 mV), by
which the ten-cycle run moves its preset.

The settling run keeps the reference buffer, PFD, lock window, bias,
pump, loop filter and force switches on transistors, and replaces ring,
prescaler and swallow counter by one behavioural block
(model/fcpll_divided_vco.va) that gives the divided clock at the open
run's rate plus Kvco times the change of vctrl, and the prescaler clock
with 7 cycles a divider period, both with 20 ps edges, so that no
4.5 GHz waveform sets the time step. The controller counts that
prescaler clock to qualify lock. The corrector and output buffer are
left out. The filter is preset to the vctrl at which the block runs at
N x fref, and the release is placed so that the reference leads the
divider's first edge by 75 ps. The largest step is 200 ps, with time
points forced every 8 ps from 60 ps before to 400 ps after each rising
reference edge and every 16 ps to 200 ps after each falling edge. Over
the first 15 compares at tt this agrees with a fixed 4 ps step within
0.15 ps. A run that stops is repeated at a fixed 4 ps and then 3 ps. The transient pauses once a reference
period from the twelfth compare on and ends once the phase errors of the
last 8 compares spread by less than 0.95 ps, or after 64 compares. The
bench reads the record again and fails unless the last 8 spread by less
than 1 ps. lock_error_ps (the largest of them), start_error_ps,
lock_flag, the vctrl step at release and the spur come from this run.

The ten-cycle run is the whole deck on transistors, with the filter
preset to the settled state of the first run and the ring released so
that, with the open run's delay to the first divider edge, the loop
starts at the settled phase error. The bench prints the difference
between the settling run's final error and each of the first two
transistor cycles, and fails above 3 ps. The run ends 0.3 ns after the
tenth compare. After the second compare the
reference takes a 75 ps phase step, placed in its low half. Over all ten
cycles the bench checks exactly one divider edge in each reference
period and 18 ring edges in each divider period, prints the locked
frequency before the step, and reads power_mw from the mean supply
current.

The fitted behavioural loop is started from the state at the third
compare (vctrl, filter zero node and phase error), with its oscillator
line through the vctrl and rate of the transistor cycles ahead of the
step. Its pump currents are scaled until its phase errors over cycles 3
to 10 match the transistors' in the least-squares sense, and
model_error_pct is the model's loop gain against that fitted gain,
|1 / scale - 1| in percent. The largest difference of the two responses
as a share of the step, the earlier measure, is printed beside it. It
could not fail, because a loop gain 30 % off either way moves the
phase-step response of this loop by at most about 18 % of the step,
however long the run. The filter zero is not fitted, because ten cycles
see little of the integral path. A measurement test holds the recorded
tt response (tests/cases/loop_step_tt.txt, written by the loop bench)
against the model with its pump current scaled by 1.3 and by 0.7, which
must give over 20 %, and against the unscaled model, which must not.

lock_flag is 1 when the controller's lock rose and the measured phase
error stayed under 10 ps over the 8 compares ahead of its rise.

The reference spur is an estimate. It is the narrow-band FM sideband of
the 250 MHz component of vctrl over the last 7 locked reference periods
(integrated over straight lines between the time points),
20 log10(Kvco A / (2 fref)), with Kvco at the lock point, taken in the
settling run, which has no ring and so no ring kickback onto vctrl. It
is not read from an output spectrum.

6.2 Model and noise
-------------------

Bandwidth and phase margin come from the fitted linear loop,
Icp Kvco Z(s) / (N s), with Icp the mean of the measured up and down
currents at the corner and the controller's trim, and the filter fitted
from the loop_filter cell. Bandwidth is the unity-gain frequency of the
open-loop gain, at which the phase margin is read. The closed-loop
-3 dB frequency lies above it. Kvco is the small-signal gain at the lock
point: ring runs at the five force taps give the tuning curve of the
chosen band, the lock point is found on it, and a second ring run at the
lock point and 25 mV either side gives the quadratic whose slope and
root are taken there. A measurement test holds the S-shaped curve of the
review (at ff, N = 18), on which a quadratic over the whole window and a
secant over 0.25 to 0.45 V both read more than 15 % low. The pump's
narrow pulses sample the phase error, which is taken in by summing the
gain over 40 aliases either side.

The band and trim are the controller's own. The controller runs through
d_cosim (the readout view, which carries the register read data) in a
behavioural loop (model/calibration.sp) and calibrates it from reset:
band search at the centre tap, one locate count at the neighbouring tap,
two gain counts over 1024 reference cycles at the tap pair around the
lock point, trim, loop closed. The oscillator of that loop takes the
centre frequency of each band the search can visit from ring runs at the
corner (a band outside that table fails the run) and the chosen band's
curve through the five taps. After the loop has closed, the bench reads
BAND, STATUS and GAIN through the register port. It fails if cal_fail or
cfg_err is set, if the loop is not closed, if the band differs from the
transistor search, if the taps visited are not a locate tap and a pair
allowed by the curve's counts, if GAIN lies two counts or more from the
oscillator's count difference, or if the trim is not
round(409.6 N / GAIN) - 24.

Jitter is an estimate, not a simulated random jitter, because ngspice
devices are silent in transient. The ring's impulse sensitivity comes
from 12 alternating charge kicks of 4 fC over one cycle of a ring
transient at the lock band and vctrl, and its device noise from .noise
of one stage held at the bias points of that cycle. Pump, filter and
reference buffer noise come from .noise too, and every source is shaped
by the linear loop in model/noise_budget.py. The band switches with
their plate resistors, the ring's output buffers, the divider, PFD,
force switches, corrector, output buffer and supply are not included.
The budget prints the free-running ring's figure of merit,
L(10 MHz) - 20 log10(f0 / 10 MHz) + 10 log10(P / 1 mW), with the ring
cell's supply power at the lock point. At about -165 dB it sits at the
thermal limit of ring oscillators, where published rings reach -155 to
-160 dB, so the ring's share of the jitter is optimistic by the noise
of the sources left out. doc/phase_noise_tt.png plots the phase noise by
source at tt (model bench, `make noise-plot`).

6.3 Mismatch
------------

ASAP7 has no mismatch models. The offset, model_seeds and corrector
benches write a delvtrand drawn with a sigma of 10 mV on every device of
their own copy of the netlist, for seeds 1 to 16 at tt. Every bench
draws through benches/lib/mismatch.tcl, the offset and model_seeds
benches in the same order, so the bandwidth over seeds is judged on the
offsets that set the static phase offset. The corrector bench draws the
bias and the pump first, so a seed has the same offsets in its pump
sweep and its transient. The model_seeds bench still draws offsets for
the reference buffers and PFD of the offset bench's decks but leaves
them out of its pump decks. Each bench reports its worst sample.
The corrector's own writer drew other offsets until this release, and
with those the worst seed at code 0111 gave 51.93 % at tt, against
51.30 % with the shared draws in the previous release and 51.42 % in
section 5.5.

6.4 Measurement tests
---------------------

The measurements that the benches write (threshold crossings, periods,
phase error per cycle, settling, divide ratio counts, lock flag, averages,
tone amplitude, spur estimate, band overlaps, divider edge counts, static
offset and trip points with the window margin per sample and side,
duty, INL and steps, the local oscillator gain at the lock point, the
loop gain fitted to a phase step and the model error, the divider's
ratio and prescaler counts, the controller's tap and trim rules, noise
budget and figure of merit, mismatch draws, the ngspice log check, the
README table, the CPU time of a bench from /proc and the CPU table of a
sign-off run, the time points paced around known edges, the offset
bench's bisection of the window trip points, the corrector's pump sweep
and the build key of the co-simulation library) have tests in
tests/, run by `make tests`. Each has a signal with a known answer tight
enough to catch a factor of 2 or a swapped edge or sign, both orders
where a worst value is picked, and missing or garbled input, which must
fail. The log check is tested on ngspice logs captured from the decks in
tests/cases/logs (`make test-logs` writes them again).

6.5 Planted faults
------------------

Four faults are planted. Sign-off applies each patch to a copy and
requires its row to fail.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Patch
     - Slip
     - Row that must fail
   * - tests/faults/swap_band_weights.patch
     - The 8-unit and 16-unit band capacitors of the ring exchanged
     - band_overlap
   * - tests/faults/loop_filter_c2_decade.patch
     - C2 of the loop filter typed as 13.3 pF
     - phase_margin (model)
   * - tests/faults/lock_count_seven.patch
     - The controller raises lock after 7 good cycles instead of 8
     - logic_bench
   * - tests/faults/port_budget_tenfold.patch
     - The controller's port budget typed as 2.0 reference periods
     - flow_setup


7 Run time and crossings
========================

7.1 CPU time
------------

CPU time is budgeted as a share of the sign-off of commit adbae1e on the
same machine, because machines of this kind differ in speed by about 2.
The totals below were taken on the machine of this release, each by
`bash .ci/run` in a clean clone on 8 cores, and include the whole
`make test` (tests, builds, every bench and the four faults).

The sign-off of commit 2d23bed took 351.4 CPU minutes here with the
tests and builds, about 241 % of adbae1e's 145.7, and ran alone on the
machine. Its CPU table gives 338.1 minutes and leaves out three runs
that stopped without a CPU note (standby at ff, corrector_start and
corrector_power_up at the slow-cold crossing). The standby bench took
66.1 CPU minutes for tt and ss, the wake bench 61.1, the loop 51.2, the
corrector 44.6, corrector_power_up 30.5 for its four points and the new
corrector_centre bench 6.4 for its two. The sign-off of commit 0376bc4,
on the same circuits without corrector_centre, had taken 321.9 minutes.
The sign-off of commit 7c64ea6 had taken at least 241.1 minutes, with
five runs left out of its table. The tables below are from earlier
releases.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (min)
     - Wall (min)
     - Load beside it
   * - Commit adbae1e
     - 145.7
     - 31.8
     - other simulations, 8 to 12 runnable processes in all
   * - Commit 31fb4d9 (previous release)
     - 162.2
     - 31.8
     - one loop and one model bench run for the plots in its first half
   * - Commit b2c2b2a (this release)
     - 129.5
     - 27.6
     - none

This release's sign-off is 88.9 % of adbae1e's. A second `bash .ci/run`
in a clean clone of commit 9fe47bd, whose changes after b2c2b2a are the
CPU table's handling of a run without its note and documents, took 119.5
CPU minutes and 25.4 minutes of wall time (82.0 %), with the loop at
36.0, the corrector at 26.0 and the divider at 11.1 minutes, so two runs
of the same benches differ by about 8 %. The plan gives the
benches that exist 55 % (80 minutes here), so that the standby, relock
and wake benches fit under 75 %, and neither is met (pending item
signoff_cpu). The split by bench is given below, in CPU minutes on this
machine. The adbae1e column and the column before the cuts (commit
911babe, the bench code of 31fb4d9) come from one `signoff run` of each
in a clean clone, run side by side with a wrapper outside the project
that timed every tclsh run with its children. In that run of 911babe the
loop bench and the offset bench at tt ran past their time-outs on the
loaded machine, so those two figures are the closing notes of the
31fb4d9 run above (1010 s a corner for the loop, 670 s for the offset
bench at tt). This release's column is the sum of the benches' closing
notes (`tclsh doc/cpu.tcl build/signoff/fcpll`, printed by CI). The logic
bench, which this release leaves unchanged, took the same time in all
three, so the machine's speed was the same.

.. list-table::
   :header-rows: 1

   * - Bench (runs)
     - adbae1e
     - Before the cuts
     - This release
     - Plan
   * - oscillator, and the band-weight fault (6)
     - 10.0
     - 9.9
     - 4.7
     - 8
   * - loop (3)
     - 46.5
     - 50.2
     - 40.5
     - 27
   * - model, model_seeds and the model-row fault (7)
     - 17.2
     - 22.8
     - 15.4
     - 8
   * - corrector and corrector_start (4, with 16 seeds at tt)
     - 28.0
     - 28.6
     - 26.6
     - 14
   * - offset (3, with 16 seeds at tt)
     - 1.3
     - 17.0
     - 9.0
     - 6
   * - divider (6)
     - 19.6
     - 20.9
     - 13.0
     - 4
   * - logic, and the logic fault (2)
     - 0.7
     - 0.8
     - 0.9
     - 1
   * - flow, and the layout fault (2)
     - 14.2
     - 16.0
     - 16.8
     - 8
   * - Benches in all
     - 137.5
     - 166.2
     - 126.8
     - 76

corrector_start stops on its pending row before its closing note, so its
run (about 0.7 minute before the cuts) is not in this release's bench
sum. The rest of the total, 2.7 minutes, is the tests, the builds, that
run and the sign-off's own work.

The cuts are these. The loop bench's whole-deck runs take the
controller's codes from bench sources and start the ring 1 ns after time
zero instead of about 20 ns, the open run covers one divider period, and
the settling run steps by its edges (section 6.1). The divider bench
counts every visited band in one transient a corner and temperature,
and the swallow counter's flops are dynamic (97 devices instead of
132). The offset bench runs each vctrl level from its operating point
and finds the trip points by a bisection inside the deck. The
controller's calibration deck drives its fixed pins from plain sources
and stops at 16 us, the band runs are shared by N = 14 and 18, the
jitter estimate uses 12 kicks, and the oscillator bench runs both
window ends in one run a band. The corrector's pump currents come from
one DC sweep. Co-simulation builds are kept by content key, so this
sign-off built the controller 5 times instead of 16.

The rest has these causes. The loop bench's ten-cycle run (about 310 to
410 s a corner) is ten cycles of the whole deck at a 2 ps step, and most
of its devices (duty pump, bias and pump) are still in it. The corrector
transients keep fixed lengths, because a settling test ended seeds
before their slow tail (failure 80), and the duty pump was not cut,
because removing devices moves every later mismatch draw while the
worst seed holds by 0.08 point. Detailed routing is 290 to 410 s of each
flow run (failure 79). The divider's rows need a window of 19 ring edges
in every band between the search ends, 19 to 21 bands at ff. The
calibration through the controller (two 16 us runs a bench at N = 14 and
18, about 45 s each with their tuning) is held to identical counts
(failure 84). CPU time also depends on load: the loop bench at tt took
568 s in a run of the same code beside one other job and 913 s in this
release's sign-off with eight.

7.2 Wire-load study
-------------------

No analog block is drawn on ASAP7, so the layout risk of the analog
blocks was studied by doubling the wire load on every net from 0.15 to
0.30 fF (`make wire-study`, not part of CI). Every bench with corners ran
at tt, ss and ff at both loads, on commit ac52e50, in 40 runs that took
249 CPU minutes. The wire-load study document gives the margins, the
oscillator gain and the causes. Each row's worst figure at both loads is
given below (schematic or model as in section 5, "failed" where the run
gave no figure).

.. wire-load table: written by benches/wire_study.tcl (make wire-study), do not edit

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Row
     - Limit
     - tt, 0.15 / 0.30 fF
     - ss, 0.15 / 0.30 fF
     - ff, 0.15 / 0.30 fF
   * - band_low
     - at most 3.5 GHz
     - 1.799 / 1.798
     - 1.02 / 1.019
     - 3.313 / 3.311
   * - band_high
     - at least 4.5 GHz
     - 7.539 / 7.473
     - 4.598 / 4.561
     - 12.32 / 12.2
   * - band_overlap
     - at least 10 %
     - 50.6 / 49.42
     - 37.54 / 37.59
     - 62.11 / 59.81
   * - bandwidth_low
     - at least 8 MHz
     - 9.619 / 9.599
     - 8.853 / failed
     - 10.25 / 10.23
   * - bandwidth_high
     - at most 12 MHz
     - 9.69 / 9.671
     - 9.113 / failed
     - 10.5 / 10.46
   * - phase_margin
     - at least 55 deg
     - 60.98 / 60.98
     - 60.29 / failed
     - 58.57 / 58.55
   * - jitter
     - at most 4 ps
     - 0.5492 / 0.5542
     - 0.8146 / failed
     - 0.3767 / 0.3808
   * - jitter_stretch (stretch)
     - at most 3 ps
     - 0.5492 / 0.5542
     - 0.8146 / failed
     - 0.3767 / 0.3808
   * - duty_center
     - 48.5 to 51.5 %
     - 51.3 / 51.37
     - 50.65 / 50.65
     - 50.84 / 50.76
   * - duty_monotonic
     - at least 0 %
     - 1.56 / 1.556
     - 1.525 / 1.497
     - 1.252 / 1.192
   * - duty_inl
     - at most 1.0 %
     - 0.7146 / 0.7524
     - 0.4857 / 0.5962
     - 0.8365 / 0.8522
   * - duty_inl_stretch (stretch)
     - at most 0.5 %
     - 0.7146 / 0.7524
     - 0.4857 / 0.5962
     - 0.8365 / 0.8522
   * - lock_typical
     - at most 10 ps
     - 3.271 / 3.675
     - 
     - 
   * - lock
     - at most 10 ps
     - 3.271 / 3.675
     - 4.331 / 4.389
     - 3.257 / 2.357
   * - lock_start
     - at least 50 ps
     - 74.16 / 73.67
     - 73.17 / 73.49
     - 76.6 / 75.99
   * - lock_flag
     - at least 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - model_agreement
     - at most 20 %
     - 2.281 / 2.589
     - 10.14 / 17.63
     - 8.12 / 8.322
   * - spur
     - at most -35 dBc
     - -68.34 / -68.15
     - -68.25 / -67.75
     - -68.33 / -68.92
   * - power
     - at most 20 mW
     - 3.109 / 3.091
     - 
     - 
   * - bandwidth_seeds
     - 8 to 12 MHz
     - 8.939 / 8.92
     - 
     - 
   * - phase_margin_seeds
     - at least 55 deg
     - 60.67 / 60.68
     - 
     - 
   * - divider_count
     - at most 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - offset_nominal
     - at most 1.5 ps
     - 0.5452 / 0.5608
     - 1.438 / 1.542
     - 1.842 / 0.9119
   * - offset_seed
     - at most 3 ps
     - 8.309 / 8.639
     - 
     - 
   * - window_ref_lead
     - 6 to 9.5 ps
     - 7.715 / 7.754
     - 7.734 / 7.252
     - 8.286 / 8.231
   * - window_div_lead
     - 6 to 9.5 ps
     - 8.237 / 7.831
     - 7.716 / 7.765
     - 8.248 / 8.251
   * - window_seed_low
     - at least 6 ps
     - 4.08 / 3.873
     - 
     - 
   * - window_seed_high
     - at most 9.5 ps
     - 11.94 / 11.92
     - 
     - 
   * - window_margin
     - at least 4.5 ps
     - -4.229 / -4.767
     - 6.279 / 5.71
     - 6.407 / 7.319
   * - duty_monotonic_seeds
     - at least 0 %
     - 1.273 / 1.273
     - 
     - 
   * - duty_inl_seeds
     - at most 1.0 %
     - 0.5955 / 0.5955
     - 
     - 
   * - duty_start_cold
     - 48.5 to 51.5 %
     - 
     - failed / failed
     - 

.. end of the wire-load table

Most rows move by a few percent of their margin. The oscillator's
highest band at ss loses 38 % of its margin, because wire slows the ring
(4.561 GHz at ss). model_agreement at ss rises from 10.1 to 17.6 %,
because band 0 then locks near the top of the control window and the
ring in the ten-cycle run sits 3.4 MHz below the characterised rate.
offset_nominal at ss fails at 0.30 fF (1.54 against 1.5 ps) and is at
risk, with the pump node that sets it not yet found. The model bench gives
no figure at ss at 0.30 fF, because the controller chose band 6 where the
bench's transistor search chose band 7, with 3.5 GHz 0.6 MHz from their
midpoint, inside one count of the band search. The loop locks on band 6,
and the bench's agreement check is the limit there. duty_center at tt
keeps 0.13 point of margin. In the study's first run the lock window's
trip points moved from 7.2 to 7.6 ps to 10.7 to 13.8 ps, because wire set
most of its delay node, and lock_flag failed at tt and ff. The window was
mended (section 3) before the run above.

7.3 Crossings
-------------

Each block's shortest bench was run at the crossings of the
specification's ranges only in part, once outside sign-off. The results
are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Crossing
     - Run
     - Result
   * - ff devices, 125 C, 0.665 V, passives at 0.8
     - loop bench (`signoff sim ... loop --corner ff --at temp=125 --at vdd=0.665`), schematic
     - Locked at 4.24 ps from 57.6 ps, 18 ring cycles per divider
       period, spur -69.4 dBc, 2.52 mW, with the pump and corrector of
       the first release and the repaired prescaler
   * - ss devices, -40 C
     - corrector_start bench, in sign-off as the row duty_start_cold, schematic
     - The duty loop relaxes between stuck outputs after a start from
       either rail, with the vc clamp built (open)
   * - ss devices, -40 C
     - corrector_power_up bench, in sign-off as the row
       duty_power_up_cold, schematic
     - ck starts after the power-up close, and the duty loop then relaxes
       between stuck outputs as above (open)
   * - ff devices, 125 C, 0.665 V
     - corrector_power_up bench, in sign-off as the row
       duty_power_up_hot, schematic
     - Every close starts; at 35 % ring duty the loop settles at 48.74 %
       at 4.5 GHz and 47.91 % at 3.5 GHz (open)
   * - ff devices, 125 C, 0.735 and 0.665 V
     - corrector_centre bench, in sign-off as the row duty_center_hot,
       schematic
     - At 35 % ring duty and 3.5 GHz the loop settles at 47.45 % at
       0.735 V and 47.88 % at 0.665 V (open, section 5.5)
   * - passives at 1.2 against ff, at 0.8 against ss
     - lock_window block deck on the circuit of commit ac52e50, with the
       corner's rscale and cscale changed, schematic
     - Trip points 13.9 to 14.2 ps and 3.9 to 4.2 ps against 6 to 9.5 ps
       (open)
   * - ff devices, 125 C; passives at 1.2 against ff
     - vctrl_force block deck, schematic
     - Five-tap block: off leakage 0.65 nA (0.45 nA for the earlier
       three-switch block); after a 50 mV step 0.002 mV from the final
       value after 512 ns at ff and 125 C, 0.15 to 0.17 mV with the
       passives at 1.2, and 0.25 to 0.34 mV at ss and at ss and -40 C
       (vctrl_force block deck with `make block`, commit c49dc6a)
   * - prescaler at ss and -40 C, ff and 125 C at 0.735 V, and the
       fast-hot crossing
     - prescaler block deck and a sweep from 0.8 to 6.5 GHz, schematic
     - Exact division by 2 and 3 at every rate

The other crossings (slow-cold for the loop, passives against devices
for the pump, PFD and oscillator) were not run in this release.

8 Open items
============

Every row of the specification and of the project's own configuration
that is not met or not yet built stands in signoff/pending with its
reason, and `make test` prints that list. The rows that are built but not
met are listed below with their best figures.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Row
     - Best figure
     - Reason
   * - standby_glitch
     - 34.27 % at tt, met at ss (35.69 %)
     - The duty pump's enable edges shorten the next output pulse; fails
       at ff: a wake from held codes gives a first pulse under 35 % and
       a first full cycle after more than 10 ns (section 5.7)
   * - standby_wake
     - met at tt and ss (9.072 and 9.145 ns)
     - Fails at ff: a wake from held codes gives a first pulse under
       35 % and a first full cycle after more than 10 ns
   * - duty_center
     - 52.09 % at tt
     - The new draws after the duty pump's hold switches, and the
       sensing-path offsets of review finding T18
   * - offset_nominal
     - 2.39 ps at ff
     - Switch timing or charge injection at the bottom of the window,
       after three attempts
   * - offset_seed
     - 12.42 ps at tt
     - Replica, dump follower and PFD mismatch, after three attempts
   * - window_seed_low, window_seed_high
     - 4.10 and 11.85 ps at tt
     - PFD and lock window mismatch
   * - window_margin
     - -2.13 ps at tt
     - The seed offsets and trip points above, per sample and side
   * - duty_start_cold
     - no figure
     - The duty loop does not settle at the slow-cold crossing
   * - duty_power_up_cold
     - no figure
     - As duty_start_cold, once the rescue has started ck
   * - duty_center_hot
     - 47.45 % at ff, 125 C and 0.735 V; 47.88 % at 0.665 V
     - At 35 % ring duty and 3.5 GHz vc stops on the upper clamp, set
       for ss, and the integrator's input stands 40 to 46 mV low there
       (section 5.5); after three attempts
   * - duty_power_up_hot
     - 47.91 % at the fast-hot crossing
     - At 35 % ring duty the loop settles low from any start, as in
       duty_center_hot
   * - window_passive_crossing
     - 3.9 and 14.2 ps
     - The window's resistor and gates part at the passive crossings
   * - gain_pair_reach
     - GAIN 10 % high at ss, N = 14
     - The lock point lies past the reach of the five force taps
   * - signoff_cpu
     - see section 7.1
     - The standby, relock and wake benches add about 110 CPU minutes
       to the 129.5 of the benches before them

The INL stretch row (0.5 point) is missed at tt and ff and gates nothing.
The complement's duty is not corrected (complement_duty), the duty hold
block's own deck is incomplete (duty_hold_block), and the flow with its
fault takes more than its run-time line (flow_cpu). The release run
(`signoff run signoff/fcpll.toml --release`) was not made, because rows
above stand open and a second whole sign-off did not fit the time.
