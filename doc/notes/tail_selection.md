# Oscillator tail selection

## 1. Rule

The oscillator tail code is a function of the bank code alone. Each group of eight bank codes, selected by bank[5:3], takes one tail code. The table lives in spice/tail_codes.spice as one `.param tail_groupN` line per group, because ngspice can read only SPICE syntax. The vco bench includes that file, and scripts/vco_post.tcl parses the same lines, so the table is kept in one place. The control logic must apply the code of the group that holds the bank code under trial, during the search as well as in lock.

The table below gives the tail code of each group.

| bank[5:3] | Bank codes | Tail code |
|---|---|---|
| 0 | 0 to 7 | 14 |
| 1 | 8 to 15 | 21 |
| 2 | 16 to 23 | 16 |
| 3 | 24 to 31 | 17 |
| 4 | 32 to 39 | 17 |
| 5 | 40 to 47 | 18 |
| 6 | 48 to 55 | 19 |
| 7 | 56 to 63 | 20 |

## 2. Basis

The tank swing follows the tail current times the tank's parallel resistance, which rises roughly as the square of frequency, so within a group the swing falls from the group's lowest bank code to its highest. The tail current is a vmid/R current from the bias cell, mirrored at about 0.11 mA per LSB, and it moves by about 1.5 times from ss to ff, more than the 1.35 of vmid/R alone, because the rppd temperature coefficient and the mirror add to it. The swing at a fixed bank code moves by 1.7 to 1.9 times from ss to ff. Within the codes used here the swing scales with the tail code: a change of group 1 from 19 to 21 raised its swing by the ratio 21/19 to within 2% at every corner.

The codes were chosen in this order of priority, on the vco bench with the quadrature divider as the tank's load and the switch-gate resistors in place (see the note on the oscillator's switch gates):

1. Every point of the bank sweep must keep at least 0.4 V differential peak at ss, or the vco bench rejects it and no range figure is given. Each group is set so that its least point at ss has about 5% over that floor. This sets groups 0, 2 and 4 to 7.
2. The code that locks at 3142.4 MHz must give at least 0.6 V at every corner, with about 5% over it. The lock code is 10 at ss, 25 at tt and 42 at ff, so group 1 carries 21 and group 3 carries 17.
3. Within those bounds the codes are as low as possible, to limit the swing at ff.

## 3. Results

The table below gives the swing measured by the vco bench with this table, as differential peak over every bank code and both ends of the control window, from `signoff sim signoff/cutlo.toml vco --corner CORNER` at each corner (schematic). The slow-cold and fast-hot crossings were not run with this table.

| Corner | Least swing (V) | Largest swing (V) | Lock code | Swing at lock (V) | Supply at lock (mA) |
|---|---|---|---|---|---|
| tt | 0.584 | 0.940 | 25 | 0.654 | 2.23 |
| ss | 0.424 | 0.702 | 10 | 0.677 | 2.23 |
| ff | 0.776 | 1.223 | 42 | 0.846 | 2.87 |

## 4. Limits

No table of this form holds the swing between 0.4 V and 0.8 V at every code and corner. Group 1 must carry 21 so that the ss lock code keeps 0.6 V with margin, and the same group then reaches 0.94 V at tt and 1.22 V at ff. At ff, bank code 8 and the low end of the window, the base-collector junction reaches 0.76 V forward at the peak of the swing and the highest varactor gate sits 1.56 V above vss (one 10 ns run of the vco bench deck). A tail reference that does not follow rppd, or a tail code chosen per corner from a swing measurement, would remove the excess at ff.
