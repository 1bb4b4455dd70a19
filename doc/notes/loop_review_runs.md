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

## 4. Runs from the start in lock

The runs were made again at tt with the loop bench's start in lock (the preset and start phase error of its three-cycle trial run, given in the loop start note), with `tclsh scripts/loop.tcl review tt FOLDER` at commit b3088c3, three ngspice processes at a time, beside other benches on the same machine. The preset was 0.5407 V on code 25 and every transistor run started at a phase error of -31.47 ps, or 100 ps from it for a step. The run took 1,482 s of ngspice analysis time.

The table below gives the control-voltage change over the ten reference cycles of each run, and the correction and agreement taken from them.

| Runs | No step (mV) | Step (mV) | Correction (mV) | Agreement (%) |
|---|---|---|---|---|
| Preset | -0.039 | 11.065 | 11.104 | 6.44 |
| Preset + 10 mV | -5.662 | 5.653 | 11.314 | 4.46 |
| Preset, step of -100 ps | -0.039 | -11.194 | -11.155 | |

Moving the preset by 10 mV moves each run's change by about 5.6 mV, while the correction from their difference moves by 0.21 mV (1.9%) and the agreement by 2.0 points (from 6.44% to 4.46%). The model's change is the same in both, so the agreement moves by the correction's move, and the 2.0 points are 31% of its own small value. After a -100 ps step the transistors give -11.15 mV and the model -11.84 mV, against 11.10 mV and 11.82 mV after +100 ps (each less its no-step run), so both change sign with the step. The settling run gave 0.627 ps at the largest step of 160 ps and 0.610 ps at 80 ps, a move of 0.017 ps.
