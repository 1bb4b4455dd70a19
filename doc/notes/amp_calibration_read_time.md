# Amp bench: amp_high read before it followed the decision at ss

## 1. Failure

The first calibration runs read amp_high 2 ns after the deciding clock edge. At ss (85 C, supplies 5% low) the six trials of the first calibration read 1.131, 0.197, 1.064, 0.593, 0.788 and 0.597 V, levels between the rails, and the search read high at tail code 32 with 0.575 V of swing, well under the detector's threshold (`signoff sim signoff/cutlo.toml amp --corner ss` on the working tree of commit d2027ea, schematic with the extracted divider).

## 2. Cause

The operating point leaves the detector's output latch at its balance point at ss (q at 0.54 V), so amp_high starts near the rails' middle in every trial and drifts before the first edge. A hand copy of the ss deck at tail code 32 showed the clock gate's ck rising 0.5 ns after the edge at 9 ns, the latch resolving by 10.4 ns, and amp_high falling through half of vdd only at 11.3 ns, 2.3 ns after the edge. At tt the same path takes 1.6 ns.

## 3. Fix

amp_high is read 3 ns after the deciding edge (at 11.99 ns in a 12 ns trial), after the output latch has followed the decision at every corner. At ss the first calibration then read low at code 32 (0.575 V) and high at code 48 (0.859 V).
