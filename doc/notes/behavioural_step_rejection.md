# Behavioural oscillator: rejected time steps from the edge bound

## 1. Failure

The oscillator bounds the time step with `$bound_step` so that a time point falls just past every zero crossing of its output. In the first version the bound was the time left to the next crossing. A 3 us settling run at tt rejected 26138 of 92095 time points, and the oscillator alone, with no other device, rejected one time point in every half cycle.

## 2. Cause

ngspice reads the bound at the new time point and treats it as a truncation-error limit. Where the time left to the crossing is shorter than 0.9 of the step just taken, the step is rejected and retried, although nothing was wrong with it. With a maximum step shorter than the half cycle this happens once per half cycle.

## 3. Fix

The rest of the half cycle is cut into equal steps no longer than `hmax`, which the deck sets to its maximum step. A bound is then never shorter than the step before it, and the oscillator alone, with a maximum step of 100 ps, rejects 5 time points in 300 ns instead of 1889. `hmax` must equal the maximum step of the transient.

OpenVAF 23.5.0 crashes on `ceil`, so the count of steps is written as `-floor(-x)`.
