# Pump down current ran high against the up current

## Cause

The first cut made the down current by copying the up reference through a PMOS into a diode-connected NMOS. At vmid the diode sat at 0.37 V while the output devices sat at about 0.57 V, and the PMOS copy saw 0.83 V against 0.6 V on the reference. Both errors pushed the same way, so the down current read 103.9 uA against 99.4 uA up (4.5%) at tt.

## Fix

The down reference is now a V-to-I of its own. A 12 kohm rppd from vdd feeds a cascoded NMOS whose drain an amplifier holds at vmid, so it carries vdd - vmid over R, which equals vmid over R. The output branches copy that device at the same drain voltage. The mismatch at vmid fell to 0.9% at tt.
