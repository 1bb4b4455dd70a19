# Power-on stress on the varactors

## Failure

With the oscillator enabled before the pump, vtune sits at 0 V while the tank starts, and a varactor gate biased for the top of the control window sees its bias plus the coupled swing across the oxide, above the 1.32 V limit of sg13_lv devices.

## Fix

hold is asserted from reset, and the sequencer enables the bias cell, then the pump in hold, then the oscillator with its tail code, then the dividers and the search. The varactor taps sit at 1/2, 2/3 and 3/4 of vdd (see the note on oscillator stress).

## Run

benches/power_on.sp is a deck run by hand at ff (ff devices, bcs passives and HBTs, -40 C, supplies at 1.05 times nominal) on the schematic netlists of the bias cell, the pump, the loop filter, the oscillator and the quadrature divider as the tank's load. The supplies rise in 100 ns with hold high and the detector held reset, the bias cell is enabled at 150 ns, the oscillator at 400 ns with a 1 mV kick, and the divider at 420 ns. The run ends at 440 ns, when the swing has settled. It was run once at commit 0bb6d80 in build/sim/osc/power_on (`ngspice -b ../../../../benches/power_on.sp`, 358 s of CPU for both bank codes).

The table below gives the largest voltage between any two terminals of the six varactor devices over the whole run, with the state at the oscillator's enable.

| Bank code | Tail code | vtune at enable (V) | vvar2 at enable (V) | Largest varactor voltage (V) | Largest forward Vbc (V) | Swing at the end (V) |
|---|---|---|---|---|---|---|
| 32 (first trial of the search) | 19 | 0.596 | 0.941 | 1.215 | 0.186 | 0.646 |
| 8 (largest swing at ff) | 19 | 0.596 | 0.941 | 1.229 | 0.259 | 0.717 |

The largest varactor voltage is under 1.32 V in both runs. In hold the pump had brought vtune to 0.596 V, against 0.618 V of vmid, within 250 ns of the bias cell's enable, so the oscillator starts with vtune inside the control window. The run was not made at the other corners.
