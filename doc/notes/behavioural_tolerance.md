# Settling run: phase error wander at the default tolerance

## 1. Failure

With ngspice's default reltol of 1e-3, two settling runs at tt with no phase step and 1.5 us of length read settle_ps = 0.017 ps at a maximum step of 160 ps and 0.233 ps at 80 ps. Halving the maximum step moved settle_ps by 0.216 ps, against the limit of 0.2 ps. Both runs showed steps of about 0.25 ps in the phase error that rang out over some 20 reference cycles, at times that differed between the runs.

## 2. Cause

The phase error integrates the charge that the transistor pump delivers in each cycle. At reltol = 1e-3 the truncation-error control leaves about 1% of error in that charge, and the error changes with where the time points fall around the pump pulses. A 0.2 fC error on the filter moves the oscillator by some hundreds of hertz, which is a few tenths of a picosecond of phase within a microsecond.

## 3. Fix

The deck sets reltol = 1e-4. At 1.2 us of length the same pair of runs reads 0.116 ps and 0.096 ps, 0.020 ps apart, and the phase error follows the same smooth course in both. The run costs 20% to 50% more CPU time per microsecond.

## 4. Runs

Every run was made at tt by hand, with the transistor netlists of bias, pfd, cp and loop_filter as they stood and with nominal oscillator parameters (f0 = 3142.4 MHz at v0 = 0.6 V, k1 = 100 MHz/V, k2 = 0, cin = 0.5 pF), not parameters fitted from the vco bench. The table lists them. Settling time is the reference edge that closes the first 20-cycle window below the limit, every later window staying below it.

| Step | Max step | reltol | Length | settle_ps | Below 2 ps | Below 0.5 ps | Time points | CPU time |
|---|---|---|---|---|---|---|---|---|
| 0 | 160 ps | 1e-3 | 1.5 us | 0.017 ps | 0.37 us | 0.60 us | 27303 | 205 s |
| 0 | 80 ps | 1e-3 | 1.5 us | 0.233 ps | 0.37 us | 0.56 us | 32021 | 329 s |
| 0 | 160 ps | 1e-4 | 1.2 us | 0.116 ps | 0.37 us | 0.60 us | 31140 | 208 s |
| 0 | 80 ps | 1e-4 | 1.2 us | 0.096 ps | 0.37 us | 0.61 us | 35648 | 317 s |
| 100 ps | 160 ps | 1e-3 | 3 us | 0.077 ps | 0.74 us | 2.10 us | 55279 | 412 s |
| 100 ps | 160 ps | 1e-4 | 3 us | 0.127 ps | 0.74 us | 1.90 us | 79581 | 612 s |

The loop settles to a static phase error of about 12.5 ps (divider late), so a run with no step still moves by some picoseconds over its first 0.4 us. No run was made at ss or ff.
