# Tail DAC legs lowered the oscillator's frequency

## 1. Failure

The first 6-bit DAC drawn for the core used legs of 4 um by 1 um units (MREF 5 units, 4 units to an LSB). In hand decks of the vco bench structure at tt (bank code 23, vtune at vmid, bias cell replaced by an ideal 100 uA reference, schematic netlists of commit 57aa7af with the DAC edited, 8 ns runs), the tank ran at 3116.5 MHz with 0.849 V of swing at tail code 32, where the 5-bit core on its table code 18 and the bias cell ran at 3146.5 MHz with 0.675 V. Legs of 2 um by 1 um units ran at 3132.7 MHz with 0.841 V at the same code. The decks were not committed.

## 2. Cause

Every leg that is on connects its mirror device's drain to the emitter node through its switch, and the emitter node carries the pair's second harmonic. The 4 um units put about three times the 5-bit DAC's drain width on that node at mid-scale. The added capacitance holds the emitter node near its peak, so the pair conducts in shorter pulses, which raises the swing at equal current and lowers the frequency through the harmonic content of the tank current, by 10 to 25 MHz depending on swing.

## 3. Fix

The units are 1 um by 0.5 um, with the same ratio of width to length as the 5-bit DAC's, so the drain width at a given current is a quarter of the 4 um units'. The same decks gave 3148.5 MHz at 0.787 V on code 32, and the vco bench at tt on commit dacb3b2 gives 2.8123 to 3.4146 GHz, against 2.807 to 3.414 GHz for the 5-bit core (whole CI run on commit 990dbec). The shorter channel leaves the legs' current more dependent on their drain voltage, which the tail bench shows as a smaller step near code 63 at ss and slow_cold (design note: Oscillator tail DAC and tail reference, section 3).
