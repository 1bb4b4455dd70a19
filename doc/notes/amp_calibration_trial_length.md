# Amp bench: calibration trials decided before the detector settled

## 1. Failure

The first calibration trials of the amp bench decided on a clock edge 5 ns into each run. At tt and bank code 16 (vtune at vmid) tail code 29 swung 0.735 V and read low, and so did code 28 at 0.708 V, while trials with the edge at 20 ns read both high (code 28 at 0.701 V) and code 27 low (0.675 V). With the edge at 7 ns code 28 still read low (0.706 V) and code 29 high. The runs were hand copies of the bench's tt deck from signoff sim on the working tree after commit 4c151a0 (schematic, extracted divider), with the tank kicked to about 0.95 of its steady swing.

## 2. Cause

The trial starts with the hold node and its filter at the replica's level, so the comparator's inputs start balanced and move apart only as fast as the detector follows the tank. Near the threshold the followers carry little more than the 7 uA sink, so the hold node moves with a time constant of a few nanoseconds on its 1 pF, and the preamp's inputs lag it through their 10 kOhm filters. In a 16 ns run of code 29 kicked to 0.57 V (steady 0.727 V) the difference at the preamp's inputs was still -0.4 mV at 3 ns, +6.8 mV at 5 ns and +17.1 mV at 10 ns, on its way to about +21 mV. A kick sized to the steady swing, rather than under it, did not bring the settled reading to an edge at 6 ns.

## 3. Fix

The deciding edge comes at 9 ns and amp_high is read 3 ns later (design note: Amp bench, amp_high read before it followed the decision at ss), so each trial runs 12 ns. At tt codes 28 and 29 then read high at the 9 ns edge, as with the edge at 20 ns. The design note "Amp calibration bench" gives the check of this length at the other corners.

The same check at ff on the final deck (bank code 16, codes 21 and 22) read code 21 (0.694 V) low with the edge at 9 ns and high with the edge at 25 ns, so 12 ns is not long enough there (design note: Amp calibration bench, section 3). That part is open.
