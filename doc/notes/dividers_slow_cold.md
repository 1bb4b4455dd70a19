# Divider chain lost its clock at 3.8 GHz at the slow-cold crossing

## Cause

The dividers bench was run by hand at the slow-cold crossing (mos_ss, hbt_wcs, res_wcs, cap_wcs, 0.95 times every supply, -40 C). At 2.6 GHz it read ratio_low = 32.000. At 3.8 GHz div_out did not toggle after 5 ns and both ratio_high measures failed. The CML divider still divided correctly (I period 0.526 ns, 0.3 V single-ended swing), but the converter output div_clk swung only from -0.02 V to 0.27 V over the last 10 ns, so tspc_div2 received no clock. The TSPC cells alone divide correctly up to 3.0 GHz at ss and 85 C with a full-swing clock, so the dividers themselves are not the limit.

## Fix

None in the dividers. The converter needs more bandwidth or gain at ss and -40 C near 1.9 GHz. Until it has it, the slow-cold crossing fails ratio_high. The fast-hot crossing at low supply (mos_ff, bcs, 0.95 times every supply, 85 C) reads 32.000 at both frequencies.
