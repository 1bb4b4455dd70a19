# Up current falling at the top of the control window

## Cause

The up sources (MU0 to MU2) drove the steering switch directly, while the down sources had cascodes. Their drain sat near vtune, so at vtune = vdd - 0.3 V they had about 0.3 V of drain-source voltage, and at W/L = 20 they were close to the edge of saturation. The reference device MV1 had its drain at vmid, so it did not see the same drop. The up current fell by 2.3% from vmid to the top of the window at ss and by 2.6% at tt, while the down current held within about 1% (pump bench, schematic, before the change). Up and down then differed by up to 4% at the top of the window.

## Fix

Each up source and the reference device MV1 now has a pmos cascode (MQ0 to MQ2 and MQV) on a shared gate bias from a diode (MB13) fed by 10 uA. The sources were widened to W/L = 80 (80 um by 1 um) so that they stay saturated with about 0.2 V across them, which leaves room for the cascode at vtune = vdd - 0.3 V. The reference and the sources now see the same drain voltage, which also brought the up current at vmid within 0.4% of the down current at tt.

The pump bench holds the result in three rows at every corner. The up and down currents at each end of the window stay within 2% of their values at vmid, and up against down stays within 2% at both ends and at vmid.

| Corner | Up, worst end (%) | Down, worst end (%) | Up against down, worst (%) |
|---|---|---|---|
| tt | -0.35 | -1.04 | -0.96 |
| ss | -0.43 | -1.15 | +0.95 |
| ff | -0.31 | -0.98 | -1.11 |

The figures come from the pump bench on the schematic, one run a corner with `signoff sim`.
