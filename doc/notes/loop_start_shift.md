# Loop bench: vtune leaves the preset while the tank starts

## 1. Failure

With the detector held reset until 0.5 ns before the first reference edge, the loop bench's new start check stopped the bench at tt: the no-step all-transistor run reached its first reference edge with vtune at 0.4995 V against a preset of 0.5143 V. The run was started with vtune, the pump output and the filter's inner node all at the preset, the pump idle and hold low (one run of the loop bench, schematic netlists).

## 2. Cause

Two effects add up. The varactors' mean charge changes as the tank's swing builds up over the first nanoseconds, and with the pump idle that charge moves vtune, C2 and C3 before the filter's C1 takes it up through R1 (R1 (C2 + C3) is about 33 ns). The tank's common-mode swing also reaches vtune through the varactors as a ripple of about 30 mV peak, so a single sample of vtune at an edge is off by up to that much. The earlier check read a single sample.

## 3. Fix

The preset is now set by a free-running start of the whole netlist from the block fit's lock voltage, with the pump idle, in place of the hold-mode run. It gives the netlist's frequency at its mean vtune from 12 to 20 ns, and the change of the mean vtune over the nanosecond before the first divider edge. The closed runs start vtune and the pump output that much away from the preset, and C1's node at the preset, so the mean of vtune is at the preset when the loop closes. Every start check and the short crossing bench take vtune as its mean over the nanosecond before an edge.

## 4. Preset trimmed by a short closed run

The loop bench's no-step all-transistor run drifted by -10.6 ps at tt, -33.4 ps at ss and -27.5 ps at ff against the 20 ps of loop_drift_phase (loop bench at commit 6df009a, schematic). Its divider came earlier each cycle from the first edge on, so the oscillator ran 0.3 to 1.2 MHz above the target at the preset. The free run still settles when its frequency is taken, and the fit's gain carries that error over the 3 to 28 mV from the free run's mean vtune to the preset.

The trim that was tried runs the closed no-step deck from the preset for three reference cycles, takes the oscillator's offset from the divider's drift over them (the target frequency times the drift over the time it took), and moves the preset, the start values of vtune, the pump output and C1's node with it, by that offset over the band's gain at the preset. Every run still passes the start check against its own preset.

The table below gives the no-step run from the trimmed preset. Each is the loop bench's no-step deck from the run above with its three start values moved by the trim, run by hand with ngspice on the schematic netlists. The trims come from the first three cycles of the loop bench's own no-step runs, which are the same deck as the three-cycle run.

| Corner | Trim (mV) | drift_ps | drift_mv | tank_lock_v | Analysis time |
|---|---|---|---|---|---|
| tt | -2.63 | -1.46 | 4.87 | 0.709 | 207 s |
| ss | -5.96 | -11.05 | 7.95 | 0.606 | 203 s |
| ff | -9.60 | 5.81 | 3.21 | 0.622 | 236 s |

The trim meets loop_drift_phase at every corner, but the control voltage then rises by 7.95 mV at ss, against the 5 mV of loop_drift_tune. Between the two ss runs the drift moved by 3.7 ps and the control-voltage change by 0.52 mV for each millivolt of preset, so no preset meets both rows at ss. A third ss run, with C1's node also started at the trimmed preset less the start shift as in the free run, drifted by -1.70 ps and still rose by 6.87 mV. In that run C1's node moved by 0.8 mV while vtune and the pump output rose by 8 mV and ended 11 mV above it, so the filter takes a net charge from the pump at a phase error of a few picoseconds. A loop in lock holds the phase offset at which that charge is balanced, and a run that starts at zero phase error moves vtune until it gets there. Free runs to 50 ns at ss and ff show a second, slower effect of the start-up. vtune sits 5 to 6 mV above C1's node after the first nanoseconds and falls by 1.5 to 2 mV from 12 to 40 ns, so the free-running frequency falls by 0.3 MHz at ss and 0.5 MHz at ff from 20 to 50 ns.

Two more ss runs from the trimmed preset started the reference late, so the divider led it at the first edge as in lock. With the reference 28 ps late (a first phase error of -25.5 ps, near the -30 ps at which vtune levelled off in the loop bench's own ss run) the run drifted by 1.91 ps and vtune rose by 4.87 mV, with 0.606 V of tank swing. With 15 ps it drifted by -4.12 ps and rose by 6.30 mV. A start at the loop's static phase offset from the trimmed preset therefore meets both rows at ss, by 0.13 mV on loop_drift_tune. The loop bench has no way yet to find that offset from runs of its own netlist, and these starts were not run at tt or ff.

The trim alone does not meet loop_drift_tune at ss, so it was not taken into the loop bench, and the loop bench's figures are those of the first paragraph. With the trim inside the loop bench, one `signoff sim` run at ss beside other work gave -11.06 ps and 7.95 mV, with every other loop row met, and its three-cycle run took 112 s of analysis time, which brought loop_cpu_s to 1,241 s. The trim was not run inside the loop bench at tt or ff.
