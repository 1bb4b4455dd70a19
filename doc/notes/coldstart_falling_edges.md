# Cold start: coincident falling edges at lock

## 1. Failure

`LOOP_JOBS=1 make model CORNER=tt` on commit c7bf83a, after the merge of the logic's labelled search windows and the fit's whole-bank form from five points, locked both cold starts at 17.77 us (bands 27 and 28), but the cold start on band 28 took 134.1 s of ngspice's analysis time where the others took 5.9 to 17.9 s. It accepted 389,768 time points and rejected 96,371, and 180,030 of its steps, each under 1 fs, fell in one nanosecond at 17.643 us.

## 2. Cause

At 17.643 us the reference's falling edge and the divider output's falling edge ran within about a femtosecond of each other over their whole 50 ps ramps. In lock the divider's rising edge sits on the reference's, and the model's output is high for exactly half of its period, so its falling edge can meet the reference's as well. Two sets of breakpoints a femtosecond apart make ngspice start each step at a tenth of that gap. The run passed through the coincidence once, as the phase error settled through zero, and it cost two minutes there.

## 3. Not mended yet

The detector and the lock windows use rising edges only, and the search counts edges, so the output's falling edge can be moved a tenth of a div_clk period later without changing any figure. That change is not made or run yet, and the model bench's CPU time can grow by about two minutes a cold start that meets the coincidence.
