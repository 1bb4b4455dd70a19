# Quad bench: initial condition on the divider outputs

## 1. Symptom

With the bias cell in the bench, the operating point failed (gmin and source stepping both failed, then "Transient op failed, timestep too small") whenever an .ic was placed on the divider outputs, even one within 1 mV of the balanced point.

## 2. Cause

The .ic was meant to move the divider off its balanced operating point, which is an equilibrium of a latch. With the bias cell and its start-up circuit in the same matrix, the forced nodes keep the Newton iteration from converging. The same .ic converged with a simple mirror in place of the bias cell. The cause inside ngspice was not traced further.

## 3. Fix

The bench sets no initial condition. The operating point then converges to the balanced point, and the divider leaves it within the first nanosecond. This held in every run made so far: the three corners without mismatch, 30 mismatch samples at each corner, and the slow-cold, fast-hot-low-supply and mixed passive crossings. A divider that never leaves it gives no crossings, so quad_post.tcl fails rather than reporting a figure.
