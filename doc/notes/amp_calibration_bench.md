# Amp calibration bench

## 1. Design

The second part of the amp bench (benches/amp.sp) calibrates the real oscillator against its own amp_detect, as the control logic does. It loads the oscillator as the vco bench does: the bias cell, the extracted quadrature divider with its loads and wires, loop_filter's R3 and C3 on vtune, and every control bit through 1 kOhm. amp_detect is the one inside the vco subcircuit, clocked at 98.2 MHz through 300 ohm. vtune is held at vdd/2, the search's vmid (0.6 V at 1.2 V). The threshold part and the oscillator are two circuits of one deck, chosen by the parameter part in a `.if` block, because every run would otherwise pay for the other circuit's devices at each step.

Every trial of a calibration is one run at the code under trial. A current pulse of 100 ps across the tank starts it at about 0.95 of the swing that the last trial's swing per code predicts, and the detector's hold node and its filter start at the replica's level at the run's temperature (.ic), so the comparator's inputs start balanced. The first rising clock edge comes at 9 ns and is the trial's only decision, and amp_high is read at 11.99 ns. The swing is the largest differential peak of v(tp) - v(tn) from 7 to 12 ns. A high reading clears the bit under trial, from 32 down, as in rtl/cutlo_amplitude.sv. These steps are in benches/tail_search.control, which the vco bench can include as well.

The table below gives the bench's steps in order at one corner.

| Step | Runs | Length of each (ns) |
|---|---|---|
| DC operating points at tail codes 0 and 32, bank code 16 | 2 | |
| First calibration at bank code 16 | 6 | 12 |
| Codes 0 and 63 from rest on the first calibration's code | 2 | 14 |
| Bank search at vdd/2 on the first calibration's code | 6 | 4.5 |
| Second calibration at the searched code | 6 | 12 |
| Calibration at the other end of -40 to 85 C, at the corner's process and supply | 2 to 16 each | 12 |
| Held code at the other end | 2 | 20 |

A run from rest starts at tail code 0 with en high, and the code's bits rise at 0.2 ns with no kick (design note: Amp bench, no operating point with the oscillator disabled at -40 C). It has started when it swings at least 0.1 V over its last 2 ns, and that swing is the figure.

Each step of the bank search measures the frequency over eight cycles of rising zero crossings from 1.5 ns and keeps the bit under trial at 3142.4 MHz or more. The logic counts both divider edges over 128 reference cycles, one count for each 12.275 MHz, so a frequency at or above 3142.4 MHz always counts 256 or more and one under 3130.1 MHz always counts less. Between the two the count depends on the window's phase, and the chip may keep the bit either way. search_margin_mhz gives the least distance of a step's frequency from 3142.4 MHz, and a step inside that band is named in section 2.

The calibration runs only at enable, so a code is held while the temperature moves. The bench sets the temperature with `option temp` after each reset, because a reset restores the deck's own temperature (benches/tail_search.control takes cal_temp for this). A calibration at the corner's own temperature is the second one. At the other end the bench walks one code at a time from the second calibration's code to the largest code that reads low. Since the reading rises with the code, that is the code that the search would find, in one run more than the code moves. The coil's resistance at the operating point (tc1 of 3.8e-3/K) gives the temperature that reached the circuit, and the DAC's current at code 32 shows it in the devices: at tt it reads 1738.5 uA at -40 C and 2803.2 uA at 85 C, against 1738 and 2799 uA from the tail bench (design note: Oscillator tail DAC and tail reference, section 3).

The DAC step is the oscillator's supply current at tail code 32 less that at code 0, over 32, at DC and bank code 16. At tt it reads 72.24 uA, and the tail bench's collector current at code 32 gives 72.19 uA.

## 2. Figures

Every figure below is from the schematic leaves with the extracted quadrature divider. The ss, slow_cold, fast_hot_low and ss_bcs columns come from the deck of commit 9087c7d, run by hand with ngspice in copies of the run folders that signoff sim made for the bench (its header, cells and the kit's .spiceinit): ss from `signoff sim signoff/cutlo.toml amp --corner ss`, fast_hot_low from the `at` run of row amp_vbc_lock_fast_hot_low at ff (ff at 85 C with every supply 5% low and bcs passives, which is that crossing), and slow_cold and ss_bcs from `signoff sim signoff/crossings.toml amp --corner C --at temp=T`. The tt column comes from `signoff sim signoff/cutlo.toml amp --corner tt -j 1` on the working tree of commit c839be0 with the walk bounded at 8 runs, ff from the same command at ff on commit 8b1489c, and ff_wcs from `signoff sim signoff/crossings.toml amp --corner ff_wcs --at temp=-40 -j 1` on commit 8b1489c. Those three read the swing from 7 to 12 ns, up to 1.5% over its steady value (section 3), and their codes and readings do not depend on it.

The table below gives the figures at the three corners and four crossings. A code's swing is given in parentheses, and a held code is given with its swing at the temperature where it was calibrated and at the other end.

| Figure | Row | tt | ss | ff | slow_cold | fast_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|---|---|---|---|
| Detector threshold, driven tank (V) | 0.655 to 0.762 | 0.7189 | 0.7177 | 0.7193 | 0.7200 | 0.7108 | 0.7269 | 0.7061 |
| First calibration, bank code 16 (V) | | 27 (0.678) | 40 (0.713) | 21 (0.695) | 33 (0.646) | 24 (0.716) | 29 (0.666) | 27 (0.733) |
| From rest, codes 0 and 63 (V) | at least 0.4 at slow_cold | 0.715, 0.522 | 0.800, 0.554 | 0.706, 0.551 | 0.689, 0.481 | 0.771, 0.574 | 0.707, 0.482 | 0.796, 0.595 |
| Both start | | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Searched bank code (least distance from 3142.4 MHz) | | 21 (1.54) | 7 (5.24) | 39 (1.96) | 9 (0.07) | 35 (2.58) | 9 (3.87) | 36 (2.60) |
| Second calibration, searched code (V) | 0.6 to 0.8 | 27 (0.667) | 39 (0.740) | 21 (0.639) | 33 (0.667) | 24 (0.659) | 28 (0.667) | 27 (0.672) |
| Forward base-collector voltage there (V) | at most 0.4 at fast_hot_low | 0.210 | 0.264 | 0.181 | 0.249 | 0.228 | 0.196 | 0.241 |
| Calibrated at -40 C, run at 85 C (V) | at least 0.6 | 26 (0.663, 0.635) | 34 (0.694, 0.644) | 21 (0.639, 0.627) | 33 (0.667, 0.615) | 22 (0.622, **0.600**) | 28 (0.667, 0.639) | 24 (0.634, **0.593**) |
| Calibrated at 85 C, run at -40 C (V) | at most 0.8 | 28 (0.686, 0.718) | 39 (0.740, 0.797) | 22 (0.659, 0.674) | 39 (0.729, 0.790) | 24 (0.659, 0.685) | 31 (0.710, 0.746) | 27 (0.672, 0.720) |
| Least distance of a calibrated code from 0 and 63 | at least 4 | 26 | 23 | 21 | 24 | 22 | 28 | 24 |
| DAC step (mA) | 0.06 to 0.10 at tt | 0.0722 | 0.0642 | 0.0682 | 0.0418 | 0.0942 | 0.0515 | 0.0872 |

On the final deck every row holds at tt, ss, ff, slow_cold and ff_wcs. At the two hot crossings with bcs passives the code calibrated at -40 C and held at 85 C swings 0.5926 V at ss_bcs and 0.5997 V at fast_hot_low, under the 0.6 V of amp_held_swing_low (design note: Held tail code at the hot crossings, under 0.6 V at 85 C). slow_cold is kept by the rows amp_start_slow_cold and amp_lock_swing_slow_cold (at ss with `at`), and fast_hot_low by amp_vbc_lock_fast_hot_low (at ff with `at`). The held rows have no slow-cold copy yet, since that would add a whole run of the bench at ss to every sign-off. `at` can set the temperature, vdd and the parameters but not the passives' or HBT's corner, so ff_wcs (ff devices, -40 C, ff supplies, wcs passives) cannot be a row of cutlo.toml. It is kept by the amp bench's place in the crossing benches of scripts/corners.tcl, so `make crossings` runs it there.

The search's step nearest the target was 0.07 MHz under it at slow_cold (bank code 10, 3142.33 MHz), inside the band where the chip's count depends on the window's phase, so the chip may end on bank code 10 or 9 there. At the other corners and crossings a step came 1.5 to 5.3 MHz under or over 3142.4 MHz, and those under it (tt at 3140.86 MHz, ff at 3140.44 MHz) lie in the same band.

Because `signoff sim --corner C` runs each row's `at` at that corner as well, the runs above also gave the bench at tt and at ff with -40 C and every supply 5% low. At tt there the held swings are 0.611 and 0.754 V and every row holds. At ff there the code calibrated at -40 C (22, 0.612 V) holds 0.590 V at 85 C, under amp_held_swing_low. That condition is neither a signed-off corner nor one of the four crossings.

## 3. Trial length

A trial must run until the tank and the detector have settled and one clock edge has decided after that. The least deciding edge was found on the two codes on either side of the first calibration's result, where the detector's inputs differ least. At tt these were hand copies of the bench's deck (working tree after commit 4c151a0, design note: Amp bench, calibration trials decided before the detector settled), and at ss and ff the bench's deck from the runs of section 2 with the first edge moved (a loop over edges at 7, 9 and 25 ns, each read 3 ns after its edge). The table below gives the readings, H for high and L for low, and the swing over the 3 ns after the edge.

| Corner | Codes | Edge at 5 ns | Edge at 7 ns | Edge at 9 ns | Edge at 20 or 25 ns |
|---|---|---|---|---|---|
| tt, bank code 16 | 28, 29 | L (0.708), L (0.735) | L (0.706), H (0.733) | H (0.704), H (0.730) | H (0.701), H (0.728) |
| tt, bank code 16 | 26, 27 | L, L | | | L (0.649), L (0.675) |
| ss, bank code 16 | 40, 41 | | L (0.721), L (0.739) | L (0.714), H (0.731) | L (0.709), H (0.726) |
| ff, bank code 16 | 21, 22 | | L (0.695), H (0.731) | L (0.694), H (0.730) | **H** (0.693), H (0.728) |

An edge at 7 ns reads the code just over the trip low at tt and ss, and an edge at 9 ns agrees with the edge at 20 or 25 ns at both, so a trial runs 12 ns with its edge at 9 ns. At ff it does not: code 21, which the first calibration keeps with 0.695 V, reads low at 7 and 9 ns and high at 25 ns, so a settled calibration at ff ends at least one code lower. The least trial length that gives the settled decision at every corner is therefore not found, and it is longer than 12 ns at ff. The crossings were not checked this way. The ff runs were made on the deck of commit 9087c7d with the first edge moved, in a copy of the ff run folder. The swing also settles slowly after the kick: at ss, code 39 at bank code 7 held at -40 C swings 0.809 V over 7 to 12 ns, 0.797 V over 15 to 20 ns and 0.797 V over 25 to 30 ns. A trial's swing is therefore read over its last 2 ns, and a held run, which decides nothing, runs 20 ns and is read over its last 5 ns (commit efb0852). The runs of section 2 read the swing over 7 to 12 ns, up to 1.5% over the steady value, and section 2 gives the held swings of the later deck where they were run again.

## 4. Run time

One run of the bench at one corner took 255 to 345 s of CPU (user time of ngspice or of signoff sim with -j 1): 308 s for the hand run of the tt deck in section 5, 878 s for the three runs of `signoff sim signoff/cutlo.toml amp --corner ff -j 1` (ff and its two rows' `at` runs), and on the final deck 301 s at ss, 344 s at slow_cold, 266 s at ss_bcs and 256 s at fast_hot_low. The threshold part takes 35 to 50 s of it. The rest is about 30 oscillator runs: 12 calibration trials of 12 ns, 2 runs from rest of 14 ns, 6 search runs of 4.5 ns, 2 to 16 runs of the held calibration and 2 held runs, at about 0.8 s of CPU a nanosecond. That is five times the plan's minute and not well under 5 minutes. The bench's limit in cutlo.toml is 30 minutes, so a loaded machine does not stop it. At the three corners and the three `at` runs of its rows the bench adds about 1,700 s of CPU to a whole sign-off run, against 150 s before, and that must be counted against CI's 10,000 s.

The trial length is set by the detector, whose inputs take about 9 ns to settle near the threshold (section 3). A larger step does not help: at 10 ps against 7 ps a 15 ns run of tt, tail code 27, took 9.1 s against 9.7 s of CPU and read 0.5% less swing and 6 MHz less frequency, so the step stays at 7 ps with trap, as on the vco bench.

## 5. Planted fault half_tail

tests/faults/half_tail.patch halves MT0 to MT5. It was applied to a copy of commit 8b1489c (`git worktree add`, `patch -p1`, `make netlist`, the extracted divider copied from the working tree), and the bench's tt deck from signoff sim, with the patched vco_core in its cells, was run by hand with ngspice. The table below compares it with the run at tt of section 2.

| Figure | Row | tt | tt with half_tail |
|---|---|---|---|
| First calibration (V) | | 27 (0.678) | 56 (0.697) |
| From rest, codes 0 and 63 (V) | | 0.715, 0.522 | 0.737, 0.541 |
| Second calibration (V) | amp_lock_swing | 27 (0.667) | 56 (0.686) |
| Held codes, swing at the other end (V) | amp_held_swing_low, amp_held_swing_high | 0.635, 0.718 | 0.669, 0.706 |
| Least distance from 0 and 63 | amp_code_distance | 26 | 6 |
| DAC step (mA) | amp_tail_step | 0.0722 | 0.0370 |

The calibration takes up the halved DAC, so every swing row still holds, and the calibrated codes stay 6 codes from the top. Only amp_tail_step catches the fault, at 0.0370 mA against its 0.06 mA floor. The start from rest no longer sees it either, since it runs on the calibrated code.

## 6. Runs not made

The tt, ff and ff_wcs columns were not run again on the final deck, so their swings are read over 7 to 12 ns. The trial length is not settled at ff (section 3), and the crossings were not checked for it. The held-code calibration walks from the second calibration's code, and a search at the other temperature was not run beside it. The vco bench does not include benches/tail_search.control yet. No whole sign-off run (`signoff run`) was made.
