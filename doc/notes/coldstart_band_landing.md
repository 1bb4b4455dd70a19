# Cold start: the band of least bandwidth was not reached

## 1. Failure

The model bench at ss and at the slow-cold crossing (`signoff sim signoff/cutlo.toml model --corner ss` on commit 8210c73) stopped in its second cold start. At ss "code 12 never runs 6.1 MHz above the target between 0 V and 1.14 V", and at the crossing "the cold start meant for band 15 ended on band 14" after all three hold levels.

## 2. Cause

Three things. Band 12 at ss tops out at 3146.7 MHz at vdd, so the first margin, half a count (6.1 MHz) above the target, had no hold level, and the bench stopped there instead of trying the smaller margins. At the crossing, ngspice's nint(63 v(code) / vdd) at code 15 with vdd at 1.14 V compared unequal to 15, so the deck ran code 15 on the whole-bank form (3130.5 MHz at 0.554 V) instead of its own curve (3145.0 MHz), and the search never kept it. The hold level was also computed from every row of the pump's table while the deck reads a subset, which put the deck's level 14 mV from the intended one.

## 3. Fix

A band is now picked by the distance of 63 v(code) / vdd from its code, and a test runs the frequency source in ngspice at codes 13 to 16 with vdd at 1.14 V against the curves (it reads 195.5 MHz off at code 15 with the old form). Margins that the curve cannot reach are skipped, the smallest margin is tried first, and the hold level comes from the rows that the deck takes, which now include every row within 0.1 V of it. The same fits then landed on band 12 at ss and band 15 at the crossing with one run each.
