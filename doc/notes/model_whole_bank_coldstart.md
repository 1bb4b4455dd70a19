# Model: whole-bank form and the cold start at ss

## 1. Failure

With the fit of every band, the model bench at ss ran past its 15-minute limit in `signoff sim signoff/cutlo.toml model --corner ss` (commit 1a9fb97, schematic cells). The fit itself ended in about 6 minutes, and the cold start's driver reported lock at 17.749 us within its first 30 s of wall time, but ngspice then went on with the rest of the 40 us run for over 7 minutes of CPU. The cold start at ss normally takes about 52 s (CI run on commit b2d6710).

## 2. Cause

The cold start's oscillator runs on the whole-bank form fmax / sqrt(1 + a code + b (v - vmid)). That fit had been widened to every band point inside the window, which moved b at ss from -0.0787 to -0.0737 and fmax by 4 MHz. The same parameter file with fmax, a and b of the earlier fit ran the cold start in 63 s of CPU (standalone `tclsh model/coldstart.tcl`, same machine), so the run time follows the whole-bank values alone.

## 3. Fix

The whole-bank form is fitted to its earlier five points again (codes 0 and 56 at vmid, code 31 at vmid and both window ends), now from short runs, and the band points serve only the bands. Why the cold start's run time depends this strongly on b was not found.
