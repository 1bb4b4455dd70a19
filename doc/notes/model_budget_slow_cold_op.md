# Noise budget at the slow-cold crossing: no operating point

## 1. Failure

With the calibrated tail codes in the fit, the model bench at the slow-cold crossing (ss devices and passives, -40 C, every supply 5% low) met its fit, linear loop and cold starts and then stopped in the noise budget: "budget.py: ngspice run isf failed (Error)" (`LOOP_JOBS=2 signoff sim -j 1 signoff/cutlo.toml model --corner ss` on commit 2183009, schematic cells with the extracted divider, model). The row lock_time_slow_cold was therefore not measured, although the cold starts had given 20.54 us. The same bench at tt, ss and at tt with the crossing's temperature and supplies passed.

## 2. Cause

The kick deck (model/noise_isf.sp) starts its transient from the operating point of the oscillator at the lock code, band 9 with tail code 35. At the crossing gmin stepping and source stepping both failed there, and the transient's own operating point stopped with the time step too small. Run by hand, the held-point deck (model/noise_osc.sp) failed in the same way at every one of its twelve points and still ran for 554 s of elapsed time before the budget reported it. The decks of the fit avoid this with a 10 Gohm shunt from every node to ground, which the budget's two oscillator decks lacked.

## 3. Fix

The kick deck now carries `.option rshunt=1e10`, as the fit's decks and the budget's divider decks do. It is a transient, so the shunt adds nothing to any noise figure. By hand on the same folder its operating point then converged by dynamic gmin stepping in under a second.

The same shunt in the held-point deck let model/budget.py run to its end at the crossing (0.4433 ps of jitter at band 9, 58.4 s, and the model bench at the crossing then met every row, lock_time_slow_cold among them, on commit de212f0). At tt, however, it put a spike of 2.3e6 into the tank's noise at one frequency of one held point, against 3.9e-21 without the shunt, and the jitter read 28.9 ps against 0.4547 ps (model bench at tt on commit c294fc4). A shunt of 1 Tohm also converged at the crossing by hand. The held-point deck was therefore put back without the shunt, and at the slow-cold crossing its operating point is still open: the model bench there stops in the noise budget, and lock_time_slow_cold is not measured. A second try with gminsteps, srcsteps and itl1 raised in place of the shunt failed at the crossing as well.
