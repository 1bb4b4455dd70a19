# Loop: step size, preset and sign runs

## 1. Runs

The runs below were made once at tt outside CI with `tclsh scripts/loop.tcl review tt FOLDER`, which repeats the loop bench's fit and free run and then runs its decks side by side, two ngspice processes at a time. The transistor runs are the loop bench's ten-cycle all-transistor runs on the schematic netlists, and the settling runs use the behavioural oscillator and divider with the transistor detector, pump and bias. The run took 1,456 s of ngspice analysis time, and its preset was 0.5409 V on code 25.

## 2. Step size

The table below compares the settling run with a 100 ps step at the loop bench's largest step and at half of it.

| Largest step | Time points | settle_ps | CPU time |
|---|---|---|---|
| 160 ps | 51,231 | 0.606 | 270 s |
| 80 ps | 54,794 | 0.593 | 317 s |

Halving the largest step moves settle_ps by 0.013 ps, under the 0.2 ps that the design review asks for. The cold start of the behavioural loop with the logic and the bring-up code (`tclsh model/coldstart.tcl` on the model bench's tt parameter file, 40 us) gave lock_us = 19.053 us at its own 160 ps largest step and at 80 ps, with the loop settled within 10 ps at 17.057 us and 17.026 us, so halving the step moves the lock time by under 0.1 us (648,034 and 827,958 time points, 35 s and 54 s). The oscillator model places a time point just past every crossing of its output, so the step near an edge does not follow the largest step.

## 3. Preset and sign

The table below gives the control-voltage change over the ten reference cycles of each run, and the correction and agreement taken from them.

| Runs | No step (mV) | Step (mV) | Correction (mV) | Agreement (%) |
|---|---|---|---|---|
| Preset | 3.399 | 14.379 | 10.980 | 13.97 |
| Preset + 10 mV | -2.227 | 9.187 | 11.414 | 9.64 |
| Preset, step of -100 ps | 3.399 | -7.814 | -11.213 | |

Moving the preset by 10 mV moves each run's change by about 5.5 mV, while the correction from their difference moves by 0.43 mV (3.9%) and the agreement by 4.3 points (from 13.97% to 9.64%). The model's own change after a -100 ps step is -11.84 mV against 12.51 mV after +100 ps (each less its no-step run), so both the model and the transistors change sign with the step.
