# Quad bench: run length and time step

## 1. Change

The quad bench ran 7 ns at a 2 ps maximum step and measured the last six of about eleven output cycles. It now runs 6 ns at a 5 ps maximum step (64 points a clock cycle) and measures the last four whole output cycles, which begin about 2.2 ns after the start. The div2 bench uses the same run.

## 2. Error of the shorter run

The step itself costs little: at ss and ff, a 3 ps and a 5 ps step gave the same I/Q error within 0.003 degree. The settling before the measured cycles sets the error, through a slow start-up tail of the clock and converter coupling networks. The table below gives the I/Q error without mismatch from hand runs of the bench deck, against a reference run of 9 ns at a 1 ps step measured over its last four cycles (schematic netlists of the same commit, before the converter was widened).

| Corner | Reference (deg) | 7 ns, 2 ps, six cycles (deg) | 6 ns, 5 ps, four cycles (deg) | 5 ns, 5 ps, four cycles (deg) |
|---|---|---|---|---|
| tt | -0.002 | -0.002 | 0.000 | 0.000 |
| ss | 0.010 | 0.039 | 0.050 | 0.070 |
| ff | -0.003 | -0.027 | -0.033 | -0.054 |

The duties moved by at most 0.02 percentage points. Five mismatch samples at tt (seeds 1 to 5, on the same netlists) gave I/Q errors within 0.004 degree and duties within 0.002 percentage points of the old run, sample by sample.

## 3. CPU time

Runs of the same mismatch sample at tt, one after the other on the loaded machine, took 15.3 s and 16.1 s of CPU with the old run and 5.5 s and 7.1 s with the new one, about 0.4 of the old time. The same ratio takes the 25 s a sample of the whole sign-off run to about 10 s. Thirty samples at tt through `signoff sim` took 196 s of CPU, signoff's own work included.
