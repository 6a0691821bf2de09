# FCPLL

FCPLL is a forwarded-clock PLL for a die-to-die chiplet link on ASAP7 low-threshold FinFETs, at 0.70 V within 5 % and from -40 to 125 C. It multiplies a 250 MHz reference by N = 14 to 18 and forwards a 3.5 to 4.5 GHz clock and its complement. A dual-slope pulsewidth control loop at the output corrects the ring oscillator's duty cycle and programs it to (25 + code)/64 without a variable delay line, and a glitch-free standby state holds every code for a fast relock.

The design is pre-layout. Every block is a hand-written transistor subcircuit in `circuits/`, and the closed loop is simulated on transistors in ngspice.

## Block diagram

The reference is compared with the divided ring clock, and the ring's output is duty-corrected before it drives the link.

```
 ref ─► reference_buffer ─► pfd ─► charge_pump ─► loop_filter ─► vco ─┬─► slope_modifier ─► pulse_combiner ─► output_buffer ─► ck, ckb
                             ▲  └─► lock_window       ▲ bias           │          ▲ vc                                 │
                             │                        │                │          └──────────── duty_pump ◄────────────┘
                             └──── swallow_counter ◄── prescaler ◄─────┘
```

## Results

@RESULTS@

## Use

Two commands do all the set-up on a fresh machine of this project's kind, from the project root:

| Command | What it does |
|---|---|
| `make` | Compiles the behavioural oscillator, runs the closed loop on transistors at the typical corner and writes its lock plot to `doc/lock_tt.png` |
| `make test` | Runs the measurement tests, then `signoff run signoff/fcpll.toml`, the whole sign-off at every corner |

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification against the benches at the tt, ss and ff corners. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each row with its reason. It also needs ngspice 45 with OSDI, OpenVAF, Tcl 8.6 and gnuplot; `.ci/run` installs gnuplot and checks for the rest.

Other targets are `make tuning-plot` (band tuning lines at tt), `make model-loop` (the behavioural loop) and `make tests` (measurement tests alone).

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit per block, and `fcpll.sp`, which only connects them |
| `benches/` | Sign-off command benches in Tcl, their measurement library in `benches/lib/`, and block decks in `benches/blocks/` |
| `model/` | Behavioural loop: Verilog-A oscillator and XSPICE PFD and divider |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Measurement tests, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, failure log and plots |
