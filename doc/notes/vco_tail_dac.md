# Oscillator tail DAC and tail reference

## 1. Design

The core's tail is a 6-bit binary current DAC (tail0 to tail5) on the reference ib_vco from the bias cell. Each leg is a mirror device of MREF's unit (sg13_lv_nmos, 1 um by 0.5 um) in series with an sg13_lv_nmos switch whose gate is fed from its tail pin through 21 kOhm, as before. MREF holds 5 units, and the LSB leg 4, so an LSB is about 0.8 of the reference, 77 uA at tt. The enable scheme is unchanged: with en low, MOFF grounds nbias.

The table below gives the devices and the reason for each size.

| Device | Size | Reason |
|---|---|---|
| MREF | 5 units of 1 um by 0.5 um | 21 uA a unit at tt, the density of every leg |
| MT0 to MT5 | 4, 8, 16, 32, 64 and 128 units | binary weights, 4 units to an LSB |
| MS0 to MS5 | 1, 2, 4, 8, 16 and 32 devices of 2 um by 0.13 um | scaled with the leg, so every leg drops about the same (31 mV at code 63, tt) |
| RS0 to RS5 | rppd 0.5 um by 40 um (21 kOhm) | the gate follows the emitter node's second harmonic, as before |

The unit is small on purpose. The drain area of every leg that is on reaches the emitter node through its switch and loads the node's second harmonic, which lowers the frequency and raises the swing at equal current. In hand decks of the vco bench structure at tt (bank code 23, vtune at vmid, an ideal 100 uA reference, schematic), legs of 4 um by 1 um units ran 25 MHz below the 5-bit core at equal swing and legs of 2 um by 1 um 14 MHz below, while 1 um by 0.5 um units ran within 2 MHz of it. The vco bench at tt confirms it: 2.8123 to 3.4146 GHz against 2.807 to 3.414 GHz for the 5-bit core. These hand decks were not committed.

The reference ib_vco is twelve copies of the beta-multiplier current (MB5, 48 um) less 0.44 of one vmid/R copy (MH2, 70 um), 105 uA at tt. A code calibrated at one end of -40 to 85 C is held while the temperature moves, so the reference must rise as the tank's loss does. In the hand decks above, 0.70 V at bank code 16 and at the lock code took 1.59 to 1.73 times the tail current at 85 C as at -40 C at each corner's process and supply. The beta multiplier's own current rises 1.43 to 1.46 times over the range (section 2), which, estimated from the same decks, takes a held code to about 0.57 V and 0.87 V at ss. The vmid/R current is flat in temperature, so taking a small part of it away steepens the rise, and 0.44 of a copy gives 1.65 to 1.67 times. The former reference, three beta copies less two vmid/R copies, rose 3 times. The plan's fallback, a re-check of the detector in lock, is therefore not needed.

## 2. Reference against temperature

The table below gives ib_vco and the beta-multiplier current (beta_ua) from `signoff sim signoff/cutlo.toml bias --corner C --at temp=T` on commit 0f04845 (schematic), at each corner's process, passives and supply.

| Process and supply | ib_vco at -40, 27, 85 C (uA) | 85 C over -40 C | beta_ua at -40, 85 C (uA) |
|---|---|---|---|
| tt, 1.2, 1.5, 2.5 V | 79.47, 105.16, 131.77 | 1.658 | 10.41, 15.06 |
| tt, 5% low | 77.48, 102.53, 128.38 | 1.657 | |
| tt, 5% high | 81.16, 107.45, 134.68 | 1.659 | |
| ss, wcs, 5% low | 67.32, 89.00, 111.32 | 1.654 | 9.98, 14.31 |
| ff, bcs, 5% high | 93.73, 124.48, 156.44 | 1.669 | 10.82, 15.81 |

Over the three corners and the four crossings ib_vco spans 67.3 uA (slow_cold) to 149.7 uA (fast_hot_low), against 35.2 to 176.8 uA for the former reference. The bias cell draws 377 uA at tt, against 527 uA before.

## 3. Tail current against code

The bench tail (`LOOP_JOBS=2 signoff sim signoff/tail.toml tail --corner C`, with `--at temp=T` for the temperature ends, schematic) first runs the core's DC operating point at every tail code, its collectors held at vdd_osc and its reference from the bias cell. The table below gives the collector current. The runs at tt, tt and 85 C, ss and slow_cold are on commit acb6e64, the others on eb22ce5. The two differ only in the file the bench writes its DC points to, and their netlists are identical.

| Condition | ib_vco (uA) | Code 1 (uA) | 16 (uA) | 32 (uA) | 48 (uA) | 63 (mA) | Least step (uA, code) | Emitter at 63 (V) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 105.2 | 77.4 | 1188 | 2310 | 3355 | 4.24 | 56.25 (63) | 0.202 |
| tt, -40 C | 79.5 | 57.1 | 882 | 1738 | 2570 | 3.33 | 49.62 (63) | 0.192 |
| tt, 85 C | 131.8 | 97.4 | 1473 | 2799 | 3943 | 4.83 | 53.62 (63) | 0.206 |
| ss, 85 C | 111.3 | 78.5 | 1141 | 2050 | 2721 | 3.18 | 26.48 (63) | 0.137 |
| slow_cold | 67.3 | 45.5 | 692 | 1337 | 1932 | 2.44 | 31.91 (63) | 0.129 |
| ff, -40 C | 93.7 | 70.8 | 1103 | 2183 | 3249 | 4.24 | 65.36 (63) | 0.257 |
| ff, 85 C | 156.4 | 120.0 | 1843 | 3591 | 5229 | 6.64 | 89.42 (63) | 0.287 |
| fast_hot_low | 149.7 | 108.7 | 1597 | 3014 | 4263 | 5.28 | 63.73 (63) | 0.203 |
| ff_wcs | 70.8 | 54.1 | 836 | 1647 | 2437 | 3.16 | 47.28 (63) | 0.221 |
| ss_bcs | 144.5 | 99.1 | 1469 | 2789 | 3971 | 4.96 | 61.87 (63) | 0.210 |

Every step adds current at every condition, so the DAC is monotonic. At DC the emitter node sits near 0.2 V at the top codes, and at ss and slow_cold it falls to 0.13 V, where the legs leave saturation and the steps near code 63 shrink to a third of the LSB. In oscillation the emitter node rides higher (its least value over the cycle is 0.18 V at ss at code 63), and the oscillator's supply current at bank code 16 rises by 74.4, 75.8 and 75.9 uA a code over codes 1 to 9, 30 to 40 and 48 to 63 at ss, and by 45.9, 47.7 and 40.5 uA at slow_cold (runs of section 4), so the top codes keep most of their weight.

## 4. Swing against code

The bench then runs the oscillator as the vco bench does (bias cell, extracted quadrature divider and its loads, loop_filter on vtune, 4 mA start kick), at vtune = vmid, for 8 ns at every tail code, and reads the differential peak over the last cycles from 5.5 ns. It runs bank code 16 and the lock code, which is the code whose frequency at vmid lies nearest 3142.4 MHz. The table below gives the swing at eight codes from the runs of section 3.

| Condition | Bank | 8 | 16 | 24 | 32 | 40 | 48 | 56 | 63 (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 16 | 0.176 | 0.397 | 0.620 | 0.842 | 1.056 | 1.251 | 1.411 | 1.534 |
| tt, 27 C | 24 | 0.165 | 0.377 | 0.593 | 0.812 | 1.024 | 1.218 | 1.380 | 1.500 |
| tt, -40 C | 16 | 0.182 | 0.406 | 0.641 | 0.878 | 1.100 | 1.294 | 1.453 | 1.573 |
| tt, -40 C | 25 | 0.170 | 0.382 | 0.611 | 0.846 | 1.069 | 1.269 | 1.428 | 1.550 |
| tt, 85 C | 16 | 0.172 | 0.396 | 0.613 | 0.829 | 1.040 | 1.232 | 1.387 | 1.498 |
| tt, 85 C | 22 | 0.163 | 0.383 | 0.596 | 0.808 | 1.015 | 1.207 | 1.360 | 1.472 |
| ss, 85 C | 16 | 0.097 | 0.280 | 0.438 | 0.593 | 0.743 | 0.888 | 1.027 | 1.136 |
| ss, 85 C | 9 | 0.110 | 0.297 | 0.462 | 0.623 | 0.780 | 0.931 | 1.076 | 1.188 |
| slow_cold | 16 | 0.126 | 0.294 | 0.472 | 0.655 | 0.833 | 1.006 | 1.167 | 1.294 |
| slow_cold | 12 | 0.133 | 0.306 | 0.489 | 0.674 | 0.855 | 1.028 | 1.190 | 1.316 |
| ff, -40 C | 16 | 0.252 | 0.543 | 0.845 | 1.138 | 1.380 | 1.570 | 1.746 | 1.881 |
| ff, -40 C | 42 | 0.209 | 0.464 | 0.744 | 1.032 | 1.294 | 1.488 | 1.656 | 1.790 |
| ff, 85 C | 16 | 0.249 | 0.536 | 0.821 | 1.101 | 1.344 | 1.545 | 1.714 | 1.833 |
| ff, 85 C | 39 | 0.212 | 0.474 | 0.739 | 1.003 | 1.246 | 1.444 | 1.608 | 1.728 |
| fast_hot_low | 16 | 0.218 | 0.479 | 0.741 | 1.000 | 1.232 | 1.414 | 1.560 | 1.658 |
| fast_hot_low | 38 | 0.185 | 0.425 | 0.666 | 0.907 | 1.137 | 1.319 | 1.461 | 1.565 |
| ff_wcs | 16 | 0.153 | 0.344 | 0.550 | 0.770 | 0.987 | 1.194 | 1.364 | 1.482 |
| ff_wcs | 12 | 0.161 | 0.359 | 0.571 | 0.795 | 1.016 | 1.224 | 1.385 | 1.503 |
| ss_bcs | 16 | 0.195 | 0.435 | 0.669 | 0.900 | 1.124 | 1.315 | 1.474 | 1.588 |
| ss_bcs | 39 | 0.165 | 0.387 | 0.602 | 0.816 | 1.025 | 1.214 | 1.371 | 1.484 |

Every code's swing is in the run folder's tail_sweep.tsv.

## 5. Calibrated codes

The bench applies the logic's calibration to each sweep: from the top bit down, a trial code whose swing exceeds 0.70 V clears its bit. The code left is the largest whose swing is at most 0.70 V. The table below gives it with its swing, the interpolated code at which the swing reaches 0.70 V, and the oscillator's supply current at the calibrated code.

| Condition | Bank 16 code (V) | At 0.70 V | Lock bank | Lock code (V) | At 0.70 V | Supply at the lock code (mA) |
|---|---|---|---|---|---|---|
| tt, 27 C | 26 (0.6757) | 26.87 | 24 | 27 (0.6757) | 27.90 | 2.319 |
| tt, -40 C | 25 (0.6714) | 25.99 | 25 | 27 (0.6987) | 27.05 | 1.745 |
| tt, 85 C | 27 (0.6949) | 27.19 | 22 | 27 (0.6761) | 27.91 | 2.868 |
| ss, 85 C | 37 (0.6870) | 37.70 | 9 | 35 (0.6825) | 35.90 | 2.859 |
| slow_cold | 34 (0.6995) | 34.02 | 12 | 33 (0.6974) | 33.11 | 1.675 |
| ff, -40 C | 20 (0.6941) | 20.15 | 42 | 22 (0.6737) | 22.72 | 1.806 |
| ff, 85 C | 20 (0.6792) | 20.59 | 39 | 22 (0.6730) | 22.81 | 2.966 |
| fast_hot_low | 22 (0.6751) | 22.75 | 38 | 25 (0.6960) | 25.13 | 3.019 |
| ff_wcs | 29 (0.6860) | 29.49 | 12 | 28 (0.6821) | 28.63 | 1.703 |
| ss_bcs | 25 (0.6989) | 25.04 | 39 | 27 (0.6834) | 27.62 | 2.962 |

Every calibrated code lies between 20 and 37, at least 16 codes from either end. At tt the code that first gives 0.70 V at the lock code is 28 (0.7027 V), where the oscillator draws 2.400 mA from vdd_osc, and the vco bench at tt (`signoff sim signoff/cutlo.toml vco --corner tt`, commit dacb3b2, schematic) gives 2.5245 mA at the lock code 24 on table code 28 (0.7029 V), both near the plan's 2.5 mA.

## 6. Held code

A code calibrated at one end of the range is read in the other end's sweep at the same bank code: `tclsh scripts/tail_sweep.tcl held CALIBRATED OTHER` on the two runs' tail_sweep.tsv (commit eb22ce5). Bank 16 comes from the runs of section 3. For the lock code, the other end was swept again at the calibrating end's lock code with `TAIL_BANKS=B LOOP_JOBS=1 signoff sim signoff/tail.toml tail --corner C` (commit eb22ce5, schematic), since the lock code moves with temperature. vtune stays at vmid in both runs. The table below gives the held swing.

| Process and supply | Bank | Calibrated at | Code | Swing there (V) | Swing at the other end (V) |
|---|---|---|---|---|---|
| tt | 16 | -40 C | 25 | 0.6714 | 0.6405 |
| tt | 16 | 85 C | 27 | 0.6949 | 0.7299 |
| tt | 25 | -40 C | 27 | 0.6987 | 0.6638 |
| tt | 22 | 85 C | 27 | 0.6761 | 0.7127 |
| ss | 16 | -40 C | 34 | 0.6995 | 0.6307 |
| ss | 16 | 85 C | 37 | 0.6870 | 0.7666 |
| ss | 12 | -40 C | 33 | 0.6974 | 0.6306 |
| ss | 9 | 85 C | 35 | 0.6825 | 0.7543 |
| ff | 16 | -40 C | 20 | 0.6941 | 0.6792 |
| ff | 16 | 85 C | 20 | 0.6792 | 0.6941 |
| ff | 42 | -40 C | 22 | 0.6737 | 0.6601 |
| ff | 39 | 85 C | 22 | 0.6730 | 0.6904 |

Every held swing lies within 0.63 to 0.77 V. The slow process comes closest to the bounds: its code for 0.70 V at bank code 16 rises from 34.0 at -40 C to 37.7 at 85 C, so there the reference rises about 10% less than the tank's loss.

## 7. Top codes and the fixed table

At code 63 the tank swings far beyond 0.8 V, and the core's base-collector junctions are forward biased by up to 0.93 V. The table below gives the swing and the largest forward base-collector voltage at code 63 from the runs of section 3.

| Condition | Bank 16 swing (V) | Bank 16 Vbc (V) | Lock code swing (V) | Lock code Vbc (V) |
|---|---|---|---|---|
| ff, -40 C | 1.8805 | 0.9255 | 1.7899 | 0.8974 |
| fast_hot_low | 1.6577 | 0.7795 | 1.5647 | 0.7526 |
| tt, 27 C | 1.5338 | 0.7865 | 1.5001 | 0.7739 |
| ss, 85 C | 1.1360 | 0.5223 | 1.1881 | 0.5598 |

The plan's demand that the core keep its junctions out of saturation at the largest tail code is not met (design note: Tail DAC, base-collector junctions at the top codes). The bias bench meets bias_start at tt, ss and ff with ib_vco at 105.16, 111.32 and 93.73 uA (`signoff sim signoff/cutlo.toml bias --corner C`, commit 0f04845). The planted fault half_tail, remade to halve MT0 to MT5, still fails start_amplitude: on a copy of commit dacb3b2 with the patch applied, vco_start reads 0.3294 V at tt and 0.2346 V at ss, and 0.4451 V at ff. The benches still start from the fixed table of spice/tail_codes.spice, rescaled for this DAC, and that table no longer holds every row at ss and ff (design note: Fixed tail table on a reference that follows temperature).

## 8. Runs not made

The loop and model benches were not run on this design, so the loop's swing in lock and the model's fit at the new table are not measured. The vco bench was not run at the crossings or at the temperature ends, and the amp bench, which is to calibrate against the detector, does not exist yet on this branch.
