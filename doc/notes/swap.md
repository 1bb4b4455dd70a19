# Loop closing and block swap at tt

## 1. Design

The loop was first closed on behavioural blocks, and then the detector, the pump and the bias were each swapped to their transistor cells in that order. The deck template is model/behavioural_loop.sp, and the parameters detector_cell, pump_cell and bias_cell select either the cell or its stand-in. The oscillator is the Verilog-A model and the divide-by-32 is the XSPICE d_fdiv of the settling run in every stage. The filter is always the transistor loop_filter cell.

The stand-ins are as follows:

| Block | Stand-in |
|-------|----------|
| pfd | Two d_dff flip-flops reset through a d_and with 180 ps of rise delay, with dac_bridge outputs of 50 ps edges. The up and dn pulses at lock are 191 ps wide at mid-supply. |
| cp | Dump-free ideal pump of 100 uA up and 100 uA down (B-sources), with 1 Gohm from cpout to ground for the operating point. |
| bias | Ideal vmid at vdd/2, vvar0 to vvar2 at 0.5, 0.7083 and 0.9167 of vdd (the ratios of the bias ladder), and a 100 uA ideal sink on ib_cp. |

## 2. Results

Every stage starts from the preset with a 100 ps reference step and runs for 2 us. The oscillator uses its nominal parameters (f0 = 3.1424 GHz, k1 = 110 MHz/V, k2 = 0, v0 = 0.6 V), not a fit to the transistor oscillator. settle_ps is the peak-to-peak phase error over the last 20 reference cycles, and the CPU time is ngspice's total analysis time.

The figures below were given by scripts/swap.tcl at tt (`make swap`), with one ngspice run at a time.

| Stage | Transistor blocks | settle_ps (ps) | CPU time (s) | vtune at 2 us (V) |
|-------|-------------------|---------------:|-------------:|------------------:|
| behavioural | loop_filter | 2.406 | 1.5 | 0.5999 |
| pfd | loop_filter, pfd | 0.449 | 115.7 | 0.6001 |
| cp | loop_filter, pfd, cp | 0.344 | 334.7 | 0.6000 |
| bias | loop_filter, pfd, cp, bias | 0.337 | 421.2 | 0.6000 |

The loop stayed locked after every swap. The last stage holds exactly the block set of the settling run in scripts/settle.tcl.

The error is still drifting at 2 us in every stage, because the filter's zero time constant is close to 1 us. settle_ps therefore compares the stages only to about 2 ps. The behavioural stage, for example, read 4.97 ps when rerun with a 20 ps maximum step instead of 160 ps.

## 3. Failure met

The first behavioural stage crashed ngspice with a segmentation fault before any output was printed. With the ideal pump in place, ib_cp was connected only to the ideal 100 uA sink of the bias stand-in, so the node had no other element. The behavioural pump now ends ib_cp on 6 kohm to vdd as a stand-in for the pump's reference diode, and the deck runs.
