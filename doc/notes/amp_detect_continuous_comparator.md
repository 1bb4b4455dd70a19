# Amplitude detector: continuous comparator too slow near its threshold

## 1. Failure

A continuous comparator sampled by a flip-flop replaced the clocked latch for a while. With a pmos pair into an hv nmos mirror load, the bisection bench gave 0.918 V at tt with trials of 30 ns, and the comparator's output was still rising at 28 ns. With a first stage on rppd loads, a five-transistor second stage and a common-source stage, the threshold read 0.806 V with trials of 30 ns and 0.734 V with trials of 50 ns, and after the hold node's filter was cut to 1.3 ns it read 0.7176, 0.7166 and 0.7161 V with trials of 30, 50 and 100 ns. These were hand runs of uncommitted prototypes at tt.

On the drawn cell, signoff sim of the amp bench at tt with 30 fixed-seed mismatch samples, on the working tree before commit bbf8d8b, gave a threshold of 0.7201 V and a spread of 12.0 mV (one sigma), against about 7 mV that the static offsets predicted (3.2 mV from the detector, replica and reference in a run without the comparator, and 2.93 mV of comparator offset at the hold nodes, which count about twice in swing). With the first pair doubled and the second stage's devices enlarged to 16 um2 each, which cut the comparator's offset to 0.93 mV in a DC test of the comparator alone, the same run gave 0.7253 V and 13.6 mV, and mean and three sigma reached 0.7664 V, over the 0.762 V of amp_threshold.

## 2. Cause

The comparator decides by slewing the second stage's output, a high-impedance node of about 200 fF with the common-source stage's Miller capacitance. A millivolt at the hold nodes moved it by about 1 mV/ns, so the level sampled at a clock edge depended on how long the input had stood near the threshold. The threshold therefore moved with the trial's length, and each sample's offset moved how far the output had come by the edge, so the spread exceeded the static offset. Larger devices made the node slower, which is why the nominal threshold rose.

## 3. Fix

The comparator is now a preamp (hv pmos pair on rppd loads, gain of about 4), two hv pmos followers that lift its outputs to about 1.1 V, and a StrongARM latch clocked by clk, which regenerates a few millivolts within a nanosecond. The latch's outputs set a cross-coupled output latch that holds the decision until the next one. The threshold then read 0.71893 V with trials of 34.5 ns and 0.71892 V with trials of 75.5 ns (hand runs of the bench at tt on a prototype of this comparator), and its spread at tt fell to 4.4 mV (signoff sim, 30 samples, working tree before commit bbf8d8b). The design note gives the figures of commit bbf8d8b.
