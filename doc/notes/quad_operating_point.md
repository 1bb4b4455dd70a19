# Quad bench: initial condition on the divider outputs

## 1. Symptom

With the bias cell in the bench, the operating point failed (gmin and source stepping both failed, then "Transient op failed, timestep too small") whenever an .ic was placed on the divider outputs, even one within 1 mV of the balanced point.

## 2. Cause

The .ic was meant to move the divider off its balanced operating point, which is an equilibrium of a latch. With the bias cell and its start-up circuit in the same matrix, the forced nodes keep the Newton iteration from converging. The same .ic converged with a simple mirror in place of the bias cell. The cause inside ngspice was not traced further.

## 3. Fix

The bench sets no initial condition. The operating point then converges to the balanced point, and the divider leaves it within the first nanosecond. This held in every run made so far: the three corners without mismatch, 30 mismatch samples at each corner, and the slow-cold, fast-hot-low-supply and mixed passive crossings. A divider that never leaves it gives no crossings, so quad_post.tcl fails rather than reporting a figure.

## 4. TSPC loads at the operating point

After the bias cell gained its oscillator tail reference, the quad bench's operating point failed at ss without mismatch ("singular matrix" at a clock device's base, then NaN on every node), and a 1 Tohm shunt on every node (`.option rshunt=1e12`) mended it only until the converter was widened. The converters sit at their mid-rail bias at the operating point, and the bench's feedback tspc_div2 and the dummy tspc_div2 in lo_chain were both enabled there, so each was a three-stage ring with only a balanced solution. With both held disabled the same deck converged without the shunt, as found earlier for the dividers bench (see the note on its operating point).

The bench now enables its feedback tspc_div2 at 0.2 ns, as the chip enables the dividers after the oscillator runs. The dummy tspc_div2 in lo_chain has its enable tied to vss: it loads the Q converter through the same clock gates, and it drives nothing. The div2 bench does the same. Both benches then converged at tt, ss and ff with no shunt option.
