# Logic clock without a tree

## Cause

In the first run of the flow the clock tree builder found the net of clk_logic and skipped it with CTS-0105, because the flow's port buffer on the clk_logic output already sat on that net. The 103 registers of the logic clock were then driven through buffers that repair_design had placed, and no tree was balanced for them. The latest of them saw 2.70 ns of clock latency, against 0.20 ns on ref_clk.

A generated clock on a divider's own output is known to crash the tree builder of some OpenROAD versions. The installed version (26Q2) took clk_logic on the toggle flip-flop's Q pin without a fault once the buffer was gone.

## Fix

The flow buffers only the inputs (BUFFER_PORTS_ARGS = -inputs), so the Q net holds the registers, the output port and the toggle's own feedback. The tree builder then reports 104 sinks on clk_logic and builds a tree of its own, whose setup skew after routing is 0.24 ns, clock uncertainty included (report_clock_skew of the final report).
