# Logic routing time

## Cause

The first whole run of the flow took 9.9 minutes of CPU (user plus system), 400 s of it in the detailed router with two threads. The router's first iteration left 278 violations, most of them spacing and shorts on Metal2. Global routing had put nearly all wires on Metal2 and Metal3 and left Metal4 and Metal5 almost empty. A run with more room (30% of the core in cells) was worse: 385 violations at first, and two spacing violations between VDD and the ref_clk and div_clk inputs on Metal3 at the die edge took ten more iterations, 13.7 minutes of router CPU. The clock tree's wide-spacing rule on those input nets met the ring's via stacks there. With the platform's own tracks, the global routing step alone took 445 s of CPU on one thread.

## Fix

Trials from the first set-up (tracks on the cells' grid, 30% of the capacity off every routing layer, 40% of the core in cells at a placement density of 0.6), each on one thread, gave the detailed router CPU times below.

| Change | Detailed router CPU (s) |
|---|---|
| clock tree without the wide-spacing rule | 310 |
| and 60%, 50%, 30% and 30% of the capacity off Metal2 to Metal5 | 244 |
| and 70%, 60%, 40% and 40% instead | 190 |
| 60%, 50%, 30% and 30%, with the placement density at 0.5 | 178 |
| 70%, 60%, 40% and 40%, with the placement density at 0.5 | 172 |

The flow keeps the tracks on the cells' grid, builds the tree without the wide-spacing rule, takes 70%, 60%, 40% and 40% off Metal2 to Metal5 and places at a density of 0.5. The whole bench then takes about 360 s of CPU with two threads, 186 s of it in the detailed router, and the router ends with no violation after four iterations. One thread would save about a tenth of that. Pin access, which global and detailed routing each run, still takes about a minute of CPU in each.
