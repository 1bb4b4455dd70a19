# Model fit: pump sweep stopped in a varactor's well diode

## 1. Failure

With the amplitude detector in the oscillator and the 6-bit tail DAC on the fixed tail table, the model bench stopped at tt, ss and ff in its pump and filter deck: "loop.tcl: ngspice run static failed (Error)". The same bench on an archive of commit 5700850 at tt (`LOOP_JOBS=1 signoff sim -j 1 signoff/cutlo.toml model --corner tt`, schematic cells with the extracted divider, model) failed in the same way. Its log reads "vout = 0.3: trouble with xvar0.xd0.xdpwdnw" after gmin and source stepping had both failed, and the deck alone ran for 5 min 46 s before it stopped. The bench on the amplitude fit (commit 2183009) passed the same deck at tt, ss, ff and the slow-cold crossing.

## 2. Cause

The deck held both pumps with their bias cells, the filter's elements and the varactors at each band's lock voltage. Its DC sweep of the pump output starts from a fresh operating point at 0.3 V. Run by hand on the failing deck:

| Deck | Operating point |
|---|---|
| Whole deck, pump output at 0.6 V | converged in 3.5 s |
| Whole deck, pump output at 0.3 V | none within 120 s |
| Without the varactors, 0.3 V | converged in 1.7 s |
| Without the pumps, 0.3 V | converged in 0.6 s |

The varactors are not connected to the pump output, so the failure is a convergence fault of the combined matrix and depends on the lock voltages. The amplitude fit's bands at tt lock 4 to 13 mV higher than the fixed table's, and its deck passed by that chance alone.

## 3. Fix

The varactors now have a deck of their own with one bias cell, run beside the pump and filter deck in the same batch. On the failing deck's voltages the pump deck swept the whole window in 3.2 s and the varactor deck ran in 0.8 s. At the lock voltages of the passing tt run, the varactor deck gives the same loads as the combined deck to within 1 part in 10^5 (0.66918 pF at 0.354 V).

The varactor deck's bias cell sends its pump reference to vdd_cml, as the other outputs that no block takes. The first form of the change also did so in the ripple and hold-voltage decks by mistake, which starved the ripple deck's pump. The model bench at tt on that form (commit 211cdca) then read 4.48 mV of ripple, -58.38 dBc of spur and 28.9 ps of jitter, against 56 uV, -96.37 dBc and 0.455 ps before, with every other figure within 0.02%. Both decks take ib_cp again, and a test now holds the pump reference of every deck with a bias cell.
