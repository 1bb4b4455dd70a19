# Pump charge per cycle read low

## Cause

The first charge-against-phase runs integrated the current into the filter over one reference cycle for each phase error. The slope came out at 87% of the static pump current at tt, and the points near zero phase error scattered by about 0.1 fC. Two causes were found. The pump's own output capacitance (about 170 fF at tt, from switch and hold-switch junctions and the wire estimate) still holds part of the charge when the window closes, because that charge reaches the filter only through R1 and C2 with a time constant of about 20 ns. The scatter came from the simulator's default relative tolerance, which is too coarse for a charge that is the small difference of two 100 uA pulses.

## Fix

The bench measures the output capacitance with a small-signal run at vmid and adds its charge (capacitance times the voltage step of the output over the window) to each window. The lock and phase-sweep run uses a relative tolerance of 1e-4. With both, the slope is 95% of the static current at tt and the points lie on a line through zero within about 0.05 fC.
