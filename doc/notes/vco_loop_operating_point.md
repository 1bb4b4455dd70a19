# Whole netlist at ss: no operating point with tail code 19

## Failure

With group 1 of the tail table at 19 and vbase at 0.75 of vdd_osc, the loop bench at ss (`signoff sim signoff/cutlo.toml loop --corner ss`, band 9) stopped in its first all-transistor run: dynamic and true gmin stepping, source stepping and the transient operating point all failed, the last with the timestep too small at the core's HBT Q1a.

## Cause

The operating point of the whole netlist is close to singular (see the note on the whole netlist's operating point), and this combination falls on a point where none of ngspice's methods converges. The same deck, run by hand from the bench's own files for 20 ps, converged by dynamic gmin stepping with tail code 18, with vbase at 0.74 of vdd_osc and with vbase at 0.76 of vdd_osc. The size of the base coupling capacitors made no difference.

## Fix

vbase is 0.74 of vdd_osc (R3 12.74 um, R4 36.26 um). The loop decks remain sensitive to such points, so a block change can stop them again without any fault in the block.
