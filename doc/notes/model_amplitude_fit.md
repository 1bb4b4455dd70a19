# Model: amplitude fit and calibrated tail codes

## 1. Design

The logic sets the oscillator's tail code twice during a cold start: at bank code 16 before the bank search (the first calibration) and at the searched code after it (the second). Each calibration is a binary search from the top bit down, in which a trial whose swing the detector reads above its threshold clears its bit. The model fits the tank's swing against tail code and bank code and the detector's threshold at the corner, and takes every tail code from those curves. The fixed table spice/tail_codes.spice is no longer read by the model or the loop bench.

The swing is taken as the swing at bank code 16 against the tail code times a ratio against the bank code, measured at one tail code. Between measured codes both are linear. The table below lists the runs. The swing runs hold the oscillator as on the vco bench (bias cell, quadrature divider as the tank's load, the filter's cell on vtune at vmid, where the pump holds it during a calibration) and read the differential peak as the mean of the last two cycles.

| Run | Codes | Length and step | Gives |
|---|---|---|---|
| Threshold | detector alone, a differential sine at 3142.4 MHz about vdd_osc through 200 ohm a side, clocked at the reference rate | seven trials of 34.5 ns at 10 ps, a bisection of the drive over 0.55 to 0.85 V | amp_threshold_v, the mean of the last swings read high and low |
| Coarse | bank 16, tail 0, 16, 32, 48 and 63 | 4.5 ns at 7 ps | where the swing crosses the threshold |
| Steady | bank 16, the four codes about the crossing and every code that a calibration ends on and the code above it | 10 ns at 5 ps | the swing near the threshold |
| Settled | bank 16, the first calibration's code | 30 ns at 3.5 ps | a scale for every steady run |
| Ratio | banks 0, 16, 32, 48, 63 and every code the fit measures as a band or the search tries, at the code under the crossing | 4.5 ns at 7 ps | amp_bank_ratio |

The detector's input coupling settles for some 20 ns after the tank starts and lowers the swing as it does, and trap at 5 ps reads the swing about 0.3% low. The steady runs are therefore scaled by the settled run's ratio to the steady run at the same code (amp_settle_scale). In the ratio both errors cancel. The fit writes amp_threshold_v, amp_tail_codes, amp_tail_swing_v, amp_bank_codes and amp_bank_ratio into the parameter file, with amp_ratio_tail, amp_settle_scale and tail_first.

## 2. Calibrated codes

Every run that stands for the bank search (the prior's five points, the whole-bank form and the search's trial of a code at vmid) runs on the first calibration's code. Every run of a band (its window ends, its pair about the lock voltage, the ripple and settling decks) runs on the second calibration's code at that band. The loop bench's whole-netlist runs use the second calibration's code at the band the netlist locks on, and the noise budget the code at the lock code (model/budget.py refuses a parameter file whose tail_code differs from it). The cold starts with the logic and the C driver run both calibrations on the model's comparator, which reads the same tables, and the bench stops when either calibration ends on another code than the tables give. lock_us therefore includes both calibrations. The model bench prints each prediction from the tables with a name that ends in _fit (tail_first_fit, band_NN_tail_fit, tail_second_fit, amp_error_fit), and the cold start's own codes as tail_first, tail_second and amp_error.

At tt alone the bench also runs a bring-up with the model's swing scaled by 0.3, out of the calibration's reach. It prints amp_report = 1 when the driver ends with CUTLO_ERR_AMPLITUDE, amp_error is set, both calibrations end on code 63 and the loop still locks, and the row amp_error_report holds it at tt.

## 3. Figures

The table below gives the fit at each corner from the model bench, `LOOP_JOBS=2 signoff sim signoff/cutlo.toml model --corner tt` and `--corner ss` on commit 2183009 and `LOOP_JOBS=1 signoff sim -j 1 signoff/cutlo.toml model` with `--corner ff`, `--corner ss --at temp=-40` and `--corner ff --at temp=85` (both crossings with `--at vdd=1.14 --at vdd_osc=1.425 --at vdd_cml=2.375`) on commit de212f0 (model, fitted to schematic cells with the extracted divider). The swing is the fitted swing at bank code 16 on the first calibration's code.

| Figure | tt | ss | ff | slow-cold | fast-hot, low supply |
|---|---|---|---|---|---|
| Threshold (V) | 0.7192 | 0.7169 | 0.7190 | 0.7191 | 0.7099 |
| First calibration's code and swing (V) | 28, 0.7040 | 40, 0.7108 | 21, 0.6977 | 36, 0.7085 | 23, 0.6861 |
| Bands (search's band) | 19 to 24 (21) | 6 to 9 (7) | 36 to 43 (39) | 8 to 12 (9) | 33 to 39 (35) |
| Second calibration's code at the bands | 28 to 29 | 37 to 38 | 23 to 24 | 35 | 25 to 26 |
| Second calibration's code at the search's band | 29 | 37 | 23 | 35 | 25 |
| Settled scale | 1.0024 | 0.9952 | 1.0062 | 0.9986 | |
| CPU of the amplitude runs (s) | 150.1 | 156.8 | 197.8 | 178.7 | 152.8 |
| CPU of the whole model bench (s) | 372.6 | 355.2 | 471.0 | 419.0 | |

The tail bench's calibration against a fixed 0.70 V, before the detector loaded the tank (doc/notes/vco_tail_dac.md, section 5), gave codes 26, 37, 20 and 34 at bank code 16 at tt, ss at 85 C, ff at -40 C and slow-cold. The fit's codes lie one to three codes higher, as the higher threshold and the detector's load of 2.7% of the swing ask for. Every code lies at least 21 codes from either end, so amp_error_fit is 0 at every corner.

The amplitude runs add 145 to 200 s of CPU to each model bench, 35 to 42% of the bench. The loop bench, loop_start and loop_settle_start run the same amplitude fit in their own block fit (134.1 s in the loop bench at ff), so one CI run holds it nine times, roughly 1,400 s in all.

## 4. Benches on the calibrated codes

The table below gives the model bench's rows at each corner from the runs above (model). lock_time_slow_cold comes from the slow-cold run. The ss run at the crossing on commit 2183009 stopped in the noise budget (design note: Noise budget at the slow-cold crossing) and the crossing was run again on commit de212f0, whose 10 Gohm shunt in the budget's held-point deck was later withdrawn because it spoiled the estimate at tt. Without it the crossing stops in the noise budget again, so its column holds until that is mended. Run alone on the fitted parameters without the shunt, model/budget.py gave the same jitter at tt (0.4547 ps) and ff (0.4327 ps) as the bench runs above. The model bench at ss on commit f25eaad, which holds the split varactor deck and the budget's final decks, gave every figure of the ss column again.

| Row | Limit | tt | ss | ff | slow-cold |
|---|---|---|---|---|---|
| phase_margin (deg, band) | at least 50 | 60.30 (19) | 59.89 (6) | 60.18 (36) | 59.73 (9) |
| bandwidth_low (MHz, band) | at least 0.6 | 0.8495 (24) | 0.7613 (9) | 0.9609 (39) | 0.8128 (12) |
| bandwidth_high (MHz, band) | at most 1.5 | 1.0539 (19) | 0.9744 (6) | 1.2558 (40) | 1.0412 (9) |
| ref_spur (dBc) | at most -45 | -96.37 | -95.80 | -95.07 | -95.99 |
| jitter (ps) | at most 2 | 0.4547 | 0.4961 | 0.4327 | 0.4433 |
| lock_time (us) | at most 30 | 20.54 | 20.54 | 20.54 | 20.54 |
| release_vtune_low, release_vtune_high (V) | at least 0 | 0.5845, 0.2493 | 0.4900, 0.3129 | 0.5636, 0.5780 | 0.5575, 0.2619 |
| release_slips | none | 0 | 0 | 0 | 0 |
| amp_error_report | 1 | 1 | | | |

The loop bench at ff, `LOOP_JOBS=1 signoff sim -j 1 signoff/cutlo.toml loop --corner ff` on commit 2183009, with two of the detector's nodes added to the closed runs' written vectors and nothing else changed (schematic leaves, extracted divider), ran band 37 on tail code 23 and met every row held at ff: loop_drift_phase 3.02 ps, loop_drift_tune -0.363 mV, ratio 31.9999, correction 12.91 mV, settle_ps 0.960, agreement 2.26%, power 24.08 mW and the swing in lock 0.6951 V. The loop bench at tt, the same command with `--corner tt` on commit a599e9a, ran band 20 on tail code 28 and met every row held at tt: loop_drift_phase 5.34 ps, loop_drift_tune 0.500 mV, ratio 31.9998, correction 12.04 mV, settle_ps 0.953, settle_quiet_ps 0.0067, agreement 9.35%, power 20.42 mW and the swing in lock 0.6759 V. loop_cpu_s was 1,087.7 s at ff and 1,171.3 s at tt, of which the amplitude runs took 134.1 s and 160.1 s. The short benches that run the same block fit met their rows at their crossings on commit 69fc4b9 (schematic): loop_start at fast-hot low supply gave 4.721 mV (start_fast_hot_low, at most 50 mV) on band 35 with tail codes 23 and 25, and loop_settle_start at slow-cold gave 0 mV and 0.05 ps (settle_start_slow_cold and settle_start_phase_slow_cold). In that commit the hold-voltage deck's pump reference went to vdd_cml in place of its load, which the model bench at tt on commit 211cdca gave the same vmid with, and neither bench runs the ripple deck that the same fault spoiled (design note: Model fit: pump sweep stopped in a varactor's well diode). The last whole CI run of main, on the fixed table, read 24.95 ps of drift at ff, and the run that README section 4.4 names (fixed table, tail code 19 at band 39) held 0.5816 V of swing in lock there. The loop bench was not run again on the fixed table, so the cause of that drift was not separated from the lower swing.

## 5. Not run

The vco and start-up benches, which still use the fixed table, were not run on the calibrated codes. The model bench at fast-hot low supply stopped in its second cold start (design note: Model bench at fast-hot low supply, cold start on band 40), after its fit, and holds no row there. The error "fit::shared_lock: no measured samples bracket code 13's target" of the slow-cold crossing on the fixed table was not met on the calibrated codes, and its cause on the fixed table was not looked into.
