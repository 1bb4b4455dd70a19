# Logic bench blind to a short calibration step

## 1. Failure

In the first form of the amplitude cases, the model's swing followed a change of tail code after 100 ns, and the cases took each calibration's end code and bank code but not its time. On copies of commit 2d53e66 with that model, the calibration step cut from 11 to 10 cycles (SYNC_CYCLES 2) or to 8 cycles (SYNC_CYCLES 0) passed every amplitude case, and only r2_dropped_reference failed, because its search then starts at another divider phase. A step of 8 cycles reads the comparator's decision made 11 reference cycles after its code change, against the 16 that the plan gives the detector. A second calibration started on the release instead of before it passed the amp_calibration cases too, and only amp_restart and tail_bus failed.

## 2. Cause

A calibration step of N logic cycles reads the decision made on the reference edge 2N - 5 after its code change, because the decision lands 0.3 ns after a logic edge and then takes two synchronizer stages and the step's own read. A swing that settles in 100 ns, under 10 reference cycles, gives every step of 8 cycles or more the new code, so the bench did not hold the 16-cycle wait. A calibration that ends after the release still leaves the right code on the bus, and the cases only read the bus at each calibration's end.

## 3. Fix

The model's swing now follows a change after 155 ns, between the 15th (152.7 ns) and the 16th (162.9 ns) reference edge, so only a decision made on the 16th edge or later sees the new code. The design's step of 11 cycles reads the decision of the 17th edge. The amp_calibration cases also require the first calibration to end between en_osc and en_div and the second between the search's first trial and the release. On the same copies the step of 10 cycles then fails 12 cases and the late second calibration 7 (doc/notes/logic_bench.md, section 2), and commit 2d53e66 passes all 41.
