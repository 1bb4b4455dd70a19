# Oscillator swing at the fast-hot crossing

## Failure

The vco bench at ff, 85 C and 0.95 times every supply (`signoff sim signoff/cutlo.toml vco --corner ff --at temp=85 --at vdd=1.14 --at vdd_osc=1.425 --at vdd_cml=2.375`, commit 0bb6d80, schematic) gave a swing of 0.85 to 1.20 V differential peak, a forward base-collector voltage of 0.71 V over the sweep and 0.56 V at the lock code, and 1.31 V on the varactors. The lowest frequency there was 2.925 GHz. An earlier run at ff, -40 C and 0.95 times every supply (commit 5207578, before the base coupling and group 1 changes) stayed within every row except vbc_search (0.403 V), with a lowest frequency of 2.968 GHz.

The vco_start bench started the tank at both crossings. At ff, 85 C and low supply the run from rest at bank code 0 settled at 1.03 V with 0.57 V forward base-collector, and at ss, -40 C it settled at 0.397 V at code 0 and 0.245 V at code 63 (commit 0bb6d80).

## Cause

The tail reference is three copies of the beta-multiplier current less two copies of the vmid/R current. At the signed-off corners the slow process is hot and the fast process is cold, and the reference's rise with temperature (about 3000 ppm/K in the beta-multiplier current, tripled by the difference) balances the coil's Q there. At the same temperature and supply, however, both currents are about 1.3 times larger on the fast process, so the difference is too. The bias cell's hand runs gave 179 uA at the fast-hot crossing at low supply, against 58 uA at ff and 127 uA at ss.

## Fix

Not mended. No difference of these two currents both rises with temperature and falls on the fast process. An amplitude control loop (a peak detector on the tank setting the tail current) would hold the swing at every crossing, but it settles far slower than the sweep's 4 ns points and needs its own bench.
