# Calibrated vco bench at ff: swing in lock under 0.6 V

## 1. Failure

With the amp bench's calibration trial (first decision at 9 ns of a 12 ns trial, kick 5% under the predicted swing), the vco bench misses amplitude_lock at ff with 0.5916 V, against at least 0.6 V. The second calibration at the searched bank code 39 read trials 32, 16, 24, 20, 22 and 21 as 1, 0, 1, 0, 1 and 1 and ended at tail code 20 (`signoff sim signoff/cutlo.toml vco --corner ff` on commit 23e66d5, schematic leaves with the extracted divider). On the bench's earlier trial (decision at 6 ns of 8.5 ns, kick 10% high, commit d0dcc2d) trial 21 read low, and the row was met with 0.6249 V on code 21.

## 2. Cause

At ff the detector trips on the tank near 0.62 V of swing at bank code 39 and vmid, between the swings of codes 20 and 21, so the calibrated swing lies one step of about 5% under a trip point that is itself only a few percent over the 0.6 V floor. At ss the same detector trips between 0.728 and 0.747 V at bank code 16 (design note: Calibrated vco bench at ss, swing over 0.8 V at the low bank codes). A code at the trip point reads high or low depending on the trial's length and start (design note: Calibrating vco bench, section 2), so the row turns on the last code.

## 3. Fix

Not mended, and the row stands in the pending list. The trip point on the tank, which moves by about 20% from ff at the lock code to ss at bank code 16, belongs to amp_detect, and holding both amplitude_lock at ff and amplitude_ceiling at ss needs it to move less. The bench keeps the amp bench's trial, which agreed with later decisions on the codes either side of the calibrated code at tt and ss, rather than the trial that met the row.
