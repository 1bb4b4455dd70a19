# Logic bench

## 1. Testbench

The logic bench (`tclsh scripts/logic.tcl`, bench `logic` of the sign-off) builds the control logic with Icarus Verilog and runs two testbenches. tb/cutlo_ctrl_tb.sv closes the search and lock loops around tb/cutlo_loop_model.sv, a behavioural oscillator, divider, detector, pump and filter. tb/cutlo_reset_tb.sv is the reset test. The bench prints one line a case with PASS or FAIL, then the figures failures, cases and unknown_outputs. It exits non-zero when a build or a run fails, or when a log lacks its totals.

The oscillator takes its frequency at each bank code from a table of the frequencies at vtune 0.3 V and vdd - 0.3 V, interpolated linearly inside the window and held flat outside it. The divider output toggles every 16 oscillator periods at the frequency of the moment. While en_tspc is low the output is held high, as the TSPC chain's reset holds it, so it falls 16 oscillator periods after en_tspc rises and first rises 32 oscillator periods (16 periods of the TSPC input, one output period) after en_tspc rises. After power-up the divider's start-up (start_phase, a fraction of a period) comes first, which the cases use to vary the divider's phase against the logic. A case can also hold the output low for a given time while the chain runs on. The detector is a three-state PFD with a 100 ps reset, held reset while en_pfd is low. The pump gives 50 uA times (icp + 1) into R1 = 22 kOhm, C1 = 45 pF and C2 = 1 pF, with C3 = 1 pF lumped with C2 for the charge and vtune lagging through R3 C3. The filter is updated exactly at every detector and divider event, so the bench needs no time step. Hold pulls every filter node to vmid with a 0.5 us time constant, about the 2.3 us to settle that the pump shows at tt. In some cases the divider edges are forced onto the rising reference edges instead, with fixed-seed jitter, a frequency offset or a dropped edge. Every run is deterministic.

The power-up cases use tests/cases/vco_table_CORNER.txt when the vco bench has written it. Until then they use tests/cases/vco_table_nominal.txt, a table from the plan's figures (not a simulation), shifted by 0.93 at ss and 1.07 at ff as the plan's corner shift of the bank range. Cases that need a working oscillator but no particular corner use the tt table.

The model also gives the tank's differential peak swing as the product of two tables, the swing at bank code 16 against the tail code and its ratio against the bank code, limited to 1.2 V. The testbench holds one pair of tables a curve, in the form of the model fit's amp_tail_swing_v and amp_bank_ratio, so the fit's curves can replace them. Until then each is an estimate, not a fit: swing = slope x code x exp(-0.0056 (bank - 16)), with the slopes in the table below. The swing follows a change of tail code, bank code or en_osc after 155 ns, between 15 and 16 reference cycles, so a calibration that reads a decision made before the 16th reference edge after its code change reads the code before. The comparator decides on each rising reference edge whether the swing exceeds 0.7 V, and its output moves 0.3 ns later.

| Curve | Slope (V a code) | Frequency table | Use |
|---|---|---|---|
| ss | 0.024 | ss | amp_calibration_ss, and every case on the ss table |
| tt | 0.027 | tt | amp_calibration_tt, and every other case |
| ff | 0.030 | ff | amp_calibration_ff, and every case on the ff table |
| slow_cold | 0.020 | ss | amp_calibration_slow_cold |
| fast_hot_low | 0.035 | ff | amp_calibration_fast_hot_low |
| weak | 0.008 | tt | amp_out_of_reach_low (0.55 V at most) |
| strong | 0.9 V at every code | tt | amp_out_of_reach_high |

The code each calibration must find is worked out in the testbench by the same binary search on the curve, at bank code 16 and at the code the search left. A monitor reads the tail bus at every logic clock. It counts a calibration at each move from trial code 32 to 16 or 48, which only a calibration's first step makes, takes each calibration's end code and bank code at the logic's done pulse, and checks that the bus is 0 while en_osc is low and never moves while en_pfd is high.

## 2. Results

The table below gives the cases of one run of `signoff sim signoff/cutlo.toml logic --out /tmp/logic_run` on commit 2d53e66 (Icarus on the RTL), with the vco bench's tables at ss, tt and ff (schematic sweeps at commit 5207578) and the swing estimates above in the behavioural loop of the testbench. The run took 16.0 s of CPU time (user plus system), both builds included, and every case passed.

| Case | Checks | Result |
|---|---|---|
| registers | reset values, ID 0x4C, ICP write and read-back, read-only registers, STATUS busy and lock, TAIL the calibrated code | PASS |
| power_up_ss, power_up_tt, power_up_ff | order of the enables, en_tspc with en_div, hold from reset, lock within 30 us, vtune in the window, still locked 10 windows later | PASS, lock 20.57 us after enable, codes 9, 25 and 44 |
| out_of_range_above, out_of_range_below | target 400 MHz beyond code 0 or 63: out_of_range, sequencer stopped, flag kept through a calibration and cleared by the next enable | PASS |
| dr7_jitter_lock | divider edges on the reference edges with 2 ps rms jitter | PASS, lock 4.13 windows after release |
| dr7_offset_3mhz, dr7_offset_0p2mhz | lock falls within two windows of every cycle slip | PASS, 2 and 1 slips |
| dr7_slip_restart | a dropped divider edge after lock restarts the sequence | PASS |
| r1_single_slip | one slip in the closed loop with auto_relock relocks with no flag, on a code that holds the target in the window | PASS, code 25 both times |
| r1_repeated_failures | target in a gap between codes: four acquisitions time out, then out_of_range | PASS, flag after 142.7 us |
| r1_failure_count | a written cal_start clears the count, the fourth failure after it sets the flag | PASS |
| r1_spaced_slips | six slips 18 locked windows apart set no flag | PASS |
| r2_dropped_reference | 16 reference pulses dropped in the first trial leave code 32, the time-out restarts the sequence, lock on code 23 | PASS |
| dr10_count | COUNT at lock, at 3600 MHz over 16 phases, with a stopped oscillator | PASS, 0x00, +37 in 12 and +38 in 4 phases, 0x80 |
| reset_in_search | reset values during a reset in the search, then a clean start and lock | PASS |
| calibrate_and_disable | cal_start from lock searches again and locks, en = 0 turns everything off | PASS |
| dr1_search_grid | ss values, 9 targets over one code in 1 MHz steps, 16 divider phases | PASS, 144 points, least margin 0.113 V |
| dr1_corner_tables | each corner's table over 16 divider phases | PASS, 48 points, least margin 0.177 V (ss, code 10) |
| dr32_stopped_divider | divider held low 0.25, 0.5 and 1.5 us across the closing toggle of the step at code 28, five start times, two phases: lock within 30 us on the undisturbed code, no step over its code's count | PASS, 30 runs on code 25, lock 20.57 us, at most 0.53 edges over |
| dr33_code0_counts, dr33_code63_counts | flat oscillator half a count from the out-of-range limit, 16 phases: 5 counts off releases, 6 off flags | PASS, 8 and 8 phases at each end |
| dr33_code0_reach_15mhz, _25mhz, dr33_code63_reach_15mhz, _25mhz | target 15 and 25 MHz beyond the end code at 100 MHz/V must lock | PASS, vtune 0.750, 0.850, 0.450 and 0.350 V |
| acquisition_timeout | no lock possible: exactly 16 windows returned, then the restart within the 17th | PASS, 16 windows, restart 16.13 windows after release |
| dr35_release | en_tspc low at least one logic cycle, then high with hold low and en_pfd high, first divider edge on the next reference edge | PASS, 20.37 ns low, first edge 7.4 ps late |
| amp_calibration_ss, _tt, _ff, _slow_cold, _fast_hot_low | both calibrations on the corner's curve: the first at bank code 16 between the oscillator's start and en_div, the second at the searched code between the search and the release, each on the code its curve gives, TAIL that code, amp_error clear, lock within 30 us | PASS, first codes 29, 25, 23, 34 and 19, second codes 28, 27, 27, 33 and 23 (0.686 to 0.699 V), lock 20.57 us |
| amp_out_of_reach_low, amp_out_of_reach_high | a curve that never reaches 0.7 V and one that exceeds it at every code: STATUS 0x09 (lock and amp_error) on TAIL 63 and 0 after release and lock; amp_error then kept through the hold of a written cal_start and cleared by its first calibration on the tt curve | PASS |
| amp_restart | an acquisition time-out: both calibrations again before the second release | PASS, codes 25, 33, 25 and 33 at banks 16, 63, 16 and 63 |
| amp_relock | a dropped divider edge in lock with auto_relock: both calibrations again, then lock | PASS, codes 25, 27, 25 and 27 at banks 16, 25, 16 and 25 |
| dr30_near_miss | target 40 MHz beyond code 0 at vmid (count 253, under the 6-count flag), 10 MHz beyond the window's reach, auto_relock set: four sequences of two calibrations and a search, no lock, then out_of_range | PASS, 8 calibrations, 4 searches, flag 148.7 us after the enable write |
| dr35_every_release | the same release rule at every release of the run | PASS, 299 releases |
| tail_bus | at every logic clock: TAIL known, 0 while en_osc is low, unmoved while en_pfd is high | PASS, 302,852 checks |

The reset test drives every input unknown, asserts reset with the bus still unknown, then enables the logic and runs start-up, the first calibration and the search. amp_high stays unknown until en_osc rises and then toggles at 7.3 MHz, unrelated to the reference. The test found no unknown output in 3,578 checks at both reference edges from the first logic clock after reset.

At 3600 MHz the search count is 256 x 3600 / 3142.4 = 293.28 edges, so it reads 293 or 294 with the divider's phase, and COUNT reads +37 or +38. No saturation is involved. COUNT saturates only for a count below 128 or above 383, which only a stopped or failing divider gives.

The grid was also run once with both search counters on the rising edge, which makes every count even. Two of its 144 points then needed 0.853 V, outside the window, as the design review predicts. In hand runs of the grid with a divider output of 30%, 40% and 45% duty cycle, every point stayed inside the window, with a least margin of 0.099 V.

Each of the logic changes below was applied by hand to a copy of commit 2d53e66's rtl/ and run through the same bench, and each failed the cases listed (none is kept as a planted fault).

| Change | Cases that failed |
|---|---|
| Restart count cleared as each first calibration starts | dr30_near_miss (11 searches, no flag in 400 us), r1_repeated_failures, r1_failure_count |
| Calibration step of 10 cycles (2 for the synchronizer) | registers, r2_dropped_reference, every amp_ case and dr30_near_miss, 12 in all |
| amp_error not cleared by the first calibration | amp_out_of_reach_low, amp_out_of_reach_high |
| No amp_error at code 63 | amp_out_of_reach_low |
| No step of its own at code 0 | amp_out_of_reach_high |
| Second calibration run after the release | every amp_calibration case, amp_restart, tail_bus |
| amp_error left out of the reset | registers, and the reset test (2 unknown outputs) |

The checks of the retired tail table (r3_tail_code against spice/tail_codes.spice and tail_table_current) are gone with it, and tail_bus takes r3_tail_code's place.

## 3. Failures met

- dr7_slip_restart failed in the first run. The free-running oscillator process of the testbench took the slip request before the forced-edge process, so no edge was dropped. The oscillator now takes a slip only while the forced edges are off.
- r1_failure_count failed in its first form. The testbench waited for lock straight after writing cal_start, while lock was still high, and dropped an edge during the hold wait. It now waits 0.2 us after the write.
- r1_single_slip failed on the vco bench's tt table, because it required the search after the slip to end on the first code. The target lies near the tie between codes 24 and 25 there, so the count at code 25 reads 255 or 256 with the divider's phase, and either code holds the target inside the window. The case now requires lock with no flag on a code that holds the target inside the window.
- Icarus 13 crashed at the start of the simulation when an element of an unpacked array was passed as a task output. The bus read now returns into a plain variable.
- dr32_stopped_divider ran without end in its first form. It timed each stop from the opening of the step at code 28, and a 1.5 us stop that begins more than one window before the closing toggle then needed a negative delay, which Icarus takes as a very long one. The case now times the stops from the opening of the step before.
- A first check with reset held low from time zero left every flop unknown, because an asynchronous reset needs a falling edge in simulation. The testbenches drive rst_n unknown first and then low, as the reset test requires.
- The first form of the amplitude cases passed with a calibration step two cycles short and with the second calibration run after the release (design note: Logic bench blind to a short calibration step).
