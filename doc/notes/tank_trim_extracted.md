# Tank trim for the extracted divider

## 1. Failure

With the extracted divider in place of its schematic, the oscillator ran 13 to 25 MHz lower at tt (vco bench: 2.799 to 3.412 GHz against 2.812 to 3.437 GHz). The model bench then missed bandwidth_low at ss and ff (0.466 and 0.568 MHz against at least 0.6), where the schematic had given 0.819 and 0.648 MHz. At ss the bands that hold the target inside the control window became 6 to 10, and band 10 locked at 0.778 V, where the oscillator's gain is 44.5 MHz/V.

## 2. Cause

The extraction gives each clock input of the divider 13 fF to ground and 6.6 fF to the other, against the 5 fF that the schematic estimated, and the tank sees that through the 0.3 pF coupling capacitors. The shift moves every band's lock voltage. The lowest bandwidth belongs to the highest band inside the window, and it falls steeply as that band's lock voltage nears the window's top, where the varactors' gain is low (29 MHz/V at 0.83 V at ss). So bandwidth_low depends on where the band plan sits within one band step (about 10 fF of tank capacitance) at each corner.

## 3. Attempts

The fixed tank capacitor CF in cap_bank was trimmed. Every figure below comes from the model bench (`signoff sim signoff/cutlo.toml model`) on the extracted divider at each corner.

| CF side | Bands at tt, ss, ff | Top band's lock voltage at tt, ss, ff | bandwidth_low at tt, ss, ff |
|---|---|---|---|
| 19.6 um (first cut) | 20 to 26, 6 to 10, 37 to 45 | 0.813, 0.778, 0.897 V | 0.688, 0.466, 0.568 MHz |
| 19.4 um | 22 to 28, 8 to 12, 39 to 47 | 0.834, 0.827, 0.889 V | 0.639, 0.320, 0.588 MHz |
| 19.35 um | 23 to 28, 8 to 12, 40 to 47 | 0.771, 0.719, 0.825 V | 0.789, 0.640, 0.741 MHz |
| 19.32 um | 23 to 29 at tt | 0.855 V at tt | 0.589 MHz at tt |

A trim of MIM capacitance moves the corners by different amounts, because the MIM corner scales CF while the extracted wiring stays fixed. 19.4 um restored the oscillator's range at tt (2.813 to 3.437 GHz) but left ss 4 MHz high and ff 3 MHz low against the schematic's plan. 19.35 um puts every corner's top band low enough, with the least margin at ss (0.640 MHz, about 0.4 fF of tank capacitance from the band entering the window's top). At 19.32 um band 29 enters at tt.

## 4. Result

CF is 19.35 um. At this setting the model bench meets every row but bandwidth_high at tt, ss and ff (19.35 um runs in a copy of the project on commit 880036c). The narrow margin at ss is a property of the band plan with the present varactors, whose gain spans about 4 to 1 over the window. A flatter gain, which bandwidth_high needs too, would remove it.
