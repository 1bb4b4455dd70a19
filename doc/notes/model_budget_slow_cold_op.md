# Noise budget at the slow-cold crossing: no operating point

## 1. Failure

With the calibrated tail codes in the fit, the model bench at the slow-cold crossing (ss devices and passives, -40 C, every supply 5% low) met its fit, linear loop and cold starts and then stopped in the noise budget: "budget.py: ngspice run isf failed (Error)" (`LOOP_JOBS=2 signoff sim -j 1 signoff/cutlo.toml model --corner ss` on commit 2183009, schematic cells with the extracted divider, model). The row lock_time_slow_cold was therefore not measured, although the cold starts had given 20.54 us. The same bench at tt, ss and at tt with the crossing's temperature and supplies passed.

## 2. Cause

The kick deck (model/noise_isf.sp) starts its transient from the operating point of the oscillator at the lock code, band 9 with tail code 35. At the crossing gmin stepping and source stepping both failed there, and the transient's own operating point stopped with the time step too small. Run by hand, the held-point deck (model/noise_osc.sp) failed in the same way at every one of its twelve points and still ran for 554 s of elapsed time before the budget reported it. The decks of the fit avoid this with a 10 Gohm shunt from every node to ground, which the budget's two oscillator decks lacked.

## 3. Fix

The kick deck (model/noise_isf.sp) carries `.option rshunt=1e10`, as the fit's decks and the budget's divider decks do. It is a transient, so the shunt adds nothing to any noise figure, and its operating point at the crossing then converged by dynamic gmin stepping in under a second.

The held-point deck (model/noise_osc.sp) cannot carry the shunt everywhere. At the crossing it let model/budget.py run to its end (0.4433 ps of jitter at band 9), but at tt it put a spike of 2.3e6 into the tank's noise at one frequency of one held point, against 3.9e-21 without it, and the jitter read 28.9 ps against 0.4547 ps (model bench at tt on commit c294fc4). Shunts of 1e11 and 1e12 ohm converged at the crossing (0.4433 ps) but sent every held point at tt into ngspice's transient operating point, at about a minute a point. Without a shunt the deck at the crossing failed after 600 s of CPU, in the transient operating point of its first points.

model/budget.py therefore solves the held points first without a shunt and with ngspice's transient operating point cut to 1 ns, and accepts that run only where gmin or source stepping converged at every point. Otherwise it runs the deck again with the 10 Gohm shunt and says so in its report. A 1 ns transient is no operating point: accepted, it gave 0.4054 ps at the crossing. By hand on the parameter files of the model bench's runs at tt and at the crossing (commit b0158f1), the budget gives 0.4547 ps at tt without the shunt (55 s of CPU, no transient operating point in the log, equal to the run before the change) and falls back to the shunt at the crossing.
