# Model: fit, linear loop and reference spur

## 1. Design

The model bench (`tclsh scripts/loop.tcl model`, bench `model`) measures every block through the corner's header and the schematic netlist that the sign-off command gives, fits the model parameters and evaluates the linear loop. Nothing in the fit is typed in: the oscillator, the pump and the divider are simulated, and the filter's values are taken from the loop filter cell's own devices at the corner. `make model CORNER=ss` runs the same code outside the sign-off command, in build/model/CORNER.

The table below lists the block runs. The independent runs go side by side, at most three ngspice processes of one thread each.

| Run | Blocks | Length | Gives |
|---|---|---|---|
| Oscillator, five points | bias, vco, LO chain and its loads, R3 and C3 on vtune | 6 ns from a start kick, counted from 3 to 6 ns | whole-bank fit fmax, a, b |
| Oscillator, three points a band | the same | the same | f0, k1, k2 of the search's band and of the two extreme bands |
| Hold voltage | bias | operating point | vmid |
| Divider chain | tspc_div2, tspc_div8, the detector as load, clock behind 100 ohm | 28 ns | td_div |
| Pump, varactors, filter | two pumps with their bias cells, varactors, each filter device | DC sweep and one AC point | Icp up and down across the window, cin, R1, C1, C2, R3, C3 |
| Ripple | bias, detector, pump, filter, varactors | 8 reference cycles from the lock voltage | ripple on vtune at fref |

## 2. Bands

A band is a bank code that holds 3142.4 MHz inside the control window, 0.3 V to vdd - 0.3 V. The whole-bank fit f(code, v) = fmax / sqrt(1 + a code + b (v - vmid)) comes from codes 0, 31 and 56 at mid-supply and code 31 at both window edges, and it predicts the bands and the code that the search leaves (the highest code at or above the target at vmid). The two extreme bands and the search's band are then measured at 0.3 V, vdd/2 and vdd - 0.3 V. An extreme band whose measured curve does not reach the target inside the window gives way to its neighbour, and a search code below the target at vmid steps down, up to three times. The bands between the extremes lock at control voltages between theirs, so the three measured bands bound the gain.

## 3. Linear loop

The open-loop gain is G(s) = Icp Kvco Z(s) / (N s), with Z(s) the filter's transimpedance from the pump to vtune (C2 across R1 and C1, then R3 into C3 and cin). Icp is the mean of the up and down currents at the band's lock voltage, Kvco the slope of the band's fit there, and cin the varactors' small-signal load on vtune at that voltage with the tank at its DC level. Each wire estimate of the filter cell and of the top level is added to the capacitor it lies across. The bandwidth is the unity-gain frequency, and pm_deg, bw_min_mhz and bw_max_mhz are taken over the measured bands. With the nominal values of the architecture (100 uA, 100 MHz/V, 22 kohm, 45 pF, 1 pF, 6 kohm and 1 pF on vtune) the code gives 1.02 MHz and 64 degrees, which tests/linear.test holds.

## 4. Reference spur

The ripple run starts the detector, pump and filter at the search band's lock voltage, with ref and div at 98.2 MHz and in phase, each behind 100 ohm, and the detector reset until 1 ns before the first edge. The component at fref over the last three cycles is fitted together with a straight line and the second harmonic, so the slow drift of vtune does not enter it. A sinusoidal ripple of amplitude A on vtune is narrow-band FM with sidebands of Kvco A / (2 fref) at the oscillator, and the divide by two takes 6 dB off at the LO. The largest gain of the measured bands is used.

## 5. Cold start and noise budget

The bench calls the cold start of the behavioural loop with the logic and the bring-up code (model/coldstart.tcl) for lock_us, and the noise budget (model/budget.py) for jitter_ps, an estimate, where those are present. Both take the parameter dict, which the bench also writes as model_parameters.json in its run folder.
