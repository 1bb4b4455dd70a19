# Pump down switch turned on ahead of the up switch

## Cause

The gates that combine up, dn and hold were sized alike, but the PMOS steering switch carries about three times the gate capacitance of the NMOS one. The down switch therefore turned on and off about 40 ps ahead of the up switch. The pump delivered about -2.2 fC a cycle with ref and div in phase (a static phase offset of -22 ps at tt and up to -34 ps at the crossings), and the filter input saw a -170 uA spike at each pulse.

## Fix

The NMOS switches were widened to 24 um so that both switch gates load their drivers about equally, and the NAND and NOR gates were widened to 4 to 8 um. Both sides keep identical gate sizes, so the detector sees equal loads on up, upb, dn and dnb. With the same 0.5 pF load on vtune, the static phase offset fell to -0.9 ps and the ripple on vtune from 0.48 mV to 0.15 mV at tt.
