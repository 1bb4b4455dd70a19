# Model bench at fast-hot low supply: cold start on band 40

## 1. Failure

The model bench at the fast-hot crossing at low supply (ff devices, 85 C, every supply 5% low, bcs passives) fitted the model and then stopped in its second cold start: "coldstart::model_bench: the cold start meant for band 39 ended on band 40" (`LOOP_JOBS=1 signoff sim -j 1 signoff/cutlo.toml model --corner ff --at temp=85 --at vdd=1.14 --at vdd_osc=1.425 --at vdd_cml=2.375` on commit de212f0, schematic cells with the extracted divider, model). No model row is held at this crossing. The run was made for the amplitude fit, which it completed.

## 2. Cause

The fit gives bands 33 to 39 with the search's band at 35. Band 39, the band of least bandwidth, locks at 0.838 V, 2 mV under the top of the control window (vdd - 0.3 V = 0.84 V at this supply). The second cold start moves the hold level so that the search lands on that band, and a band whose lock voltage lies at the window's edge leaves no room for the landing's margins, so the search ended one code higher. The search's own cold start and the fit were not affected.

## 3. Fix

Not fixed. The band at the window's edge counts as a band in the fit but cannot be landed on by the cold start. Either the least-bandwidth start should skip a band within its margin of the window's edge, or the crossing needs no such start. Neither was tried, since no row holds the model at this crossing.
