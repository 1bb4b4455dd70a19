# Settling run: CPU time

## 1. Cost of the settling deck

The settling deck runs the transistor detector, pump, bias and filter with a behavioural oscillator and divide-by-32. In the whole CI run on commit 077d4db the settling run with the 100 ps step (1.6 us) took 611.5 s at tt and the run without it (0.8 us) 160.5 s, of 2,225 s for the whole loop bench.

The oscillator was a 3142.4 MHz wave with a time point landed past every zero crossing, and the run's largest step was 160 ps, half an oscillator period. The time points of ten reference cycles of that run, counted by their place in the cycle, show where the steps go. About 165 of the 300 points of a cycle fall in the nanosecond around the rising edges of ref and div, where the detector pulses and the pump switches, and about 60 around the falling edges of both. The remaining points are one every half oscillator period. The transistor blocks therefore set most of the steps, and they are held by the deck's relative tolerance of 1e-4.

## 2. Oscillator block with the divider's edges

The oscillator and the divide-by-32 are now one Verilog-A block (model/cutlo_edges.va). It integrates the same excess phase as cutlo_osc and gives a steep limited wave at the divided frequency, rising on the fifth oscillator edge and every 32nd after it. A time point is landed just past each of its edges, as before, and the bridge that reads it carries the 2 ps of the earlier bridge and counter.

Runs by hand of the settling deck at tt on the decks of the whole CI run on commit 077d4db are compared in the table below (oscillator fitted at tt, band 26, two runs at a time beside other work, so the times compare within about a fifth).

| Deck | Step | Length | Largest step | Time points | Analysis time | Figure |
|---|---|---|---|---|---|---|
| oscillator and counter | none | 0.8 us | 160 ps | 23,706 | 223.8 s | 0.0144 ps |
| edges block, 1 kohm control sources | none | 0.8 us | 160 ps | 24,809 | 174.5 s | 0.0421 ps |
| edges block, 1 kohm control sources | none | 0.8 us | 640 ps | 23,647 | 191.0 s | 0.0016 ps |
| edges block, 1 kohm control sources | 100 ps | 1.2 us | 640 ps | 29,488 | 283.4 s | 0.9209 ps |

At the same largest step the block saves nothing, since the points between the clock edges are few. The control bits behind 1 kohm add about 1,100 points in 0.8 us, at the edges where the switch gates kick their resistors. With the block, the largest step can grow to 640 ps, which removes the points between edges and pays for the resistors. The step-size check (peak-to-peak phase error of the run without a step over its last 20 cycles) stays under 0.1 ps against its limit of 0.5 ps.

## 3. Run length

The phase error of the run with the step decays in two parts: the loop's own response, within about 0.75 us, and a slow drift of the static offset as C1 takes up its charge, 13 ps at 0.35 us and 4.3 ps at 1.6 us at tt. Peak to peak over the last 20 cycles, the run on commit 077d4db read 1.73 ps at 0.8 us, 0.95 ps at 1.2 us and 0.68 ps at 1.6 us at tt, 1.23, 0.72 and 0.54 ps at ss, and 1.60, 0.91 and 0.52 ps at ff. It first stays under the row's 2 ps at 0.755, 0.745 and 0.714 us. The run was cut to 1.2 us, about 0.45 us past that point at every corner. The run without a step reaches its own offset within 0.35 us, and it is now 0.6 us long.

With the varactor pairs in isolated p-wells the bandwidth at ff fell from 1.09 to 1.88 MHz to 0.96 to 1.25 MHz, and the 1.2 us run at ff gave settle_ps 1.9514 ps against the row's 2 ps (`signoff sim signoff/cutlo.toml loop --corner ff` on commit 6c5e3d5 with Gear in the whole-netlist runs, schematic leaves with the extracted divider; 1.3709 ps at tt and 1.177 ps at ss). The run with the step is 1.6 us long again, which keeps the 640 ps largest step and the edges block and costs about a third more of the settling run's time.

The run without a step serves only settle_quiet_tt, a row at tt alone, so the loop bench leaves it out at ss and ff. It still runs at a crossing, where `signoff sim --corner` judges the row.

## 4. Result

`signoff sim signoff/cutlo.toml loop --corner tt` with LOOP_JOBS=2 on commit 05f4c0c met every row. The settling run took 125,546 Newton iterations against 221,753 in the CI run on 077d4db, and the run without the step 67,093 against 105,075, so at that run's speed they would take about 346 s and 102 s against 611.5 s and 160.5 s. The settle_ps figure moved from 0.6819 to 0.9237 ps, which is the shorter run's last 20 cycles, and settle_quiet_ps from 0.0144 to 0.0816 ps, the same for the shorter run without a step.

`signoff sim signoff/cutlo.toml loop` at ss and ff on commit 78f0bc7 also met every row that the whole run holds there. The settling run took 120,294 and 126,606 iterations against 221,133 and 208,223 in the CI run on 077d4db, and settle_ps moved from 0.5389 to 0.7387 ps at ss and from 0.5242 to 0.9051 ps at ff. loop_cpu_s was 1,240.9 and 1,402.7 s against 2,242.4 and 2,239.1 s, on a faster day. Those runs judge every row at their corner, so settle_quiet_tt shows as not measured there, as the run without a step is left out at ss and ff. The whole run holds that row at tt alone.

The review runs (`tclsh scripts/loop.tcl review tt` on commit 78f0bc7, LOOP_JOBS=2) repeat the settling run at half the largest step. At 640 ps it read 0.9237 ps in 29,467 time points and at 320 ps 0.9326 ps in 30,016, a move of 0.009 ps, against 0.017 ps between 160 and 80 ps for the earlier deck.
