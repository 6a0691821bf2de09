# FCPLL

FCPLL is a forwarded-clock PLL for a die-to-die chiplet link on ASAP7 low-threshold FinFETs, at 0.70 V within 5 % and from -40 to 125 C. It multiplies a 250 MHz reference by N = 14 to 18 and forwards a 3.5 to 4.5 GHz clock and its complement. A dual-slope pulsewidth control loop at the output corrects the ring oscillator's duty cycle and programs it to (25 + code)/64 without a variable delay line. A synchronous controller calibrates the band and the pump current, detects lock and runs the standby sequence, which holds every code for a fast relock.

The design is pre-layout. Every analog block is a transistor subcircuit in SPICE in `circuits/`, with the reason for each size beside the device. The controller is SystemVerilog in `rtl/`, co-simulated with the transistors through d_cosim and Verilator.

## Block diagram

The reference is compared with the divided ring clock, and the ring's output is duty-corrected before it drives the link. The controller runs in the reference domain and counts the prescaler output during calibration.

```
 ref ─► reference_buffer ─┬─► pfd ─► charge_pump ─► loop_filter ─► vco ─┬─► slope_modifier ─► pulse_combiner ─► output_buffer ─► ck, ckb
                          │    ▲  └─► lock_window     ▲ bias      ▲       │          ▲ vc                                 │
                          │    │          │ inwin               vctrl_force          └──────────── duty_pump ◄────────────┘
                          │    └── swallow_counter ◄── prescaler ◄────────┘
                          │                               │ pclk
                          └────────► controller (rtl/) ◄──┘   band, trim, N, duty code, standby and force controls, lock, lol
```

## Results

The table below is written by `doc/results.tcl` from the values of the last whole `signoff run signoff/fcpll.toml` (its run is named in the datasheet, section 5). Each figure is the worst value at its corner. Source says whether the figure comes from the behavioural model or from the schematic (transistors, with junction areas and 0.15 fF of wire on every net). No block is drawn on ASAP7, so no figure comes from an extracted layout. Rows that are not met or not built stand in `signoff/pending` with their reasons.

<!-- results: written by doc/results.tcl -->
<!-- end of results -->

## Use

Two commands do all the set-up on a fresh machine of this project's kind, from the project root. Both install the Debian packages they use (gnuplot, Tcl, numpy, Icarus) when they are missing.

| Command | What it does |
|---|---|
| `make` | Compiles the behavioural oscillator, runs the closed loop on transistors at the typical corner with the controller through d_cosim, and writes its lock plot to `doc/lock_tt.png` |
| `make test` | Runs the measurement tests, then `signoff run signoff/fcpll.toml`, the whole sign-off at every corner with the planted faults |

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification and of the project's own configuration against the benches at the tt, ss and ff corners. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each row with its reason. The project also needs ngspice 45 with OSDI and d_cosim, OpenVAF, Verilator, Icarus Verilog, Tcl 8.6, gnuplot and Python 3 with numpy.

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
| `make results` | The results table above, from the last sign-off run |
| `make test-logs` | The captured ngspice logs of the log-check tests |

## Layout

The folders are listed below.

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit per analog block, and `fcpll.sp`, which only connects them |
| `rtl/` | Controller, frequency counter and the d_cosim wrapper |
| `benches/` | Sign-off command benches in Tcl, their library in `benches/lib/`, and block decks in `benches/blocks/` |
| `model/` | Behavioural loop (Verilog-A oscillator, XSPICE PFD and divider) and the noise budget |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Measurement tests, logic benches in `tests/logic/`, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, failure log, plots and the results table script |
