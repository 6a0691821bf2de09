# FCPLL

FCPLL is a forwarded-clock PLL for a die-to-die chiplet link on ASAP7 low-threshold FinFETs, at 0.70 V within 5 % and from -40 to 125 C. It multiplies a 250 MHz reference by N = 14 to 18 and forwards a 3.5 to 4.5 GHz clock and its complement. A dual-slope pulsewidth control loop at the output corrects the ring oscillator's duty cycle and programs it to (25 + code)/64 without a variable delay line, and a glitch-free standby state holds every code for a fast relock.

The design is pre-layout. Every block is a transistor subcircuit in SPICE in `circuits/`, with the reason for each size beside the device, and the closed loop is simulated on transistors in ngspice.

## Block diagram

The reference is compared with the divided ring clock, and the ring's output is duty-corrected before it drives the link.

```
 ref ─► reference_buffer ─► pfd ─► charge_pump ─► loop_filter ─► vco ─┬─► slope_modifier ─► pulse_combiner ─► output_buffer ─► ck, ckb
                             ▲  └─► lock_window       ▲ bias           │          ▲ vc                                 │
                             │                        │                │          └──────────── duty_pump ◄────────────┘
                             └──── swallow_counter ◄── prescaler ◄─────┘
```

## Results

The figures below come from `signoff run signoff/fcpll.toml` as `make test` runs it, on the schematic (transistors, with junction areas and 0.15 fF of wire on every net). The oscillator figures come from its oscillator bench and the loop figures from its loop bench, each at its corner. The spur is an estimate from the vctrl ripple, not read from a spectrum. Rows without a bench yet are listed after the table and stand in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest band frequency | at most 3.5 GHz | 1.798 | 1.021 | 3.312 | oscillator |
| Highest band frequency | at least 4.5 GHz | 7.539 | 4.598 | 12.32 | oscillator |
| Smallest overlap of adjacent bands | at least 10 % | 50.6 | 37.5 | 62.1 | oscillator |
| Phase error over the last 8 cycles, locked at N = 18 | at most 10 ps | 8.79 | 9.37 | 1.61 | loop |
| Phase error at the start of the loop run | at least 50 ps | 58.7 | 54.5 | 62.8 | loop |
| Reference spur | at most -35 dBc | -61.1 | -63.2 | -73.2 | loop |
| Supply power in lock at 4.5 GHz, corrector and buffer included | at most 20 mW | 2.42 | | | loop |

Not yet built, so open: bandwidth, phase margin, jitter and relock on the model; duty at code 0111, monotonicity and INL on the corrector bench; the lock flag, relock on transistors, standby glitch and wake time, which need the controller; the model's agreement with the transistors; and the logic bench, reset test and flow. The loop bench takes about 35 CPU minutes a corner against the plan's 20, and `make test` about 50 minutes on 8 cores.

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
