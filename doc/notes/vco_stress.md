# Oscillator device stress

Every figure in this note comes from the vco bench on the schematic netlists, `signoff sim signoff/cutlo.toml vco --corner CORNER`, unless it names another run.

## 1. Failure

With the bias cell feeding the oscillator, the kit's RF model on the varactors, the coil's temperature coefficient and the corner supplies in force (see the notes on the bench supplies and the varactor RF model), the first 33 points of a run at ff on commit a4071cf with these repairs made (build/sim/osc/vco_ff_base) gave 1.43 V of tank swing in bank group 1, 1.73 V between the top varactor gate and vss, and 0.91 V of forward base-collector voltage on the core's HBTs. The sg13_lv limit is 1.32 V. At ss the same run gave 0.35 V in group 0, below the sweep's 0.4 V floor.

## 2. Cause

The swing is the tail current times the tank's parallel resistance. The tail reference was the bias cell's vmid/R current, which is 84.5 uA at ss and 116.6 uA at ff (1.38 times). The coil's series resistance follows TopMetal2 (3800 ppm/K), so its Q is 1.64 times higher at -40 C than at 85 C, and with the passives and HBTs the parallel resistance at a fixed code is 1.8 to 1.9 times higher at ff than at ss. Both spreads add, so the swing at one code moved by 2.7 times from ss to ff.

The varactor gate sits at its tap plus the coupled swing. The top tap was 11/12 of vdd (1.155 V at ff), and with the varactor in depletion about 0.9 of the single-ended swing reaches the gate, so the gate-to-bulk voltage exceeded 1.32 V at any swing above about 0.4 V at ff.

The forward base-collector voltage is vbase less vdd_osc plus about 1.7 times the single-ended swing, with vbase at 0.776 of vdd_osc.

## 3. Fix

1. Tail reference: ib_vco is three copies of the beta-multiplier current less two copies of the vmid/R current (MB5, MH2 and MH3 in the bias cell). The beta-multiplier current is nearly flat over the corners (12.8, 12.6 and 12.2 uA at ss, tt and ff), so the difference rises with temperature and falls with vdd: 126.7 uA at ss, 99.6 uA at tt and 58.1 uA at ff (transient runs of the bias cell, hand deck). It follows the coil's Q, and the swing at a fixed code now differs by less than 20% between the corners. The other sinks of the bias cell are unchanged.
2. Varactor taps: 1/2, 2/3 and 3/4 of vdd (vmid, vmid + 0.2 V and vmid + 0.3 V at 1.2 V), so the top gate sits at 0.945 V at ff.
3. Base drive: vbase is 0.74 of vdd_osc (R3 12.74 um, R4 36.26 um), and the base coupling capacitors C1 and C2 are 11 um square instead of 16 um, so a smaller part of the swing reaches the bases. In hand runs of the vco bench deck at tt (bank code 8, vtune 0.9 V, tail code 19, vbase at 0.75 of vdd_osc) the forward base-collector voltage fell from 0.426 V to 0.392 V with the smaller capacitors. The lower base costs about 4% of the tail current at ss, because the tail switches and mirrors have less headroom, and the smaller capacitors about 3% of the swing at ss. The base bias was first set to 0.75 of vdd_osc, on which the whole netlist found no operating point at ss (see the note on that failure).
4. The tail table was chosen again (see the note on tail selection).

## 4. Results

The table below gives the figures of the vco bench at commit 0bb6d80. Lock is the bank code that holds 3142.4 MHz nearest mid-window, search is every bank code at both ends of the control window. Stress figures are the largest over each point's counting interval.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest frequency (GHz) | 2.812 | 2.663 | 2.964 |
| Highest frequency (GHz) | 3.437 | 3.277 | 3.594 |
| Least overlap (MHz) | 42.4 | 31.7 | 54.4 |
| Lock code | 25 | 9 | 43 |
| Swing at lock (V) | 0.729 | 0.649 | 0.636 |
| Least swing (V) | 0.559 | 0.422 | 0.508 |
| Largest swing (V) | 0.853 | 0.686 | 0.786 |
| Varactor terminal voltage at lock (V) | 1.262 | 1.144 | 1.269 |
| Varactor terminal voltage over the search (V) | 1.291 | 1.146 | 1.309 |
| Forward base-collector voltage at lock (V) | 0.294 | 0.188 | 0.208 |
| Forward base-collector voltage over the search (V) | 0.380 | 0.192 | 0.323 |

The largest varactor voltage is between the top gate and vss at the high end of the window, in bank group 1 at every corner, and so is the largest forward base-collector voltage at tt and ff. The plan's 0.8 V ceiling is exceeded at tt only, by 53 mV in group 1 (see the note on tail selection). The crossings are described in the note on the oscillator swing at the fast-hot crossing.
