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
     - Standby bench: filter charge step across entry and release in its
       log (0.08 and -0.02 mV at ss, code 0000), and the logic bench's
       entry and exit timing cases
   * - R2
     - The duty pump was held only after the clock gate closed, so it
       integrated 0 % duty for at least 4 ns, and after exit at code 1111
       the low pulse could fall under 35 %.
     - Misses standby_glitch
     - The duty pump is held one ck cycle before the gate closes and
       released one cycle after it opens.
     - Standby bench at codes 0000 and 1111 (row standby_glitch,
       pending: 18.37 % at ss on the first cycle after the restart)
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
     - Lock and relock are separate benches (loop and wake). The loop
       bench runs the two-run form at every corner, because the whole
       deck until settled would take 30 to 54 CPU minutes a corner on
       the faster machine and twice that on the slower (38 to 55
       compares at 12 to 15 CPU seconds per simulated ns).
     - Loop bench at tt, ss and ff in the two-run form, with the CPU
       time of the sign-off run in the datasheet, section 7. The wake
       bench is not built.

2 Second plan review
====================

A second reading of the plan and the specification found four cases,
recorded in the FCPLL plan review, section 3. Nothing was simulated in
that reading. The two that belong to the standby path are carried as
rules for that path and stay in the pending list until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - In standby vc only floats, and after a long hot standby it
       reaches a rail. One modifier then delays its edge by 100 ps and
       the other by nothing, so a 111 ps half period at 4.5 GHz shrinks
       to about 11 ps.
     - Misses standby_glitch
     - The standby path copies vc at entry and drives it until exit
       (duty_hold), so a standby of any length exits with the settled
       duty.
     - duty_hold converts vc to a 7-bit code and a servo holds it, with
       no time limit. Standby bench, exit from the held vc at codes 0000
       and 1111; the hold block's own deck is incomplete
       (duty_hold_block, pending).
   * - S2
     - The ring restarts on a reference edge, but the first divider edge
       reaches the PFD later by the start gate, prescaler and counter
       delays, up to 143 ps at 3.5 GHz, and relock then takes about 61
       cycles.
     - Misses relock and relock_transistors
     - A replica of the restart path in the PFD's reference branch, and
       the residual start error measured at every corner before the
       standby path is designed.
     - Start flop and restart replica built; start error -4.07 to
       4.65 ps at every corner and both temperature ends (restart deck),
       printed by the relock and wake benches at 125 C.
   * - S3
     - No bench printed the lock window, and a window built from gate
       delay can grow past 10 ps at a slow corner, which raises lock
       falsely and shortens a counted relock.
     - Misses lock_flag, relock and relock_transistors (falsely met)
     - Trip points 6 to 9.5 ps at every corner and at the worst of 16
       seeds, and a lock flag that counts only when the measured phase
       error stayed under 10 ps over the eight counted cycles.
     - Offset and lock window bench at every corner and over 16 seeds at
       tt (own rows). The loop bench prints lock_flag = 1 only when the
       phase error of the eight compares before the flag's rise was under
       10 ps.
   * - S4
     - Nothing dropped lock at standby entry, so lock read 1 with the
       clock stopped and a relock bench could count zero cycles.
     - Misses relock and relock_transistors (falsely met)
     - The controller clears lock and its counter at standby entry
       without setting lol and counts again from the release of the PFD.
     - Logic bench cases of standby entry and exit at several phases,
       with lock low at exit and no lol. The relock and wake benches are
       not built.

3 Review of the first loop
==========================

The first transistor loop was reviewed by reading every netlist and
bench and by rerunning parts of it, as recorded in the FCPLL plan review,
section 4. The table below gives each finding with the fix made here and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L1
     - The pump's up and down currents rested on single devices, and 16
       seeds gave 24 ps rms of static phase offset, 90 ps at the worst.
     - Misses lock on a mismatch sample
     - Denser mirrors out of weak inversion, the replica in 8 separate
       units, split base and large segments, a doubled replica gain,
       split bias devices.
     - Offset bench, offset_nominal and offset_seed rows. The worst seed
       gives 8.3 ps against 3 ps, so offset_seed stays in the pending
       list.
   * - L2
     - Icp was set from 2/7 of vdd by single weak-inversion devices, and
       16 seeds moved the up current from 87 to 398 uA, which the trim
       does not see.
     - Risks bandwidth_low and bandwidth_high
     - Split current-setting devices in bias and pump, and the model
       takes Icp from the pump at its corner.
     - Model bench (pump current measured at the corner) and the
       bandwidth_seeds and phase_margin_seeds rows over the offset
       bench's 16 seeds: 8.94 to 11.01 MHz and at least 60.67 deg at tt.
   * - L3
     - The dump node settled about 40 ns after the supply ramp, so vctrl
       stepped down 23 mV at release and the phase step became a
       frequency step.
     - Risks lock, spoils the model comparison
     - One dump follower with a 390 uA pull-up, a faster replica loop,
       settled about 3.5 ns after the ramp.
     - Loop bench, which prints the vctrl step at release (-0.20 mV at
       tt in a loop run on the repaired pump) and runs until the phase
       error has settled.
   * - L4
     - The prescaler made a second edge in a long clock-high phase below
       about 2 GHz at tt and 2.5 GHz at ss.
     - Blocks band search at ss
     - The mc device moved next to a1 and the q2 device next to ground,
       which removes the charge sharing onto a1 (Design failures,
       section 18).
     - divider_count row at every corner, at -40 and 125 C.
   * - L5
     - The slope modifiers toggled only for vc from about 0.275 to
       0.40 V and stuck outside, and the slowest ramp was 135 ps.
     - Risks the duty rows at ss
     - A current floor on the ramp and a vc clamp.
     - Corrector bench at every corner.
   * - L6
     - The duty pump's hold discharged its bias lines through 1-fin
       devices, so vc moved 35 to 43 mV after the gate closed.
     - Misses standby_glitch
     - The hold steers every group to the dump at the code switches.
     - Duty pump block deck (under 1.5 mV over 10 ns of hold at tt) and
       the standby bench's held vc.
   * - L7
     - The duty pump's up/down ratio sigma was about 2.2 % against
       1.4 %, two thirds of it from the shared down-unit bias.
     - Risks duty_center
     - Split replica groups and instances in the duty pump.
     - Corrector bench, 16 seeds at tt, and the own rows on the pump
       ratio over the seeds.
   * - L8
     - The loop bench paired each reference edge with its nearest
       divider edge and never checked the divide ratio.
     - Falsely met rows
     - The loop bench checks one divider edge per reference period and
       N ring edges per divider period over the locked cycles, and
       prints the locked frequency.
     - Loop bench; measurement tests with a missing and an extra divider
       edge and with a divide ratio of 17.
   * - L9
     - At the fast-hot crossing the divider divided by 17 and the loop
       ran away.
     - Blocks lock at a corner of the range
     - The prescaler repair of L4, whose charge sharing was worst hot.
     - One loop run at the crossing outside CI: locked at 4.24 ps with
       18 ring cycles a divider period. divider_count at -40 and 125 C
       in CI.

4 Review of the revised plan
============================

One reviewer read the specification and the revised plan, as recorded in
the FCPLL plan review, section 5. The table below gives each finding
with what was built here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - The benches added up to about 400 CPU minutes, past what CI can
       run on 2 cores.
     - Blocks CI
     - A per-bench allocation, loop runs that stop once settled, the
       model and oscillator sharing their runs.
     - CPU total printed by .ci/run and recorded in the datasheet,
       section 7.
   * - P2
     - The two-run form was planned from 20 minutes, and a two-run model
       comparison would compare the model with itself.
     - Falsely met row (model_agreement)
     - The two-run form is used at every corner, justified by the whole
       deck's cost (R7). The comparison is made on the ten transistor
       cycles, never on the settling run: the model is started from the
       transistor run's own state, its ring rate is taken from the
       transistor cycles ahead of the step, and its loop gain is set
       against the gain fitted to the transistor response (T3).
     - Loop bench, model_error_pct, and the measurement test of the
       recorded transistor response against models with the pump
       current scaled by 1.3 and 0.7.
   * - P3
     - The model's relock bench needs the start error of the restart
       path, built only with the standby path.
     - Falsely met or stuck row (relock)
     - The relock bench comes with the standby path.
     - Pending (relock, relock_transistors).
   * - P4
     - Calibration takes several microseconds, which no transistor bench
       can run, and manual codes could only be written after it had
       started.
     - Blocks lock_flag and wake
     - Manual band, trim and N written in the 4 cycles after reset skip
       calibration and close the loop with lock counting active.
     - Logic bench case of the manual start; the loop bench starts this
       way through d_cosim.
   * - P5
     - The droop budget used C1 = 20 pF and 1.0 GHz/V, but at ff and
       125 C C1 is 16 pF and Kvco up to 1.74 GHz/V.
     - Risks relock
     - Droop under 1.15 mV (about 1.8 nA of net leakage at ff, 125 C).
     - Relock bench: 0.12 to 0.25 nA at 125 C on the whole held deck,
       0.13 mV at most over 10 us. The five-tap force switches leak at most
       0.65 nA in their block deck at ff, 125 C (0.45 nA for the earlier
       three switches).
   * - P6
     - The gain count passed an 8-bit register at the measured Kvco.
     - Misses bandwidth (trim wraps)
     - Counts over 256 cycles, GAIN saturates at 255 and sets cal_fail.
     - Logic bench case with a saturated count.
   * - P7
     - A static offset under 1.5 ps at the worst seed needs about 125
       instances per current-setting device.
     - Conflicts with P1
     - Under 3 ps at the worst seed and 1.5 ps nominal, with the lowest
       trip point 4.5 ps above the worst offset.
     - Offset bench rows; the seed rows are unmet and pending.

5 Review of the calibrated loop, the controller and the run time
=================================================================

The second and third landings were reviewed by reading the netlists,
benches, model and controller, by small decks, and by a whole sign-off
run, as recorded in the FCPLL plan review, section 6. The table below
gives each finding with what was built here and the run that covers it.
Findings whose fix belongs to the standby path or to a later redesign of
a block are marked not built, and each stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - Kvco came from a quadratic over the whole vctrl window, which
       reads 15 to 20 % low on the S-shaped tuning curve (1.518 against
       about 1.8 GHz/V at ff, N = 18), and the controller's gain was a
       0.25 to 0.45 V secant. The bandwidth at ff was about 12.4 MHz,
       not the 10.5 MHz reported.
     - Falsely met row (bandwidth_high, bandwidth_seeds)
     - The model takes Kvco from a ring run at the lock point and 25 mV
       either side. The controller counts 1024 reference cycles at two
       force taps 50 mV apart, whose centre it places within 12.5 mV of
       the lock point from one extra count, on a five-tap ladder. The
       pump unit is 5 uA, so the trim reaches 120 uA.
     - Model bench at every corner and model_seeds at tt; the tuning
       test of the review's S-shaped curve, on which a whole-window
       quadratic and a secant fail.
   * - T2
     - The loop bench set its own trim from a formula (9, 18 and 6)
       where the controller chose 14, 25 and 10.
     - Falsely met rows (lock, model_agreement)
     - The loop bench starts from the band and trim of the controller's
       own calibration at its corner, through the RTL in the behavioural
       loop.
     - Loop bench at every corner, which prints the controller's codes.
   * - T3
     - model_agreement passed with the model's pump current scaled by
       1.3 or 0.7.
     - Falsely met row (model_agreement)
     - The model's ring rate is seeded from the transistor cycles ahead
       of the step, and the figure is the model's loop gain against the
       gain fitted to the transistor response. The largest difference
       of the two responses cannot tell a 30 % gain error, because it
       stays under about 18 % of the step for any length of run.
     - Loop bench; measurement test of a recorded transistor response
       against the model scaled by 1.3 and 0.7, each over 20 %.
   * - T4
     - The offset bench's window margin mixed samples and sides, and the
       offset was read at trim 22 instead of the controller's trim.
     - Falsely met rows (offset_nominal, window_margin)
     - The margin is taken per sample, per side and per vctrl level, and
       the offset is read at the trims that the controller's calibration
       chooses at N = 14 and 18. The worst offset is the largest
       magnitude and is printed with its sign, sample and level.
     - Offset bench; measurement tests with both signs, both orders and
       a sample whose own trip point is the low one.
   * - T5
     - Lock rested on inwin alone, so a stuck-high inwin raised lock
       after a failed calibration.
     - Falsely met lock flag on a faulty part
     - The frequency counter counts pclk over the same 8 reference
       cycles as the window count, and lock needs 55 to 57 counts as
       well as 8 samples inside. A bad count in lock drops lock and sets
       lol.
     - Logic bench cases with inwin stuck high after both failed
       calibrations, stuck low in lock, and a 4 % frequency step.
   * - T6
     - inwin was sampled on the compare edge, and the constraints gave it
       one input delay.
     - Risks lock_flag on silicon
     - inwin is sampled on the falling refclk edge, with input delays of
       50 ps minimum and 400 ps maximum.
     - Flow bench (setup and hold at both corners); logic bench.
   * - T7
     - A write refused for the state it arrived in was silent.
     - Wrong frequency with no error
     - Every refused write sets cfg_err and changes nothing held.
     - Logic bench cases of writes during the band search, the gain
       count and standby, bad N, and read-only addresses.
   * - T8
     - N written in the closed loop changed the swallow count at once.
     - Loss of lock, no relock
     - N is taken in the closed loop only with recalibrate, and reaches
       sel at the close.
     - Logic bench cases with and without recalibrate.
   * - T9
     - pfd_clear and pump_hold switch on the compare edge.
     - Misses relock and relock_transistors
     - Every control changes on a falling refclk edge; a transistor
       start flop on refclk drives the ring and a replica copies it.
     - Logic bench case over a whole run; standby bench entry order.
   * - T10
     - A close with standby pending opens the gate for 4 cycles.
     - Misses standby_glitch in use
     - A close with standby pending goes to the stopped state.
     - Logic bench cases of standby high from reset and during
       calibration; wake bench closes into standby.
   * - T11
     - duty_hold is one bit, and the output vector has one spare bit.
     - Blocks the standby path
     - A second wrapper view carries hold_code, hold_up and
       hold_down; both views run in one deck.
     - Standby and wake benches, controller demo deck.
   * - T12
     - The sign-off CPU time differs by about 2 between machines, and
       the standby benches would take it past CI's limit on 2 cores.
     - Blocks CI on a 2-core machine
     - The CPU total is printed by .ci/run with the split by bench
       from each bench's closing note, and compared in the datasheet
       with commit adbae1e's on the same machine. The cuts of
       architecture section 9 brought the sign-off from 111 % to 88.9 %
       of adbae1e's, against 55 %.
     - CPU total and split of the sign-off run of commit b2c2b2a;
       pending (signoff_cpu, flow_cpu).
   * - T13
     - The duty loop at the slow-cold crossing has a per-cycle gain
       near 2.
     - Misses duty rows at a crossing
     - Not built. Redesign of the duty loop.
     - Pending (duty_start_cold).
   * - T14
     - The lock window is a difference of unlike delays.
     - Misses the lock definition on seeds and at crossings
     - Not built. Redesign of the lock window.
     - Pending (window rows, window_passive_crossing).
   * - T15
     - The pump's up/down ratio sigma is about 6.9 %, and the ff nominal
       offset comes from switch timing or charge injection.
     - Misses offset_seed and the window margin
     - Not built. Redesign of the pump. The pending reason of the ff
       nominal offset now names switch timing and charge injection.
     - Pending (offset_seed, offset_nominal, window_margin).
   * - T16
     - The ring's figure of merit was not printed, and the phase-noise
       plot came from an earlier pump.
     - Optimistic jitter figure
     - The noise budget prints the free-running ring's figure of merit
       with its level, carrier and power, and says which sources it
       includes and which it leaves out. The plot is drawn again from
       the model bench of this release, its commit in the title.
     - Model bench; noise budget test with closed-form answers.
   * - T17
     - The two runs of the loop bench did not meet, because the
       behavioural ring's rate was not the transistor ring's in the
       whole deck.
     - Falsely met rows (lock, lock_flag)
     - The band code, written 3 ns before the ring started, left the
       band capacitors' plates settling for tens of ns and slowed the
       ring by 2.4 MHz at tt. The bench sets the band from time zero, as
       the calibration does in the part, and an open run of the whole
       deck gives the ring's rate and first divider edge for the
       behavioural block and the ten-cycle run's release.
     - Loop bench at every corner, which fails when the first two
       transistor cycles lie more than 3 ps from the settling run's end.
   * - T18
     - duty_center met on the project's seeds but not on a second set.
     - Misses duty_center on real samples
     - Not built. Redesign of the duty loop.
     - Pending (duty_center_margin).

6 Review of the plan revised after the third review
===================================================

One reviewer read the specification and the revised plan and worked the
numbers by hand, as recorded in the FCPLL plan review, section 7. The
table below gives each finding with what was built here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - A frequency check over 128 cycles either lets a stuck inwin raise
       lock between counts or holds every relock past 128 cycles.
     - Falsely met lock flag, or blocks relock
     - The count runs over the lock count's own 8 cycles, and a window
       cut short by standby or recalibration is discarded.
     - Logic bench cases of a stuck inwin, 24 standby entries across a
       counting window, and the count after a miss.
   * - V2
     - The gain levels were forced at 0.25 and 0.45 V, and the trim
       floor held the design value only to 1.67 GHz/V at N = 14.
     - Falsely met row (bandwidth_high), budget that fails
     - As T1. The trim floor is 120 uA, which holds the design value to
       2.33 GHz/V at N = 14.
     - Model bench at every corner and model_seeds.
   * - V3
     - The standby exit's synchroniser would put the first full cycle
       past 10 ns.
     - Blocks standby_wake, relock
     - First stage rising, second falling with run from the first
       stage, start flop rising: start edge at most 7.96 ns after the
       pin.
     - Standby bench pin sweep and its wake_ns (8.40 ns at tt,
       8.50 ns at ss).
   * - V4
     - The wake bench's allocation holds only about 12 cycles a corner.
     - Blocks CI
     - Wake from the held state, stopped at the lock flag.
     - Wake bench (pending: no lock within 48 cycles at tt, 36
       CPU minutes).
   * - V5
     - A pump redesign that drops the follower raises the standby
       leakage about 7 times.
     - Risks relock
     - Kept as a rule for the pump redesign.
     - Pending (offset rows).
   * - T19
     - The duty pump senses ck alone, so ckb is not corrected.
     - Misses the duty of the complement
     - Not built. Redesign of the duty loop.
     - Pending (complement_duty).

7 Review of the honest-margin, run-time and standby landings
============================================================

The landings of the honest-margin and run-time work and the first half
of the standby work were reviewed by a whole sign-off run, by reading the
standby path, the model library and the controller, by standby and wake
decks rerun with extra records, and by broken copies of the controller,
as recorded in the FCPLL plan review, section 8. The table below gives
each finding with what was built here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - W1
     - The co-simulated controller's outputs read 0 V until its first
       falling edge, so the pump ran for the first 3 ns of every whole
       deck and the wake deck woke 27 MHz off and never locked.
     - Misses relock_transistors
     - Every control that holds the loop is an enable, so 0 V holds it
       (failure 104).
     - Logic bench case at time zero; wake bench at 125 C, 13 cycles at
       tt and 17 at ss; the standby and wake benches fail when vctrl
       moves more than 1 mV before the close, and the loop bench when
       the filter charge moves 1 mV beyond the supply ramp's kick.
   * - W2
     - Standby was entered while the duty pump's summing node still
       relaxed from the supply ramp, so the held vc drifted and the
       first cycles after exit came out at 23 to 34 %.
     - Misses standby_glitch
     - The standby and wake decks start from an operating point at full
       supply, with no ramp.
     - Standby bench, which fails when the summing node moves more than
       1 mV across the hold.
   * - W3
     - The gate opened 2 ns before the start edge, so the restarted
       ring's first cycles reached ck.
     - Misses standby_glitch
     - A three-stage pulse count in the output buffer passes the gate
       from the third combiner pulse (failure 106).
     - Output buffer restart block deck at every corner; standby bench.
   * - W4
     - The ff standby deck stopped with a timestep too small 3.2 ns
       into the ring's first run.
     - Blocks standby rows at ff
     - The cause is the step control, not a node (failure 108). A run
       that stops is repeated with a 32 ps guard period, which let the
       former deck run through; the deck from an operating point still
       stops at ff just after the close.
     - Standby bench at ff (pending: standby_glitch, standby_wake).
   * - W5
     - The wake runs were stopped by their time limit and the standby
       bench took 61 CPU minutes for two corners.
     - Blocks relock_transistors, risks CI
     - The wake run stops at the lock flag; the standby bench runs two
       codes a corner, each at one N.
     - CPU table of .ci/run.
   * - W6
     - The transistors' fitted gain at ss puts bandwidth_low at about
       7.6 MHz at N = 14.
     - Risks bandwidth_low
     - Not built. Trim on the measured Icp x Kvco.
     - Pending (margins redesign).
   * - W7
     - duty_center misses at 52.16 % on the corrector's new draws.
     - Regression of a met row
     - Not built. Sensing-path offsets of T18.
     - Pending (duty_center).
   * - W8
     - A controller copy that ignores BAND and TRIM writes in standby
       passed the logic bench, because an earlier refused write had
       already set cfg_err.
     - Test gap
     - Each refused write follows a checked clear, and the broken copy
       is kept as a planted patch.
     - Logic bench; tests/logic_patch.test, 4 failures on the patch.
   * - W9
     - The loop bench's two runs meet on their first cycle by
       construction.
     - Test gap
     - Not built.
     - Pending (margins redesign).
   * - W10
     - The CPU table summed the runs that left a note without saying
       that its total was partial.
     - Misleading record
     - Each run without a note is a row, and the total says it is
       partial and how many runs it leaves out.
     - tests/cpu.test; CPU table of .ci/run.
   * - W11
     - The calibration run's last-compare notes are not measurements.
     - Misleading record
     - Not built.
     - Pending (margins redesign).

8 Review of the plan revised after the fourth review
====================================================

Two reviewers read the specification and the plan revised for W1 to
W11 and worked the numbers by hand, one with a Verilator probe of the
reset synchroniser, as recorded in the FCPLL plan review, section 9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - X1
     - A reset evaluated at the first event cannot work, because the
       synchroniser starts at 0 and d_cosim evaluates only on input
       events.
     - Blocks relock_transistors
     - As W1: 0 V is the holding level of every such control.
     - Logic bench case at time zero; whole-deck benches' vctrl check.
   * - X2
     - ckb's skewed crossings leave its low pulse near 34.75 % at ss,
       code 0000.
     - Misses standby_glitch at ss
     - Crossings aligned in the output buffer within 0.37 ps (failure
       105).
     - Output buffer restart block deck; standby bench on ck and ckb.
   * - X3
     - Centring the trim cannot keep both bandwidth rows with margin.
     - Risks bandwidth_low or bandwidth_seeds
     - Not built. Trim on the measured Icp x Kvco.
     - Pending (margins redesign).
   * - X4
     - The 75 % CPU share is out of reach as first planned.
     - Risks CI on a 2-core machine
     - Shorter standby runs and a wake run that stops at the lock flag;
       the share reached stands in pending with its cause.
     - CPU table of .ci/run (signoff_cpu).
   * - X5
     - The restart transient could last three ring cycles, and wake_ns
       was measured at N = 18 only.
     - Risks standby_glitch and standby_wake
     - With vc held the second pulse is within 0.15 ps of settled, and
       the gate passes from the third; wake_ns is measured at N = 14
       and 18.
     - Output buffer restart block deck; standby bench.

9 Faults found by the benches
=============================

The table below keeps the faults that the benches found after the reviews.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1
     - After power-up with the duty pump held, vc sits where the combiner
       stops, and ck never starts at tt.
     - Misses duty_center
     - While ck is gated and the combiner high, the pump is held and a
       150 nm branch lowers vc (failure 109).
     - corrector_power_up bench
   * - B2
     - ff devices at 125 C, 35 % ring duty, 3.5 GHz: duty settles
       below 48.5 % at both supply ends.
     - Misses duty_center
     - None yet: the upper clamp, set for ss, and the integrator's swing
       bind (failure 111).
     - corrector_centre bench
