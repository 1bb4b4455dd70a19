# Oscillator tail selection

## 1. Rule

The oscillator tail code is a function of the bank code alone. Each group of eight bank codes, selected by bank[5:3], takes one tail code. The table lives in spice/tail_codes.spice as one `.param tail_groupN` line per group, because ngspice can read only SPICE syntax. The vco bench includes that file, and scripts/vco_post.tcl parses the same lines, so the table is kept in one place. The control logic must apply the code of the group that holds the bank code under trial, during the search as well as in lock.

The table below gives the tail code of each group.

| bank[5:3] | Bank codes | Tail code |
|---|---|---|
| 0 | 0 to 7 | 13 |
| 1 | 8 to 15 | 19 |
| 2 | 16 to 23 | 15 |
| 3 | 24 to 31 | 17 |
| 4 | 32 to 39 | 16 |
| 5 | 40 to 47 | 17 |
| 6 | 48 to 55 | 18 |
| 7 | 56 to 63 | 19 |

## 2. Basis

The tank swing follows the tail current times the tank's parallel resistance, which rises roughly as the square of frequency. At tail code 20 the swing runs from 0.64 V (code 63) to 0.99 V (code 0) at tt. The tail current is a vmid/R current from the bias cell, mirrored at about 0.11 mA per LSB. It moves by 1.49 times from ss to ff (2.15 mA and 3.21 mA at tail code 20), more than the 1.35 of vmid/R alone, because the rppd temperature coefficient and the mirror add to it. The swing at a fixed bank code moves by 1.7 to 1.9 times from ss to ff.

The codes were chosen in this order of priority:

1. Every point of the bank sweep must keep at least 0.4 V differential peak at ss, or the vco bench rejects it and no range figure is given. This sets the floor of every group.
2. The code that locks at 3142.4 MHz must give at least 0.6 V at every corner. The lock code is 12 at ss, 26 at tt and 44 at ff, so group 1 carries 19 and group 3 carries 17.
3. Within those bounds the codes are as low as possible, to limit the swing at ff.

## 3. Results

The table below gives the swing measured by the vco bench with this table, as differential peak over every bank code and both ends of the control window. The last two rows are the slow-cold and fast-hot crossings, run once outside the corner set.

| Corner | Least swing (V) | Largest swing (V) | Lock code | Swing at lock (V) | Supply at lock (mA) |
|---|---|---|---|---|---|
| tt | 0.564 | 0.892 | 26 | 0.685 | 2.23 |
| ss | 0.416 | 0.662 | 12 | 0.627 | 2.03 |
| ff | 0.753 | 1.181 | 44 | 0.830 | 2.72 |
| ss at -40 C | 0.423 | 0.676 | 14 | 0.631 | 2.00 |
| ff at 85 C, supplies 5% low | 0.642 | 1.002 | 42 | 0.716 | 2.37 |

## 4. Limits

No table of this form holds the swing between 0.4 V and 0.8 V at every code and corner. Group 1 must carry 19 so that the ss lock code reaches 0.6 V, and the same group then reaches 0.89 V at tt and 1.18 V at ff. Group 5 cannot drop below 17 without a point under 0.4 V at ss, so the ff lock code reaches 0.83 V. At ff, bank code 8 and the low end of the window, the base-collector junction reaches 0.72 V forward at the peak of the swing and the highest varactor gate sits 1.19 V above vtune. A tail reference that does not follow rppd, or a tail code chosen per corner from a swing measurement, would remove the excess at ff.
