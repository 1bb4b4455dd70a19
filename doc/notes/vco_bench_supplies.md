# Oscillator bench supplies

## Failure

The vco bench ran every corner at the typical supplies. Its run deck at ff (build/sim/osc/vco_ff_base, `signoff sim signoff/cutlo.toml vco --corner ff`) held the corner's `.param vdd=1.26`, `vdd_osc=1.575` and `vdd_cml=2.625` from the sign-off command, followed by the deck's own `.param vdd=1.2 vdd_osc=1.5 vdd_cml=2.5`.

## Cause

When a parameter is defined twice, ngspice keeps the later definition (a two-line deck printing `{vdd}` after `.param vdd=1.26` and `.param vdd=1.2` gives 1.2 V). The sign-off command places its corner parameters at the head of the run deck, so the deck's own line overrode them. The corner models and temperature were applied, the supplies were not.

## Fix

benches/vco.sp and benches/vco_start.sp set no supply parameter of their own and take vdd, vdd_osc and vdd_cml from the sign-off command. Every oscillator figure given before this fix at ss and ff came from typical supplies. The bias, dividers, pump and quad benches carry the same line.
