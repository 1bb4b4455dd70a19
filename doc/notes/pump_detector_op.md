# Pump bench operating point failed at ss and -40 C

## Cause

With ref and div both low, the detector's latches have more than one DC state. At mos_ss, -40 C and 1.14 V the operating point of the pump bench failed to converge ("timestep too small"), and a forced transient operating point left up and dn both high with the reset node low. Every DC sweep of the static section failed with it, although the static section does not include the detector.

## Fix

The detector in the ripple section is supplied from a source that ramps from 0 to vdd in 1 ns at the start of the transient. The pump is in hold during that time, so the detector settles before hold is released and before the first reference edge. The DC sweeps then solve the detector unpowered. The detector's own bench should still check its DC state at ss and -40 C.
