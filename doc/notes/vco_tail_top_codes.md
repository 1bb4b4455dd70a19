# Tail DAC: base-collector junctions at the top codes

## 1. Failure

At tail code 63 the core's base-collector junctions are forward biased far beyond 0.4 V at every condition the tail bench ran (`signoff sim signoff/tail.toml tail`, commits acb6e64 and eb22ce5, schematic). At ff the tank swings 1.8805 V at bank code 16 with 0.9255 V forward, and 1.7899 V with 0.8974 V at the lock code 42. At the fast-hot crossing the figures are 1.6577 V and 0.7795 V at bank code 16, and 1.5647 V and 0.7526 V at the lock code 38. The calibration's first trial, code 32, already gives 1.138 V and 0.664 V at ff, bank code 16, for the 16 reference cycles that the trial lasts.

## 2. Cause

The DAC's range must reach 0.70 V at slow_cold, whose reference is 67 uA, so code 63 gives 4.24 mA at ff and 5.28 mA at fast_hot_low (6.64 mA at ff and 85 C), against the 1.8 to 3.0 mA that 0.70 V takes. The base bias (0.74 of vdd_osc) and the coupling capacitors C1 and C2 hold the forward voltage under 0.4 V only up to 0.86 to 0.98 V of swing at bank code 16, reached at code 25 at ff, 28 at fast_hot_low, 34 at tt and 53 at ss.

## 3. Fix

Not mended. Plan section 3.5 asks that the core keep its junctions out of saturation at the largest tail code, and this DAC does not. Only the binary search's trial codes visit that range, for one trial each, and the calibrated codes (20 to 37) keep 0.6 to 0.8 V. Holding the top codes would need a swing limiter on the tank or a search that starts low, which the logic and the plan must decide.
