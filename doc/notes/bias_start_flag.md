# Bias bench: start flag and the oscillator's tail reference

## 1. Symptom

After the bias cell gained its oscillator tail reference, the bias bench read started = 0 at ff (ib_vco 57.7 uA) and at the slow-cold crossing (ib_vco 42.5 uA), while the beta multiplier conducted (10.8 and 10.0 uA) and every other sink carried 83 uA or more.

## 2. Cause

The flag asked every sink for 80 uA, 80% of the 100 uA that each sink carried when all were copies of the beta-multiplier current. ib_vco is now three beta-multiplier copies less two vmid/R copies, which rises with temperature by design: 98.7 uA at tt, 124.8 uA at ss (85 C) and 57.7 uA at ff (-40 C). The flag read the tail reference's temperature law as a failed start.

## 3. Fix

The flag keeps 80 uA for the six fixed sinks and asks ib_vco for 30 uA, far above the 2 nA or less that the disabled copy leaks at every corner and crossing run. The level of ib_vco is judged by the vco bench's swing rows. The bench prints ib_fixed_min_ua beside ib_min_ua. With the change the flag reads 1 at tt, ss and ff and at both crossings.
