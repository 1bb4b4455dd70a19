# Power-on deck: isolbox unknown when run by hand

## 1. Failure

benches/power_on.sp, run by hand as its header says (ngspice -b in build/sim/osc/power_on with the kit's .spiceinit and PDK=ihp-sg13g2), stopped before any analysis on commit b15f9b7 with "unknown subckt: xvco.xvar.xd0 vtune viso 0 xvco.xvar.isolbox", from line 31 of build/netlist/varactor.spice.

## 2. Cause

The varactor's pairs sit in the kit's isolated p-well, the isolbox device, which the kit defines in its diode library. The sign-off command loads cornerDIO.lib for every deck it runs, but this deck is not run by the sign-off command and loaded only the MOS, HBT, resistor and capacitor libraries.

## 3. Fix

The deck loads `.lib cornerDIO.lib dio_ff` beside its other ff libraries. It then runs, and on the tail code that the logic holds when en_osc rises (code 32, the calibration's first trial) it gives at bank code 32 a largest varactor gate-to-vtune voltage of 1.0001 V, a largest forward base-collector voltage of 0.5620 V and 1.0339 V of swing at 440 ns, with vtune at 0.597 V when the oscillator is enabled (ngspice by hand on the working tree of commit b15f9b7 with this change, schematic). The forward base-collector voltage belongs to the calibration's first trial at ff and -40 C, which the vco bench's rows do not hold (design note: Calibrating vco bench, section 8).
