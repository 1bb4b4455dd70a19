# Loop bench: ratio counted the enable edge

## 1. Failure

The first loop bench runs printed a divide ratio of 33.18 at tt and 32.82 at ff, outside 31.99 to 32.01, while every divider cycle in the waveforms held exactly 32 oscillator cycles.

## 2. Cause

The dividers are enabled 1 ns after time zero, and their output rises once at enable, about 14 ns before the first real divider edge. The edge list was cut at the last edge before the aligned one, which kept that enable edge, so the first interval held 45 oscillator cycles.

## 3. Fix

The ratio now starts at the first divider edge after the cut. The tt and ff runs were measured again from their own waveforms and gave 32.000, and the ss run, made after the fix, gave 32.000 directly.
