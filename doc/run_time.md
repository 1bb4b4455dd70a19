# Run times

## 1. Benches

The table below gives the CPU time of one run of each bench at one corner, one ngspice thread a run, on the 8-core machine that runs CI. The figures marked alone come from `signoff sim` runs of that bench with other work beside it, and those marked in CI from the whole run of section 2, where every bench runs at once and each run takes a quarter to a third longer. The loop and model benches give ngspice's own analysis time (loop_cpu_s and model_cpu_s, which they print), the others the user plus system time of `signoff sim` for that bench. The plan's budget is given where it sets one.

| Bench | What runs | CPU time a corner | Plan's budget |
|---|---|---|---|
| vco | the first calibration at bank code 16 (six 12 ns trials), the bank search at vmid (six runs), the second calibration, 130 points of 3.8 ns at a 7 ps step on the first calibration's code, the extracted quadrature divider as load | 545 to 715 s alone at tt, ss, ff and the four crossings on commits d0dcc2d and 23e66d5, beside other work, against 472 s for the table's deck at tt on the same day; the sweep's 4.2 ns runs were cut to 3.8 ns after a comparison on the table's deck at tt (at most 0.42 MHz and 5.0 mV apart, design note: Calibrating vco bench). Before: 348 to 395 s on the schematic, 586 to 759 s beside other work with the varactor in isolated p-wells (commits b6011fe to 665ccc1) | 300 s |
| vco_start | the first calibration at bank code 16, then codes 0 and 63 from rest on its code | 54 to 95 s alone on commit 23e66d5; 14 to 34 s on the fixed table | |
| amp | the detector's threshold (eleven runs of 34.5 ns on a driven sine and a microsecond with en low), then the oscillator calibrated against the detector: both calibrations, codes 0 and 63 from rest, the bank search, the held code at the other temperature end, the DAC step (about 30 oscillator runs of 4.5 to 20 ns) | 255 to 345 s alone at tt, ss, ff and the crossings (tt 308 s, ss 301 s, slow-cold 344 s) on commit 56cdaf5; the threshold part alone about 50 s. CI runs it at tt, ss and ff and twice more for the rows held at the slow-cold and fast-hot crossings | 60 s |
| amp_offset | 30 fixed-seed mismatch samples of the detector, a five-trial bisection of 24.5 ns trials each | about 420 s a corner, about 14 s a sample, on commit 5700850 | |
| quad | one mismatch sample, 6 ns at a 5 ps step, and one run without mismatch a corner for the junction rows, one more at the fast-hot crossing | about 6 to 10 s a sample, 30 samples; 10 to 12.5 s a sample with the LO buffers' coupled inputs and their junction waveforms (327 to 398 s a corner with two jobs, commit 447bfa7), the crossing run about 12 s | 10 s a sample |
| pump | window ends, lock, phase sweep and hold settling | 61 to 89 s; 106.4 s alone at tt on commit dd336e6 with a 50 ps largest step in the lock run, against 121.4 s for the 20 ps deck on the same day (design note: Pump bench run time) | 60 s |
| dividers | one output period at 2.6 and 3.8 GHz, and the release of a second divider pair on a 1571.2 MHz clock in the first run | 42 to 53 s in CI before the release was added; at tt 43.8 s of ngspice analysis time against 35.3 s for the deck before, run side by side by hand (design note: the release chain's CPU time) | 60 s |
| clock_offset (make clock_offset, outside CI) | DC sweeps of the divider's clock pair, every area at 1 and one device at 1.1 | under 1 s, once | |
| bias | power-up of the bias cell, each sink into its block's own mirror input | 4 s; 6 to 9 s on commits 447bfa7 and 1aed618 | 60 s |
| div2 (signoff/div2_cml.toml) | the extracted divider alone at 3142.4 MHz | 8 to 11 s | |
| drawn checks of div2_cml | DRC, LVS and extraction of the divider, and its planted fault | about 20 s, once | |
| logic | 41 testbench cases and the reset test in Icarus | 40 s alone on commit 8ef4db0 (32 cases); 16.0 s alone on commit 2d53e66 (41 cases), once | |
| flow | the stock OpenROAD flow on the control logic, synthesis to the final report with two threads, and its power at the typical corner | 361 to 365 s alone, 407 s alone on commit 8ef4db0, once; `make flow` 150 s on commit 2d53e66 and 141 s on 57aa7af on the same day | |
| model | block fit with the amplitude fit (the tank's swing against tail and bank code, the detector's threshold), linear loop, spur, the pump's output characteristic, four cold starts with the logic and the C code, noise budget | 221 to 269 s alone, 377 to 407 s in CI; 482.6 s at tt in make release on commit dc6e330, the four cold starts 50.0 s and the pump's DC run 4.5 s of it; 529 to 603 s at each of its four runs in the CI run on 077d4db, on a slow day ; the amplitude fit adds 145 to 200 s a run on commits 2183009 to b0158f1, and the loop, loop_start and loop_settle_start benches run it too (134 to 160 s) | 360 s |
| loop | block fit, free run (which also aligns the trial run), a three-cycle closed trial run, one 20 ns alignment run, two settling runs, two all-transistor runs, two model step runs, up to three at once | 1,259 to 1,534 s in CI before commit b2d6710 and 2,648 to 2,773 s in the slow CI run on it. Alone at tt on commit 71a89a3, beside other work, 2,809 s, of which the whole-netlist runs took 1,618 s against 1,558 s on b2d6710, or 1,367 s at that run's speed (design note: Loop bench, CPU time of the whole-netlist runs); trial run 178 s, the alignment run 78 s; 2,225 to 2,242 s in the CI run on 077d4db, with its own fit of the search's band, on a slow day. Since commit 05f4c0c the settling run has a 640 ps largest step (1.2 us long there, 1.6 us again since the settling at ff came within 2.5% of its row with the flatter gain), and the run without a step is 0.6 us long and left out at ss and ff. Alone at tt with LOOP_JOBS=2, on a faster day, `signoff sim` took 1,462 s of CPU: settling run 246.4 s (125,546 Newton iterations against 221,753), run without a step 129.5 s (67,093 against 105,075), the two ten-cycle runs 360.6 and 362.2 s against 552.6 and 562.7 s, trial run 155.0 s, alignment run 77.0 s, free run 61.1 s (design note: Settling run, CPU time) | 1,200 s |
| loop_start | whole netlist to its first reference edge, at the fast-hot crossing at low supply | 114 s alone, 168 s in CI, once; start_cpu_s 86.6 s alone on commit 05f4c0c | |
| loop_settle_start | settling deck for five reference cycles, at the slow-cold crossing | 98 s alone, 132 s in CI, once; start_cpu_s 66.9 s alone on commit 05f4c0c, the settling deck 12.8 s of it against 39.8 s in CI on 077d4db | |

The logic bench's ten added cases cost little CPU time. On one day `tclsh scripts/logic.tcl` alone took 27.5 s with the 22 cases of commit 91e7d27 and 28.1 s with the 32 cases of commit 8ef4db0, while `signoff sim signoff/cutlo.toml logic` took 40.2 s on the latter.

The model bench's fit of every band (commit b1ea52a) runs each oscillator point as its own 1.55 ns run. The table below compares it with the earlier fit on one day, beside other work on the machine (ngspice's analysis time). The same deck took up to twice as long in one run as in another that day, so the figures compare within about that spread.

| Run | Fit | Oscillator runs | model_cpu_s |
|---|---|---|---|
| `make model CORNER=tt`, earlier fit (commit 91e7d27) | 393 s | 17 runs, 305 s | 563.8 s |
| `signoff sim ... model --corner tt`, LOOP_JOBS=1 | 309 s | 55 runs, 238 s | 431.1 s |
| `signoff sim ... model --corner ss`, LOOP_JOBS=2 | 400 s | 47 runs, 314 s | 585.0 s |
| `signoff sim ... model --corner ff`, LOOP_JOBS=1 | 322 s | 63 runs, 273 s | 405.3 s |

The loop bench's own fit (the search's band alone) took 59 s at tt in `signoff sim signoff/cutlo.toml loop --corner tt` on commit 40c1522 with LOOP_JOBS=2 (11 oscillator runs, hold voltage, static), against 306 s for the earlier fit's runs in the CI run of section 2 (17 oscillator runs, divider, static). That loop bench took loop_cpu_s 2,318 s and met every row at tt on band 26, the search's band by the new fit (schematic).

The model bench's four cold starts replace its one cold start of 41.4 s (tt), 51.7 s (ss) and 43.3 s (ff) in the CI run on b2d6710. The pump's characteristic is one DC run of about 5 s, two cold starts run to 2 us past the lock flag, and two stop 2 us after the release. The row lock_time_slow_cold runs the whole model bench once more in CI, at ss at the slow-cold crossing, which adds about one more model bench (377 to 587 s in the CI runs so far). The vco, pump and loop benches are over the plan's budget and inside their own time limits in signoff/cutlo.toml. The planted faults rerun the start-up bench (half_tail), the logic bench (logic_window_edge) and the model bench (pump_resistor) at every corner where their rows are held.

## 2. Whole CI run

One whole run of `bash .ci/run` on a fresh clone of commit c300d91, beside the project, with an empty HOME and CI=true, on the 8-core machine, took 21.7 minutes (1,300 s) and 7,360 s of CPU (user 7,284 s and system 77 s, from `time`). It ended with exit 0 and SIGNOFF OPEN, every failing item on the pending list. The netlists, the oscillator models, the co-simulation library and `make test` took about a minute, the divider's own configuration 7 s, the benches of signoff/cutlo.toml at every corner 893 s, and the three planted faults 335 s (the model bench at three corners for pump_resistor, the start-up bench for half_tail and the logic bench for logic_window_edge).

The CPU time is within the 10,000 s that CI's 120 minutes give on a 2-core machine. The run before these benches were cut took 13,850 s of CPU and 54.7 minutes on a fresh clone. The loop bench at ss is the longest single part, about 1,460 s of CPU.

A second whole run on a fresh clone of commit e17366c, after the pump's dump buffer gained its hold current, took 25.3 minutes and 7,774 s of CPU (user 7,700 s and system 74 s), with exit 0 and the same verdict. Another simulation of two ngspice processes shared the machine for its first part, so that run's times are the longer ones.

A third whole run, on a fresh clone of commit 1facc98 (the fit's sweep read through wave::read, no change to any figure's arithmetic), took 23.0 minutes and 7,875 s of CPU (user 7,802 s and system 73 s), with exit 0 and the same verdicts: spec 48 of 56 items with every failing item on the pending list, faults 3 of 3.

A whole run on a fresh clone of commit 25dd53d, after the loop bench gained its three-cycle trial run and its start in lock, took 23.9 minutes (1,435 s) and 7,671 s of CPU (user 7,597 s and system 74 s), with exit 0 and SIGNOFF OPEN for both configurations. That clone had no copy of the lock beside it, so its lock check was not applicable.

A whole run on a fresh clone of commit 1ddd743 beside the project (the set-up of the loop bench shared with its review runs, no change to any deck), took 27.2 minutes (1,634 s) and 9,063 s of CPU (user 8,979 s and system 84 s), with exit 0 and SIGNOFF OPEN for both configurations: lock passed, spec 49 of 56 items for cutlo with every failing item on the pending list, faults 3 of 3. Its figures are equal to those of the run on 25dd53d, and README's figures come from both. The same decks took about a fifth more CPU time than in that run (loop_cpu_s 1,618 to 1,702 s against 1,330 to 1,445 s), with nothing else running on the machine, so the margin to the 10,000 s limit is about 9% on this machine's slower days.

A whole run on a fresh clone of commit 2d7db92 beside the project, after the divider was drawn and the benches took its extracted netlist, took 25.1 minutes (1,509 s) and 8,419 s of CPU (user 8,334 s and system 85 s), with exit 0: SIGNOFF PASS for signoff/div2_cml.toml (lock, drc, lvs, pex, its row at three corners and its planted fault) and SIGNOFF OPEN for signoff/cutlo.toml, spec 49 of 56 items with every failing item on the pending list, faults 3 of 3. The extracted divider's MOS fingers are merged into one instance each, which keeps the benches at about their schematic cost, and the loop bench's two alignment runs add about 55 s a corner. README's figures come from this run.

A whole run on a fresh clone of commit a04e82f beside the project (the loop bench's free and start runs take their initial condition from the same procedure as the closed runs, with equal values), took 22.5 minutes (1,348 s) and 7,199 s of CPU (user 7,122 s and system 77 s), with exit 0 and the same verdicts: SIGNOFF PASS for signoff/div2_cml.toml, SIGNOFF OPEN for signoff/cutlo.toml with spec 49 of 56 items and faults 3 of 3. Every row's figure equals that of the run on 2d7db92. The two runs differ by 1,220 s of CPU with no deck changed between them (loop_cpu_s 1,259 to 1,312 s against 1,407 to 1,534 s), which is this machine's spread from day to day.

The last whole run, on a fresh clone of commit b2d6710 beside the project (the flow bench added, make datasheet after make test), took 43.3 minutes (2,600 s) and 14,383 s of CPU (user 14,251 s and system 132 s), with exit 0: SIGNOFF PASS for signoff/div2_cml.toml and SIGNOFF OPEN for signoff/cutlo.toml, spec 54 of 56 items with the two failing items on the pending list, goals and faults 3 of 3 passed. Every row's figure equals that of the runs on 2d7db92 and a04e82f. The machine ran slower on this day by about half again to twice: the loop bench took 2,648 to 2,773 s (loop_cpu_s) against 1,259 to 1,534 s, the model bench 544 to 587 s against 377 to 407 s, and the pump bench alone at tt took 127 s on the idle machine after the run, against 61 to 89 s in the earlier CI runs. The make layout run of section 3 shared the machine for the run's first 8 minutes. The flow bench itself took about 365 s. The run is over the 10,000 s of CPU that CI's 120 minutes give on a 2-core machine, and the excess is on the pending list (ci_cpu); the loop bench's three corners, about 8,100 s of it, are where a cut must come from.

Two whole runs followed on fresh clones beside the project, with the fit of every band, the four cold starts and the slow-cold run of the model bench, the release on the dividers bench, the loop bench's own fit of the search's band and its shorter runs, and the logic's new cases. The first, on commit bd86795, took 37.3 minutes and 12,967 s of CPU (user 12,833 s and system 134 s) and exited 1, because the planted fault pump_resistor aimed at bandwidth_low, which is now missed at ss without it (design note: Planted fault pump_resistor). The last, on commit 077d4db with the fault caught by icp_r1 on the pump bench, took 38.5 minutes (2,311 s) and 13,037 s of CPU (user 12,918 s and system 120 s) and exited 0: SIGNOFF PASS for signoff/div2_cml.toml and SIGNOFF OPEN for signoff/cutlo.toml, spec 58 of 61 items with the three failing items (bandwidth_low, bandwidth_high, amplitude_ceiling) on the pending list, goals and faults 3 of 3 passed. The loop bench took 2,225 to 2,242 s a corner (loop_cpu_s), the model bench 529 to 603 s at each of its four runs, the spec stage 1,622 s and the faults stage 598 s of wall time. The machine ran slow on that day, as on the day of the run on b2d6710 (the pump bench alone at tt took 122 s of CPU against 61 to 89 s before). The run is over the 10,000 s of CPU and the 30 minutes on 8 cores, and the excess stays in the pending list (ci_cpu). README's figures come from this run.

A whole run on a fresh clone of the following commit 5d537b5 (README, run times, the datasheet's text and record, the noise budget's plot, and one oscillator deck procedure in the fit whose decks are equal as text) took 39.9 minutes and 13,499 s of CPU (user 13,371 s and system 128 s), with exit 0 and the same verdicts and figures: SIGNOFF PASS for signoff/div2_cml.toml, SIGNOFF OPEN for signoff/cutlo.toml with spec 58 of 61 items, goals and faults 3 of 3 passed.

A whole run on a fresh clone of commit 990dbec beside the project, with the varactor pairs in isolated p-wells, the LO buffers' coupled inputs, the settling deck's edges block and the pump bench's 50 ps step, took 40.2 minutes and 14,259 s of CPU (user 14,129 s and system 130 s) and exited 0: SIGNOFF PASS for signoff/div2_cml.toml and SIGNOFF OPEN for signoff/cutlo.toml, spec 65 of 67 items with the two failing items (bank_switch_terminal, amplitude_lock_loop) on the pending list, goals and faults 3 of 3 passed (faults 506 s of wall time). The machine ran slow that day: the loop bench took loop_cpu_s 2,220, 1,994 and 2,241 s at tt, ss and ff against 1,479 and 1,283 s for the same decks at tt and ss alone earlier that day, and the model bench 659, 577, 634 and 439 s at its four runs. An earlier attempt on commit 6387b42 stopped in make datasheet (a generated table too wide for groff), before any bench ran. The run is over the 10,000 s of CPU and the 30 minutes on 8 cores, and the excess stays in the pending list (ci_cpu). README's figures come from this run.

A whole run on a fresh clone of commit 1f9f629 beside the project, the first with the amplitude calibration (the amp bench's calibration part, the offset bench, the calibrating vco and start-up benches and the model's amplitude fit), took 37.2 minutes and 12,619 s of CPU (user 12,505 s and system 114 s) and exited 1: SIGNOFF PASS for signoff/div2_cml.toml, and SIGNOFF FAIL for signoff/cutlo.toml because the pending row amplitude_lock_loop was met and still listed, and because the fault amp_detect_replica_tap left amp_threshold without a value at ss (design note: Amp bench under the replica-tap fault). Spec passed 78 of 82 items, the other three failing items being on the pending list; the spec stage took 1,631 s and the faults stage 534 s of wall time. The loop bench took loop_cpu_s 1,404, 1,328 and 1,421 s at tt, ss and ff and the model bench model_cpu_s 593 and 536 s at ff and ss (its other two runs were not read). The machine ran fast that day: the pump bench alone at tt took 37.9 s of CPU earlier in the day, against 61 to 122 s in the earlier records. The run is over the 10,000 s of CPU and the 30 minutes on 8 cores (ci_cpu in the pending list).

The next commit, 0b22425, removed that pending row and declared the fault on the offset bench's amp_threshold_mismatch. A whole run on a fresh clone of it beside the project, with an empty HOME and CI=true, took 41.2 minutes and 13,776 s of CPU (user 13,651 s and system 125 s) and exited 0: SIGNOFF PASS for signoff/div2_cml.toml and SIGNOFF OPEN for signoff/cutlo.toml, spec 78 of 81 items with the three failing items (amplitude_lock, amplitude_ceiling, bank_switch_terminal) on the pending list, goals (total power 22.446 mW) and faults 4 of 4 passed (688 s of wall time, the offset bench at three corners for the replica-tap fault among them). Its figures equal those of the run on 1f9f629, and README's figures come from both. It is over the 10,000 s of CPU and the 30 minutes on 8 cores (ci_cpu).

A whole run on a fresh clone of commit dfb4904 beside the project (the documents on calibration codes and temperature; no deck, bench or limit changed since 0b22425), with an empty HOME and CI=true, took 39.8 minutes and 13,656 s of CPU (user 13,584 s and system 72 s) and exited 0: SIGNOFF PASS for signoff/div2_cml.toml and SIGNOFF OPEN for signoff/cutlo.toml, spec 78 of 81 items with the three failing items on the pending list (1,698 s of wall time), goals (total power 22.446 mW) and faults 4 of 4 passed (627 s of wall time). The pump bench alone at tt (`signoff sim signoff/cutlo.toml pump --corner tt`) took 42.3 s of CPU (user 42.1 s and system 0.2 s) on the idle machine after the run, so the day was about as fast as that of the run on 1f9f629. The run is over the 10,000 s of CPU and the 30 minutes on 8 cores (ci_cpu).

A whole run on a fresh clone of commit 889b83a beside the project (the substrate tie under the divider's bias row and the latch-up check at make gds; no deck, bench or limit changed), with an empty HOME and CI=true, took 57.7 minutes and 20,004 s of CPU (user 19,835 s and system 169 s) and exited 0: SIGNOFF PASS for signoff/div2_cml.toml (spec 2 of 2, div2_iq_error 0.1252 deg and wiring 418.1 fF on the extracted divider) and SIGNOFF OPEN for signoff/cutlo.toml, spec 78 of 81 items with the three failing items on the pending list at the same figures as on dfb4904 (2,487 s of wall time), goals (total power 22.446 mW) and faults 4 of 4 passed (882 s of wall time). The pump bench alone at tt took 67.5 s of CPU (user 66.9 s and system 0.5 s) on the idle machine after the run, 1.6 times its 42.3 s after the run on dfb4904, so the day was slow; scaled by that ratio the run's CPU is about 12,500 s. The run is over the 10,000 s of CPU and the 30 minutes on 8 cores (ci_cpu).

## 3. Runs outside CI

The make targets that run at one corner or at every corner are run on fresh clones, each with an empty HOME, beside other work on the same machine. The last runs were `make corners` and `make loop` on fresh clones of commit e55f3a6, one after the other on 3 cores. make loop takes its correction, drift and agreement over 40 reference cycles, and the loop bench takes its rows over ten. Other simulations and flows of the project shared the machine throughout (load 6 to 9 on 8 cores, and a whole sign-off run during the loop run), and the same benches took 1.7 to 1.9 times the CPU time of the CI runs of section 2 (loop bench at tt 2,389 s against 1,259 to 1,312 s, vco bench at tt 640 s against 331 s). make quad, make model, make bringup and make budget then ran on fresh clones of commits e6255dc and b2d6710, after the quad target gained its extracted netlist and the targets at one corner took the extracted divider (design notes: make quad on a fresh clone, make targets on the extracted divider), beside a whole sign-off run, and make layout JOBS=2 on a fresh clone of commit b2d6710. make crossings comes from a fresh clone of commit 7a4056c. make loop ran again on a fresh clone of commit 15b3b3e, the first with the loop bench's shorter whole-netlist runs, with other simulations and a flow of the project beside it (load 7 to 11 on 8 cores). The table below gives each target's wall and CPU time (user plus system, from `time`).

| Command | Commit | Wall time | CPU time | Result |
|---|---|---|---|---|
| `make corners JOBS=3` | e55f3a6 | 112 minutes | 13,576 s (its own table 13,545 s) | doc/corners.md. scripts/corners.tcl exits 1, as it must, on the pending rows amplitude_ceiling (vco at tt, 0.8584 V) and bandwidth_high (model at tt, ss and ff, 1.647, 1.564 and 1.714 MHz). The quad bench's stretch row is missed at ss (1.106 degree, 3 sigma of 30 samples, limit 1), which is not a sign-off row. Figures on the extracted divider, and equal to those of README section 4 |
| `make loop CORNER=tt` (40 reference cycles) | e55f3a6 | 33.7 minutes | 4,298 s (loop_cpu_s 4,246 s) | exit 0; all transistors, every block on its schematic (make loop took the divider's schematic before commit b2d6710): ratio 31.9999, correction -3.50 mV, agreement 1.27%, drift 10.69 ps and 2.55 mV, power 20.04 mW, tank swing in lock 0.7075 V; model oscillator and divider: settle_ps 0.770 after the step and 0.018 without |
| `make loop CORNER=tt` (40 reference cycles) | 15b3b3e | 33.5 minutes | 4,212 s (loop_cpu_s 4,199 s) | exit 0; band 25, the search's band as in the loop bench; all transistors, schematic leaves and the extracted divider: ratio 31.9999, correction -3.80 mV and agreement 8.60% over 40 cycles, drift 14.42 ps and 2.98 mV, power 20.04 mW, tank swing in lock 0.7124 V. Phase error from -35.89 to -21.47 ps in the no-step run and from 64.07 to -32.79 ps in the stepped run, which stays within 5 ps of its last error from 244.4 ns after the step. Model oscillator and divider: settle_ps 0.638 after the step and 0.002 without. Plot doc/loop_lock_tt.png |
| `make model CORNER=ss` | b2d6710 | 8.8 minutes | 467 s | exit 0; bands 8 to 12 (search's band 10), phase margin 56.64 deg, bandwidth 0.6395 to 1.5635 MHz, spur -88.66 dBc, lock 17.75 us, jitter estimate 0.477 ps (model fitted to the schematic blocks with the extracted divider) |
| `LOOP_JOBS=1 make release CORNER=tt` (in a working clone, not a fresh one) | dc6e330 | 14.9 minutes | 892 s (model_cpu_s 482.6 s, settling deck 334.2 s) | exit 0; the release's vtune excursion 152.66 mV in the model and 126.33 mV on the settling deck, agreement 17.2% (design note: Cold start: release on the settling deck) |
| `make bringup CORNER=tt` (with the model's fit at tt) | b2d6710 | 9.0 minutes | 481 s, the fit included | exit 0; driver CUTLO_OK, locked on bank 26 with tail code 19 at 19.05 us (model) |
| `make budget CORNER=tt` (on the fit of the bring-up run) | b2d6710 | 1.2 minutes | 72 s | exit 0; jitter estimate 0.494 ps at the LO (model) |
| `make budget CORNER=tt` (fresh clone, the fit made first) | 41bf5e0 | 6.8 minutes | 551 s, the fit of every band included (model_cpu_s 382.6 s, budget_cpu_s 70.6 s) | exit 0; jitter estimate 0.429 ps at the LO at the search's band 26 (model), doc/phase_noise.png |
| `make quad` (30 samples at three corners, one run at a time) | e6255dc | 22.5 minutes | 1,015 s, the divider's layout and extraction included | exit 0; I/Q error -0.84 to 1.11 deg, duty of I 49.31 to 50.77%, of Q 49.43 to 50.50% (3 sigma, extracted divider); the stretch row is missed at ss (1.106 deg) |
| `make crossings JOBS=3 LOOP_JOBS=1` | 7a4056c | 27.1 minutes | 4,752 s | doc/crossings.md; exits 1 on the crossing misses of the README's section 4.6 (schematic) |
| `make layout JOBS=2` | b2d6710 | 34.7 minutes | 3,824 s (`time`, its own table 3,804 s) | exit 0; SIGNOFF PASS for the divider, and the quad and loop benches at tt on the schematic and the extracted divider side by side, with the same figures as README section 4.7 |
