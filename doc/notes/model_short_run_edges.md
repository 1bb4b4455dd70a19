# Model fit at ss: a short run held two rising crossings

## 1. Failure

With the prior's runs on the first calibration's tail code in place of the fixed table's, the model bench at ss stopped in its first oscillator runs: "the oscillator (code 31 at 0.3000 V, tail code 40) gave 2 edges from 0.55e-9 to 1.55e-9 s" (`LOOP_JOBS=1 signoff sim signoff/cutlo.toml model --corner ss -j 2` on the working tree of commit 47e9891 before it was committed, with the provisional detector schematic, model). The run at the slow-cold crossing beside it passed, and so did every run at tt.

## 2. Cause

A short run reads the frequency from 0.55 ns to its end at 1.55 ns, and it needs three rising zero crossings of the tank there. Code 31 at 0.3 V runs at 2.89 GHz at ss on tail code 40 (rising crossings at 0.513, 0.859, 1.205 and 1.551 ns), so the window of 1.0 ns holds three crossings only for some phases of the start. A window of 1.0 ns is sure to hold three crossings only above 3.0 GHz. The first calibration's code at ss (40) is 12 codes above the fixed table's code for bank group 3 (28), and the larger swing lowered the frequency enough to push the third crossing out. Codes 31 at vmid (2.915 GHz) and at vdd - 0.3 V (2.94 GHz) held their third crossing by 10 and 21 ps.

## 3. Fix

The prior's three points at code 31 now run for 2.1 ns, as code 48 already did, so their window of 1.55 ns holds three crossings down to 1.94 GHz. The same command on the fit with that change met every row of the model bench at ss and at the slow-cold crossing (model_amplitude_fit.md gives the figures). The three longer runs add about 3 s of CPU at each corner.
