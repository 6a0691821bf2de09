..
   design_review.rst    Design review table of the FCPLL

===================
FCPLL design review
===================

1 Plan review
=============

The plan was reviewed before any circuit was designed, by reviewers who
had only the specification and the plan. Their findings are recorded in
the FCPLL plan review, section 1 (Findings), and the plan in FCPLL
architecture carries each fix. The table below keeps each finding with
the test or run that covers it in this project. A run that does not exist
yet is marked pending, and its row stands in the sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Standby stopped the ring before isolating the pump, and nothing
       cleared the PFD, so UP stayed high and put about 60 mV on the
       filter. Relock took 65 cycles at tt and 95 at ss.
     - Misses relock and relock_transistors
     - Entry clears the PFD and isolates the pump right after a compared
       divider edge. Exit releases divider, PFD and pump on one
       reference edge.
     - Standby bench with vctrl probed at 8 reference phases (pending,
       the standby bench is not built)
   * - R2
     - The duty pump was held only after the clock gate closed, so it
       integrated 0 % duty for at least 4 ns, and after exit at code 1111
       the low pulse could fall under 35 %.
     - Misses standby_glitch
     - The duty pump is held one ck cycle before the gate closes and
       released one cycle after it opens.
     - Standby bench at codes 0000 and 1111 (pending)
   * - R3
     - Relock ignored the slow closed-loop pole near the filter zero, the
       asynchronous ring restart and a 4 ps lock window with a 3 ps pump
       offset. Lock came at 49 to 131 cycles.
     - Misses relock and relock_transistors
     - Ring stopped at a known phase and restarted on a reference edge,
       start error under 20 ps, droop under 2 mV with C1 = 20 pF, lock
       window 6 to 9.5 ps, static phase offset under 1.5 ps.
     - Wake bench and relock bench (pending). C1 = 20 pF is in the
       loop_filter cell.
   * - R4
     - The bandwidth budget left out the passive spread and the gain
       count was too coarse (one count was 6.5 %). The crossover fell to
       7.2 to 7.7 MHz at ss.
     - Misses bandwidth_low
     - Gain counted over 512 reference cycles at 0.25 and 0.45 V, a 6-bit
       trim with 4.2 % steps, and the passive term in the budget.
     - Model bench at both passive extremes and a logic bench case with
       a one-count error (pending)
   * - R5
     - The band plan left out the 20 % capacitor spread, so N = 17 and 18
       could not lock at ss, and 32 bands left 6 % overlap against 10 %.
     - Blocks the design
     - 64 bands spanning about 2.3 to 6.6 GHz at tt, a prescaler that
       toggles to 6.5 GHz, and a band search from the middle code.
     - Oscillator bench at every corner, printing every adjacent overlap.
       The slow cold crossing run is pending.
   * - R6
     - The duty budget averaged only the unit devices, and one shared
       mirror device with a 10 mV offset moved the duty at code 0111 by
       about 3 points.
     - Misses duty_center
     - Sigma of the up/down ratio at most 1.4 % counting every device,
       with shared devices built from separate instances.
     - Corrector bench with the bias, 16 seeds at code 0111 (pending)
   * - R7
     - Lock and relock in one transistor bench took about 44 minutes a
       corner, past the 30 minute aim of CI.
     - Margin risk
     - Lock and relock are separate benches (loop and wake), each under
       20 CPU minutes a corner, or the two-run form.
     - CPU time of the loop bench, in the datasheet section on
       verification: about 35 minutes a corner, over the budget, so the
       item stays open. The wake bench is pending.
