# Held tail code at the hot crossings, under 0.6 V at 85 C

## 1. Failure

At the two hot crossings with bcs passives the tail code calibrated at -40 C, held at 85 C at the same process and supply, swings under the 0.6 V of row amp_held_swing_low. The table below gives the figures from the bench's decks of commit 9087c7d, run by hand in copies of the run folders of `signoff sim signoff/crossings.toml amp --corner ss_bcs --at temp=85` and of the fast_hot_low `at` run of `signoff sim signoff/cutlo.toml amp --corner ff` (schematic, extracted divider).

| Crossing | Searched bank code | Code calibrated at -40 C | Swing at -40 C (V) | Swing at 85 C (V) |
|---|---|---|---|---|
| ss_bcs | 36 | 24 | 0.634 | 0.5926 |
| fast_hot_low | 35 | 22 | 0.622 | 0.5997 |

The other way, the code calibrated at 85 C holds 0.720 and 0.685 V at -40 C, and every other row of the bench holds at both crossings.

## 2. Cause

At -40 C the detector reads the oscillator high at a lower swing than at 85 C: at ss_bcs code 25 reads high at -40 C, so the calibration stops at 0.634 V, against 0.672 V at 85 C on the same bank code. The held code then loses 6.5% (ss_bcs) and 3.6% (fast_hot_low) from -40 to 85 C, where at tt it loses 4.2% from 0.663 V. Starting 5% lower than at 85 C, the swing cannot lose more than about 5% and stay over 0.6 V. Why the loss over temperature is larger with bcs passives was not traced. A search at -40 C was not run beside the walk, which finds the same code only if the reading rises with the code, as it did in every run.

## 3. Fix

Not mended. The detector's trip on the oscillator's waveform moves with temperature more than on the driven tank (0.7195 V at -40 C and 0.7161 V at 85 C there, design note: Amplitude detector, section 3.2), and the tail reference's rise with temperature sets the held swing. Both belong to the detector and the bias work. The rows stay as the plan states them, and both crossings are runs of `make crossings` with the amp bench among its crossing benches.
