# Noise budget: slow noise into the tail

## 1. Failure

The first budgets weighted the 1/f noise into the tail node by the mean of the kick sensitivities over the cycle. At tt that mean read 3e10 rad/C in one run and -1.3e10 and -0.5e10 rad/C in later ones, with 128 and 200 time steps a cycle, so the bias cell's close-in share moved by several dB from one run to the next.

## 2. Cause

The mean of ten kicks is a small difference of large values, each known to about 6e10 rad/C from the fit's residual of 10 to 15 fs. A kick into the tail also changes the swing, which moves the frequency for several cycles, and part of that phase falls into the next kick's step two cycles later.

## 3. Fix

A 100 uA pulse into the tail node after the kicks gives the pushing directly, from the frequency in windows before, during and after it, so a steady drift cancels. At tt it read -9.59e9 rad/C at 100 steps a cycle and -9.74e9 rad/C at 200, and the jitter moved from 0.418 to 0.421 ps (on the leaf netlists then in build/netlist, which differ from those of the results table in the method note).
