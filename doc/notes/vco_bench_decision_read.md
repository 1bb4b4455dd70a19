# Calibrating vco bench: amp_high read before the decision

## 1. Failure

The first calibration trials of the vco bench put the detector's first clock edge at 8.1 ns and read amp_high 0.5 ns after it, at the end of an 8.6 ns run. Every trial read high, and the calibration ended at code 0 with swings of 0.84, 0.39, 0.17, 0.05, 0.004 and 0.001 V (hand run of the bench's tt deck from `signoff sim signoff/cutlo.toml vco --corner tt` on commit 5700850 with benches/tail_search.control of commit 4c151a0, schematic).

## 2. Cause

The output latch of amp_detect powers up high, and amp_high follows a decision about 1.4 ns after the clock's rising edge. In a 70 ns run at bank code 16 and tail code 24 (0.596 V of swing) with the first edge at 8.0 ns, amp_high stayed at 1.20 V up to 9.3 ns and fell through 0.99 V at 9.5 ns. A read 0.5 ns after the edge therefore returns the state at the operating point.

## 3. Fix

The bench decided on an edge at 6.0 ns and read amp_high 2.5 ns later, at the end of an 8.5 ns trial, which gave calibrated code 27 at tt with readings 1, 0, 0, 1, 0 and 0 for trials 32, 16, 24, 28, 26 and 27 (commit d0dcc2d). It now decides at 9.0 ns and reads at the end of a 12 ns trial, as the amp bench does (design note: Calibrating vco bench, section 2).
