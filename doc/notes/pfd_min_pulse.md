# Detector's minimum pulse not measured

## Cause

The reset of the detector was a NOR of the two latch states with no added delay, and no bench measured the shortest up and dn pulses or the pump charge for small phase errors. A pulse that is too short to turn both steering switches fully on leaves a dead zone near lock, which the loop bench's 100 ps step cannot show.

## Fix

The reset request from the NOR now passes three inverters before the enable gate that drives the latches' reset node. The shortest pulses in lock are 340 ps at tt, 486 ps at ss and 240 ps at ff (pump bench, schematic). At ss the dn switch gate reaches 90% of vdd 148 ps after the detector's dn edge and the up switch gate reaches 10% of vdd 107 ps after the up edge (one run of the pump bench deck at ss to the tenth reference cycle, schematic), so the row on the shortest pulse asks for at least 200 ps.

The pump bench also steps the phase of div through 0, +-5, +-10, +-25 and +-50 ps and measures the pump's charge in each reference cycle. The least-squares slope from -10 to +10 ps is held to at least 0.8 of the slope from -50 to +50 ps, so a dead zone of more than about 2 ps a side fails.
