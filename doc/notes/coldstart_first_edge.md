# Cold start: the divider's first edge stopped the Newton iteration

## 1. Failure

With the divider reset mended, the cold start aimed at the band of least bandwidth (hold level moved by 297 mV, nominal parameters with the pump characteristic fitted at tt, run by hand) stopped at 12.8119 us with "Timestep too small ... trouble with node div_p". The same deck at the search's own band had run to the end.

## 2. Cause

The model's output was held at its low level until the count reached the first edge and then followed tanh(30 sin(2 pi (count - 16) / 16)), which starts at zero. The output therefore stepped from -0.5 V to 0 V at the first edge after every release. The step depends on the oscillator's phase, a solved variable, so the Newton iteration flipped between the two levels where the time point fell on the edge. Whether that happens depends on where the time points fall, so the search's run passed by chance.

## 3. Fix

The output joins the wave a quarter period (4 div_clk cycles) before the first edge, where the wave is flat at its low level, so the output is continuous in the phase at every edge. The same run then locked on band 31.
