# Held tail code at ss: 0.809 V at -40 C

## 1. Failure

At ss the amp bench calibrates the searched bank code (7) at 85 C to tail code 39, where the tank swings 0.747 V. Held at -40 C at the same process and supply, that code swings 0.809 V, over the 0.8 V of row amp_held_swing_high. The code calibrated at -40 C (34, 0.701 V) swings 0.650 V at 85 C, inside the row. The run was `signoff sim signoff/cutlo.toml amp --corner ss -j 1` on the working tree of commit c839be0 (schematic, extracted divider). At tt the held swings are 0.635 and 0.718 V on the same commit.

## 2. Cause

Two effects add up at ss. The tail reference rises less with temperature than the tank's loss at the slow process: the code that reads high moves from 34 at -40 C to 39 at 85 C, 5 codes or 15%, against 26 to 28 at tt. The design note "Oscillator tail DAC and tail reference" found the same 10% shortfall from the swept swings and put the held swing at 0.767 V. Second, the oscillator's own detector reads high at a larger swing at ss than on the driven tank: at bank code 7 and 85 C code 39 (0.747 V) reads low and code 40 (0.766 V) high, against the driven threshold of 0.718 V, while at tt the trip lies between 0.677 and 0.704 V. The calibrated swing at 85 C therefore starts 4% higher than at tt, and the 8% rise to -40 C takes it over 0.8 V.

## 3. Fix

Not mended. The tail reference and the detector belong to the model and oscillator work, outside this bench. Either a steeper rise of ib_vco with temperature at the slow process, or a detector whose trip on the oscillator's waveform at ss comes nearer its driven threshold, would bring the held swing under 0.8 V. The row stays as the plan states it.
