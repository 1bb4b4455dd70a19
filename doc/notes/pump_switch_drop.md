# Pump steering switches dropped 150 mV

## Cause

The first steering switches (6 um PMOS and 3 um NMOS at 0.13 um) dropped about 150 mV at 100 uA. This ate the compliance of the current sources and put the down outputs at a different drain voltage from their reference.

## Fix

The switches are 32 um PMOS and 24 um NMOS, which drop under 10 mV at 100 uA. Half-size dummy switches on out were tried against the larger gate charge, but they raised the static phase offset from about -9 ps to -31 ps at tt, so they were left out.
