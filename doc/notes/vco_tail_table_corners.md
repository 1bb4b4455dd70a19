# Fixed tail table on a reference that follows temperature

## 1. Failure

With the 6-bit tail DAC and the new reference, no fixed table of tail codes holds every row of the vco bench at tt, ss and ff. The table was first rescaled so that tt keeps its swing (codes 25, 27, 27, 28, 28, 29, 28 and 28 for groups 0 to 7). On commit 0f04845 (`signoff sim signoff/cutlo.toml vco --corner C`, schematic leaves with the extracted divider) tt met every row, ss swung 0.373 V at bank code 63, so the bench refused the sweep and printed no frequency or lock figure, and ff swung up to 1.0131 V with 0.5392 V of forward base-collector voltage.

With groups 6 and 7 raised to 30 and 31 (commit dacb3b2, same command) the rows stand as the table below gives. vco_start meets both its rows at the three corners on both tables, since its least code (25) did not change.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| amplitude_lock (V) | at least 0.6 | 0.7029 | 0.5284 | 0.9170 |
| amplitude_floor (V) | at least 0.4 | 0.6094 | 0.4174 | 0.8439 |
| amplitude_ceiling (V) | at most 0.8 | 0.7619 | 0.5502 | 1.0131 |
| vbc_lock (V) | at most 0.4 | 0.2617 | 0.0723 | 0.4722 |
| vbc_search (V) | at most 0.4 | 0.2976 | 0.0749 | 0.5392 |
| bank_switch_terminal (V) | at most 1.32 | 1.3089 | 1.2025 | 1.4243 |
| vco_low, vco_high (GHz) | 3.07, 3.22 | 2.8123, 3.4146 | 2.6706, 3.2739 | 2.9595, 3.5647 |
| start_amplitude (V) | at least 0.4 | 0.6900 | 0.5081 | 0.8964 |

## 2. Cause

The former reference rose about 3 times from -40 to 85 C. The signed-off corners put the slow process at 85 C and the fast process at -40 C, so that rise carried ss's tank, which needs about twice ff's tail current, and one table served both (but no crossing, design note: Rows missed at the crossings). The new reference rises 1.66 times, as the tank's loss does, so a held code keeps its swing over temperature, and the corners now differ by process alone. At -40 C the LSB is 45.5 uA at slow_cold against 70.8 uA at ff (tail bench, design note: Oscillator tail DAC and tail reference, section 3), because the beta-multiplier current falls on wcs resistors, while the tank takes about the same current for 0.70 V at both (about 1.4 mA at DC at their calibrated codes, 34 and 20 at bank code 16). At equal code the swing at ss is therefore 0.70 to 0.72 times that at tt and at ff 1.30 to 1.37 times, against the 0.6 to 0.8 V window's ratio of 1.33 at the lock code and 2 over the sweep. The logic's calibration finds codes 35 at ss and 22 at ff at the lock code (design note: Oscillator tail DAC and tail reference, section 5).

The vco bench's lock code lies in a different bank group at each corner (9 at ss, 24 at tt, 41 at ff), but the sweep rows judge every group at every corner, so a group code that lifts ss's lock code over 0.6 V (about 31 in group 1) takes tt over 0.8 V in the same group. Every resistor of the kit moves the same way between its wcs and bcs corners, so no resistor in the beta multiplier turns the sign of the process part.

## 3. Fix

Not mended. The table keeps tt whole and the slow corner's sweep above 0.4 V, so that the bench still measures the frequency plan at ss: ss misses amplitude_lock (0.5284 V) and ff misses amplitude_ceiling, vbc_lock, vbc_search and bank_switch_terminal (the last pending before at 1.3636 V). These rows are met once the benches calibrate the tail code as the logic does, as the tail bench's calibrated codes show, and they stand in the pending list until then. The loop bench was not run on the new table.

The vco and vco_start benches now calibrate the tail code against amp_high as the logic does, and no bench reads the table. On commit d0dcc2d the vco bench meets amplitude_lock at ss (0.7560 V) and vbc_lock and vbc_search at ff (0.1901 and 0.2505 V), and amplitude_ceiling at ff (0.7034 V), but misses amplitude_ceiling at ss with 0.8366 V (design note: Calibrated vco bench at ss, swing over 0.8 V at the low bank codes). With the amp bench's calibration trial (commit 23e66d5) it misses amplitude_lock at ff with 0.5916 V (design note: Calibrated vco bench at ff, swing in lock under 0.6 V). spice/tail_codes.spice stays, because model/fit.tcl still takes its tail codes from it.
