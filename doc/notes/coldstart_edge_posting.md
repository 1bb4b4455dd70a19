# Cold start: a static phase error from the input bridges

## 1. Failure

With the cheaper oscillator model, the cold start on the plan's nominal values at tt settled at a phase error of -10.7 ps, where the earlier model had settled within 0.4 ps, and the runs on the fitted slow-cold crossing held -11 ps until 19.5 us and then stepped to +0.8 ps with no change in the loop (runs by hand on the model bench's fits). The cold start's own test, which holds the final error to 10 ps, failed.

## 2. Cause

The detector and the logic take the reference and the divider output from adc_bridges, which post an edge at the first accepted time point past their threshold. Both edges rose in 50 ps, and ngspice puts breakpoints only at the ends of a ramp. The earlier model bounded every step to 160 ps at a 3.14 GHz rate, so points fell close to each threshold. The new model's steps grow to 1 ns between edges, and the first point past mid-ramp could come anywhere from 0 to 25 ps late, by a different amount on each input. The phase error is measured on the analog nodes, interpolated at the threshold, so it showed the difference as a static error, and the error moved whenever the pattern of time points changed.

## 3. Fix

The reference and the divider output now switch in 1 ps (tsharp in model/coldstart.sp), so the breakpoints at both ends of each edge lie within 1 ps of the threshold. The nominal run then settles at -0.21 ps. It takes 14% more time points (143,448 against 126,025 for about 20 us).
