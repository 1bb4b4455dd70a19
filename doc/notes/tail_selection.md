# Oscillator tail selection

## 1. Rule

The oscillator tail code is a function of the bank code alone. Each group of eight bank codes, selected by bank[5:3], takes one tail code. The table lives in spice/tail_codes.spice as one `.param tail_groupN` line per group, because ngspice can read only SPICE syntax. The vco and vco_start benches include that file, and scripts/vco_post.tcl parses the same lines, so the table is kept in one place. The control logic applied the code of the group that holds the bank code under trial, during the search as well as in lock, until it gained the amplitude calibration (commit 2d53e66, doc/notes/logic_design.md section 4). The logic no longer reads the table, and the benches read it until the tail DAC and amp_detect are built.

The table below gives the tail code of each group on the 5-bit DAC. The table was rescaled for the 6-bit DAC, and the design note Fixed tail table on a reference that follows temperature gives its codes.

| bank[5:3] | Bank codes | Tail code |
|---|---|---|
| 0 | 0 to 7 | 17 |
| 1 | 8 to 15 | 19 |
| 2 | 16 to 23 | 18 |
| 3 | 24 to 31 | 19 |
| 4 | 32 to 39 | 19 |
| 5 | 40 to 47 | 20 |
| 6 | 48 to 55 | 19 |
| 7 | 56 to 63 | 19 |

## 2. Basis

The tail reference ib_vco is three copies of the bias cell's beta-multiplier current less two copies of its vmid/R current (see the note on oscillator stress). It is 58 uA at ff, 100 uA at tt and 127 uA at ss, against the coil's Q, which is highest at ff (-40 C) and lowest at ss (85 C). At a fixed code the swing then differs by less than 20% between the corners, and tt carries the largest. Within the codes used here the swing scales with the tail code.

The codes were chosen in this order of priority, on the vco bench with the bias cell, the quadrature divider as the tank's load and the switch-gate resistors in place:

1. Every point of the bank sweep keeps at least 0.4 V differential peak at ss, or the vco bench rejects it. The runs from rest of the vco_start bench on the least code of the table (group 0) start at both ends of the bank.
2. The code that locks at 3142.4 MHz gives at least 0.6 V at every corner with about 5% over it, on the vco bench and in the loop bench's all-transistor run in lock. The lock code is 9 at ss, 25 at tt and 43 at ff, so group 3 carries 19 and group 5 carries 20. With 18 in group 1 the loop bench at ss (band 9, vtune 0.497 V) read 0.596 V, 4.6% under the vco bench at the same vtune, so group 1 carries 19.
3. The forward base-collector voltage stays under 0.4 V and the varactor terminal voltage under 1.32 V at every point, which sets group 0 to 17 at tt and holds group 1 at 19.

## 3. Results

The table below gives the swing as differential peak over every bank code and both ends of the control window, from `signoff sim signoff/cutlo.toml vco --corner CORNER` at commit 0bb6d80 (schematic).

| Corner | Least swing (V) | Largest swing (V) | Lock code | Swing at lock (V) | Supply at lock (mA) |
|---|---|---|---|---|---|
| tt | 0.559 | 0.853 | 25 | 0.729 | 2.57 |
| ss | 0.422 | 0.686 | 9 | 0.649 | 2.83 |
| ff | 0.508 | 0.786 | 43 | 0.636 | 1.71 |

The runs from rest of the vco_start bench at bank code 0 on tail code 17 settled at 0.731 V at tt, 0.593 V at ss and 0.646 V at ff.

## 4. Limits

Group 1 must carry 19 so that the ss lock code keeps 0.6 V with margin in the whole netlist, and the same group then reaches 0.853 V at tt (bank code 8, vtune 0.9 V), 7% above the plan's 0.8 V, with 0.38 V of forward base-collector voltage and 1.29 V on the varactors. At bank code 63 the least code gives 0.38 V at ss, which is why the row start_amplitude reads the run at code 0, where the least code is the table's own.

## 5. Attempts on the swing ceiling

Group 1 must hold at most 0.8 V at tt (bank code 8, top of the window) and keep the ss lock code at 0.6 V in the loop bench, which reads about 5% below the vco bench there. The cause is given in the note on the oscillator swing ceiling. The first attempt is the code 18 of section 2. Attempts 2 and 3 were run with `signoff sim signoff/cutlo.toml vco --corner tt,ss,ff` on the schematic netlists of a working copy of commit 75ad95c with the changes named, and attempt 3 also with `LOOP_JOBS=2 signoff sim signoff/cutlo.toml loop --corner ss -j 1` on the same copy and on one of commit 5985d73. Neither change is committed.

The table below gives the changes and the tables tried.

| Attempt | Change | Tail codes, groups 0 to 7 |
|---|---|---|
| 1 | group 1 at 18 (section 2) | 18 in group 1 |
| 2 | vmid/R part of the tail reference 6.25% larger (MH2 340 um), MREF 1.74 um | 16 17 18 19 19 21 19 19 |
| 3 | tail switches MS0 to MS4 three times as wide (6 um in three fingers), MREF 1.97 um | 15 16 16 16 17 19 18 18 |

The table below gives the figures of the vco bench at tt, ss and ff, and the least swing in lock of the loop bench at ss.

| Attempt | Largest swing (V) | Swing at lock (V) | Varactor voltage, search (V) | Forward Vbc, search (V) | Least swing (V) | Loop at ss (V) |
|---|---|---|---|---|---|---|
| 1 | about 0.81 at tt | not recorded | not recorded | not recorded | not recorded | 0.596 |
| 2 | 0.7885, 0.6344, 0.6391 | 0.7499, 0.6002, 0.6054 | 1.2753, 1.1296, 1.2584 | 0.3159, 0.1530, 0.1872 | 0.5752, 0.4415, 0.4551 | not run |
| 3 | 0.7927, 0.6830, 0.7142 | 0.6757, 0.6426, 0.6760 | 1.2937, 1.1655, 1.3040 | 0.3284, 0.1888, 0.2589 | 0.5807, 0.4883, 0.5335 | 0.5987, 0.5983 |

Attempt 2 met every row of the vco bench, but its ss lock swing of 0.600 V is under the 0.629 V that the loop needs, so the loop was not run. Its lock codes were 25, 9 and 43 on tail codes 19, 17 and 21. In hand runs of the vco bench deck on the old table (bank codes 8, 9 and 43) the larger vmid/R part raised the swing at ss by only 2.3% against tt and lowered it at ff by 12.8% against tt, so no mix of the two reference currents meets group 1 and keeps the ff lock code in group 5 above 0.6 V.

Attempt 3 met every row of the vco bench and of vco_start (0.694, 0.608 and 0.600 V from rest at code 0 on tail code 15). Its lock codes were 25, 9 and 42 on tail codes 16, 16 and 19, with the varactor voltage at lock 1.2597, 1.1655 and 1.3021 V and the forward Vbc at lock 0.2507, 0.1866 and 0.2511 V. The loop bench at ss read 0.5987 V in lock (band 9, tail code 16, vtune 0.498 V), 5.3% under the vco bench at that vtune, with loop_drift_tune at 5.11 mV against 4.87 mV before. The loop bench of commit 5985d73, which starts its transistor runs in lock, read 0.5983 V with both drift rows met (0.98 ps, -0.74 mV). With MREF at 1.95 um a reduced sweep of the vco bench deck gave 0.8016 V at tt, so the two limits of group 1 meet within about 0.3%. The table of sections 1 to 3 therefore stays.
