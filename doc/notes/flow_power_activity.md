# Logic power read as infinite

## Cause

The first power report of the routed logic gave an infinite switching power and a total of "inf". OpenSTA gives the output of a tie cell an infinite transition density, and the tie-high cells on the first stage of the reset synchronizers carried it on into those registers (54 mW of internal power each).

With the tie cells fixed, `set_power_activity -input -activity 0.1` still gave 15.8 mW, because the inputs read 2.7e10 transitions a second instead of the 1.2e7 that 0.1 of the fastest clock gives. The value depended on the order of commands in the session: the same command gave 1.2e7 when another activity had been set and read first, and a second setting in one session left the earlier value in force.

## Fix

flow/power.tcl sets the input activity once, in a fresh session, as a density in transitions a nanosecond (`-density 0.01`, read back as 1.0e7 a second), and sets the tie cells' outputs to a density of 0. The total is 1.62 mW, of which 0.83 mW is sequential and 0.66 mW is the clock trees. The reader of the report fails on an infinite or unparsed value (tests/flow.test).
