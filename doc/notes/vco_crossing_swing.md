# Oscillator swing at the fast-hot crossing

## Failure

The vco bench at ff, 85 C and 0.95 times every supply (`signoff sim signoff/cutlo.toml vco --corner ff --at temp=85 --at vdd=1.14 --at vdd_osc=1.425 --at vdd_cml=2.375`, commit 5207578, schematic) gave a swing of 0.87 to 1.14 V differential peak, a forward base-collector voltage of 0.72 V over the sweep and 0.63 V at the lock code, and 1.31 V on the varactors. The same bench at ff, -40 C and 0.95 times every supply stayed within every row except vbc_search (0.403 V). The frequency rows held at both crossings (lowest frequency 2.925 and 2.968 GHz).

## Cause

The tail reference is three copies of the beta-multiplier current less two copies of the vmid/R current. At the signed-off corners the slow process is hot and the fast process is cold, and the reference's rise with temperature (about 3000 ppm/K in the beta-multiplier current, tripled by the difference) balances the coil's Q there. At the same temperature and supply, however, both currents are about 1.3 times larger on the fast process, so the difference is too. The bias cell's hand runs gave 179 uA at the fast-hot crossing at low supply, against 58 uA at ff and 127 uA at ss.

## Fix

Not mended. No difference of these two currents both rises with temperature and falls on the fast process. An amplitude control loop (a peak detector on the tank setting the tail current) would hold the swing at every crossing, but it settles far slower than the sweep's 4 ns points and needs its own bench.
