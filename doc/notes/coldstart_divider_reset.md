# Cold start: the divider chain's reset stopped the time step

## 1. Failure

The first cold start with the divider chain inside the oscillator model (model/cutlo_vco.va) stopped at 1.2 ns with "Timestep too small ... trouble with node nvco#start". A later form stopped at 12.81 us, the logic clock edge that ends the search, with "Timestep too small; timestep = 1.2e-21" (nominal parameters at tt, tests/cases/coldstart_bands_tt.json, run by hand).

## 2. Cause

The divide-by-16 must restart from its reset state whenever en_tspc rises, so the model needs the phase of div_clk at that instant. The first form held the phase on a node that followed the whole div_clk cycles while any enable was low. That node stepped by one at every div_clk edge, and ngspice could not hold its truncation error at any step size. The second form followed the phase itself and froze it with `running * 1e-9 * ddt(V(start))`. Its charge then changed from 1e-9 times about 13,000 cycles to zero in one time step when en_tspc fell at the end of the search, and the current that this gives grew as the step shrank.

## 3. Fix

The node now counts div_clk cycles while every enable is high and decays to zero with a 1 ns time constant while any is low, so its charge term is always present and never jumps. The phase at the release is the oscillator's phase less that count. The hold lasts at least one logic clock (20.4 ns), after which less than 1e-4 of a cycle is left. The same nominal run then ran to its end and locked at 17.75 us.
