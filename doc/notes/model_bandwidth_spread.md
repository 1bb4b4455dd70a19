# Model: the loop bandwidth spreads past both rows

## 1. Failure

The model bench's runs on the oscillator with the current varactor miss the high bandwidth row at every corner and the low one at ff. The table below gives the measured bands from single runs of the model bench (`signoff sim signoff/cutlo.toml model`, schematic netlists), each band at the control voltage where it holds 3142.4 MHz.

| Corner | Low band: vtune, Kvco, bandwidth | Search's band | High band | pm_deg |
|---|---|---|---|---|
| tt | 0.345 V, 182 MHz/V, 1.74 MHz | 0.524 V, 132 MHz/V, 1.34 MHz | 0.805 V, 61 MHz/V, 0.66 MHz | 57.2 |
| ss | 0.340 V, 193 MHz/V, 1.70 MHz | 0.484 V, 140 MHz/V, 1.33 MHz | 0.667 V, 81 MHz/V, 0.81 MHz | 54.6 |
| ff | 0.403 V, 163 MHz/V, 1.69 MHz | 0.549 V, 127 MHz/V, 1.37 MHz | 0.903 V, 43 MHz/V, 0.52 MHz | 60.6 |

The pump currents (86 uA at ss, 101 uA at tt, 118 uA at ff, up and down within 1.3%) and the filter values stay where the architecture puts them, so the spread comes from the oscillator's gain alone.

## 2. Cause

The oscillator's gain falls by a factor of 2.4 to 3.8 across the bands, against the plan's 100 MHz/V, never below 75 MHz/V. The varactors' small-signal load on vtune, which follows the slope of their C-V curve, falls the same way, from 0.41 pF at 0.35 V to 0.11 pF at 0.83 V at tt (an earlier run on the same varactor). A band that locks near a window edge therefore has a loop gain far from the nominal, and the bandwidth follows the gain.

## 3. Fix

Not fixed in the model, since the model reports the circuit. The varactor's taps must spread its C-V transition evenly over the window, so that the gain stays within the plan's 75 to 125 MHz/V at every band. The rows stay on the pending list with these figures until the oscillator is changed and the model bench run again.
