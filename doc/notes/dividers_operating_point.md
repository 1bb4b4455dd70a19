# Divider bench operating point failed with the dividers enabled

## Cause

The first dividers bench held en high on tspc_div2 and tspc_div8 from t = 0. At the operating point the converter output (div_clk) sits near mid-rail, so every clocked device in a TSPC flip-flop conducts, and the three inverting stages from qb back to qb form a ring. Its only DC solution is an unstable balance point, and ngspice failed at tt with "Transient op failed, timestep too small". Every node of the deck read nan, the bias cell included, so the failure looked like a bias or divider fault at first. The same deck without the two TSPC cells converged.

## Fix

The bench drives the enable of the feedback dividers (en_div) low for the first 2 ns and raises it once the converter toggles, which is the start-up order of the chip (oscillator, then dividers). With en low the clock gate holds the internal clock low and a PMOS holds qb high, so every node of the flip-flop has a static value at the operating point. The operating point then converges at tt, ss and ff. Any deck that enables a TSPC cell at t = 0 from a converter output can meet the same failure.

## Start-up edge

The dividers leave reset on the first rising edge of div_clk after en_div, so the first div_out edge comes early. At ss it arrived at 3.1 ns and a ratio window that began at 3 ns read 31.74. The bench now takes its first edge after 5 ns, which lies between that start-up edge and the first regular edge (10.4 ns at 3.8 GHz) at every corner.
