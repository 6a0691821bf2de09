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
@BLOCKS@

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

@RESULTS@

6 Verification
==============

@VERIFICATION@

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
