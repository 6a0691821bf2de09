# FCPLL controller

## 1 Description

The controller is synchronous SystemVerilog clocked by the buffered reference (refclk, 250 MHz). After reset it calibrates the oscillator band and the pump trim, closes the loop, detects lock and loss of lock, runs the standby sequence and holds the register block. A manual start written in the first four cycles after reset skips calibration and closes the loop on the written codes, which is how the transistor benches start.

The frequency counter is the only logic outside the reference domain. It runs on the prescaler output (pclk, up to 3.25 GHz) and is read by the reference domain through a handshake once its window has closed and its count has stopped. It counts the ring during calibration, and in the closed loop it checks the frequency over every lock window, so that lock needs both the lock window's verdict and the right count.

## 2 Ports

The ports of `fcpll_controller` are listed below. Every output is a flip-flop output.

| Port | Direction | Description |
|---|---|---|
| refclk | input | Buffered reference, clocks everything but the counter |
| reset_n | input | Asserted asynchronously, released through a two-stage synchroniser |
| standby | input | Asynchronous standby pin |
| duty[3:0] | input | Duty code pin, taken when two samples agree and not in standby |
| reg_en, reg_we, reg_addr[2:0], reg_wdata[7:0] | input | Register port, sampled on the rising edge of refclk |
| inwin | input | Lock window result of the last compare, sampled on the falling edge |
| pclk | input | Prescaler output, divide-by-2 while counting |
| band[5:0] | output | Oscillator band, the ring slows as the code rises |
| trim[5:0] | output | Pump trim, Icp = (24 + trim) x 5 uA |
| sel[2:0] | output | N - 14, held at 0 while counting |
| duty_code[3:0] | output | Duty code to the duty pump |
| run | output | Ring runs while high |
| div_reset | output | Holds prescaler and counters while high |
| pfd_clear | output | Holds the PFD clear while high |
| pump_hold | output | Isolates the pump from the filter while high |
| duty_hold | output | Holds the duty pump while high |
| gate | output | Clock gate open while high |
| force_tap[2:0] | output | vctrl force tap, 0 for none, 1 to 5 for vdd x 12/28 to 16/28 (0.300 to 0.400 V in 25 mV steps at 0.70 V), 3 at the window centre, 6 and 7 never driven |
| lock, lol | output | Lock flag and sticky loss-of-lock flag |
| reg_rdata[7:0] | output | Read data, valid one cycle after a read |

## 3 Registers

The registers are listed below. Reads are answered in every state.

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | N[4:0], band_manual[5], trim_manual[6], recalibrate[7] (reads 0) |
| 1 | BAND | band[5:0], written with band_manual set |
| 2 | TRIM | trim[5:0], written with trim_manual set |
| 3 | STATUS | lock[0], lol[1], cal_done[2], cal_fail[3], cfg_err[4], state[7:5], read only |
| 4 | CLEAR | Writing 1 clears lol[1] and cfg_err[4] |
| 5 | GAIN | Count difference of the gain pair, 255 when saturated, read only |

Writes are taken only in the start window and in the closed loop. Every other write is refused whole, changes nothing held and sets cfg_err. The refused writes are listed below.

| Write | Refused when |
|---|---|
| Any address | It arrives during calibration (states 1 to 4, and the last edge of the start window), during standby (states 6 and 7, or with the standby pin seen in the closed loop), or with a recalibration pending |
| CTRL | N lies outside 14 to 18, whatever bits 5 to 7 hold |
| CTRL | In the closed loop, recalibrate is not set |
| BAND, TRIM | Its manual bit is not set |
| STATUS, GAIN, addresses 6 and 7 | Always |

In the start window a CTRL write sets N and sel at once, and recalibrate is ignored because calibration follows anyway. In the closed loop a CTRL write with recalibrate takes N, band_manual and trim_manual and starts a recalibration, and sel takes the new N only when that recalibration closes the loop again, with the ring stopped and the divider held. BAND and TRIM written in the closed loop with their manual bits set take effect at once.

## 4 Sequencer

The sequencer states, as read in STATUS, are listed below.

| State | Name | Action |
|---|---|---|
| 0 | WAIT | Start window of four rising edges after the reset synchroniser |
| 1 | SEARCH | Quiets the loop, starts the ring at the window centre and searches the band |
| 2 | GAIN | Counts at the neighbour tap and at the two taps of the gain pair |
| 3 | TRIM | Divides for the trim and returns vctrl to the centre |
| 4 | CLOSE | Stops the ring with the divider held, then releases it with the PFD and pump |
| 5 | LOOP | Closed loop with lock detection |
| 6 | STANDBY | Standby entry and standby |
| 7 | WAKE | Standby exit, one cycle before the duty pump is released |

The band search is a successive approximation from code 32 with vctrl forced to tap 3. Each step counts pclk over 128 reference cycles against the target T = N x 64, keeps the code while the ring is too fast, and ends on whichever of the last fast and last slow codes lies nearer the target. cal_fail is set when that band misses the target by more than 1/32, and the loop closes on it anyway. With band_manual set the search is replaced by one count at tap 3 on the written band.

The gain is measured around the lock point, which lies up to about half a band step from the window centre. With c0 the chosen band's count at tap 3, one more 128-cycle count c1 is taken at tap 4 when c0 is below T and at tap 2 otherwise. When 2 |T - c0| >= |c1 - c0| the lock point is at least half a tap from the centre and the gain pair is the two taps either side of that neighbour (3 and 5, or 1 and 3), otherwise taps 2 and 4. A c1 that moved the wrong way or not at all also gives taps 2 and 4. The pair's centre then lies within 12.5 mV of the lock point. Each tap of the pair is counted over 1024 reference cycles, and GAIN = count(high tap) - count(low tap), 133 to 195 at 1.3 to 1.9 GHz/V. A GAIN of zero or less sets cal_fail and the trim to 63, and one over 255 is read as 255 and sets cal_fail.

The trim makes Icp x Kvco / N equal to 320 uA x 1 GHz/V / 16. With a pair 50 mV wide, trim = round(409.6 N / GAIN) - 24 clamped to 0 to 63, which the controller finds by a restoring division of 4096 N + 5 GAIN by 10 GAIN.

vctrl settles for 256 reference cycles before the first count and for 128 cycles after each later tap change, and for 128 cycles at tap 3 before the loop closes. In the logic bench an automatic calibration closed the loop 3804 reference cycles (15.2 us) after reset was released.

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
| Lock window: counter enabled | The release edge, for eight cycles |
| Lock raised with inwin high throughout | Eleven rising edges after the release |

The standby pin is resolved by a rising-edge stage and a falling-edge stage, which keeps the exit within two reference cycles of the pin. Two rising-edge stages would take up to 12 ns, past the 10 ns wake time.

### 5.1 Lock detection

inwin is sampled on the falling edge, half a cycle after the compare that it reports, because the lock window's output changes within about 200 ps after a compare and may be unsettled just before the next one. A sample counts only when the PFD was free during the compare it reports, so a window result left from before a clear is never counted.

In the closed loop the counter counts pclk over lock windows of eight reference cycles. The prescaler gives 7 pclk cycles per divider period for every N, so a locked loop counts 56. A window opened on edge S covers the compares of edges S+1 to S+8, whose samples reach the rising edges S+2 to S+9. The counter's enable falls on edge S+8, and its busy flag, seen low through the two-flop synchroniser, lets the count be read on edge S+11. Lock rises on that edge when the eight samples were all inside and the count is 55 to 57. A loop released on edge R therefore raises lock on edge R+11, two edges later than the samples alone would allow, and this handshake is the shortest the counter permits.

Out of lock a sample outside restarts the window. The counter must see its enable low before it starts again, so the new window opens one edge later and the two compares already under way are skipped. Lock then needs ten compares inside and rises thirteen edges after the last compare outside, four edges later than a sliding count of eight would. A window that passes the samples but fails the count is followed by a new one on the next edge.

In lock the windows repeat every twelve cycles. Four samples outside in a row, or a window count outside 55 to 57, drop lock and set lol, so a stuck inwin can neither raise nor hold lock. Standby entry and recalibration clear lock and drop the window in progress without a verdict, and neither entry nor exit sets lol.

The relock after standby keeps its count of eight compares. Against the 48-cycle relock budget the handshake adds two reference cycles when the first eight compares after the release are inside, and up to four when a compare falls outside during the relock.

## 6 Clock domains

The counter is built from four-bit groups with registered carries, so a pclk cycle holds one short increment. Its 14 bits hold a 1024-cycle gain count up to a pclk of 4.0 GHz, where 3.25 GHz gives 13,312. Synthesis with Yosys and a timing check in OpenSTA against the ASAP7 RVT slow library, with ideal clocks and no derate, gave a worst pclk path of 251 ps, plus 28 ps of setup, against the 308 ps period at 3.25 GHz. This was a check of the logic depth only, not the flow, made before the lock windows were added.

The paths that cross between the domains are listed below. None of them needs a false path.

| From | To | Guard |
|---|---|---|
| count_enable (refclk) | enable synchroniser (pclk) | Two flip-flops |
| busy (pclk) | busy synchroniser (refclk) | Two flip-flops |
| count[13:0] (pclk) | measured and the lock verdict (refclk) | Read only after busy has been seen low, with the count still |

## 7 Co-simulation

`rtl/fcpll_controller_cosim.v` presents the controller to d_cosim as one 22-bit input vector and one 30-bit output vector, and `make controller` builds it with vlnggen into build/controller/fcpll_controller_cosim.so. d_cosim maps its node lists most significant bit first. force_tap[2:0] takes output bits 4 to 2 and reaches the nodes force2, force1 and force0, because force is a Verilog keyword and cannot name the port. reg_rdata is left out, because the ngspice 45 shim loses every output bit above 31. `rtl/fcpll_controller_readout.v` is a second view of the same controller with the same input vector and a 31-bit output vector that carries reg_rdata in place of sel and duty_code. The model bench builds it with `controller::library DIR readout` and reads BAND, STATUS and GAIN through the register port after the loop has closed. `benches/lib/controller.tcl` gives the deck lines (`controller::deck`) and the stimuli of a manual start (`controller::manual_start`), and `make controller-demo` runs a manual start through d_cosim with pclk at 7 cycles a reference period and checks the codes, the release edges and the lock edge (reference edge 19). `make controller-calibration` runs a whole calibration at tt through d_cosim, with the transistor force switches and loop filter and a behavioural ring, and checks the band and trim against the ring model. It needs the force switches with the three-bit tap code and has not been run since the change to that code. Its last run, on the three-switch controller, chose band 30 (the nearest) and trim 5 and closed the loop at 8.02 us in 115 s of CPU time, and the longer calibration now needs about 16 us of simulated time.

## 8 Verification

The logic bench (`tclsh benches/logic.tcl`) builds the self-checking bench in tests/logic with Verilator from this RTL and runs it around a behavioural loop. The loop's ring follows a bent tuning curve, steeper above the window centre than below, the force taps sit on the 28-step ladder, the loop gain follows Icp = (24 + trim) x 5 uA against Kvco at the lock point, and in the closed loop pclk gives 7 cycles a divider period. inwin is modelled as unsettled from 100 ps before each compare until 150 ps after it. The bench then runs the reset test in Icarus, which drives the controller into each of the eight states, asserts reset there and counts unknown outputs in reset and after release.

The bench holds 38 cases, listed below by group.

| Group | Cases |
|---|---|
| Calibration | N = 14 and 18; gain pairs with the lock point 17 mV below, at and 17 mV above the centre, with the taps, GAIN, TRIM and the trimmed loop gain checked against the bench's own curve; a one-count gain error; a saturated gain |
| Start and recalibration | Manual start and its release edges; writes on the fourth and fifth edge of the start window; recalibration with a new N (sel held until the close); manual recalibration; N and CLEAR written during the band search and the gain count; standby during calibration |
| Failed calibration | Bands too slow (N = 18) and too fast (N = 14), each then run with inwin stuck high, where lock must never rise and lol stays low |
| Standby | Eight entries and exits at different phases and lengths; 24 entries at every edge of a lock window, short and long, which must set no lol and relock on edge 11 |
| Lock | Loss of lock after four compares outside; the lock count after a compare outside; a phase step; inwin stuck low in lock; a 4 % frequency step with inwin stuck high |
| Registers | Bad N with bits 5 to 7 in every combination, in the start window and the closed loop; N without recalibrate in the closed loop; read-only and unused addresses written with lol and cfg_err set; writes during standby |

Each case that guards a feature added with the lock windows, the tap code or the write rules was run once against a copy of the RTL with that feature broken, and failed there. `signoff sim signoff/fcpll.toml logic --corner tt` on commit 931c124 printed failures = 0 and unknown_outputs = 0 in 20 s of wall time, 18 s of it user CPU time.

## 9 Layout

The controller is placed and routed by the stock ORFS flow on the ASAP7 platform from `flow/config.mk` and `flow/constraint.sdc`, with the platform's RVT cells. Yosys reads the SystemVerilog through its slang front end and maps it against the slow library, with ABC timed at the pclk period. The platform's adder map is left out, because its half-adder ripple put the counter 27 ps past the pclk period at the slow corner. The core is 32.5 µm square at 30 % utilisation, placed at 40 % density with two sites of padding on each side of a cell. After the clock trees are built, the SDC is read again with propagated clocks and the timing is repaired at the slow and fast corners together, with 20 ps of setup margin and 10 ps of hold margin. The routed block holds 2963 instances and 346 µm² of cells, leaving out fill, and `make flow-plot` writes its picture, `doc/controller_layout.png`, from the flow's own final image.

The clocks and port budgets are listed below. The SDC is in ps and fF, the units of the ASAP7 libraries.

| Item | Constraint |
|---|---|
| refclk | 4000 ps |
| pclk | 307 ps, the divide-by-2 of 6.5 GHz |
| Inputs other than the clocks and inwin | 800 ps after refclk, driven by BUFx2 |
| inwin | 50 ps (minimum) to 400 ps (maximum) after refclk, driven by BUFx2, captured on the falling edge |
| Outputs | 800 ps before refclk, 2 fF load |
| Derate | 0.95 early and 1.05 late, on cells and nets, clocks included |

The crossings are declared as bounded paths (set_max_delay -ignore_clock_latency, with set_false_path -hold on the same paths), as listed below. No path is false for setup and no clock group is declared. The standby pin's falling-edge stage stays timed as a half-cycle path.

| From | To | Bound | Reason |
|---|---|---|---|
| counter.group* (pclk) | every refclk register | 4000 ps | The count has been still for at least two reference cycles when measured or the lock verdict takes it |
| counter.busy (pclk) | busy_synchroniser.meta (refclk) | 307 ps | First synchroniser stage, kept short to leave the resolution time intact |
| count_enable (refclk) | counter.enable_meta (pclk) | 307 ps | First synchroniser stage |
| reset_synchroniser.q (refclk) | every pclk register | 4000 ps | The counter leaves reset with pclk stopped, because div_reset holds the prescaler from reset until the sequencer starts the ring |

The flow bench (`benches/flow.tcl`, `make flow`) runs the flow in its own folder, then times the routed design (6_final.odb with the parasitics that the flow extracted into 6_final.spef) in OpenROAD with `flow/timing.tcl`. Each corner has a session of its own, with the slow libraries (SS, 0.63 V, 100 C) or the fast ones (FF, 0.77 V, 25 C). The bench then compares the detailed router's last violation count with its DRC report, and runs the reset test of section 8 in Icarus on the routed netlist (6_final.v) with the platform's RVT cell models. The netlist keeps the state register's flip-flops by name but not its nets, so the test reads the state from their outputs when ROUTED_NETLIST is defined. The planted fault `tests/faults/port_budget_tenfold.patch` types the port budget as 2.0 reference periods, which makes the flow_setup row fail.

The inwin delays come from a one-off run of the lock window block deck's circuit (PFD and lock window, schematic, with the divider edge within 5 ps of the reference), which put the change of inwin 95 to 104 ps after the reference edge at ff, 118 to 131 ps at tt and 153 to 187 ps at ss. The bounds leave about 200 ps for the reference buffer's skew and the wire.

The figures of `signoff sim signoff/fcpll.toml flow --corner tt` on commit 30328f9 are listed below. They come from the routed layout with the parasitics that the flow extracted.

| Figure | Slow corner | Fast corner | Row |
|---|---|---|---|
| Worst setup slack | 8.0 ps (counter, carry0 to group1) | 166.4 ps | flow_setup, at least 0 |
| Worst hold slack | 64.7 ps | 29.5 ps | flow_hold, at least 0 |
| Detailed-routing violations | 0 | | flow_route, at most 0 |
| Unknown outputs in the reset test of the routed netlist | 0 | | flow_reset, at most 0 |

The run took 414 s of CPU time (388 s user, 26 s system, children included) and 6.9 minutes of wall time, of which detailed routing took 4.5 minutes. The fault run of `tests/faults/port_budget_tenfold.patch` was not repeated on this commit. On commit 0d8e093 it read -4.32 ns in the flow_setup row and took 435 s.
