# Loop bench: vtune leaves the preset while the tank starts

## 1. Failure

With the detector held reset until 0.5 ns before the first reference edge, the loop bench's new start check stopped the bench at tt: the no-step all-transistor run reached its first reference edge with vtune at 0.4995 V against a preset of 0.5143 V. The run was started with vtune, the pump output and the filter's inner node all at the preset, the pump idle and hold low (one run of the loop bench, schematic netlists).

## 2. Cause

Two effects add up. The varactors' mean charge changes as the tank's swing builds up over the first nanoseconds, and with the pump idle that charge moves vtune, C2 and C3 before the filter's C1 takes it up through R1 (R1 (C2 + C3) is about 33 ns). The tank's common-mode swing also reaches vtune through the varactors as a ripple of about 30 mV peak, so a single sample of vtune at an edge is off by up to that much. The earlier check read a single sample.

## 3. Fix

The preset is now set by a free-running start of the whole netlist from the block fit's lock voltage, with the pump idle, in place of the hold-mode run. It gives the netlist's frequency at its mean vtune from 12 to 20 ns, and the change of the mean vtune over the nanosecond before the first divider edge. The closed runs start vtune and the pump output that much away from the preset, and C1's node at the preset, so the mean of vtune is at the preset when the loop closes. Every start check and the short crossing bench take vtune as its mean over the nanosecond before an edge.
