# Quad bench: clock start and the AC-coupled clock bases

## 1. Symptom

The first runs of the quad bench at the typical corner, with no mismatch, read an I/Q error of about -1.1 degrees in the first output cycle. The error decayed over several nanoseconds and was still 0.1 degree at 6 ns, so the figure depended on the length of the run.

## 2. Cause

The divider clock is AC coupled (CCP, CCN, 0.3 pF) onto bases biased through 5 kOhm (RBP, RBN), a time constant of about 1.5 ns. The operating point charges the coupling capacitors with the source at its mid value. A sine that starts at zero phase then leaves a decaying differential term of about A/(wRC), 10 mV here, on the clock bases. Both clock pairs see it as an offset of the same sign, which shifts the master edges one way and the slave edges the other.

## 3. Fix

The bench starts the sine 1.7 degrees early (clock_phase), which is the phase lead of the coupling network at 3142.4 MHz, so the bases start in their steady state. With this start the error is within 0.05 ps (0.03 degree) of its final value from the first output cycle, and the bench measures over the last six of about eleven cycles. The divider itself was not changed, because a shorter time constant would need smaller bias resistors that load the tank.
