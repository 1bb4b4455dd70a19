# Switch gates of the oscillator

Every figure in this note comes from single ngspice runs of the schematic netlists, named where they are given.

## Failure

Hold-mode runs of the whole netlist (one 26 ns run at each corner on the bank code that the loop bench's search had left, tail codes of the table then in use) gave a tank swing of 0.593 V differential peak at tt (code 24) and 0.553 V at ss (code 11). The vco bench gave 0.685 V and 0.627 V at its lock codes, and the row amplitude_lock read the vco bench, so it was met while the divider's clock on the chip was below the 0.6 V that the plan allows it.

## Cause

Two causes, found by moving one difference at a time between a copy of the vco bench and a flat copy of the hold-mode deck, at tt on bank code 24 with vtune at mid-supply (runs of 20 ns, swing read from 16 to 20 ns):

1. The bank bits drove the gates of the cap-bank switches directly. The vco bench fed each bit through 1 kohm, the loop decks from an ideal source. The switch's source and drain carry the tank's common-mode swing at twice the oscillator frequency; a gate held at a fixed voltage lets that swing modulate the on-resistance, and the tank loses Q. With every control bit fed from an ideal source the swing fell from 0.656 V to 0.593 V, and with only the bank bits so fed to 0.596 V. The tail bits had the same path into the tail switches and moved the oscillator's current by 6% (2.34 mA through 1 kohm, 2.20 mA from an ideal source).
2. The vco bench loaded the tank with a linear stand-in (an AC-coupled 33 fF and 21 kohm a side) in place of the quadrature divider. The divider's clock inputs load the tank more: at tt on code 24 the swing fell from 0.678 V to 0.640 V at the low end of the window and from 0.709 V to 0.668 V at the high end (6 ns runs after a 4 mA kick).

## Fix

1. Each cap-bank switch gate and each tail switch gate now sits behind a 21 kohm rppd resistor inside its cell (R0g to R5g in cap_bank, RS0 to RS4 in vco_core), so the gate follows the plates at the oscillator frequency and the cell no longer depends on what drives its pins. At tt on code 24, with the divider as load and ideal drive, the swing is 0.662 V with the bank resistors alone and 0.658 V with both sets, against 0.593 V before. The largest switch gate, about 1 pF, settles through its resistor in about 0.1 us, inside one search trial of 1.3 us.
2. The vco bench loads the tank as the whole netlist does: 15 fF of wire a side and the quadrature divider itself, biased by the bias cell, its outputs loaded by 30 fF a side. With the whole LO chain and its mixer loads in place of that the swing moved by less than 0.1 mV, at 1.5 times the bench's time; the divider alone costs 2.7 times the stand-in's time, about 15 minutes of CPU at each corner.
3. The tail table was chosen again on the new bench (see the note on tail selection).
4. The loop bench prints tank_lock_v, the least swing over the reference cycles of its all-transistor run in lock, and the row amplitude_lock_loop holds it to 0.6 V at every corner, so the divider's clock is judged on the whole netlist as well as on the vco bench.
