# Slow settling of vtune in hold

## Cause

In hold the dump buffer drives the filter input through the hold switch (MX5 and MX6) while C1 charges through R1. From an empty filter the current into R1 starts at about 27 uA. The hold switch had about 1 kohm and the buffer's output about 0.8 kohm, so vtune sat tens of millivolts below the held level until C1 caught up, with the time constant R1 C1 of about 1 us. vtune took 1.7 us at tt to come within 10 mV of its held level (pump bench, schematic, before the change).

## Fix

The hold switch was widened four times (MX5 16 um, MX6 32 um, four fingers each). vtune now comes within 10 mV of its held level, counted from power-up with every node at 0 V, in 1.07 us at tt, 1.67 us at ss and 0.67 us at ff, and in 2.32 us at ss, -40 C and 1.14 V (pump bench, schematic). The ss figures are over the 1.5 us allowed for bias, hold and start-up, so the logic's sequencer must wait for it. The rest of the delay is the buffer's output resistance and the start of the bias cell, about 0.2 us at ss. A faster hold needs a stronger buffer or a switch across R1 in the filter.

## Tail boost of the dump buffer in hold

The dump buffer's output resistance was lowered in hold only. MF6 (36 um by 1 um, from nbn) and MB14 (72 um by 1 um, from iref) add three times the 120 uA tail current of each buffer half through the switches MF7 and MB15, which conduct while hold is high. In lock the tails are unchanged. The table below gives the time for vtune to come within 10 mV of its held level from power-up with an empty filter (hold_settle_us), before and after the change, with the offset of the held level from vmid after it (hold_error_mv). Every figure is from the pump bench on the schematic.

| Corner                | Before (us) | After (us) | Offset after (mV) |
|-----------------------|-------------|------------|-------------------|
| tt                    | 1.07        | 0.66       | -12.1             |
| ss                    | 1.67        | 1.23       | -12.2             |
| ff                    | 0.67        | 0.38       | -11.1             |
| ss, -40 C, vdd 1.14 V | 2.32        | 2.07       | -9.5              |

The ss corner now meets the 1.5 us of bias, hold and start-up, and the slow-cold crossing is still over it. The held level sits about 12 mV below vmid, against about 5 mV before the change. The cause of the larger offset was not examined, and no row covers it.

The pump rows with the change are listed below. Against the runs before the change at ss, ff and the crossing, pump_dead_zone at ff moved most (from 0.996 to 1.009), and the static rows did not move.

| Row                | tt     | ss     | ff     | ss, -40 C, vdd 1.14 V |
|--------------------|--------|--------|--------|-----------------------|
| icp_r1 (V)         | 2.224  | 2.118  | 2.329  | 2.101                 |
| pump_up_window (%) | -0.35  | -0.43  | -0.31  | -0.20                 |
| pump_dn_window (%) | -1.04  | -1.15  | -0.98  | -1.59                 |
| pump_mismatch (%)  | -0.96  | 0.95   | -1.11  | 1.26                  |
| pfd_reset (mV)     | 0.0002 | 0.0002 | 0.0002 | 0.00001               |
| pfd_min_pulse (ps) | 340    | 486    | 240    | 472                   |
| pump_gain (%)      | 94.9   | 92.3   | 96.4   | 101.3                 |
| pump_dead_zone     | 1.019  | 1.072  | 1.009  | 1.229                 |

A switch across R1 would act on the R1 C1 time constant directly, but R1 lies in the filter, which the pump cannot reach without a new port.

A hand run of the pump bench's hold transient at the slow-cold crossing (schematic, with the tail boost) shows where the remaining time goes. The filter input stays below 25 mV for the first 0.2 us while vmid and the bias come up, and reaches 0.51 V at 0.3 us. At 1 us the hold switch drops 16 mV from dump to out, while the buffer's output is only about 4 mV further from vmid than its final offset of 10 mV. With MX5 and MX6 close to threshold at -40 C and 1.14 V, the hold switch now limits the crossing, so a buffer that senses out rather than dump in hold, or a faster start of the bias cell, is the next step.
