# Oscillator tank capacitance

## Failure

The first tank, a 2 nH differential coil with the bank, varactor and core sized for the range, resonated at 9.1 GHz with the bank at code 0 (small-signal impedance of the tank with the tail off).

## Cause

The capacitance that stays on the tank at code 0 was far smaller than its estimate. An off bank bit leaves its unit capacitors in series with the small junction capacitance of its switch, an AC-coupled varactor in depletion adds a few femtofarads, and the HBT bases reach the tank only through their coupling capacitors. Together they came to about 0.15 pF differential, where about 1 pF was needed at 3.46 GHz.

## Fix

The coil was raised to 2.5 nH differential, which also raises Rp to 494 ohm and keeps the tail near 2.5 mA. A fixed 576 fF MIM capacitor (CF in cap_bank) supplies the rest of the tank capacitance. The bank unit was set to 3.4 um by 3.4 um with a 12.8 um switch, which gives 2.83 to 3.46 GHz at tt over the bank and the control window.
