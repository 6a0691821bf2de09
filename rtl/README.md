# FCPLL controller

## 1 Description

The controller is synchronous SystemVerilog clocked by the buffered reference (refclk, 250 MHz). After reset it calibrates the oscillator band and the pump trim, closes the loop, detects lock and loss of lock, runs the standby sequence and holds the register block. A manual start written in the first four cycles after reset skips calibration and closes the loop on the written codes, which is how the transistor benches start.

The frequency counter is the only logic outside the reference domain. It runs on the prescaler output (pclk, up to 3.25 GHz) and is read by the reference domain through a handshake once its window has closed and its count has stopped.

## 2 Ports

The ports of `fcpll_controller` are listed below. Every output is a flip-flop output.

| Port | Direction | Description |
|---|---|---|
| refclk | input | Buffered reference, clocks everything but the counter |
| reset_n | input | Asserted asynchronously, released through a two-stage synchroniser |
| standby | input | Asynchronous standby pin |
| duty[3:0] | input | Duty code pin, taken when two samples agree and not in standby |
| reg_en, reg_we, reg_addr[2:0], reg_wdata[7:0] | input | Register port, sampled on the rising edge of refclk |
| inwin | input | Lock window result of the last compare |
| pclk | input | Prescaler output, divide-by-2 while counting |
| band[5:0] | output | Oscillator band, the ring slows as the code rises |
| trim[5:0] | output | Pump trim, Icp = (24 + trim) x 7 uA |
| sel[2:0] | output | N - 14, held at 0 while counting |
| duty_code[3:0] | output | Duty code to the duty pump |
| run | output | Ring runs while high |
| div_reset | output | Holds prescaler and counters while high |
| pfd_clear | output | Holds the PFD clear while high |
| pump_hold | output | Isolates the pump from the filter while high |
| duty_hold | output | Holds the duty pump while high |
| gate | output | Clock gate open while high |
| force_centre, force_low, force_high | output | vctrl force switches (vdd/2, 0.25 V and 0.45 V at 0.70 V) |
| lock, lol | output | Lock flag and sticky loss-of-lock flag |
| reg_rdata[7:0] | output | Read data, valid one cycle after a read |

## 3 Registers

The registers are listed below. Every write during standby is ignored, and so is a write to a read-only address. A CTRL write with N outside 14 to 18 is refused whole and sets cfg_err. CTRL, BAND and TRIM take writes only in the start window and in the closed loop.

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | N[4:0], band_manual[5], trim_manual[6], recalibrate[7] (closed loop only, reads 0) |
| 1 | BAND | band[5:0], written with band_manual set |
| 2 | TRIM | trim[5:0], written with trim_manual set |
| 3 | STATUS | lock[0], lol[1], cal_done[2], cal_fail[3], cfg_err[4], state[7:5], read only |
| 4 | CLEAR | Writing 1 clears lol[1] and cfg_err[4] |
| 5 | GAIN | Count difference of the gain step, 255 when saturated, read only |

## 4 Sequencer

The sequencer states, as read in STATUS, are listed below.

| State | Name | Action |
|---|---|---|
| 0 | WAIT | Start window of four rising edges after the reset synchroniser |
| 1 | SEARCH | Quiets the loop, starts the ring at the window centre and searches the band |
| 2 | GAIN | Counts with vctrl at 0.25 V and at 0.45 V |
| 3 | TRIM | Divides for the trim and returns vctrl to the centre |
| 4 | CLOSE | Stops the ring with the divider held, then releases it with the PFD and pump |
| 5 | LOOP | Closed loop with lock detection |
| 6 | STANDBY | Standby entry and standby |
| 7 | WAKE | Standby exit, one cycle before the duty pump is released |

The band search is a successive approximation from code 32. Each step counts pclk over 128 reference cycles against the target N x 64, keeps the code while the ring is too fast, and ends on whichever of the last fast and last slow codes lies nearer the target. cal_fail is set when that band misses the target by more than 1/32, and the loop closes on it anyway. The gain step is counted over 256 reference cycles at each level, and the trim is round(292.6 N / GAIN) - 24 clamped to 0 to 63, found by a restoring division. A GAIN of zero or less, or one over 255, sets cal_fail. vctrl settles for 256 reference cycles before the first count and for 128 cycles after each later force change, so a calibration closes the loop about 2000 reference cycles (8 us) after reset.

## 5 Timing

The edges of the manual start, the standby sequence and the lock count are listed below. Edge 0 of the manual start is the last rising edge of refclk before reset_n rises.

| Event | Edge |
|---|---|
| Manual start writes (CTRL, then BAND and TRIM) | Rising edges 3 to 6 |
| Manual start: run, gate, div_reset, pfd_clear and pump_hold released | Rising edge 8 |
| Manual start: duty_hold released | Rising edge 9 |
| Standby entry: pfd_clear and pump_hold high, lock and its counter cleared | First rising edge after the pin is seen, within 8 ns of the pin |
| Standby entry: duty_hold high, then gate low, then run low with div_reset high | One rising edge apart each |
| Standby exit: run, gate, div_reset, pfd_clear and pump_hold released together | Within 8 ns of the pin falling |
| Standby exit: duty_hold released | One rising edge after the release |
| Lock raised with inwin high throughout | Nine rising edges after the release |

A sample of inwin counts only when the PFD was free during the compare it reports, so a window result left from before a clear is never counted. The standby pin is resolved by a rising-edge stage and a falling-edge stage, which keeps the exit within two reference cycles of the pin. Two rising-edge stages would take up to 12 ns, past the 10 ns wake time.

## 6 Clock domains

The counter is built from four-bit groups with registered carries, so a pclk cycle holds one short increment. Synthesis with Yosys and a timing check in OpenSTA against the ASAP7 RVT slow library, with ideal clocks and no derate, gave a worst pclk path of 251 ps, plus 28 ps of setup, against the 308 ps period at 3.25 GHz. This was a check of the logic depth only, not the flow.

The paths that cross between the domains are listed below. None of them needs a false path.

| From | To | Guard |
|---|---|---|
| count_enable (refclk) | enable synchroniser (pclk) | Two flip-flops |
| busy (pclk) | busy synchroniser (refclk) | Two flip-flops |
| count[13:0] (pclk) | measured (refclk) | Read only after busy has been seen low, with the count still |

## 7 Co-simulation

`rtl/fcpll_controller_cosim.v` presents the controller to d_cosim as one 22-bit input vector and one 30-bit output vector, and `make controller` builds it with vlnggen into build/controller/fcpll_controller_cosim.so. d_cosim maps its node lists most significant bit first. reg_rdata is left out, because the ngspice 45 shim loses every output bit above 31. `rtl/fcpll_controller_readout.v` is a second view of the same controller with the same input vector and a 31-bit output vector that carries reg_rdata in place of sel and duty_code. The model bench builds it with `controller::library DIR readout` and reads BAND, STATUS and GAIN through the register port after the loop has closed. `benches/lib/controller.tcl` gives the deck lines (`controller::deck`) and the stimuli of a manual start (`controller::manual_start`), and `make controller-demo` runs a manual start through d_cosim and checks the codes, the release edges and the lock edge. `make controller-calibration` runs a whole calibration at tt through d_cosim, with the transistor force switches and loop filter and a behavioural ring, and checks the band and trim against the ring model. It chose band 30 (the nearest) and trim 5 (the model's gain gives 5) and closed the loop at 8.02 us, in 115 s of CPU time.

## 8 Verification

The logic bench (`tclsh benches/logic.tcl`) builds the self-checking bench in tests/logic with Verilator from this RTL and runs it around a behavioural loop. It then runs the reset test in Icarus, which drives the controller into each of the eight states, asserts reset there and counts unknown outputs in reset and after release. The cases are calibration at N = 14 and 18, a one-count gain error, a saturated gain, the manual start and the start window's edges, recalibration, standby raised during calibration, two calibrations that cannot succeed, eight standby entries and exits at different phases and lengths, loss of lock, and bad register input. `signoff sim signoff/fcpll.toml logic` printed failures = 0 and unknown_outputs = 0 in about 22 s of CPU time.

## 9 Layout

The controller is placed and routed by the stock ORFS flow on the ASAP7 platform from `flow/config.mk` and `flow/constraint.sdc`, with the platform's RVT cells. Yosys reads the SystemVerilog through its slang front end and maps it against the slow library, with ABC timed at the pclk period. The platform's adder map is left out, because its half-adder ripple put the counter 27 ps past the pclk period at the slow corner. The core is 30.6 µm square at 30 % utilisation, placed at 40 % density with two sites of padding on each side of a cell. After the clock trees are built, the SDC is read again with propagated clocks and the timing is repaired at the slow and fast corners together, with 20 ps of setup margin and 10 ps of hold margin. The routed block holds 2666 instances and 311 µm² of cells, and `make flow-plot` writes its picture, `doc/controller_layout.png`, from the flow's own final image.

The clocks and port budgets are listed below. The SDC is in ps and fF, the units of the ASAP7 libraries.

| Item | Constraint |
|---|---|
| refclk | 4000 ps |
| pclk | 307 ps, the divide-by-2 of 6.5 GHz |
| Inputs other than the clocks | 800 ps after refclk, driven by BUFx2 |
| Outputs | 800 ps before refclk, 2 fF load |
| Derate | 0.95 early and 1.05 late, on cells and nets, clocks included |

The crossings are declared as bounded paths (set_max_delay -ignore_clock_latency, with set_false_path -hold on the same paths), as listed below. No path is false for setup and no clock group is declared. The standby pin's falling-edge stage stays timed as a half-cycle path.

| From | To | Bound | Reason |
|---|---|---|---|
| counter.group* (pclk) | measured (refclk) | 4000 ps | The count has been still for at least two reference cycles when measured takes it |
| counter.busy (pclk) | busy_synchroniser.meta (refclk) | 307 ps | First synchroniser stage, kept short to leave the resolution time intact |
| count_enable (refclk) | counter.enable_meta (pclk) | 307 ps | First synchroniser stage |
| reset_synchroniser.q (refclk) | every pclk register | 4000 ps | The counter leaves reset with pclk stopped, because div_reset holds the prescaler from reset until the sequencer starts the ring |

The flow bench (`benches/flow.tcl`, `make flow`) runs the flow in its own folder, then times the routed design (6_final.odb with the parasitics that the flow extracted into 6_final.spef) in OpenROAD with `flow/timing.tcl`. Each corner has a session of its own, with the slow libraries (SS, 0.63 V, 100 C) or the fast ones (FF, 0.77 V, 25 C). The bench then compares the detailed router's last violation count with its DRC report, and runs the reset test of section 8 in Icarus on the routed netlist (6_final.v) with the platform's RVT cell models. The netlist keeps the state register's flip-flops by name but not its nets, so the test reads the state from their outputs when ROUTED_NETLIST is defined. The planted fault `tests/faults/port_budget_tenfold.patch` types the port budget as 2.0 reference periods, and the flow_setup row then reads -4.32 ns in a run of the same commit with the patch applied.

The figures of `signoff sim signoff/fcpll.toml flow` on commit 0d8e093 are listed below. The runs of commit dffc98f, before the flow_reset row was entered, and of `make flow-plot` gave the same figures.

| Figure | Slow corner | Fast corner | Row |
|---|---|---|---|
| Worst setup slack | 5.4 ps (counter, carry1 to group2) | 166.8 ps | flow_setup, at least 0 |
| Worst hold slack | 62.1 ps | 27.9 ps | flow_hold, at least 0 |
| Detailed-routing violations | 0 | | flow_route, at most 0 |
| Unknown outputs in the reset test of the routed netlist | 0 | | flow_reset, at most 0 |

The run took 403 s of CPU time (375 s user, 27 s system, children included) and 6.7 minutes on the one core that nproc gave the bench, of which detailed routing took about 4 minutes. The fault run took 435 s. The two together take 14.0 CPU minutes against the 10 that the run-time budget allows them.
