# Model: every band at its own lock voltage

## 1. Failure

The earlier fit evaluated only the bands that its whole-bank fit predicted (23 to 28 at tt), while code 22 also holds 3142.4 MHz inside the window. Each band's gain was the slope of a quadratic through 0.3 V, vdd/2 and vdd - 0.3 V, and only the first, last and search's bands were evaluated, so the worst band could be missed and its gain misread. The phase margin left out the divider's delay and the pump's output capacitance, and the spur's ripple came from ref and div in phase rather than at the loop's own offset.

## 2. Cause

The whole-bank form gives every code the same gain at the target, and the old edge search only moved inward from the predicted bands. The varactor's C-V curve is the sum of three staggered steps, which a quadratic through three points 0.3 V apart does not follow near the window's ends.

## 3. Fix

The fit now widens the band range outward while the next code holds the target, measures each band's gain between its lock voltage less and plus 25 mV, and evaluates every band (design note: Model: fit, linear loop and reference spur). The table below gives the model bench at each corner with the new fit, from single runs of `signoff sim signoff/cutlo.toml model --corner CORNER` on the schematic cells, on commit b1ea52a.

| Corner | Bands (search's) | Least phase margin (deg, band) | Bandwidth (MHz, bands) | balance_ps | cout (fF) | Spur (dBc, band) |
|---|---|---|---|---|---|---|
| tt | 22 to 28 (26) | 57.16 (23) | 0.8155 (28) to 1.5828 (23) | 8.51 | 185.2 | -87.95 (23) |
| ss | 8 to 12 (10) | 56.14 (8) | 0.5792 (12) to 1.4253 (8) | -1.16 | 192.3 | -89.64 (8) |
| ff | 39 to 47 (44) | 57.85 (41) | 1.0910 (47) to 1.8810 (42) | 5.98 | 173.5 | -88.85 (42) |

The table below gives each band's lock voltage, gain, bandwidth and phase margin from the same runs.

| Corner | Band | Lock voltage (V) | Gain (MHz/V) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|
| tt | 22 | 0.3486 | 141.83 | 1.3860 | 59.00 |
| tt | 23 | 0.4002 | 164.97 | 1.5828 | 57.16 |
| tt | 24 | 0.4756 | 162.08 | 1.5720 | 58.19 |
| tt | 25 | 0.5258 | 151.35 | 1.4915 | 59.82 |
| tt | 26 | 0.5878 | 138.73 | 1.3924 | 61.80 |
| tt | 27 | 0.6481 | 121.12 | 1.2376 | 63.70 |
| tt | 28 | 0.7498 | 76.85 | 0.8155 | 66.28 |
| ss | 8 | 0.3692 | 157.79 | 1.4253 | 56.14 |
| ss | 9 | 0.4309 | 155.89 | 1.4208 | 56.93 |
| ss | 10 | 0.5033 | 144.48 | 1.3441 | 58.97 |
| ss | 11 | 0.5736 | 127.71 | 1.2155 | 61.39 |
| ss | 12 | 0.7043 | 56.65 | 0.5792 | 66.36 |
| ff | 39 | 0.3466 | 111.94 | 1.1932 | 62.32 |
| ff | 40 | 0.4261 | 159.35 | 1.6383 | 59.23 |
| ff | 41 | 0.4661 | 180.34 | 1.8274 | 57.85 |
| ff | 42 | 0.5085 | 185.46 | 1.8810 | 57.96 |
| ff | 43 | 0.5453 | 177.68 | 1.8226 | 59.10 |
| ff | 44 | 0.5965 | 164.30 | 1.7148 | 60.94 |
| ff | 45 | 0.6389 | 149.78 | 1.5893 | 62.76 |
| ff | 46 | 0.6939 | 128.24 | 1.3855 | 64.56 |
| ff | 47 | 0.7537 | 98.84 | 1.0910 | 65.98 |

The divider's delay and the pump's output capacitance take 1.3 to 2.0 degrees off every band's phase margin at tt (59.11 to 57.15 degrees at band 23 in an earlier run of the same fit), and the capacitance lowers the bandwidth by about 1.5%. Code 22 at tt locks at 0.3486 V with 142 MHz/V, under the 183 MHz/V that the review estimated by hand. Band 23's gain reads 165 MHz/V against the 170 MHz/V of the quadratic. At ff the gain peaks mid-window (185 MHz/V at band 42), where the quadratic through three points read it lowest, so the greatest bandwidth there rises from 1.714 to 1.881 MHz.

The gain measured at the top band of ss (56.7 MHz/V at 0.704 V) puts its bandwidth at 0.579 MHz, under the 0.6 MHz row, where the earlier fit gave 0.6395 MHz in the CI run on commit b2d6710 (extracted divider). The model reports the circuit, so the miss is not mended here. It stands in the pending list with the high bandwidth row, and both need the varactor of the review's finding on the oscillator's gain spread (DR-23).
