# Behavioural divider: first edge at the wrong cycle

## 1. Failure

The first settling run with no phase step started with a phase error of -1273 ps instead of zero, and the loop spent about 1 us recovering from it.

## 2. Cause

The reference was delayed to meet the divider's first rising edge 4.25 oscillator cycles after time zero, and the oscillator's phase was offset by -4.25 cycles to put its first crossing there. A whole number of cycles does not move the crossings of a periodic wave, so the first crossing, and with it the divider's first edge, still came 0.25 cycles in.

## 3. Fix

The oscillator keeps an offset of -0.25 cycles modulo one, so it starts at the trough, and the d_fdiv counter starts at 28 with its output low. Its count reaches 33 on the fifth oscillator edge, 4.25 cycles in, and the first divider edge comes there. The rerun started with an error of 0.05 ps.
