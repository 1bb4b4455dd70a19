# LO buffer: duty spread of a DC level shift

## 1. Failure

The first fix for the buffer's base-collector junctions shifted each base down with a resistor from the divider output (RSP, RSN, rppd 1 um by 7.4 um, bypassed by 0.3 pF) and four current sinks on each base (sg13_hv_nmos 2.5 um by 1 um, 25 uA each). The shift was about 0.2 V and the buffers' largest forward base-collector voltage 0.139 V at tt. The duty spread at the LO port more than doubled. The table below gives 30 fixed-seed samples at tt (mean and 3 sigma), from `signoff sim signoff/cutlo.toml quad --corner tt -j 2` on commit df62f27 for the first row and on its working tree with the sizes named for the others (schematic leaves, extracted divider).

| Level shift | Duty of I (%) | Duty of Q (%) | I/Q error (deg) |
|---|---|---|---|
| none (record of the CI run on commit 077d4db) | 49.52 to 50.49 | 49.61 to 50.34 | -0.78 to 0.95 |
| 0.2 V, rppd 1 um wide, sinks 2.5 um by 1 um | 48.74 to 51.22 | 49.00 to 51.07 | -0.72 to 0.94 |
| 0.15 V, rppd 4 um wide, sinks 10 um by 4 um | 49.18 to 50.80 | 49.45 to 50.52 | -0.71 to 0.97 |
| AC coupled, 5.8 kOhm (0.5 um by 11 um) and 0.15 pF | 49.50 to 50.58 | 49.56 to 50.38 | -0.61 to 0.79 |

## 2. Cause

A DC shift passes its own mismatch to the buffer's input as an offset: the shift times the relative mismatch of the sink currents and of the shift resistors. The kit gives rppd 1.5% of sheet mismatch for 1 um2 and 0.01 um of width, and the sinks several percent, so 0.2 V of shift left a few millivolts of offset a side. The divider's outputs cross zero at about 2.5 mV/ps, so each millivolt moves a duty by about 0.06 percentage points. Larger devices halved the added spread, at more load on the bases.

## 3. Fix

The buffer's inputs are AC coupled onto bases biased from one shared node, vbase, so no mismatched current or resistor sits in the signal's DC path. Only the base currents flow in RB. The coupling also removes the divider's own output offset, and the I/Q error and duty spreads came out at or below those of the buffer without a shift. The coupling time constant was cut to about 0.6 ns (RB 0.5 um by 6 um) so that the start-up difference it stores has decayed before the measured cycles, as the note on the buffer's junctions gives.
