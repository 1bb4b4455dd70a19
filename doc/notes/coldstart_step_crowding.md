# Cold start: crowded time steps at lock

## 1. Failure

With the reference and the divider output switching in 1 ps, `LOOP_JOBS=1 make model CORNER=ff` (commit 67a3024) ran its search's cold start in 22 s, but the cold start on the band of least bandwidth (band 47) had run 6.5 minutes of CPU when it was stopped, and a copy of its deck had reached only 18.2 us after 120 s. Up to lock the run had taken about 1,000 time points every 0.1 us.

## 2. Cause

Each 1 ps edge puts two breakpoints 1 ps apart, and after a breakpoint ngspice starts with a tenth of the gap to the next one. In lock the reference's and the divider's edges fall within a few picoseconds of each other and of the detector's output edges, so every reference cycle opened several clusters of steps of 10 to 300 fs. At that band the phase error settled within about a picosecond, where the breakpoints crowd closest, and the points per cycle grew without bound.

## 3. Fix

Both edges are 50 ps again. The reference's edges carry a corner at the bridge's threshold, and the oscillator model lands a time point just past the middle of the divider's analog edge (design note: Cold start: a static phase error from the input bridges). The same fit at ff then gave all four cold starts, locked on bands 45 and 47.
