# Pump bench run time

## 1. Where the time goes

The pump bench runs at every corner, and the planted fault pump_resistor runs it again at every corner, which set most of the faults stage's ten minutes in the CI run on commit 077d4db. Its deck was run by hand at tt with the CPU time printed after each analysis. The DC sweeps and the AC point took a few seconds, the 8 us hold run from power-up 629 time points and about 9 s, and the 191 ns lock and phase-sweep run 10,300 time points and 154 s, beside other work. That run's largest step was 20 ps, so most of its points lay between the clock edges, one every 20 ps.

## 2. Largest step

The lock and phase-sweep run was repeated at other largest steps, and its figures are compared in the table below (tt, schematic, the same deck otherwise). The static figures (currents, R1, Icp R1, the window rows) do not depend on this run and were equal in all four.

| Largest step | Time points | Newton iterations | pump_gain_pct | zero_slope_ratio | min_pulse_ps | q_p50_fc | q_m50_fc |
|---|---|---|---|---|---|---|---|
| 10 ps | 19,455 | 50,806 | 93.71 | 0.965 | 339.38 | 4.397 | -5.076 |
| 20 ps | 10,300 | 33,189 | 94.93 | 1.019 | 339.78 | 4.580 | -5.016 |
| 50 ps | 5,152 | 23,594 | 95.11 | 1.000 | 339.43 | 4.592 | -5.022 |
| 100 ps | 3,455 | 20,343 | 95.88 | 1.001 | 339.43 | 4.584 | -5.108 |

Between 10 and 20 ps the pump gain moves by 1.2 points and the dead-zone ratio by 0.054, so the figures at 20 ps carry about that much numerical error. The pulses' own steps are set by the relative tolerance of 1e-4, not by the largest step. At 50 ps the gain moves by 0.18 points and the ratio by 0.019 from the 20 ps figures, well inside that error, and the run takes 29% fewer Newton iterations, so the run now uses a 50 ps largest step. At 100 ps the gain moves by 0.95 points, near the whole error, for another 14% of iterations, and that step was not taken.

## 3. Result

`signoff sim signoff/cutlo.toml pump --corner tt` on commit dd336e6 met every row, with pump_gain_pct 95.11 against 94.93, zero_slope_ratio 1.0003 against 1.0190 and min_pulse_ps 339.43 against 339.78, and every static figure unchanged. It took 106.4 s of CPU against 121.4 s for the 20 ps deck on the same day, the two runs beside different loads of other work.
