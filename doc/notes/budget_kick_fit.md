# Noise budget: kick fit

## 1. Failure

In the first oscillator runs of the budget, three of the 32 kicks gave a phase shift near 626e12 rad/C, about half a period for 5 fC, while their neighbours gave below 2e12 rad/C. The oscillator's phase noise came out near -60 dBc/Hz at 100 kHz.

## 2. Cause

Crossings within 10 ps of a kick are left out of the fit, because the kick moves them while it lasts. The fit numbered the crossings after leaving those out, so every crossing after such a kick lost one half period in the drift term, and the kick's step took it up.

## 3. Fix

The crossings are numbered before any is left out. A test in tests/test_budget.py puts a kick on top of a crossing and recovers steps of both signs within 5 fs.
