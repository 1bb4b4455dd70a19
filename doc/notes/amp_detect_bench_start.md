# Amplitude detector bench: trials started from the operating point

## 1. Failure

The first bisection started each trial of the amp bench from the cell's operating point with the tank at rest, and read amp_high after the third decision. On a prototype with 50 kohm base resistors, the threshold at tt read 0.7183 V with trials of 30 ns and 0.7159 V with trials of 50 ns, and the base average of the detector stood 2.1 mV above its bias tap 5 ns into a trial and still 0.1 mV above it at 80 ns (hand runs of uncommitted prototypes in ngspice).

## 2. Cause

At the operating point the hold node sits where the tank at rest leaves it, 0.28 V under its level at the threshold. When the drive starts, the detector's emitters rise within a few nanoseconds and kick both bases through their base-emitter capacitance (about 10 fF against the 0.5 pF coupling capacitor), and the kick decays with the time constant of the base resistor and coupling capacitor, 25 ns at 50 kohm. A trial of a few clock cycles therefore ends before the bases have settled.

## 3. Fix

The base resistors are 25 kohm (12 ns), and each trial starts with the hold node and its filter held by .ic at the replica's level, found by an operating point before the bisection, so the emitters barely move when the drive starts. On commit bbf8d8b the bench at tt reads 0.71893 V with trials of 34.5 ns and 0.71892 V with trials of 75.5 ns (hand run of the bench's tt deck from signoff sim with the trials lengthened). In the calibration the detector has 16 reference cycles (163 ns) after each code.
