# Model: the loop bandwidth spreads past both rows

## 1. Failure

The model bench misses the high bandwidth row at every corner. The table below gives the measured bands from single runs of the model bench (`signoff sim signoff/cutlo.toml model`, schematic netlists of commit e571e9f), each band at the control voltage where it holds 3142.4 MHz.

| Corner | Low band: vtune, Kvco, bandwidth | Search's band | High band | pm_deg |
|---|---|---|---|---|
| tt | 0.351 V, 180 MHz/V, 1.72 MHz | 0.532 V, 130 MHz/V, 1.32 MHz | 0.819 V, 59 MHz/V, 0.64 MHz | 57.4 |
| ss | 0.329 V, 197 MHz/V, 1.73 MHz | 0.479 V, 139 MHz/V, 1.32 MHz | 0.662 V, 82 MHz/V, 0.82 MHz | 54.1 |
| ff | 0.388 V, 167 MHz/V, 1.72 MHz | 0.529 V, 132 MHz/V, 1.42 MHz | 0.849 V, 56 MHz/V, 0.65 MHz | 60.2 |

The pump currents (86 uA at ss, 101 uA at tt, 118 uA at ff, up and down within 1.3%) and the filter values stay where the architecture puts them, so the spread comes from the oscillator's gain alone. Earlier runs on the oscillator before its last base-bias change also missed the low row at tt and ff (0.585 MHz and 0.517 MHz).

## 2. Cause

The oscillator's gain falls by a factor of 2.4 to 3.1 across the bands, against the plan's 100 MHz/V, never below 75 MHz/V. The varactors' small-signal load on vtune, which follows the slope of their C-V curve, falls the same way, from 0.41 pF at 0.35 V to 0.11 pF at 0.83 V at tt (an earlier run on the same varactor). A band that locks near a window edge therefore has a loop gain far from the nominal, and the bandwidth follows the gain.

## 3. Fix

Not fixed in the model, since the model reports the circuit. The varactor's taps must spread its C-V transition evenly over the window, so that the gain stays within the plan's 75 to 125 MHz/V at every band. The high row stays on the pending list with these figures until the oscillator is changed and the model bench run again.
