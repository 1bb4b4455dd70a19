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

## 5. Start at the loop's own phase offset

The loop bench now starts both transistor runs in lock. A closed run of three reference cycles (the trial run) is made from the free run's preset, with the reference on the divider's edge, and it gives two figures.

- The preset. The drift in phase over the trial run gives the oscillator's offset at the trial run's mean vtune, and the preset becomes that mean voltage less the offset over the band's gain. The second attempt applied the same correction to the free run's preset instead, but the trial run's mean vtune lies 2 to 4 mV above that preset, so at ss the second attempt's preset was 4 mV too low.
- The start phase. The filter's charge in each reference cycle is taken as C1, C2, and C3 with the varactors' load, each times the mean of its node voltage over the cycle. Its change from one cycle to the next, less the pump current times the phase error of the edge between them, is a steady 2 to 5 fC a cycle, which the phase error does not account for. A loop in lock holds the phase error at which the pump takes that charge back (balance_ps). The plain run starts at that error, and the stepped run 100 ps after it, so correction and agreement still come from the difference of the two runs.

A 50 ns free run at ss with the pump idle (run by hand in the second attempt, with C1's node saved) adds only about 0.3 fC a cycle to the filter, so most of that charge comes with the detector and the pump switching. It may be the charge of the pump's switches or a difference of the edge rates at the detector's two inputs, which the measurement at the pins sees as a phase error. The two were not separated.

The table below gives the loop bench at each corner with the trial run inside it (the scripts of commit b3088c3), one `signoff sim` run a corner with three ngspice processes at a time, on the schematic netlists, beside other loop benches on the same machine. Every loop row is met at every corner.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| Free run's preset (V) | | 0.5409 | 0.4906 | 0.5612 |
| Trial run's drift (ps) | | -3.28 | -7.86 | -11.68 |
| Preset from the trial run (V) | | 0.5407 | 0.4887 | 0.5534 |
| balance_ps (start phase error) | | -31.47 | -58.00 | -17.75 |
| drift_ps | within 20 | 6.27 | 1.19 | 10.99 |
| drift_mv | within 5 | -0.039 | -0.575 | 0.188 |
| correction_mv | at least 0.1 | 11.10 | 11.06 | 10.22 |
| agreement_pct | at most 20 | 6.44 | 6.33 | 11.64 |
| ratio | 31.99 to 32.01 | 31.9997 | 31.9999 | 31.9999 |
| settle_ps | at most 2 | 0.627 | 0.513 | 0.712 |
| settle_quiet_ps | at most 0.5 at tt | 0.007 | 0.041 | 0.003 |
| power_mw | at most 30 | 20.03 | 16.87 | 23.02 |
| tank_lock_v | at least 0.6 | 0.710 | 0.606 | 0.622 |
| Trial run's analysis time (s) | | 106 | 141 | 124 |
| loop_cpu_s | | 1,364 | 1,340 | 1,340 |

In the plain runs the filter's charge changes by under 0.5 fC a cycle at tt and ss and under 1.1 fC at ff, and vtune stays within 1 mV of its first cycle. What remains of drift_ps at ff is the slow fall of the oscillator's frequency as the tank settles (section 4), which the trial run does not see. The trial run adds about a third of one ten-cycle transistor run to the bench, and the bench runs the same decks as in the second attempt, whose ss run gave loop_cpu_s = 1,241 s. Here two or three other loop benches ran at the same time, and each ten-cycle transistor run at ss took 284 s against 246 s in that run.
