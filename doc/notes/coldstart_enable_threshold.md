# Cold start: a hard enable threshold stopped the time step

## 1. Failure

The model bench at ss and at the slow-cold crossing (`signoff sim signoff/cutlo.toml model --corner ss`, commit ff12543) stopped in the search's cold start at 3.647 us with "Timestep too small ... trouble with node nvco#implicit_equation_1". The same deck had run at tt.

## 2. Cause

The divider chain counted div_clk cycles only while en_osc, en_div and en_tspc were each above half of vdd, so the count's time derivative stepped from zero to 1.6e9 cycles a second at that level. At 3.647 us en_div and en_tspc sat at 0.56999999 V on their 50 ps ramps with vdd at 1.14 V, and each time step that crossed 0.57 V failed its truncation-error test. The steps shrank towards the crossing without reaching it. At tt a step happened to cross in one go.

## 3. Fix

Each enable now acts smoothly between a quarter and three quarters of vdd, so the count's derivative changes over about 25 ps of each ramp and has no step. The deck that had stopped then ran past 3.7 us.
