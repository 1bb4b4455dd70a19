# Calibrating vco bench

## 1. Design

The vco bench (benches/vco.sp) runs the oscillator through the sequence of the control logic before it sweeps the bank, so that every figure comes from the tail code the chip would hold. The tank carries the same load as before (bias cell, extracted quadrature divider and its loads, loop_filter on vtune, amp_detect inside the vco subcircuit). The table below gives the steps in the order the deck runs them.

| Step | Bank code | vtune | Tail code | Runs | Rule |
|---|---|---|---|---|---|
| First calibration | 16 | vmid | trials 32 down to 1 | 6 of 12 ns | amp_high high clears the bit under trial |
| Bank search | trials 32 down to 1 | vmid | first calibration's | 6 of 3.8 ns | 3142.4 MHz or more keeps the bit under trial |
| Second calibration | searched | vmid | trials 32 down to 1 | 6 of 12 ns | as the first |
| Sweep | 0 to 63 | 0.3 V and vdd - 0.3 V | first calibration's | 128 of 3.8 ns | |
| Lock code | searched | 0.3 V and vdd - 0.3 V | second calibration's | 2 of 3.8 ns | |

The binary search of each calibration is benches/tail_search.control, shared with the amp bench. The deck prints the calibrated codes (tail_first_code, tail_lock_code), the searched code (lock_code), the least distance of a search trial's frequency from 3142.4 MHz (search_margin_mhz), and the largest swing from 2 ns of the trial at each calibrated code (tail_first_swing_v, tail_lock_swing_v, which includes the start kick's overshoot). scripts/vco_post.tcl takes the range, gain, floor, ceiling and search stress rows from the sweep, and the lock rows (amplitude_lock, vbc_lock, varactor_oxide_lock, lock_vtune_v, kvco_lock_mhz_per_v) from the two runs at the searched code. The sweep covers every code that a search can visit, on the code that the chip holds through the search.

## 2. Calibration trials

Each trial starts the tank with a 100 ps kick of about 8 mA per volt of swing, sized at 0.95 of the previous trial's swing per code times the code under trial, so that the tank starts just under its steady swing. The detector's hold node and its filter (vdet, gdet) start at the replica's level, read from an operating point before the first trial, as the amp bench does. The detector's clock has its first rising edge at 9.0 ns and amp_high is read 10 ps before the trial ends at 12 ns, since amp_high follows a decision about 1.4 ns after the edge (design note: Calibrating vco bench, amp_high read before the decision). This is the amp bench's trial, whose edge at 9 ns agreed with edges at 20 and 25 ns on the two codes either side of the calibrated code at tt and ss, so the two benches calibrate alike.

Near its trip point the comparator does not settle to one answer. In a 70 ns run at tt, bank code 16 and tail code 27 (0.675 V of swing), the hold node stayed within 1 mV of the replica's level from 13 ns on, and amp_high read 0, 0, 1, 1, 0, 1, 0 and 0 at 13, 18, 23, 28, 38, 48, 58 and 69 ns. The bench first decided at 6.0 ns after a kick 10% high (commit d0dcc2d). The table below compares trials of several lengths on the same deck (ngspice by hand on the decks that signoff sim wrote at tt on commits 5700850 and d0dcc2d, the first with benches/tail_search.control of commit 4c151a0, and at ss on commit d0dcc2d, schematic). Every reading that differs lies within two codes of the trip point.

| Corner | Kick factor | Decision at (ns) | Read at (ns) | Trials and readings | Code |
|---|---|---|---|---|---|
| tt | 1.1 | 6.0 | 8.5 | 32, 16, 24, 28, 26, 27: 1 0 0 1 0 0 | 27 |
| tt | 1.1 | 36.5 (4th) | 39 | 32, 16, 24, 28, 26, 27: 1 0 0 1 0 1 | 26 |
| tt | 0.95 | 6.0 | 8.5 | 32, 16, 24, 28, 30, 29: 1 0 0 0 1 1 | 28 |
| ss | 1.1 | 6.0 | 8.5 | 32, 48, 40, 36, 38, 39: 0 1 1 0 0 0 | 39 |
| ss | 0.95 | 6.0 | 8.5 | 32, 48, 40, 44, 42, 41: 0 1 0 1 1 1 | 40 |
| ss | 0.95 | 10.0 | 12.5 | 32, 48, 40, 36, 38, 39: 0 1 1 0 0 0 | 39 |
| ss | 0.95 | 16.2 (2nd) | 18.7 | 32, 48, 40, 36, 38, 39: 0 1 1 0 0 0 | 39 |
| ss | 1.1 | 36.5 (4th) | 39 | 32, 48, 40, 44, 42, 41: 0 1 0 1 1 0 | 41 |

A longer trial does not narrow this spread of one or two codes, which is the detector's own, and the logic's trial of 16 reference cycles meets the same comparator. On the deck of commit d0dcc2d the first calibration ended one or two codes under the amp bench's at ss, ff and slow_cold (39, 20 and 31 against 40, 21 and 33), which moved the bench to the amp bench's trial on commit 23e66d5.

## 3. Bank search and sweep runs

The search's frequency is taken over five cycles from the first rising zero crossing after 1.2 ns of a 3.8 ns run with the sweep's 4 mA kick, as 256 counts would decide when the frequency lies more than the run's error from 3142.4 MHz. search_margin_mhz gives the closest trial at each corner (section 4), 1.20 MHz at ff being the least.

The sweep's runs were 4.2 ns, counted from 1.5 ns. They now stop at 3.8 ns and are counted from 1.2 ns, with the same kick, step (7 ps, trap) and saved vectors. Measured on the 128 runs of the former deck at tt (`signoff sim signoff/cutlo.toml vco --corner tt` on commit 5700850, fixed table, schematic), the window from 1.2 to 3.8 ns moves a code's frequency by at most 0.42 MHz (code 57, 0.3 V) and its swing by at most 5.0 mV, lower (code 40, vdd - 0.3 V), against the window from 1.5 to 4.2 ns. Every run keeps at least six cycles and an envelope ratio of at least 1.04 there.

## 4. Figures

The table below gives the bench's figures from `signoff sim signoff/cutlo.toml vco --corner C` at tt, ss and ff and `signoff sim signoff/crossings.toml vco --corner C` at the crossings (schematic leaves with the extracted divider). tt, ss and ff come from commit 23e66d5, which has the amp bench's calibration trial, and the crossings from commit d0dcc2d, whose trial decided at 6 ns (section 2). At tt and ss both commits gave the same codes and figures. At ff the second calibration ended at 20 on commit 23e66d5 and at 21 on d0dcc2d, where amplitude_lock was 0.6249 V, vbc_lock 0.1901 V and oxide_lock 1.0041 V.

| Figure | Row | tt | ss | ff | slow_cold | fast_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|---|---|---|---|
| tail_first_code | | 27 | 39 | 20 | 31 | 24 | 29 | 27 |
| lock_code | | 21 | 7 | 39 | 10 | 35 | 9 | 36 |
| tail_lock_code | | 27 | 38 | 20 | 32 | 24 | 28 | 27 |
| search_margin_mhz | | 1.66 | 5.48 | 1.20 | 1.23 | 2.74 | 3.57 | 2.74 |
| f_low_ghz | at most 3.07 | 2.8003 | 2.6554 | 2.9495 | 2.6958 | 2.9197 | 2.6829 | 2.9269 |
| f_high_ghz | at least 3.22 | 3.3954 | 3.2483 | 3.5545 | 3.2777 | 3.5244 | 3.2786 | 3.5338 |
| overlap_mhz | at least 0 | 38.33 | 28.65 | 49.56 | 28.54 | 40.88 | 39.20 | 36.39 |
| lock_vtune_v | | 0.5515 | 0.5425 | 0.5436 | 0.5887 | 0.5136 | 0.5778 | 0.5538 |
| kvco_lock_mhz_per_v | | 103.72 | 93.06 | 105.06 | 101.97 | 105.83 | 110.48 | 94.37 |
| amplitude_lock_v | at least 0.6 | 0.6649 | 0.7560 | 0.5916 | 0.6424 | 0.6653 | 0.6533 | 0.6765 |
| amplitude_min_v | at least 0.4 | 0.5106 | 0.5281 | 0.5004 | 0.4289 | 0.5655 | 0.4602 | 0.5854 |
| amplitude_max_v | at most 0.8 | 0.7481 | 0.8366 | 0.7034 | 0.6668 | 0.8072 | 0.7363 | 0.8248 |
| oxide_lock_v | at most 1.32 | 0.9574 | 0.9160 | 0.9934 | 0.8969 | 0.8970 | 1.0081 | 0.8989 |
| oxide_search_v | at most 1.32 | 0.9583 | 0.9227 | 0.9970 | 0.8938 | 0.8997 | 1.0194 | 0.9007 |
| well_forward_v | at most 0 | -0.2815 | -0.2834 | -0.2791 | -0.2868 | -0.2790 | -0.2791 | -0.2839 |
| switch_terminal_v | at most 1.32 | 1.3035 | 1.2403 | 1.3694 | 1.2287 | 1.2430 | 1.3654 | 1.2337 |
| switch_forward_v | at most 0.3 | 0.1108 | 0.1089 | 0.1153 | 0.0966 | 0.1092 | 0.1140 | 0.0992 |
| vbc_lock_v | at most 0.4 | 0.2300 | 0.2637 | 0.1581 | 0.2468 | 0.2453 | 0.2191 | 0.2559 |
| vbc_search_v | at most 0.4 | 0.2871 | 0.3146 | 0.2505 | 0.2433 | 0.3662 | 0.2705 | 0.3831 |
| current_lock_ma | | 2.4851 | 3.3694 | 1.8053 | 1.8083 | 3.0766 | 1.8617 | 3.1356 |

amplitude_ceiling is missed at ss (0.8366 V at code 0 and vdd - 0.3 V), fast_hot_low (0.8072 V) and ss_bcs (0.8248 V), because the detector's trip point on the tank moves with the corner (design note: Calibrated vco bench at ss, swing over 0.8 V at the low bank codes). amplitude_lock is missed at ff on commit 23e66d5 (0.5916 V), where the detector trips near 0.62 V at the lock code (design note: Calibrated vco bench at ff, swing in lock under 0.6 V). bank_switch_terminal is missed at ff and ff_wcs, as before the calibration. Every other row is met at every corner and crossing, vbc_search with the least margin at ss_bcs (0.3831 V). On the fixed table the same bench missed amplitude_lock at ss (0.5284 V) and amplitude_ceiling (1.0131 V), vbc_lock (0.4722 V) and vbc_search (0.5392 V) at ff (design note: Fixed tail table on a reference that follows temperature).

## 5. Run time

The table below gives the CPU time of each run above (user and system, `/usr/bin/time` on signoff sim, one ngspice thread, at most two runs on the machine at once besides the other engineers' work).

| Run | CPU (s) |
|---|---|
| former deck, fixed table, tt (commit 5700850) | 472 |
| tt | 686 |
| ss | 535 |
| ff | 603 |
| slow_cold | 641 |
| fast_hot_low | 545 |
| ff_wcs | 649 |
| ss_bcs | 562 |
| ss, commit 23e66d5 | 578 |
| ff, commit 23e66d5 | 654 |
| tt, commit 23e66d5 | 715 |

The runs above are on commit d0dcc2d unless named. Its sequence simulates 619 ns of tank against 538 ns for the former sweep (12 trials of 8.5 ns, 6 search runs and 130 sweep runs of 3.8 ns), 15% more, and the 12 ns trials of commit 23e66d5 bring it to 661 ns, 23% more. The same single run of 3.8 ns took 3.3 to 4.4 s of CPU in hand runs at different times of the same day, so the machine's load moves these figures by about a third. Every run is over the plan's 5 minutes of CPU a corner, and the former deck was too on the same day (472 s at tt).

## 6. Start-up bench

vco_start calibrates at bank code 16 in the same way (the same six trials), then starts the tank from rest at bank codes 0 and 63 on that code with vtune at vmid, the detector's hold node at its level at rest and a 10 uA kick. The table below gives its figures (`signoff sim signoff/cutlo.toml vco_start --corner C` at tt, ss and ff and `signoff sim signoff/crossings.toml vco_start --corner C` at the crossings, commit d0dcc2d, schematic). Both rows are met everywhere, and each corner's calibrated code is the vco bench's. On commit 23e66d5 vco_start gave the same codes and figures at ss and ff (69 and 95 s of CPU).

| Figure | Row | tt | ss | ff | slow_cold | fast_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|---|---|---|---|
| start_tail_code (tail_code_room) | 4 to 59 | 27 | 39 | 20 | 31 | 24 | 29 | 27 |
| start_ok | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| start_amplitude_code0_v | at least 0.4 | 0.7159 | 0.7709 | 0.6724 | 0.6379 | 0.7724 | 0.7070 | 0.7966 |
| start_amplitude_v (codes 0 and 63) | | 0.5205 | 0.5245 | 0.5196 | 0.4428 | 0.5732 | 0.4799 | 0.5939 |
| CPU (s) | | 77 | 64 | 64 | 69 | 54 | 58 | 59 |

## 7. Planted fault half_tail

tests/faults/half_tail.patch halves every tail mirror device, and so the tail current at every code. It was applied to a copy of the worktree on commit d0dcc2d, netlisted with `make netlist` and run with signoff sim. The table below gives the figures that bear on it.

| Run | Calibrated code | Rows of the bench |
|---|---|---|
| vco at tt | 55 (first and second calibration), lock code 21 | every row met: amplitude_lock 0.6731 V, amplitude_min_v 0.5204 V, amplitude_max_v 0.7574 V, vbc_search 0.2958 V |
| vco_start at tt | 55 | both met: start_amplitude_code0_v 0.7252 V |
| vco_start at ss | 63, every trial low | both met (start_amplitude_code0_v 0.6128 V), tail_code_room 63 (at most 59) missed |

At tt the calibration doubles the code and absorbs the fault, so no row of the vco or vco_start bench catches it there. Without the patch vco_start holds tail_code_room at every corner and crossing (20 to 39, section 6). The row tail_code_room, on the vco_start bench (about 70 s of CPU a corner), catches the fault at ss, where the halved DAC no longer reaches the detector's trip point, and start_amplitude no longer catches it anywhere it was run.

## 8. Not done

- The spread of one or two codes near the detector's trip point (section 2) is not narrowed, and the bench does not run the logic's trial of 16 reference cycles.
- The crossings were not run again on commit 23e66d5, and the half_tail check (section 7) was made on commit d0dcc2d.
- The figures were not run at the temperature ends of the signed-off corners with a code held from the other end.
- The calibration trials' own stress is not held by a row. A trial lasts 16 reference cycles in the chip, and the first trial (code 32) forward biases the core's base-collector junctions by 0.5620 V at ff and -40 C on the power-on deck (design note: Power-on deck, isolbox unknown when run by hand), beyond the 0.4 V of vbc_search. The core's junctions at the top codes are the subject of the design note on the tail DAC's top codes.
- The bench's CPU time is over the plan's 5 minutes a corner (section 5), and no further cut of the sweep was tried.
- benches/vco_start.sp and benches/vco.sp no longer read spice/tail_codes.spice, nor does scripts/vco_post.tcl for its figures, but the table stays: model/fit.tcl takes its tail codes from it through vco_post::tail_table.
