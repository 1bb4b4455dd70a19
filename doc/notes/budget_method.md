# Noise budget

## 1. Method

The noise budget (model/budget.py, `make budget`) estimates the phase noise at the LO by source and integrates it from 10 kHz to 10 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an estimate. It is built from the small-signal noise of the schematic's devices at their operating points and from sensitivities found in short transient runs. Each source is carried to the oscillator's phase by the linear loop from its own injection point, and the LO takes the oscillator's phase noise less 6 dB.

The loop is taken from the model parameters of the corner: the pump currents, the filter values, and the gain of the lock band at the voltage where it meets 3142.4 MHz. The lock code and its tail code select the oscillator that is simulated. Until the model bench writes its fit, tests/cases/budget_params_nominal.json holds the nominal loop of the plan (1.02 MHz and 64 degrees).

## 2. Sources

The table below gives each source, the runs that measure it and the path that carries it to the oscillator (G is the open loop).

| Source | Runs | Path |
|---|---|---|
| oscillator | impulse sensitivity from one transient, device noise from .noise at 12 points of the cycle | 1/(1 + G) |
| pump | .noise of the pump and the bias cell with both switches on, the reset overlap from a detector and pump transient | pump current to phase |
| bias | the bias cell's share of the pump noise, its noise on the varactor taps, and its noise into the oscillator's tail | as pump, as filter, as oscillator |
| filter | .noise of the loop filter with the varactors on vtune and the pump open | frequency noise, 1/(1 + G) |
| divider | .noise of the converter at its self-biased switching point, and four TSPC edges | N G/(1 + G) |
| detector | .noise of both input inverters of the detector at mid-supply | N G/(1 + G) |
| reference | -150 dBc/Hz at 98.2 MHz, an assumption | N G/(1 + G) |

### 2.1 Oscillator

One transient runs the oscillator at the lock code with its bias cell, the quadrature divider as its load, and vtune behind the filter's R3 and C3, so the ripple on vtune at twice the oscillator frequency is part of the cycle. After 3 ns, 20 charge kicks of 5 fC, each 10 ps long and two cycles apart, go alternately across the tank and into the tail node (the emitters of the pair). One least-squares fit of every zero crossing (a slow drift, an offset between rising and falling crossings and one step per kick) gives the phase shift of each kick, and so the sensitivity in rad/C at 10 phases of the cycle for each node. A 100 uA pulse into the tail node follows the kicks. The frequency in windows of six cycles before, during and after it, each window 2.5 ns after an edge, gives the pushing that carries slow tail noise into phase.

The device noise comes from .noise at 12 points of the last cycle before the kicks, with the tank nodes, the bases and the tail node held at their values there. Each base is held against the tank node that drives it through its coupling capacitor. The short-circuit noise current into the tank (half the difference of the two sides) and into the tail node is read per device. Its white part at the oscillator frequency is weighted by the square of the sensitivity over the cycle. Its 1/f part is weighted by the pushing for the tail node, and by the magnitude of the sensitivity for the tank, which bounds it from above.

### 2.2 Pump and detector

The pump's noise current into the held filter node is read with both switches on, as during the detector's reset overlap in lock. A transient of the detector and pump with aligned reference and divider edges, 50 ps edges behind 100 ohm, gives the overlap (345 ps at tt). The white noise is scaled by the overlap's share of the reference period and the 1/f noise by the square of that share. The edge noise of the converter is its input-referred noise over the slew of the divider's output in the oscillator run. Each of the four TSPC stages and each detector input is taken as one edge with the input-referred noise of the detector's input inverter over the slew of the reference edge. Each edge's timing error is white up to half the reference rate.

### 2.3 Tuning inputs

Small-signal runs of the varactor give the tank capacitance against vtune and against each of the three varactor biases, so the gain of the band is split between the pairs. One .noise run of the bias cell, the filter and the varactor (with the tank at its centre tap) then reads the frequency noise from vtune and the six varactor gates, and assigns it to the filter, the bias cell and the varactor's gate resistors.

## 3. Results

The table below gives the estimate at the LO from `model/budget.py` on the schematic netlists of commit c479bdc, at the lock band that vco bench runs of the same oscillator found at each corner (tt code 25 at 0.625 V and 113.4 MHz/V, ss code 9 at 0.565 V and 113.3 MHz/V, ff code 43 at 0.639 V and 109.1 MHz/V), with the tail code of the table and the plan's nominal pump and filter.

| Source (dBc/Hz at the LO) | tt 10 kHz | tt 100 kHz | tt 1 MHz | tt 10 MHz | ss 1 MHz | ff 1 MHz |
|---|---|---|---|---|---|---|
| reference | -125.9 | -125.6 | -125.9 | -153.8 | -125.9 | -126.0 |
| detector | -154.4 | -154.0 | -154.3 | -182.2 | -154.0 | -154.9 |
| divider | -143.2 | -142.8 | -143.1 | -171.0 | -139.8 | -146.1 |
| pump | -115.5 | -119.2 | -120.2 | -148.2 | -119.9 | -119.1 |
| bias | -131.6 | -122.4 | -124.2 | -151.0 | -124.1 | -114.9 |
| filter | -147.2 | -128.2 | -123.0 | -148.4 | -121.9 | -124.7 |
| oscillator | -142.5 | -124.4 | -119.0 | -138.5 | -117.1 | -120.3 |
| total | -115.0 | -115.9 | -114.8 | -137.3 | -113.7 | -112.2 |

The integrated jitter at the LO from 10 kHz to 10 MHz is estimated at 0.39 ps rms at tt, 0.44 ps at ss and 0.55 ps at ff. The pump dominates in band and the oscillator above the loop bandwidth. At the oscillator the estimate at tt is -108.8 dBc/Hz at 1 MHz and about -109 dBc/Hz in band.

The bias cell's share comes mostly from its 1/f noise in the oscillator's tail current, through the pushing. The pushing depends on the control voltage, so the share moves with the lock point. At ff it reaches -110 dBc/Hz at 100 kHz. At tt with code 23 at 0.497 V, a band of the model bench's fit, the pushing was 5 times that at code 25 and the jitter 0.61 ps.

## 4. Limits

The estimate leaves out the tank's common-mode noise, takes white noise near every harmonic at its level at the oscillator frequency, and bounds the tank's 1/f share from above. The TSPC stages are not simulated for noise. The pushing is read before vtune has fully settled through R3 and C3 after each edge of the pulse, and moved by 2% between 100 and 200 time steps a cycle. The oscillator runs in the budget load the tank with the quadrature divider only, and at the vco bench's lock voltage they ran 0.5% above 3142.4 MHz at every corner.

## 5. Run time

The budget's ngspice runs took 39 to 43 s of CPU a corner in the runs of section 3, and the whole program 41 to 45 s, with other simulations sharing the machine. Most of it is the oscillator's transient (8,831 time points at 100 steps a cycle).
