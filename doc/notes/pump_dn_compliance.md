# Pump down current fell at the bottom of the control window

## Cause

The sg13_lv_nmos output conductance stays high even at long channel lengths. A 40/4 um device biased at 50 uA moved 7.7% between 0.3 V and 0.6 V of drain voltage, so the down current dropped 8% at out = 0.3 V at tt. Lengthening the device from 2 um to 4 um did not help.

## Fix

Every down branch and its reference now have an NMOS cascode on a shared gate (vcn, about 0.42 V at tt) from a diode-connected 3/3 um device at 10 uA. The main devices sit at about 0.13 V, which leaves the cascode in saturation down to out = 0.3 V. The down current now stays within 99.9 to 101.1 uA over the window at tt.
