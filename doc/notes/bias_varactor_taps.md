# Varactor bias taps

## 1. Failure

The first bias cell gave the varactor pairs vmid - 0.25 V, vmid and vmid + 0.25 V. With the oscillator, the gain fell to about 27 MHz/V in the top third of the control window, against the 75 MHz/V that the plan needs everywhere in it.

## 2. Cause

A sg13_lv_nmos varactor with its source and drain at vtune steps its capacitance about 0.27 V below its gate bias, so a pair biased at vmid - 0.25 V steps near 0.1 V, outside the window, and no pair steps between about 0.6 V and 0.9 V.

## 3. Fix

The ladder taps are now 1/2, 17/24 and 11/12 of vdd (vmid, vmid + 0.25 V and vmid + 0.5 V at 1.2 V), so the three steps fall near 0.33 V, 0.58 V and 0.83 V. The ladder's total length, and so its current, is unchanged, and vmid is filtered from the lowest tap.
