# Feedback dividers: first edge after release came late at ss

## 1. Design

While en_tspc is low the two TSPC dividers hold every output high. In tspc_div2 the clock gate holds the flip-flop's clock low and a minimum nmos holds qb low. Each stage of tspc_div8 sits with its clock high (the output of the stage before it), b pulled high and a pulled low, so that the stage drives its own qb low. The chain counts down, so from the all-ones state its output falls on the 8th div_clk edge after release and rises on the 16th. tspc_div8 no longer gates its clock, because with div_half held high a gate on en_tspc would pass an edge to its first stage as the enable rose and the chain would count one edge too many.

The release error is the time of the first rising edge of div_out less 16 clock periods T after the enable. With chain delay d (from the 16th clock edge to div_out) and logic delay L, an enable that arrives at a time p after a rising clock edge gives the following errors.

| Enable arrives in | Error |
|---|---|
| the clock's low half (p from T/2 to T) | L + d - p |
| the clock's high half (p from 0 to T/2) | L + d - T - p |

In the high half the gate passes a clock edge at once, so over every phase the error spans L + d - 1.5 T to L + d - 0.5 T. The dividers bench releases its own pair of dividers at p = 0.75 T on a 1571.2 MHz clock and prints first_edge_error_ns, which is d - 0.75 T. The row release_first_edge holds it within -0.22 to 0.24 ns, which keeps the whole release within the plan's 0.7 ns for L from 0 to 0.3 ns.

## 2. Failure

The dividers bench on the first sizing of the reset (`signoff sim signoff/cutlo.toml dividers --corner ss`, not committed) read first_edge_error_ns = 0.458 ns at ss against the row's 0.24 ns. It read 0.178 ns at tt and -0.001 ns at ff.

## 3. Cause

The rising edge of div_out ripples through all four stages. In each, the rising clock pulls qb low through a stack of two 0.6 um nmos, which carries the output inverter and the stage's own input, about 4 um of gate, and then a 1.6 um pmos drives the next stage's clock. The chain delay d was 0.935 ns at ss, about 0.2 ns a stage.

## 4. Attempts

Each attempt was a hand run of a deck with the two dividers alone, on the bench's clock and enable, with 10 fF on the output (schematic). The table gives first_edge_error_ns.

| Attempt | Change | ss (ns) | tt (ns) | ff (ns) |
|---|---|---|---|---|
| none | first sizing | 0.453 | 0.171 | |
| A | qb pull-down stacks 1.2 um | 0.235 | 0.025 | |
| B | A, output pmos 2.4 um | 0.200 | 0.002 | -0.125 |
| C | qb pull-down stacks 1.6 um, output pmos 2.4 um | 0.148 | -0.033 | -0.151 |
| D | B, pmos of tspc_div2's clock inverter 1.6 um | 0.186 | -0.008 | |

Before these attempts, removing the two-inverter clock buffer that the gate of tspc_div8 had left behind took 0.045 ns off d at tt and 0.064 ns at ss.

## 5. Fix

Attempt C was taken in both cells: every qb pull-down stack (M14 and M15, and in tspc_div8 also M26, M27, M38 and M39) is 1.6 um, and every output pmos (M17, M29, M41) is 2.4 um. The clock input of tspc_div2 is unchanged, so the converter's load is too. The dividers bench (signoff sim at each corner on commit 77c07f6, schematic TSPC cells and extracted quadrature divider) then gives the figures in the table below.

| Figure | tt | ss | ff |
|---|---|---|---|
| first_edge_ns | 10.155 | 10.335 | 10.037 |
| first_edge_error_ns (row -0.22 to 0.24) | -0.029 | 0.152 | -0.146 |
| ratio_low (row 31.99 to 32.01) | 32.00101 | 32.00111 | 32.00384 |
| ratio_high (row 31.99 to 32.01) | 31.99991 | 31.99988 | 31.99995 |

At the slow-cold crossing (ss, -40 C) ratio_high is 31.9998 and first_edge_error_ns 0.179 ns. The ratios now span the first output period after release, which reads up to 1.5 ps longer than the later ones, where before they spanned a later period (31.99991 to 31.99999).
