# Cold start: a static phase error from the input bridges

## 1. Failure

With the cheaper oscillator model, the cold start on the plan's nominal values at tt settled at a phase error of -10.7 ps, where the earlier model had settled within 0.4 ps, and the runs on the fitted slow-cold crossing held -11 ps until 19.5 us and then stepped to +0.8 ps with no change in the loop (runs by hand on the model bench's fits). The cold start's own test, which holds the final error to 10 ps, failed.

## 2. Cause

The detector and the logic take the reference and the divider output from adc_bridges, which post an edge at the first accepted time point past their threshold. Both edges rose in 50 ps, and ngspice puts breakpoints only at the ends of a ramp. The earlier model bounded every step to 160 ps at a 3.14 GHz rate, so points fell close to each threshold. The new model's steps grow to 1 ns between edges, and the first point past mid-ramp could come anywhere from 0 to 25 ps late, by a different amount on each input. The phase error is measured on the analog nodes, interpolated at the threshold, so it showed the difference as a static error, and the error moved whenever the pattern of time points changed.

## 3. Fix

The reference is now a repeating PWL source whose edges carry a corner at half of vdd, so the bridge's threshold falls on a breakpoint and the edge is posted there. The oscillator model puts a second time point 26 ps past each edge of its output, just past the middle of the divider's analog edge (the chain's bridge delay of 1 ps plus half of the 50 ps edge), so the divider's bridge posts its edge there too. The nominal run then settles at -0.05 ps with 190,136 time points for about 20 us. Two other fixes failed. Edges of 1 ps settled at -0.21 ps but stalled at ff (design note: Cold start: crowded time steps at lock). Feeding the detector and the logic from the chain's digital edge through a 26 ps buffer settled at +0.05 ps, but the search's cold start at ss stopped advancing at 19.33 us, in lock, after 6 minutes of CPU.
