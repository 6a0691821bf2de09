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

This release is the first closed loop on first-cut transistors. Every
block is a hand-written subcircuit, and the whole loop locks on
transistors at the typical corner. The controller, the behavioural model
bench, the corrector bench and the standby sequence are not built yet,
so the codes that the controller will drive are static bench inputs.

2 Pins
======

The top level circuits/fcpll.sp has the pins below. The controller will
drive the pins marked as codes and standby controls, which are pins of the
top level until it is placed.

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
     - Pump current (24 + trim) x 7 uA at tt
   * - sel0 to sel2
     - code
     - Swallow count, N = 14 + sel
   * - duty0 to duty3
     - code
     - Duty code, duty (25 + code)/64
   * - run
     - control
     - Ring runs while high
   * - div_reset
     - control
     - Holds the prescaler and counter while high
   * - pfd_clear
     - control
     - Holds the PFD reset while high
   * - pump_hold
     - control
     - Isolates the pump from the loop filter while high
   * - duty_hold
     - control
     - Freezes the duty pump while high
   * - gate
     - control
     - Clock gate, ck stops low after a complete high pulse while low
   * - refclk
     - output
     - Buffered reference for the controller
   * - inwin
     - output
     - Lock window result of the last compare

3 Blocks
========

Each block is one subcircuit in circuits/, with the reason for each size
beside the device. The device counts below are flattened counts of
BSIM-CMG instances, which set the simulation time of the whole loop.

.. list-table::
   :header-rows: 1
   :widths: 20 52 12

   * - Block
     - Design
     - Devices
   * - reference_buffer
     - Two inverters that square the 60 ps pad edge to about 20 ps.
     - 4
   * - pfd
     - Tri-state PFD from two static rising-edge flip-flops, reset delay from gates alone, clear input, matched complements for the pump.
     - 72
   * - lock_window
     - Delayed copies of UP and DN clock two master-slave flip-flops that sample the other signal, window 7.2 to 7.8 ps in its block deck at tt, ss and ff.
     - 64
   * - charge_pump
     - Current-steering pump, 24 fixed and 6 binary trim segments of 7 uA with their own steering switches, replica amplifier, dump node held at vctrl by two followers, hold switch.
     - 171
   * - loop_filter
     - R = 3.25 kohm in series with C1 = 20 pF, C2 = 1.33 pF.
     - 0
   * - vco
     - Three-stage ring, 128-fin stages at l = 40 nm, fixed and vctrl footers, 6-bit binary band capacitors with plate resistors, run input, two output buffers.
     - 48
   * - prescaler
     - TSPC divide-by-2/3 with static reset.
     - 35
   * - swallow_counter
     - Program count of 7 on three static master-slave flip-flops with asynchronous reset, mc = (count < sel) from one complex gate, div from the count MSB, reset to the state after a div edge.
     - 120
   * - bias
     - Error amplifier forcing 2/7 vdd across 20 kohm x rscale, cascoded outputs of 14 uA (pump) and 10 uA (duty pump).
     - 13
   * - slope_modifier
     - Falling-slope and rising-slope modifiers, vc steers an NMOS and a PMOS ramp source in opposite directions.
     - 6
   * - pulse_combiner
     - Static C-element combiner with keeper through both inputs, passgate complement, weak cross-coupled output pair.
     - 22
   * - duty_pump
     - 64 always-on degenerated units of 2.4 uA steered by group into an integrator with its summing node held by an amplifier, 3 pF and 4 pF.
     - 189
   * - output_buffer
     - Enable latch transparent while the clock is low, NAND and NOR paths, three-stage drivers of 136 and 184 fins into 100 fF.
     - 28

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

The figures below come from `signoff run signoff/fcpll.toml` as `make
test` runs it, on the schematic (transistors, with junction areas and
0.15 fF of wire on every net). The oscillator figures come from its
oscillator bench and the loop figures from its loop bench, each at its
corner. The spur is an estimate (section 6).

.. list-table::
   :header-rows: 1
   :widths: 36 16 10 10 10 18

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench
   * - Lowest band frequency (GHz)
     - at most 3.5
     - 1.798
     - 1.021
     - 3.312
     - oscillator
   * - Highest band frequency (GHz)
     - at least 4.5
     - 7.539
     - 4.598
     - 12.32
     - oscillator
   * - Smallest overlap of adjacent bands (%)
     - at least 10
     - 50.6
     - 37.5
     - 62.1
     - oscillator
   * - Phase error over the last 8 cycles at N = 18 (ps)
     - at most 10
     - 8.79
     - 9.37
     - 1.61
     - loop
   * - Phase error at the start of the run (ps)
     - at least 50
     - 58.7
     - 54.5
     - 62.8
     - loop
   * - Reference spur (dBc)
     - at most -35
     - -61.1
     - -63.2
     - -73.2
     - loop
   * - Supply power in lock at 4.5 GHz (mW)
     - at most 20, tt
     - 2.42
     -
     -
     - loop

The operating points that the loop bench found at each corner are given
below. Kvco is the slope over 100 mV around the window centre in the
chosen band, and the trim follows from it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - vctrl (V)
     - Kvco (GHz/V)
     - Trim
   * - tt
     - 15
     - 0.342
     - 1.56
     - 9
   * - ss
     - 0
     - 0.362
     - 1.22
     - 18
   * - ff
     - 43
     - 0.358
     - 1.74
     - 6

The lock transient at tt is plotted in doc/lock_tt.png and the band tuning
at tt in doc/tuning_tt.png, both from the schematic. At tt and ss the
phase error overshoots to about -18 and -15 ps and then decays with the
slow closed-loop pole near the filter zero, so the last 8 cycles sit close
to the limit (8.8 and 9.4 ps). Kvco at the operating point is 1.2 to 1.7
GHz/V, above the 1.2 GHz/V of the plan, and the slow corner tops out in
band 0 only 2 % above 4.5 GHz.

6 Verification
==============

The benches below are command benches run by `signoff run`. Each reads
the corner header and the netlist of its cells that sign-off supplies, and
every figure is simulated at that corner. Block decks for design work are
in benches/blocks/ and are not part of sign-off.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Bench
     - Cells
     - What it runs
   * - oscillator
     - vco, prescaler
     - All 64 bands at vctrl 0.20 V and vdd - 0.20 V, with the prescaler
       and copies of the next stages as load. Prints the lowest and
       highest frequency and the smallest overlap of adjacent bands, and
       logs every band and every overlap.
   * - loop
     - every block
     - Band search and operating point on the oscillator and divider at
       the corner, pump trim from the measured gain, then the whole
       transistor deck at N = 18 from the preset codes and filter
       voltages, with the reference placed 58 ps ahead of the divider's
       first edge. Prints the largest phase error at the PFD over the last
       8 of 34 compared cycles, the start error, the supply power over
       those cycles and the reference spur.

The loop deck starts from zero with uic and a supply ramp, and every bench
stimulus is a tanh edge without corners, because an operating point with
the ring stopped failed at ff and source corners stopped runs with a
timestep too small (Design failures, sections 3 and 5). A run that still
stops that way is repeated with a shorter largest step, and the log says
so.

The reference spur is an estimate. It is the narrow-band FM sideband of
the 250 MHz component of vctrl over the last 7 locked reference periods,
20 log10(Kvco A / (2 fref)), with Kvco from the band search. It is not
read from an output spectrum, which the 8 locked cycles of the run are too
short to give.

6.1 Run time
------------

The plan asked for the CPU time of a 20 ns slice of the whole loop at ss
before the first full run. That slice was measured after the first full
runs at tt, on the 772-device netlist: 296 s of CPU, or 14.8 s per
simulated ns. Scaled to the 143 ns of the loop run that is 35 minutes a
corner, over the 20-minute budget of the plan. In the sign-off run of
this release the whole deck took 2134 s at tt, 2031 s at ss and 2206 s at
ff of ngspice analysis time, one thread each on a shared 8-core machine,
and the whole of `make test` took 48 minutes. A charge pump cut to 80 devices and a swallow counter cut to 60 passed
their block decks at every corner, but the loop with both lost lock at tt
and at ss (Design failures, section 19), so this release keeps the first
cuts. The two-run form of the plan is not built, and the run time stays
open in the pending list.

6.2 Measurement tests
---------------------

The measurements that the benches write (threshold crossings, periods,
phase error per cycle, averages, tone amplitude, spur estimate, band
overlaps, code and trim helpers) have tests in tests/, run by `make
tests`. Each has a signal with a known answer tight enough to catch a
factor of 2 or a swapped edge or sign, both orders where a worst value is
picked, and missing or garbled input, which must fail.

6.3 Planted fault
-----------------

tests/faults/swap_band_weights.patch exchanges the 8-unit and 16-unit
band capacitors of the ring, a slip a designer could make. Sign-off
applies it to a copy and requires band_overlap to fail. In a run of the
oscillator bench at tt on a patched copy, the overlap of bands 15 and 16
came out at -331 %.

7 Open items
============

Every row of the specification that is not met or not yet built stands in
signoff/pending with its reason, and `make test` prints that list. The
open rows of this release are the model bench rows (bandwidth, phase
margin, jitter, relock), the corrector rows (duty at code 0111,
monotonicity, INL), the rows that need the controller (lock flag, relock
on transistors, standby glitch and wake time, the logic bench, reset test
and flow), and the agreement of model and transistors on a phase step.
There is no layout on ASAP7 here, so no layout fault is planted.
