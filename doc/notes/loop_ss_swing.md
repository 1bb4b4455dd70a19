# Loop bench at ss: swing in lock under 0.6 V

## 1. Failure

With the varactor pairs in isolated p-wells, `signoff sim signoff/cutlo.toml loop --corner ss` (commit 6c5e3d5 merged with the loop bench's Gear runs, schematic leaves with the extracted divider) met every row but amplitude_lock_loop: the tank swung 0.5251 V in lock against 0.6 V. The search left band 7 with tail code 17 (bank group 0). The other rows were met (ratio 31.9999, correction 12.044 mV, agreement 5.97%, settle 1.177 ps, drift -2.00 ps and -0.135 mV). At tt the same bench gave 0.6529 V on band 21 with tail code 18.

## 2. Cause

The new varactor has 6 um more device width a side and, with no body effect, more channel loss, so the tank's swing fell 3 to 8% at equal tail current (vco bench, design note: Varactor in isolated p-wells), and the bank moved down 10 to 30 MHz, so the search's band at ss moved from 8 (group 1, tail code 19) to 7 (group 0, tail code 17). The tail table is fixed per bank group for every corner. Raising group 0 or 1 enough for 0.6 V at ss (about code 21) would take the same codes past the 0.8 V ceiling at tt, where amplitude_ceiling already reads 0.7983 V at group 1.

## 3. Result

Not mended. A fixed tail table cannot hold the swing between 0.6 and 0.8 V across the corners with this tank, which is the finding on the crossings (DR-27 to DR-29) that amplitude calibration against a peak detector answers. The row stands in the pending list with its figure.
