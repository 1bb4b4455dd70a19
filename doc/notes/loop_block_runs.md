# Loop bench: block runs above the whole netlist

Every figure in this note comes from single ngspice runs of the loop bench's decks on the schematic netlists.

## 1. Failure

At ss the loop bench's bank search on the oscillator block left code 12, and the hold-mode runs of the whole netlist then ran below 3142.4 MHz at mid-supply on codes 12, 11 and 10, so the bench stepped down three codes to 9, the last step it allows before it stops. At code 10 the block run gave 3167.5 MHz and the whole netlist 3142.3 MHz (ss, vtune at mid-supply, one run each).

## 2. Cause

The block runs drove vtune through 6 kohm from an ideal source with nothing else on the node, and left out the 15 fF of wire on each side of the tank that spice/cutlo.spice places there. The varactor's vtune node carries the tank's common-mode swing, so with no capacitor on it the node followed that swing and the varactor's mean capacitance was lower than on the chip, where the filter's C3 (0.5 pF) holds the node. At code 10 the filter's R3 and C3 alone lowered the block's frequency by 9.2 MHz, and the tank wires alone by 15.1 MHz.

## 3. Fix

The block runs now hold vtune through R3 and C3 with the sizes of the loop filter cell, and add the tank wires. At ss on code 10 the block then gives 3142.7 MHz, 0.4 MHz from the whole netlist. The first attempt put the whole loop filter cell on vtune with its input held by the source; that deck found no operating point (gmin and source stepping failed), while either half of the change alone converged, so the two devices are written out instead.
