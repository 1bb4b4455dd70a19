# Oscillator tail selection

## 1. Rule

The oscillator tail code is a function of the bank code alone. Each group of eight bank codes, selected by bank[5:3], takes one tail code. The table lives in spice/tail_codes.spice as one `.param tail_groupN` line per group, because ngspice can read only SPICE syntax. The vco and vco_start benches include that file, and scripts/vco_post.tcl parses the same lines, so the table is kept in one place. The control logic must apply the code of the group that holds the bank code under trial, during the search as well as in lock.

The table below gives the tail code of each group.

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
