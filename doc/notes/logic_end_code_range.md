# Out of range within reach of the control window

## 1. Cause

A search that ended at code 0 with a count of 254 or less, or at code 63 with 258 or more, set out_of_range and stopped the sequencer. One count is 12.3 MHz at the oscillator, so the limits sat about 25 MHz beyond the end codes, inside the 20 to 44 MHz that the control window reaches there over the corners. With 100 MHz/V and the target 25 MHz beyond code 0 the last count is 253 or 254, and the loop, which could lock at 0.85 V, was stopped.

## 2. Fix

The limits of cutlo_search are now 250 and 262. A search that ends at code 0 or 63 sets out_of_range only when its last count is at least 6 counts off the target, which after one count of quantization is more than 61 MHz at the counted code and more than 46 MHz at the end code, beyond the 44 MHz of reach at ff. A nearer miss releases the loop. When the window cannot reach the target, the acquisition time-out restarts the search, and the fourth failed restart sets out_of_range.

## 3. Test

The logic bench holds both sides of each limit and the reach beyond each end code. The table below gives its cases in the run on commit 8ef4db0 (Icarus), and the same cases with the former limits.

| Case | Condition | Result | Former limits |
|---|---|---|---|
| dr33_code0_counts | flat oscillator at 250.5 counts, 16 divider phases | 5 off in 8 phases, released, 6 off in 8, flagged | 8 of 16 flagged at 5 off |
| dr33_code63_counts | flat oscillator at 261.5 counts, 16 divider phases | 5 off in 8 phases, released, 6 off in 8, flagged | 8 of 16 flagged at 5 off |
| dr33_code0_reach_15mhz, _25mhz | target 15 and 25 MHz above code 0, 100 MHz/V | lock at 0.750 and 0.850 V, 19.31 us | 25 MHz flagged |
| dr33_code63_reach_15mhz, _25mhz | target 15 and 25 MHz below code 63, 100 MHz/V | lock at 0.450 and 0.350 V, 17.80 us | 25 MHz flagged |
