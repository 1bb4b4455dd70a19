# Model fit at the slow-cold crossing: code 56 below 0.3 V

## 1. Failure

With the varactor in isolated p-wells, the model bench's run at the slow-cold crossing (ss devices and passives, -40 C, supplies 5% low) stopped in its first fit runs: "the oscillator (code 56 at 0.5666 V) swings only 0.298 V" (`signoff sim signoff/cutlo.toml model --corner ss` on commit 5a4a2ad, schematic cells with the extracted divider). The fit refuses a short run below 0.3 V as a tank that is not running, so the row lock_time_slow_cold was not measured. With the varactor of three pairs on vss the same run passed.

## 2. Cause

Code 56 sits near the bottom of the bank, where the tank's parallel resistance is least, and the fixed tail table already leaves the swing at the slow-cold crossing far below its plan (the design review's finding on the crossings). Hand runs of the fit's short deck at code 56 and 0.567 V for 2.1 ns give 0.309 V with the earlier varactor (bulk on vss, 2794 MHz) and 0.299 V with the new one (2769 MHz). The new varactor has 6 um more device width a side, which lowers the frequency by 26 MHz and adds channel loss, since no body effect holds back the inversion of the top pair.

## 3. Attempts

Hand runs at the same point (scratch decks, not committed):

| Change | Frequency (MHz) | Swing (V) |
|---|---|---|
| New varactor, CF 19.35 um | 2768.5 | 0.299 |
| CF 19.1 um | 2785.0 | 0.302 |
| CF 19.0 um | 2791.6 | 0.303 |
| Eight fingers a device in place of four | 2766.7 | 0.296 |

At ss code 8 and 0.565 V, devices of 0.35 um length in place of 0.5 um raised the swing from 0.613 V to 0.640 V, so the channel resistance is the larger part of the loss.

## 4. Fix

Code 56 served only as the low point of the whole-bank fit. The bands lie between codes 7 and 45 at the three corners (model bench), so the search tries code 56 only where a band lies above 48. The fit's low point is now code 48, the 1/f^2 form being linear in code either way. Hand runs of the bench's own deck at the slow-cold crossing (commit 5a4a2ad's folder, 2.1 ns, read from 1.05 ns) give 0.297 V at code 56, 0.311 V at code 48 and 0.328 V at code 40. The fit's 0.3 V floor, which tells a running tank from a stopped one, is unchanged. `signoff sim signoff/cutlo.toml model --corner ss` on the varactor in isolated p-wells with this fit met lock_time_slow_cold with 17.77 us at the crossing, and every row of the bench at ss (bandwidth 0.8128 to 0.9543 MHz, phase margin 60.03 deg). loop_settle_start, whose fit also ran code 56 at the crossing, met both its rows there (0 mV, 0.05 ps).

The swing itself stays under the plan's 0.4 V at the slow-cold crossing on the fixed tail table, which is the finding on the crossings that amplitude calibration answers.
