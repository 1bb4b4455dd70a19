# Noise budget at the slow-cold crossing: no operating point

## 1. Failure

With the calibrated tail codes in the fit, the model bench at the slow-cold crossing (ss devices and passives, -40 C, every supply 5% low) met its fit, linear loop and cold starts and then stopped in the noise budget: "budget.py: ngspice run isf failed (Error)" (`LOOP_JOBS=2 signoff sim -j 1 signoff/cutlo.toml model --corner ss` on commit 2183009, schematic cells with the extracted divider, model). The row lock_time_slow_cold was therefore not measured, although the cold starts had given 20.54 us. The same bench at tt, ss and at tt with the crossing's temperature and supplies passed.

## 2. Cause

The kick deck (model/noise_isf.sp) starts its transient from the operating point of the oscillator at the lock code, band 9 with tail code 35. At the crossing gmin stepping and source stepping both failed there, and the transient's own operating point stopped with the time step too small. Run by hand, the held-point deck (model/noise_osc.sp) failed in the same way at every one of its twelve points and still ran for 554 s of elapsed time before the budget reported it. The decks of the fit avoid this with a 10 Gohm shunt from every node to ground, which the budget's two oscillator decks lacked.

## 3. Fix

Both decks now carry `.option rshunt=1e10`, as the fit's decks and the budget's divider decks do. By hand on the same folder, the kick deck's operating point then converged by dynamic gmin stepping in under a second, and model/budget.py on the bench's fitted parameters ran to its end in 58.4 s with 0.4433 ps of jitter at band 9. The shunt's own noise current, about 1.3 fA per root hertz a node, lies more than three decades under the devices' noise. The model bench at the crossing with this change is given in the design note on the model's amplitude fit.
