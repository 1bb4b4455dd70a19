# Loop bench: oscillator start at ss

## 1. Failure

At ss the oscillator block runs of the loop bench stopped before time zero, with the operating point failing on the core's HBTs, although the same runs worked at tt and ff.

## 2. Cause

The tank was started by an initial condition of 0.1 V across tp and tn. The coil is a near short at DC, so the operating point had to force about 50 mA through it against the cross-coupled pair, which did not converge at ss.

## 3. Fix

The block runs start the tank with a 4 mA current pulse of 100 ps across it, as the vco bench does, and have no initial condition on the tank. The whole-netlist runs keep the initial condition, because their tank nodes lie inside cutlo, and they converged at every corner.
