# Calibrated vco bench at ss: swing over 0.8 V at the low bank codes

## 1. Failure

With the tail code calibrated against amp_high at bank code 16, as the logic does, the vco bench misses amplitude_ceiling at ss. The sweep on the first calibration's code 39 reaches 0.8366 V at bank code 0 with vtune at vdd - 0.3 V, against at most 0.8 V. Codes 0 to 4 at that end of the window are all over 0.8 V (`signoff sim signoff/cutlo.toml vco --corner ss` on commit d0dcc2d, schematic leaves with the extracted divider). The same bench meets the row at tt (0.7481 V, code 27) and at ff (0.7034 V, code 20), and at the crossings misses it at fast_hot_low (0.8072 V, code 24) and ss_bcs (0.8248 V, code 27) (`signoff sim signoff/crossings.toml vco --corner C`, same commit).

## 2. Cause

The calibration leaves the swing at bank code 16 and vmid just under the detector's trip point, and the sweep then spans a fixed ratio of that swing. The table below gives the swing at bank code 16 at both ends of the window on the calibrated code, the trip point that the calibration brackets (the swing at the calibrated code and at the next code, which reads high), and the largest swing of the sweep.

| Corner | Code | Bank 16 at 0.3 V and vdd - 0.3 V (V) | Trip point at vmid (V) | Largest swing, at code 0 and vdd - 0.3 V (V) |
|---|---|---|---|---|
| tt | 27 | 0.6496, 0.7026 | 0.676 to 0.70 | 0.7481 |
| ss | 39 | 0.7049, 0.7517 | 0.728 to 0.747 | 0.8366 |
| ff | 20 | 0.6181, 0.6838 | 0.651 to 0.68 | 0.7034 |

Code 0 at the top of the window swings 1.11 to 1.15 times the calibrated swing at bank code 16 and vmid, because the tank's parallel resistance rises with frequency and the varactor's loss falls as vtune rises. The 0.8 V ceiling therefore holds only while the detector trips below about 0.70 V in the oscillator. The amp bench finds 0.718 and 0.719 V at ss and tt with a pure sine driven through 200 ohm a side (design note: Amplitude detector, section 3.1), but on the oscillator's own tank the detector trips near 0.675 V at tt (tail code 27 at bank code 16 sits at the comparator's balance, its hold node within 1 mV of the replica's for 70 ns) and between 0.728 and 0.747 V at ss. The tank's waveform and common mode, which the driven bench does not hold, move the trip point by about 9% between the corners.

## 3. Fix

Not mended, and the row stands in the pending list. The trip point in the oscillator belongs to amp_detect, and the bank code of the first calibration to the logic. Either a detector whose trip point on the tank stays under about 0.70 V at every corner, or a first calibration nearer the top of the bank's frequency range, would hold the ceiling. No limit was changed and no bench setting was chosen to lower the ss swing: decisions at 10 and 16 ns give the same code 39, and decisions at 6 and 36.5 ns give 40 and 41 (design note: Calibrating vco bench, section 2).
