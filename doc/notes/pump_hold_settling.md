# Slow settling of vtune in hold

## Cause

In hold the dump buffer drives the filter input through the hold switch (MX5 and MX6) while C1 charges through R1. From an empty filter the current into R1 starts at about 27 uA. The hold switch had about 1 kohm and the buffer's output about 0.8 kohm, so vtune sat tens of millivolts below the held level until C1 caught up, with the time constant R1 C1 of about 1 us. vtune took 1.7 us at tt to come within 10 mV of its held level (pump bench, schematic, before the change).

## Fix

The hold switch was widened four times (MX5 16 um, MX6 32 um, four fingers each). vtune now comes within 10 mV of its held level, counted from power-up with every node at 0 V, in 1.07 us at tt, 1.67 us at ss and 0.67 us at ff, and in 2.32 us at ss, -40 C and 1.14 V (pump bench, schematic). The ss figures are over the 1.5 us allowed for bias, hold and start-up, so the logic's sequencer must wait for it. The rest of the delay is the buffer's output resistance and the start of the bias cell, about 0.2 us at ss. A faster hold needs a stronger buffer or a switch across R1 in the filter.
