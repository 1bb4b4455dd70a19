# Cold start: coincident falling edges at lock

## 1. Failure

`LOOP_JOBS=1 make model CORNER=tt` on commit c7bf83a, after the merge of the logic's labelled search windows and the fit's whole-bank form from five points, locked both cold starts at 17.77 us (bands 27 and 28), but the cold start on band 28 took 134.1 s of ngspice's analysis time where the others took 5.9 to 17.9 s. It accepted 389,768 time points and rejected 96,371, and 180,030 of its steps, each under 1 fs, fell in one nanosecond at 17.643 us.

## 2. Cause

At 17.643 us the reference's falling edge and the divider output's falling edge ran within about a femtosecond of each other over their whole 50 ps ramps. In lock the divider's rising edge sits on the reference's, and the model's output is high for exactly half of its period, so its falling edge can meet the reference's as well. Two sets of breakpoints a femtosecond apart make ngspice start each step at a tenth of that gap. The run passed through the coincidence once, as the phase error settled through zero, and it cost two minutes there.

## 3. Fix

The detector and the lock windows use rising edges only, and the search counts edges, so the model's output now falls a tenth of a div_clk period (64 ps) late (skew in model/cutlo_vco.va), with its edge landing moved to match. The four cold starts on the same fit then took 36.8 s (band 28's 9.8 s) with the same figures: bands 27 and 28 at 17.77 us, first phase error 453.2 ps, vtune from 0.5165 to 0.8390 V after the release and no slip (run by hand with coldstart::model_bench on that run's fit).
