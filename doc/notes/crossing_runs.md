# Rows missed at the crossings

## 1. Runs

The four crossings of signoff/crossings.toml are listed below. Every supply 5% low is 1.14, 1.425 and 2.375 V, and the ff supplies are 1.26, 1.575 and 2.625 V.

| Crossing     | Devices | Temperature | Supplies | Passives and HBT |
|--------------|---------|-------------|----------|------------------|
| slow_cold    | ss      | -40 C       | 5% low   | wcs              |
| fast_hot_low | ff      | 85 C        | 5% low   | bcs              |
| ff_wcs       | ff      | -40 C       | ff       | wcs              |
| ss_bcs       | ss      | 85 C        | 5% low   | bcs              |

`make crossings JOBS=3 LOOP_JOBS=1` was run once on a fresh clone of commit 7a4056c after `make all`. It ran the bias, vco_start, pump, dividers, quad (5 fixed-seed samples) and loop benches at each crossing with `signoff sim signoff/crossings.toml BENCH --corner CROSSING -j 1`, on the schematics. It took 27.1 minutes and 4,752 s of CPU (user 4,726 s, system 26 s), and exited 1 with four failed runs (vco_start at slow_cold and ff_wcs, loop at slow_cold and ff_wcs). Every figure below comes from that run unless it says otherwise, and the whole table is in Results at the crossings.

The CPU time of each crossing is given in the table below (user plus system of each `signoff sim` run, seconds).

| Crossing     | bias | vco_start | pump | dividers | quad | loop  | Total |
|--------------|------|-----------|------|----------|------|-------|-------|
| slow_cold    | 5    | 22        | 104  | 98       | 30   | 1,312 | 1,571 |
| fast_hot_low | 6    | 19        | 97   | 83       | 32   | 1,173 | 1,410 |
| ff_wcs       | 6    | 22        | 109  | 93       | 40   | 69    | 339   |
| ss_bcs       | 5    | 19        | 86   | 87       | 34   | 1,204 | 1,435 |

Note that `--corner` replaces the corners of every row, so the rows held at tt alone (lock_ratio_tt, lock_correction_tt, lock_settle_tt, settle_quiet_tt, power) are also judged at each crossing, and divide_slow_cold keeps its own temperature of -40 C. The dividers bench therefore runs twice at each crossing, the second time at -40 C.

## 2. Failing rows

The table below gives every row missed or not measured at a crossing, with the vco bench's rows from the runs of section 5. The bias, pump, dividers and quad rows are met at all four crossings, and every row of the benches of make crossings is met at fast_hot_low and ss_bcs.

| Crossing     | Bench     | Row                                                                           | Figure       | Limit          | Cause                                                                            |
|--------------|-----------|-------------------------------------------------------------------------------|--------------|----------------|----------------------------------------------------------------------------------|
| slow_cold    | vco_start | start_amplitude                                                               | 0.3968 V     | at least 0.4 V | tail reference of 42.5 uA (section 3)                                            |
| slow_cold    | loop      | amplitude_lock_loop                                                           | 0.3919 V     | at least 0.6 V | tail reference of 42.5 uA (section 3)                                            |
| slow_cold    | loop      | loop_drift_phase                                                              | -44.6 ps     | within 20 ps   | vtune rises 9 mV to the loop's phase offset; met from commit b3088c3 (section 4) |
| slow_cold    | loop      | loop_drift_tune                                                               | 7.434 mV     | within 5 mV    | vtune rises 9 mV to the loop's phase offset; met from commit b3088c3 (section 4) |
| slow_cold    | vco       | amplitude_floor                                                               | 0.2737 V     | at least 0.4 V | tail reference of 42.5 uA (section 3)                                            |
| slow_cold    | vco       | vco_low, vco_high, vco_overlap, amplitude_lock, varactor_oxide_lock, vbc_lock | not measured |                | 116 of 128 points under 0.4 V of swing (section 5)                               |
| ff_wcs       | vco_start | start_amplitude                                                               | 0.3608 V     | at least 0.4 V | tail reference of 35.2 uA (section 3)                                            |
| ff_wcs       | loop      | every loop row (12)                                                           | not measured |                | block fit refused the oscillator at bank code 56, 0.278 V of swing (section 3)   |
| ff_wcs       | vco       | amplitude_floor                                                               | 0.2506 V     | at least 0.4 V | tail reference of 35.2 uA (section 3)                                            |
| ff_wcs       | vco       | vco_low, vco_high, vco_overlap, amplitude_lock, varactor_oxide_lock, vbc_lock | not measured |                | 124 of 128 points under 0.4 V of swing (section 5)                               |
| fast_hot_low | vco       | amplitude_ceiling                                                             | 1.1999 V     | at most 0.8 V  | tail reference of 176.8 uA (section 5)                                           |
| fast_hot_low | vco       | vbc_lock                                                                      | 0.5647 V     | at most 0.4 V  | tail reference of 176.8 uA (section 5)                                           |
| fast_hot_low | vco       | vbc_search                                                                    | 0.7057 V     | at most 0.4 V  | tail reference of 176.8 uA (section 5)                                           |
| ss_bcs       | vco       | amplitude_ceiling                                                             | 1.0204 V     | at most 0.8 V  | tail reference of 165.2 uA (section 5)                                           |
| ss_bcs       | vco       | vbc_lock                                                                      | 0.4073 V     | at most 0.4 V  | tail reference of 165.2 uA (section 5)                                           |
| ss_bcs       | vco       | vbc_search                                                                    | 0.5685 V     | at most 0.4 V  | tail reference of 165.2 uA (section 5)                                           |

The loop bench at ff_wcs stopped after 69 s in its block fit. Its oscillator runs at bank codes 0, 31 and 56 (vtune 0.63 V, each kicked with 4 mA for 100 ps) decayed from 1 to 6 ns, from 0.384 to 0.368 V at code 0, 0.341 to 0.331 V at code 31 and 0.288 to 0.270 V at code 56, and the fit refuses a tank under 0.3 V as not running. The vco_start bench shows the same tank from rest: it starts at ff_wcs (start_ok = 1) but settles at 0.3608 V at code 0 and 0.2217 V at code 63 on the least tail code.

## 3. Cause of the low swing: the tail reference at -40 C

The oscillator's tail reference (ib_vco) is a copy of the beta-multiplier current less two copies of the vmid/R current. A least-squares split of the bias bench's figures at the three corners and the four crossings into a part proportional to the beta-multiplier current (v_beta over the resistor, the resistor taken from vmid over ib_cp) and a part proportional to vmid/R gives ib_vco within 6 uA at all seven, as the table below shows.

| Corner       | v_beta (V) | Beta part (uA) | vmid/R part (uA) | ib_vco from the split (uA) | ib_vco (uA) |
|--------------|------------|----------------|------------------|----------------------------|-------------|
| tt           | 0.1266     | 254.0          | -157.9           | 96.1                       | 98.65       |
| ss           | 0.1431     | 258.0          | -134.7           | 123.3                      | 124.8       |
| ff           | 0.1082     | 243.7          | -186.2           | 57.5                       | 57.73       |
| slow_cold    | 0.0998     | 178.0          | -133.3           | 44.7                       | 42.5        |
| fast_hot_low | 0.1518     | 341.2          | -168.1           | 173.2                      | 176.75      |
| ff_wcs       | 0.1020     | 188.8          | -153.2           | 35.5                       | 35.24       |
| ss_bcs       | 0.1525     | 334.3          | -163.5           | 170.8                      | 165.2       |

v_beta falls by 30% from 85 C to -40 C on ss devices, while vmid/R hardly moves, so the difference falls from 124.8 uA at ss to 42.5 uA at slow_cold. At ff_wcs the wcs resistors lower the beta part by 23% against 18% for the vmid/R part, so the difference falls from 57.7 uA at ff to 35.2 uA. The reference was balanced against the coil's Q at the signed-off corners, where the slow process is hot and the fast process is cold, and neither cold crossing is one of them. The coil's series resistance falls at -40 C (tc1 of 3.8e-3), so the coil loses no Q at the cold crossings, and the tail reference is the part that moves most.

In the loop bench at slow_cold the tank holds a steady 0.392 V (bank code 13, tail code 19) over the whole no-step run. If the swing follows the tail current, 0.6 V needs about 1.5 times the current there. A larger tail code for the group would also raise the swing at fast_hot_low and ss_bcs, which already swing 0.946 and 0.798 V in the loop.

## 4. Cause of the drift at slow_cold

In the loop bench's no-step run at slow_cold the oscillator runs at 3142.57 MHz from 12 to 22 ns, 0.17 MHz above the target, so the preset from the free run is close. vtune then rises from 0.4478 to 0.4571 V by 100 ns, and the oscillator with it to 3144.18 MHz, while the tank's swing stays at 0.392 V. The divider therefore comes earlier each cycle (-44.6 ps over ten cycles, or 1.38 MHz on average) and vtune ends 7.43 mV above its start. The model's no-step run moves vtune by 0.04 mV.

This is the effect that the note "Loop bench: vtune leaves the preset while the tank starts" (section 4) describes at ss: a run started at zero phase error moves vtune until the loop reaches the phase offset at which the pump's charge per cycle balances. The band's gain at slow_cold is 174.3 MHz/V, against 116.7 and 109.8 MHz/V at fast_hot_low and ss_bcs, so the same move of vtune gives about 1.5 times the drift in phase. The run at ss_bcs drifted by -15.44 ps and 4.56 mV, inside both rows.

The loop bench of commit b3088c3 starts both transistor runs at the preset and phase error that a three-cycle closed run gives. One `signoff sim signoff/crossings.toml loop --corner slow_cold` run of it, on a fresh clone of commit 033a240 with LOOP_JOBS=3 (schematic, 1,280 s of CPU), found the loop's phase offset at -70.25 ps (balance_ps) and drifted by -1.11 ps and 0.5635 mV, so loop_drift_phase and loop_drift_tune are met at slow_cold on that commit. That run confirms the cause. Its amplitude_lock_loop is still 0.3916 V, and every other loop row is met. Results at the crossings were not rerun on it.

## 5. The vco bench at the crossings

The vco bench is not among the benches of make crossings. It was run once at each crossing beside it, with `signoff sim signoff/crossings.toml vco --corner CROSSING -j 1` on the same clone of commit 7a4056c (schematic), and took 370, 390, 409 and 350 s of CPU at fast_hot_low, ff_wcs, slow_cold and ss_bcs. The table below gives its rows.

| Row                       | Limit         | slow_cold    | fast_hot_low | ff_wcs       | ss_bcs |
|---------------------------|---------------|--------------|--------------|--------------|--------|
| vco_low (GHz)             | at most 3.07  | not measured | 2.925        | not measured | 2.934  |
| vco_high (GHz)            | at least 3.22 | not measured | 3.556        | not measured | 3.564  |
| vco_overlap (MHz)         | at least 0    | not measured | 44.97        | not measured | 38.37  |
| amplitude_lock (V)        | at least 0.6  | not measured | 0.9997       | not measured | 0.8282 |
| amplitude_floor (V)       | at least 0.4  | 0.2737       | 0.85         | 0.2506       | 0.7078 |
| amplitude_ceiling (V)     | at most 0.8   | 0.4402       | 1.1999       | 0.4152       | 1.0204 |
| varactor_oxide_lock (V)   | at most 1.32  | not measured | 1.2797       | not measured | 1.2189 |
| varactor_oxide_search (V) | at most 1.32  | 1.0627       | 1.3121       | 1.1444       | 1.2531 |
| vbc_lock (V)              | at most 0.4   | not measured | 0.5647       | not measured | 0.4073 |
| vbc_search (V)            | at most 0.4   | 0.0284       | 0.7057       | -0.0337      | 0.5685 |

At the cold crossings the bench's reader refused 116 of the 128 points at slow_cold and 124 at ff_wcs for a swing under 0.4 V, so it printed no frequency and no lock-code figure. At the hot crossings the same reference gives 176.8 and 165.2 uA, and the tank swings up to 1.20 and 1.02 V with the base-collector junctions forward biased by up to 0.71 and 0.57 V. These are the figures of the note "Oscillator swing at the fast-hot crossing", now on the current schematics and at ss_bcs as well. The tail reference therefore moves the swing by a factor of about 3 between the cold and the hot crossings, and no single tail table holds the floor at one end and the ceiling at the other.

## 6. Fix

Not mended. The swing rows missed at the cold crossings and the ceiling and base-collector rows missed at the hot crossings have one cause, a tail reference that changes by a factor of 5 (35.2 to 176.8 uA) over the crossings. The note "Oscillator swing at the fast-hot crossing" gives an amplitude control loop as the way to hold the swing at every crossing. The drift at slow_cold needs the loop bench to start at the loop's own phase offset, which the loop bench of commit b3088c3 finds from a short closed run of its own netlist.
