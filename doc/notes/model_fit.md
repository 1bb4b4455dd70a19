# Model: fit, linear loop and reference spur

## 1. Design

The model bench (`tclsh scripts/loop.tcl model`, bench `model`) measures every block through the corner's header and the schematic netlist that the sign-off command gives, fits the model parameters and evaluates the linear loop at every band. Nothing in the fit is typed in: the oscillator, the pump, the detector and the divider are simulated, and the filter's values are taken from the loop filter cell's own devices at the corner. `make model CORNER=ss` runs the same code outside the sign-off command, in build/model/CORNER.

The table below lists the block runs. The independent runs go side by side, at most three ngspice processes of one thread each (LOOP_JOBS).

| Run | Blocks | Length | Gives |
|---|---|---|---|
| Oscillator, one point a run | bias, vco, LO chain and its loads, C3 on vtune behind 100 ohm | 1.55 ns from a start kick (2.1 ns for code 56), counted from 0.55 ns | the prior, the whole-bank form, the bands and their curves |
| Hold voltage | bias | operating point | vmid |
| Divider chain | tspc_div2, tspc_div8, the detector as load, clock behind 100 ohm | 28 ns | td_div |
| Pump, varactors, filter | two pumps with their bias cells, varactors at each band's lock voltage, each filter device | DC sweep and one AC point | Icp up and down across the window, cin, R1, C1, C2, R3, C3 |
| Balance | two detectors and pumps with their bias cells, outputs held at the search band's lock voltage | 1.6 reference cycles, and one AC point | balance_ps, cout |
| Ripple | bias, detector, pump, filter, varactors, divider edge at balance_ps | 4 reference cycles from the lock voltage | ripple on vtune at fref |

Each oscillator point starts from its own operating point. A step of vtune inside one run leaves the varactor gates to settle through their bias resistors for about 8 ns (design note: Model: stepped control voltage).

## 2. Bands

A band is a bank code that holds 3142.4 MHz inside the control window, 0.3 V to vdd - 0.3 V. The prior comes from code 0 at vmid and code 31 at 0.3 V, vmid and vdd - 0.3 V (code 56 at vmid is run beside them for the whole-bank form): 1/f^2 at code 31 is a quadratic in vtune, moved by a constant step a code. The codes that the prior puts on the target are measured at both window ends, and the code below the first and above the last are measured at the one end that decides them (the frequency rises with vtune, so a lower code holds only if it is at or under the target at 0.3 V). The range widens while those codes hold, and every code from the first band to the last must hold.

Each band is then measured at 0 V and vdd, and at its lock voltage less and plus 25 mV. The gain is the slope between that pair, and the lock voltage is where the line through the pair meets the target. A pair whose centre lies more than 10 mV from the lock voltage is measured again about the new one, up to three times. The pairs are measured in waves from the middle band outward. The middle band's first centre comes from the prior, and every later centre is predicted from the codes already measured: 1/f^2 is taken as a constant of the code plus a function of vtune that every code shares (the bank adds capacitance), each code's constant comes from its window ends, and every measured point is a sample of the shared function. Each band's curve holds every point measured at its code, in ascending vtune from 0 V to vdd. The search's band is the highest band that locks at or below vmid, since the search leaves the highest code at or above the target at vmid. The whole-bank form fmax / sqrt(1 + a code + b (v - vmid)), which the cold start uses, is fitted by least squares to codes 0 and 56 at vmid and code 31 at vmid and both window ends, as before. Fitted to the band points as well, its slope b moved by about 6% at ss, and the cold start there then took over 7 minutes of CPU against about a minute, so the band points are left out of it.

The loop bench takes a reduced fit (fit::search_parameters): the prior, the search's code at vmid (one code lower while it reads below the target), its pair and the static run at its lock voltage. It needs neither the divider chain nor the ripple.

## 3. Linear loop

The open-loop gain is G(s) = Icp Kvco Z(s) exp(-s td_div) / (N s), with Z(s) the filter's transimpedance from the pump to vtune (C2 and the pump's output capacitance across R1 and C1, then R3 into C3 and cin). Icp is the mean of the up and down currents at the band's lock voltage, Kvco the band's gain, and cin the varactors' small-signal load on vtune at that voltage with the tank at its DC level. The pump's output capacitance (cout) is taken from an AC point of the balance deck at its operating point, where both detectors are reset and both pumps are off. Each wire estimate of the filter cell and of the top level is added to the capacitor it lies across. The bandwidth is the unity-gain frequency, and pm_deg, bw_min_mhz and bw_max_mhz are the worst over every band, each printed with its band (pm_band, bw_min_band, bw_max_band). With the nominal values of the architecture (100 uA, 100 MHz/V, 22 kohm, 45 pF, 1 pF, 6 kohm and 1 pF on vtune, no delay and no pump capacitance) the code gives 1.02 MHz and 64 degrees, which tests/linear.test holds.

The noise budget (model/budget.py) shapes its sources by its own copy of the same loop. tests/linear.test holds the two to the same bandwidth within 0.1% and the same phase margin within 0.05 degree at every band of a fitted parameter file (tests/cases/model_parameters_tt.json).

## 4. Reference spur

The loop settles where the pump's net charge per cycle is zero, which is not where ref and div are in phase. The balance deck holds each pump's output at the search band's lock voltage and places the divider edge 80 ps before and at the reference edge. The net charge over the cycle around the second comparison gives, on the line between the two, the offset of zero charge (balance_ps, divider edge less reference edge). The slope must lie within half and twice the pump current. The ripple run then places the divider edge at balance_ps, starts the detector, pump and filter at the lock voltage, and fits the component at fref over the last three of its four cycles together with a straight line and the second harmonic. A sinusoidal ripple of amplitude A on vtune is narrow-band FM with sidebands of Kvco A / (2 fref) at the oscillator, and the divide by two takes 6 dB off at the LO. The spur is evaluated at every band's gain, and the worst is printed with its band (spur_band).

balance_ps here is the offset of zero charge into a held output. The loop bench's balance_ps is the phase error at which the closed transistor loop holds, where the filter's own steady charge also enters, so the two differ.

## 5. Cold start and noise budget

The bench calls the cold start of the behavioural loop with the logic and the bring-up code (model/coldstart.tcl) for lock_us, and the noise budget (model/budget.py) for jitter_ps at the search's band, printed with jitter_band and a line that says it is an estimate. Both take the parameter dict, which the bench also writes as model_parameters.json in its run folder. `make budget` and `make bringup` refit when any netlist, deck source or script of the fit is newer than that file.
