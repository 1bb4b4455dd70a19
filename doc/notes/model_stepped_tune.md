# Model: stepped control voltage

## 1. Failure

The fit of every band was first built as one oscillator run a code, with vtune stepped through its levels (0 V, the window's ends, the lock voltage less and plus 25 mV, vdd) and the frequency read over the last 1.2 ns of each 1.4 ns hold. At code 25 at tt (schematic cells with the extracted divider) it read 3112.1 MHz at 0.3 V and 3149.0 MHz at vmid, against 3108.5 and 3152.6 MHz from the separate 6 ns runs of the earlier fit, and the levels after a large step were still drifting when read.

Two long runs at the same code, each from its own operating point, gave the settled values. The table below gives them beside the readings.

| Run | Reading at 0.3 V (MHz) |
|---|---|
| 24 ns at 0.3 V from its operating point, after 10 ns | 3110.8 |
| 6 ns run of the earlier fit, counted from 3 to 6 ns | 3108.5 |
| 12 ns at vmid, then 0.3 V: 0.3 ns after the step | 3118.4 |
| the same, 12 ns after the step | 3113.3 |

## 2. Cause

Each varactor gate is AC-coupled to the tank and biased through an 80 um rppd resistor, which gives its node a time constant of about 8 ns. A step of vtune moves the gate with it through the device's own capacitance, and the gate then returns to its bias over that time, so about 18% of a step's frequency change arrives late. A 50 mV pair in one run reads its gain about that much short. The earlier 6 ns runs had a smaller error of the same kind: the varactors' mean charge moves as the swing builds, vtune settles through R3 and C3 (about 6 ns), and the LO chain's start-up pulls the frequency about 2.5 MHz down near 4.3 ns, inside the counting window.

## 3. Fix

Every point is its own short run from its own operating point, where each gate sits at its bias. vtune is driven through 100 ohm in place of R3, and the frequency is read from 0.55 ns to 1.55 ns. The early reading lies about 1.1 to 1.5 MHz under the settled frequency at every voltage, so it cancels in a band's gain: at code 25 at tt two such runs at 0.4886 and 0.5386 V, read over their cycles from 0.8 to 2.0 ns, give 158 MHz/V against 151 MHz/V from the same points after 11 ns. A read window of 0.75 ns first gave only two rising crossings at code 0 (3.4 GHz), and the window was lengthened to 1.0 ns, which holds at least three crossings above 3.0 GHz.
