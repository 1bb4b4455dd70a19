# Oscillator tail reference

## Failure

The first tail reference had the 100 uA sink on a 4 um sg13_hv_pmos diode, and the iref node fell to 20 mV. With a 40 um diode the node held, but the tail still gave 2.24 mA at tt and 1.34 mA at ss for tail code 20, where about 2.5 mA and 2.2 mA were expected.

## Cause

The hv pmos is weak. A 10 um device needs about 1.17 V of gate drive for 100 uA, so the 4 um diode could not carry the sink current from a 1.5 V supply. The second fault was an sg13_lv_nmos enable switch in series between the mirror output (MP2) and the nmos reference diode. Its gate sat at vdd (1.2 V or 1.14 V) over a source at about 0.55 V, so it dropped 0.7 V at tt and 0.8 V at ss, and MP2 left saturation.

## Fix

MP1 and MP2 are 40 um hv pmos devices, which carry 100 uA with the iref node near 0.6 V. The series switch is removed. With en low, an hv nmos (MOFF, driven from an hv inverter on vdd_osc) grounds nbias and takes the mirrored reference current instead. The nmos reference and tail mirrors use 1 um channels to hold the mirror ratio across corners.
