# Varactor gain across the control window

## 1. Failure

The loop bandwidth rows need the oscillator gain within 75 to 125 MHz/V at every lock voltage in the window (0.3 V to vdd - 0.3 V), in every band and at every corner. The varactor with its gates at 1/2, 2/3 and 3/4 of vdd gives 150 to 176 MHz/V at the bottom of the window and 20 to 54 MHz/V at the top.

## 2. Method

Every figure in this note comes from hand runs on the schematic netlists of commit 2c56c7c. Each point is the oscillator with its bias cell, the filter's R3 and C3 on vtune and the whole LO chain with its mixer loads, run for 6 ns from a 4 mA start kick, as in the model bench's oscillator runs. The frequency is counted from 3 to 6 ns. The gain is the frequency change over each 0.15 V step of vtune (0.3, 0.45, 0.6, 0.75 V and the top of the window, which is 0.84 V at ss and 0.96 V at ff), so it is an average over the step and the local gain at the peak is somewhat higher. Three bank codes per corner span the bands that hold 3142.4 MHz.

In the attempts the three gate biases came from ideal sources at the stated fractions of vdd in place of the bias cell's taps. The bias cell itself was not changed, and the vco bench was not run on any attempt.

Two voltages are given for each point, both the largest over the counting interval. The terminal voltage is the largest voltage between any two terminals of a varactor device. The gate-to-vss voltage is what the vco bench reports as the varactor stress, because that bench takes the bulk to be on vss.

## 3. Present varactor

The present varactor is three pairs of sg13_lv_nmos (10, 8 and 20 um wide, 0.5 um long) with source and drain on vtune and bulk on vss, AC-coupled to the tank and biased at 1/2, 2/3 and 3/4 of vdd from the bias cell. The table below gives its gain over the window at three bank codes.

| Corner | Codes | Gain by step (MHz/V) | Gain range (MHz/V) | Terminal voltage (V) | Swing (V) |
|---|---|---|---|---|---|
| tt | 21, 25, 28 | 153, 147, 102, 54 (code 25) | 50 to 158 | 1.278 | 0.676 to 0.769 |
| ss | 7, 9, 11 | 161, 136, 85, 27 (code 9) | 20 to 167 | 1.154 | 0.554 to 0.687 |
| ff | 39, 43, 47 | 127, 169, 116, 50 (code 43) | 46 to 176 | 1.283 | 0.599 to 0.678 |

A pair changes its capacitance where vtune is about 0.27 V below its gate bias, and the coupled tank swing spreads the step over about 0.3 V. The top gate sits at 0.945 V at ff and the coupled swing takes it to 1.309 V above vss over the bank search (vco bench at commit 0bb6d80), so no pair can be biased high enough to step near the top of the window.

## 4. Screening runs

These runs were made at tt, bank code 25, with the other pairs unchanged unless stated.

1. Shorter devices (0.13 um, on the top pair or on all three) move the steps down, and the gain falls to 5 to 94 MHz/V.
2. Longer devices (1 um and 2 um at the same area) do not move the steps up. The 2 um devices move them down and lose up to 12% of the swing.
3. A single 40 um pair on the top gate gives 145, 193, 148 and 91 MHz/V. Its own peak-to-edge ratio is above the 1.67 that the gain range allows.
4. With the bulk on vtune instead of vss, the body effect is gone and the steps move up by roughly 0.05 V. The same 40 um pair gives 98, 172, 148 and 113 MHz/V, and the largest voltage between its terminals falls to 0.83 V.

Bulk on vtune needs an isolated p-well. The kit provides one (the isolbox device, a p-well in an n-type isolation box). In the attempts each side of the varactor has its own box of 12 um by 20 um, an estimate of the area for the three devices, with the p-well on vtune and the isolation n-well on vvar2. Over the window vvar2 is above vtune or at most 15 mV below it, so the junction never conducts.

## 5. Attempts

All three attempts use isolated p-wells with the bulk on vtune. The area of each coupling capacitor is scaled with its device's width. The table below gives the pairs of each attempt.

| Attempt | Pair 0 | Pair 1 | Pair 2 |
|---|---|---|---|
| 1 | 10 um at 0.417 vdd | 2 um at 0.667 vdd | 24 um at 0.75 vdd |
| 2 | 12 um at 0.417 vdd | 4 um at 0.667 vdd | 22 um at 0.79 vdd |
| 3 | 11 um at 0.417 vdd | 4 um at 0.583 vdd | 28 um at 0.75 vdd |

The next table gives the gain range over the window at three bank codes per corner (tt 21, 25 and 29, ss 6, 9 and 12, ff 39, 43 and 47) and the two voltages at the same points.

| Attempt | Corner | Gain range (MHz/V) | Terminal voltage (V) | Gate to vss (V) | Swing (V) |
|---|---|---|---|---|---|
| 1 | tt | 72 to 130 | 0.844 | 1.254 | 0.670 to 0.744 |
| 1 | ss | 59 to 128 | 0.754 | 1.141 | 0.553 to 0.665 |
| 1 | ff | 72 to 137 | 0.855 | 1.264 | 0.594 to 0.652 |
| 2 | tt | 77 to 126 | 0.887 | 1.292 | 0.668 to 0.739 |
| 2 | ss | 71 to 122 | 0.795 | 1.178 | 0.550 to 0.658 |
| 2 | ff | 73 to 133 | 0.903 | 1.304 | 0.594 to 0.648 |
| 3 | tt | 82 to 150 | 0.835 | 1.249 | 0.646 to 0.732 |
| 3 | ss | 66 to 145 | 0.746 | 1.135 | 0.534 to 0.653 |
| 3 | ff | 84 to 158 | 0.847 | 1.261 | 0.571 to 0.642 |

The bank's range moves by at most 13 MHz in attempts 1 and 2. The table below gives code 0 at the top of the window and code 63 at its bottom.

| Attempt | tt low, high (GHz) | ss low, high (GHz) | ff low, high (GHz) |
|---|---|---|---|
| Present | 2.813, 3.436 | 2.665, 3.277 | 2.965, 3.593 |
| 1 | 2.816, 3.431 | 2.666, 3.273 | 2.970, 3.591 |
| 2 | 2.812, 3.423 | 2.663, 3.268 | 2.966, 3.584 |

Each band spans 55 to 70 MHz against a code step of about 10 MHz, so the overlap stays positive. The overlap and the swing at the lock code of the vco bench were not measured.

## 6. Result

No attempt holds 75 to 125 MHz/V at every corner, so none was taken into the schematic. Attempt 2 comes nearest (71 to 133 MHz/V), but its top gate reaches 1.304 V above vss at the lock codes at ff. The present varactor reads 1.283 V at the same points and 1.309 V over the bank search, so attempt 2 would exceed 1.32 V over the search. Attempt 1 keeps the gate-to-vss voltage where it is now and halves the gain spread (59 to 137 MHz/V).

The limit is the gate-to-vss voltage. With the bulk on vss the gate-to-bulk voltage is a real oxide stress and holds the top gate at or below 3/4 of vdd. With the bulk on vtune in an isolated p-well the gate-to-vss voltage is across no device oxide, and the largest terminal voltage in the attempts is 0.90 V. The vco bench's stress measure would then have to take the gate-to-channel voltage alone. With that measure the top gate could go to about 0.85 of vdd, where the screening runs place a step at the top of the window (122 MHz/V between 0.75 V and 0.96 V at ff with a 40 um pair at 0.85 of vdd, 0.93 V between its terminals).
