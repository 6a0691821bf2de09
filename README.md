# FCPLL

FCPLL is a forwarded-clock PLL for a die-to-die chiplet link on ASAP7 low-threshold FinFETs, at 0.70 V within 5 % and from -40 to 125 C. It multiplies a 250 MHz reference by N = 14 to 18 and forwards a 3.5 to 4.5 GHz clock and its complement. A dual-slope pulsewidth control loop at the output corrects the ring oscillator's duty cycle and programs it to (25 + code)/64 without a variable delay line. A synchronous controller calibrates the band and the pump current, detects lock and runs the standby sequence, which holds every code for a fast relock.

The design is pre-layout. Every analog block is a transistor subcircuit in SPICE in `circuits/`, with the reason for each size beside the device. The controller is SystemVerilog in `rtl/`, co-simulated with the transistors through d_cosim and Verilator.

## Block diagram

The reference is compared with the divided ring clock, and the ring's output is duty-corrected before it drives the link. The controller runs in the reference domain and counts the prescaler output during calibration. In standby the start flop stops the ring on a reference edge and restarts it on one, the restart replica delays the reference at the PFD as the restart path delays the first divider edge, and duty_hold converts vc at entry and holds it with the controller.

```
 ref ─► reference_buffer ─┬─► restart_replica ─► pfd ─► charge_pump ─► loop_filter ─► vco ─┬─► slope_modifier ─► pulse_combiner ─► output_buffer ─► ck, ckb
                          │                       ▲  └─► lock_window     ▲ bias      ▲   ▲   │          ▲ vc                                 │
                          │                       │          │ inwin               vctrl_force │          ├──────────── duty_pump ◄────────────┘
                          │                       └── swallow_counter ◄── prescaler ◄──────┼──┘          │
                          ├─► start_flop ─────────────────────────────────── ring_run ─────┘             duty_hold (vc hold in standby)
                          │                                      │ pclk                                   │ hold code, servo, comparator
                          └────────► controller (rtl/) ◄─────────┘────────────────────────────────────────┘   band, trim, N, duty code, standby controls, lock, lol
```

## Results

The table below is written by `doc/results.tcl` (`make results`) from the values of the whole sign-off run of commit 2d23bed (`bash .ci/run` in a clean clone). Each figure is the worst value at its corner. Source says whether the figure comes from the behavioural model, from the schematic (transistors, with junction areas and 0.15 fF of wire on every net), from the RTL, or from the controller's layout routed by the ORFS flow with the parasitics that the flow extracts. No analog block is drawn on ASAP7, so no analog figure comes from an extracted layout. Rows that are not met or not built stand in `signoff/pending` with their reasons, and rows with a single figure are judged at tt only. Bandwidth is the unity-gain frequency of the open-loop gain, at which the phase margin is read. The closed-loop -3 dB frequency lies above it. The model_agreement figure is the loop gain of the fitted model against the gain that reproduces the transistor phase-step response, in percent, because the largest difference of the two responses stays under 20 % of the step even for a model whose gain is 30 % off (datasheet, section 6.1).

That run ended SIGNOFF OPEN: everything that failed stands in `signoff/pending`. A value is missing where its bench stopped. The standby deck at ff stops with a timestep too small just after the close at every try, so standby_glitch and standby_wake have no ff value and their rows stay blank; both fail at ff, where a wake from held codes gives a first pulse under 35 % and a first full cycle after more than 10 ns. At tt the standby bench gave 34.27 % and 9.072 ns, at ss 35.69 % and 9.145 ns. At the slow-cold crossing the corrector_start and corrector_power_up benches stop (duty_start_cold, duty_power_up_cold), and with ff devices at 125 C code 0111 settles at 47.45 % at 0.735 V and 47.88 % at 0.665 V at 35 % ring duty and 3.5 GHz (duty_center_hot), as the first close after power-up does at 0.665 V (47.91 %, duty_power_up_hot).

<!-- results: written by doc/results.tcl -->
| Row | Description | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|---|
| band_low | Lowest frequency of the band set, schematic | at most 3.5 GHz | 1.798 | 1.019 | 3.31 | oscillator | schematic |
| band_high | Highest frequency of the band set, schematic | at least 4.5 GHz | 7.539 | 4.597 | 12.32 | oscillator | schematic |
| band_overlap | Smallest overlap of adjacent bands, share of the narrower band, schematic | at least 10 % | 49.94 | 37.21 | 61.9 | oscillator | schematic |
| bandwidth_low | Loop bandwidth after trim, lowest case, model | at least 8 MHz | 9.407 | 8.455 | 9.813 | model | model |
| bandwidth_high | Loop bandwidth after trim, highest case, model | at most 12 MHz | 9.52 | 9.01 | 10.28 | model | model |
| phase_margin | Phase margin after trim, model | at least 55 deg | 60.99 | 60.37 | 58.21 | model | model |
| jitter | Integrated jitter 10 kHz to 125 MHz, estimate from .noise and ISF, model | at most 4 ps | 0.5699 | 0.8435 | 0.3913 | model | model |
| jitter_stretch | Integrated jitter 10 kHz to 125 MHz, stretch, model | at most 3 ps, stretch | 0.5699 | 0.8435 | 0.3913 | model | model |
| relock | Reference cycles from standby exit to lock flag after 10 us of standby at 125 C, model | at most 48 cycles | 13 | 13 | 13 | relock | model |
| duty_center | Output duty at code 0111 for ring duty 35 to 65 %, worst mismatch sample, schematic | 48.5 to 51.5 % | 52.09 | 50.62 | 50.67 | corrector | schematic |
| duty_monotonic | Smallest duty step between adjacent codes over all 16 codes, schematic | at least 0 % | 1.57 | 1.525 | 1.202 | corrector | schematic |
| duty_inl | Duty INL over all 16 codes in points of duty, schematic | at most 1.0 % | 0.7134 | 0.4309 | 0.7819 | corrector | schematic |
| duty_inl_stretch | Duty INL over all 16 codes, stretch, schematic | at most 0.5 %, stretch | 0.7134 | 0.4309 | 0.7819 | corrector | schematic |
| lock_typical | Largest phase error over the last 8 reference cycles, typical, schematic loop | at most 10 ps | 3.177 |  |  | loop | schematic |
| lock | Largest phase error over the last 8 reference cycles, schematic loop | at most 10 ps | 3.177 | 3.931 | 1.507 | loop | schematic |
| lock_start | Phase error that the loop run starts from, schematic loop | at least 50 ps | 81.09 | 74.79 | 82.21 | loop | schematic |
| lock_flag | Lock flag raised by the logic during the loop run, schematic loop | at least 1 | 1 | 1 | 1 | loop | schematic |
| relock_transistors | Reference cycles from standby exit to lock flag, from held codes and the 10 us droop at 125 C, schematic loop | at most 48 cycles | 13 | 17 | 13 | wake | schematic |
| model_agreement | Loop gain of the fitted model against the loop gain that reproduces the transistor phase-step response, difference in percent | at most 20 % | 3.119 | 9.253 | 0.6159 | loop | schematic |
| spur | Reference spur, schematic loop | at most -35 dBc | -72.13 | -70.43 | -79.62 | loop | schematic |
| power | Supply power in lock at 4.5 GHz with corrector and buffer, schematic loop | at most 20 mW | 3.395 |  |  | loop | schematic |
| standby_glitch | Narrowest output pulse on standby entry and exit, share of the locked period, schematic | at least 35 % |  |  |  | standby | schematic |
| standby_wake | Time from standby exit to the first full output cycle, schematic | at most 10 ns |  |  |  | standby | schematic |
| logic_bench | Failed checks of the self-checking logic bench around the model | at most 0 | 0 |  |  | logic | RTL |
| logic_reset | Outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  |  | logic | RTL |
| flow_setup | Worst setup slack of the routed logic at the slow and fast corners | at least 0 | 0.0069 |  |  | flow | layout |
| flow_hold | Worst hold slack of the routed logic at the slow and fast corners | at least 0 | 0.0266 |  |  | flow | layout |
| flow_route | Detailed-routing violations of the logic | at most 0 | 0 |  |  | flow | layout |
| bandwidth_seeds | Loop bandwidth after trim at N = 14 and 18 over 16 mismatch seeds of bias and pump, model | 8 to 12 MHz | 8.666 |  |  | model_seeds | model |
| phase_margin_seeds | Phase margin after trim at N = 14 and 18 over 16 mismatch seeds of bias and pump, model | at least 55 deg | 60.6 |  |  | model_seeds | model |
| divider_count | Bands with a wrong count of the prescaler at divide-by-2, or of the divider at N = 14 and 18 in the bands between the two search ends, over every band that the search for 3.5 and 4.5 GHz visits at the window centre, schematic | at most 0 | 0 | 0 | 0 | divider | schematic |
| divider_ratios | Divider ratios N = 15 and 17 with a wrong count of the divider or of its prescaler's periods of 3 and 2, at the visited band nearest 4.25 GHz, schematic | at most 0 | 0 | 0 | 0 | divider | schematic |
| offset_nominal | Static phase offset of PFD and pump, largest over the vctrl window, schematic | at most 1.5 ps | 1.132 | 0.6032 | 2.35 | offset | schematic |
| offset_seed | Static phase offset at the worst of 16 mismatch seeds, largest over the vctrl window, schematic | at most 3 ps | 11.98 |  |  | offset | schematic |
| window_ref_lead | Lock window trip point with the reference leading, schematic | 6 to 9.5 ps | 7.725 | 7.743 | 8.222 | offset | schematic |
| window_div_lead | Lock window trip point with the divider leading, schematic | 6 to 9.5 ps | 8.148 | 7.687 | 8.251 | offset | schematic |
| window_seed_low | Lowest lock window trip point over 16 mismatch seeds, schematic | at least 6 ps | 4.098 |  |  | offset | schematic |
| window_seed_high | Highest lock window trip point over 16 mismatch seeds, schematic | at most 9.5 ps | 11.85 |  |  | offset | schematic |
| window_margin | Lowest trip point less the worst static phase offset, seeds included at tt, schematic | at least 4.5 ps | -1.695 | 7.139 | 5.872 | offset | schematic |
| duty_monotonic_seeds | Smallest duty step between adjacent codes from the pump current ratio, worst of 16 mismatch seeds, schematic | at least 0 % | 1.207 |  |  | corrector | schematic |
| duty_inl_seeds | Duty INL over all 16 codes from the pump current ratio, worst of 16 mismatch seeds, schematic | at most 1.0 % | 0.6774 |  |  | corrector | schematic |
| duty_start_cold | Output duty at code 0111 and 4.5 GHz after starts with vc at ground (35 % ring duty) and at the supply (65 %), slow-cold crossing, schematic | 48.5 to 51.5 % |  |  |  | corrector_start | schematic |
| duty_center_hot | Output duty at code 0111 for ring duty 35 and 65 % at 4.5 and 3.5 GHz, each from vc at half supply, fast-hot crossings, schematic | 48.5 to 51.5 % |  |  | 47.45 | corrector_centre | schematic |
| duty_power_up | Output duty at code 0111 after the first close from the state that a supply ramp leaves with the duty pump held, N = 14 and 18, ring duty 35 and 65 %, schematic | 48.5 to 51.5 % | 50.59 | 50.61 | 50.68 | corrector_power_up | schematic |
| duty_power_up_cold | Output duty at code 0111 after the first close from the state that a supply ramp leaves with the duty pump held, N = 14 and 18, ring duty 35 and 65 %, slow-cold crossing, schematic | 48.5 to 51.5 % |  |  |  | corrector_power_up | schematic |
| duty_power_up_hot | Output duty at code 0111 after the first close from the state that a supply ramp leaves with the duty pump held, N = 14 and 18, ring duty 35 and 65 %, fast-hot low-supply crossing, schematic | 48.5 to 51.5 % |  |  | 47.91 | corrector_power_up | schematic |
| flow_reset | Outputs unknown after reset in the reset test of the routed netlist with the platform's cell models | at most 0 | 0 |  |  | flow | layout |
<!-- end of results -->

## Use

Two commands do all the set-up on a fresh machine of this project's kind, from the project root. Both install the Debian packages they use (gnuplot, Tcl, numpy, Icarus) when they are missing.

| Command | What it does |
|---|---|
| `make` | Compiles the behavioural oscillator, runs the closed loop on transistors at the typical corner with the controller through d_cosim, and writes its lock plot to `doc/lock_tt.png` |
| `make test` | Runs the measurement tests, then `signoff run signoff/fcpll.toml`, the whole sign-off at every corner with the planted faults |

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification and of the project's own configuration against the benches at the tt, ss and ff corners. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each row with its reason. The project also needs ngspice 45 with OSDI and d_cosim, OpenVAF, Verilator, Icarus Verilog, Tcl 8.6, gnuplot and Python 3 with numpy. The flow bench needs ORFS in `$FLOW_HOME` with OpenROAD and Yosys, and `make flow-plot` needs ImageMagick's `convert`.

Other targets are listed below.

| Target | What it does |
|---|---|
| `make tests` | Measurement tests alone |
| `make block CELL=vco CORNER=ss` | One block deck of `benches/blocks/` at a locked corner |
| `make controller` | The controller's co-simulation library |
| `make controller-demo`, `make controller-calibration` | Manual start and calibration of the controller through d_cosim |
| `make tuning-plot` | Band tuning lines at tt, `doc/tuning_tt.png` |
| `make noise-plot` | Phase noise by source at tt from the model bench, `doc/phase_noise_tt.png` |
| `make model-loop` | The behavioural loop alone |
| `make flow` | The controller through the ORFS flow with its slack, routing violations and the reset test of the routed netlist |
| `make flow-plot` | The same run, which also writes the routed layout to `doc/controller_layout.png` |
| `make results` | The results table above, from the last sign-off run |
| `make test-logs` | The captured ngspice logs of the log-check tests |
| `make wire-study JOBS=5` | Every bench with corners at 0.15 and 0.30 fF of wire on every net, JOBS runs at a time (the core count by default), with the margins in `doc/wire_study.rst` |

`make wire-study` is not part of CI, because it doubles the CPU time of the sign-off. CI (`.ci/run`) prints the CPU time of the whole `make test` and its split by bench from each bench's closing note (`tclsh doc/cpu.tcl build/signoff/fcpll`). The sign-off of commit 2d23bed took 351.4 CPU minutes on 8 cores with the tests and builds (338.1 in the CPU table, which leaves out three runs that stopped without a note), about 241 % of commit adbae1e's 145.7 on the same machine against the 75 % of the plan (signoff_cpu in `signoff/pending`).

## Layout

The folders are listed below.

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit per analog block, and `fcpll.sp`, which only connects them |
| `rtl/` | Controller, frequency counter and the d_cosim wrapper |
| `flow/` | ORFS configuration, constraints and sign-off timing script of the controller |
| `benches/` | Sign-off command benches in Tcl, their library in `benches/lib/`, and block decks in `benches/blocks/` |
| `model/` | Behavioural loop (Verilog-A oscillator, XSPICE PFD and divider) and the noise budget |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Measurement tests, logic benches in `tests/logic/`, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, failure log, wire-load study, plots and the results table script |
