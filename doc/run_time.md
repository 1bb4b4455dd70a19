# Run times

## 1. Loop bench

The loop bench was run once at tt with `signoff sim signoff/cutlo.toml loop --corner tt`, one ngspice thread, on the machine that runs CI. The table below gives the time of each part of that run. The settling runs give ngspice's own analysis time, and the other runs the elapsed time of each single-threaded ngspice process, which equals its CPU time on a machine with a free core. The bench now reports ngspice's analysis time for every run.

| Part | Runs | Time points | CPU time |
|---|---|---|---|
| Oscillator block runs (search and two fits, 10 ns each) | 16 | 1,683 each | about 25 s each |
| Hold-mode runs of the whole netlist (26 ns each) | 2 | 4,350 each | about 90 s each |
| Settling run, 100 ps step, 2 us (behavioural oscillator and divider) | 1 | | 453 s |
| All-transistor runs, ten reference cycles from the preset | 2 | 20,687 each | 826 s together |
| Whole bench | | | 1,767 s |

The all-transistor deck takes about 20 ms of CPU a time point at tt, with the maximum step at 6 ps (50 steps a cycle of the oscillator). The run with no step added to the bench after this run (1.2 us) took 208 s by hand at tt. `make loop` runs 40 reference cycles in each all-transistor run, about four times the transistor time above.

## 2. Block benches

The table below gives the CPU time of one run of each block bench at tt, from `signoff sim`. The vco bench was timed again after the quadrature divider replaced its linear stand-in load, from the elapsed time of its single-threaded ngspice process with three corners running at once on 8 cores (the stand-in load took 316 s).

| Bench | CPU time of one run | Plan's budget |
|---|---|---|
| vco (128 points and two start-up runs, the quadrature divider as load) | about 910 s | 240 s |
| quad, one mismatch sample | 25 s | 30 s |
| pump | 63 s | 60 s |
| dividers | 140 s | 60 s |
| bias | 8 s | 60 s |

The vco and dividers benches are over the plan's budget, but inside their own time limits in signoff/cutlo.toml.

## 3. Whole sign-off

One whole run of `bash .ci/run` on a fresh clone of commit aca8506, with 8 cores and an empty HOME, took 52 minutes (3,133 s): under a minute for the netlists, the oscillator model and the tests, 38 minutes for the benches at every corner (2,294 s; the loop bench at each corner is the longest part), and 14 minutes for the planted fault (833 s), which runs the vco bench at the three corners with the quadrature divider as its load. The loop bench's own count of ngspice analysis time (loop_cpu_s) was 1,566 s at tt, 1,806 s at ss and 1,764 s at ff in that run. CI's limit is 120 minutes, and its 30-minute aim is missed because of the loop bench and the vco bench.
