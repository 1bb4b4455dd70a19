# Model bench at ff: cold start stalls at 18 us

## 1. Failure

With the varactor in isolated p-wells, the model bench at ff (`signoff sim signoff/cutlo.toml model --corner ff` with LOOP_JOBS=2, commit 672b4d2, schematic cells with the extracted divider) reached its 15-minute limit in the cold starts, after the fit, the linear loop and the spur had printed their figures, so no row of the bench was taken at ff. The same bench's run at the slow-cold crossing finished.

## 2. Cause

The cold start that lands on the band of least bandwidth (band 40 at ff, which is also the search's band) stops advancing. Its deck, run by hand from the bench's own folder, printed 18.0051 us as its time point for over two minutes, about 0.2 us after lock, with no error, and was stopped there. The search's own cold start took 17 s. Each band's curve in the deck is monotonic (pwl of the fitted points). The cause was not found.

## 3. Fix

The stalled deck of commit 672b4d2 was run again by hand in a scratch folder. With trap it reached 18.0051 us and stayed there for the 150 s it was given, its time step collapsing with no error. With Gear (`option method=gear`, reltol unchanged) it ran past that point and finished in 12.4 s of analysis time. The search's cold start of the same bench, which trap finished, gave its lock flag at 18.2090 us with trap and 18.2090 us with Gear, and vtune at its end within 6 uV. The cold start's deck (model/coldstart.sp) now runs in Gear at every corner.

The run at ff on commit 665ccc1 had finished every cold start with trap in 13.7 minutes with LOOP_JOBS=2, so the stall depends on the fit's exact values and can return with any change to them.
