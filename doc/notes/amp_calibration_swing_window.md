# Amp bench: held swing read during the kick's overshoot

## 1. Failure

At ss the amp bench calibrated the searched bank code (7) at 85 C to tail code 39 and held that code at -40 C, where it read 0.809 V, over the 0.8 V of row amp_held_swing_high. At slow_cold the same step read 0.801 V (code 39 at bank code 9). The runs were `signoff sim signoff/cutlo.toml amp --corner ss -j 1` on the working tree of commit c839be0 and `signoff sim signoff/crossings.toml amp --corner slow_cold --at temp=-40 -j 1` on commit 3ee4772 (schematic, extracted divider).

## 2. Cause

The held run read the largest peak from 7 to 12 ns, as a calibration trial did, and the swing had not settled by then. A 30 ns run of the same code at ss and -40 C, from the bench's deck by hand, swings 0.809 V over 7 to 12 ns, 0.797 V over 15 to 20 ns and 0.797 V over 25 to 30 ns. The kick starts the tank near the swing that the last trial predicts, and the tank settles from there over about 10 ns, so a window that starts at 7 ns reads up to 1.5% high. The trials' own swings carry the same error (at ss, code 40 at bank code 16 reads 0.721 V over 7 to 12 ns and 0.709 V over 25 to 28 ns), while their readings do not depend on it.

The margin is small nonetheless. The code that reads high moves from 34 at -40 C to 39 at 85 C at ss, 15%, against 26 to 28 at tt, because the tail reference rises less with temperature than the tank's loss at the slow process (design note: Oscillator tail DAC and tail reference, section 6). The oscillator's detector also reads high at a larger swing at ss than at tt (at ss code 39 at 0.747 V reads low at 85 C, at tt the trip lies between 0.677 and 0.704 V).

## 3. Fix

A trial's swing is read over its last 2 ns (10 to 12 ns), and a held run, which decides nothing, runs 20 ns and is read from 15 to 20 ns (commit efb0852). The held swing at -40 C then reads 0.797 V at ss and 0.790 V at slow_cold, within the row by 3 and 10 mV (hand runs of the bench's decks from the runs above, deck of commit 9087c7d).
