# Logic flow set-up

## 1. Flow

The control logic (top cutlo_ctrl, the SystemVerilog of rtl/) is placed and routed by the stock OpenROAD-flow-scripts installation in $FLOW_HOME on the ihp-sg13g2 platform with the sg13g2_stdcell library. flow/config.mk is the design configuration, flow/cutlo_ctrl.sdc the constraints, and `tclsh flow/flow.tcl` (`make flow`, bench `flow` of signoff/cutlo.toml) runs `make -f $FLOW_HOME/Makefile finish` with NUM_CORES=2 and all its work under build/flow/. Synthesis reads the SystemVerilog through the flow's own slang front end (SYNTH_HDL_FRONTEND = slang, read_slang built into Yosys). Every run starts from an empty build/flow/, so no stale result can pass.

The bench then runs flow/power.tcl in OpenROAD on the final database and prints the figures below. A failed flow step, a missing tool, a missing report or an unparsed report line stops it with exit 1 and no figure. The readers of the reports have their tests in tests/flow.test.

| Figure | Source |
|---|---|
| setup_slack_ns, hold_slack_ns | worse of the slow and fast corners, from report_checks of each corner after extraction (reports/.../6_timing_slow.rpt and 6_timing_fast.rpt, written by flow/final_timing.tcl in the final step) |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | the same for each corner |
| drc_errors | violations of the detailed router's final report (5_route_drc.rpt), which must agree with the count of its last iteration in 5_2_route.log |
| antenna_violations | violating pins of the last antenna check in 5_2_route.log (check_antennas after detailed routing) |
| power_mw | total of report_power with the typical Liberty (sg13g2_stdcell_typ_1p20V_25C), the final database and its extracted SPEF |

## 2. Clocks

The constraints define three clocks.

| Clock | Source | Period (ns) | Use |
|---|---|---|---|
| ref_clk | port ref_clk | 10.183 (98.2 MHz) | reference, the logic clock's toggle flip-flop and its reset synchronizer, the lock window's falling-edge retiming |
| clk_logic | generated, ref_clk divided by 2, on the toggle flip-flop's Q pin | 20.366 (49.1 MHz) | register bus, sequencer, search, lock detector |
| div_clk | port div_clk | 8.421 (118.75 MHz) | edge counters, at 3.8 GHz over 32, the highest the search can reach |

Uncertainty is 0.2 ns for setup and 0.05 ns for hold on every clock. clk_logic is defined on the flip-flop's own output, and the tree builder of this installation builds its tree there (104 sinks) without a fault. Its output port carries the clock itself and has no output delay, which leaves it the one unconstrained endpoint.

## 3. Ports

Inputs are driven by sg13g2_buf_4 and outputs see 10 fF. The bus inputs (addr, wdata, we) have delays of 0 to 4.07 ns (a fifth of the period) against clk_logic, because the bus master runs on the clk_logic this block exports. Every output leaves a clk_logic register (tail through its enable gate), so the outputs have 0 to 4.07 ns against clk_logic too. rst_n is asynchronous. It carries a 0 ns input delay on ref_clk only as a start for its bound below. amp_high leaves amp_detect's comparator on ref_in's rising edge, which also raises clk_logic, after a regeneration time that grows as the swing nears the threshold, so it is asynchronous as well and carries the same 0 ns on ref_clk. wdata[7:3] are read by no register, so the flow leaves them unconnected inside the block.

## 4. Exceptions

Each crossing is bounded to one div_clk period (8.421 ns) of data path with `set_max_delay -ignore_clock_latency`, and its hold check is cut with `set_false_path -hold`, because hold between clocks of no fixed phase has no meaning. The bound keeps a changing bit within one sample of the receiving clock.

| Paths | Reason |
|---|---|
| from rst_n | asynchronous reset into the two stages of every reset synchronizer (cutlo_reset_sync), which release on their own clock |
| to the first stage of each edge counter's window synchronizer | search window (clk_logic) and lock window (falling ref_clk) into cutlo_sync on div_clk |
| to the first stage of the label synchronizers in the search and the lock detector | count labels (div_clk) into cutlo_sync on clk_logic |
| from the held counts of the three edge counters | a count is read by clk_logic only after its label has passed its synchronizer, at least two logic cycles after the count last changed |
| from amp_high | comparator decision into the first stage of its clk_logic synchronizer (u_amplitude.u_high), which it may reach on any clock edge |

Paths between ref_clk and clk_logic are timed as synchronous, since clk_logic is generated from ref_clk.

## 5. Corners and repair

CORNERS = slow fast, with sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, so the flow repairs and reports both. Every cell and net has a 5% derate (`set_timing_derate -early 0.95` and `-late 1.05`). HOLD_SLACK_MARGIN is 0.1 ns. The clock tree has clusters of 8 sinks at most (Liberty's fanout limit of 8) and 100 um between buffers, and is built without the default wide-spacing rule. Only inputs get port buffers. The floorplan holds 40% of the core in cells at first, placed at a density of 0.5. The routing tracks follow the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5), and global routing takes 70%, 60%, 40% and 40% of the capacity off Metal2 to Metal5. Fill uses sg13g2_fill_1 and sg13g2_fill_2 only, with no decap cells.

## 6. Power activity

The power figure rests on these switching activities, which the bench also prints:

- the data inputs (addr, wdata, we, rst_n) at 10 million transitions a second (`set_power_activity -input -density 0.01`, in transitions a nanosecond), a fifth of the logic clock's frequency and far more than a register bus written at bring-up sees
- ref_clk at 98.2 MHz, div_clk at 118.75 MHz (the top of the search, 21% above its rate in lock) and clk_logic at 49.1 MHz, from the clock definitions
- every other net as OpenSTA propagates it from those
- the outputs of tie cells held static

## 7. Results

The table below gives the figures of one run of `signoff sim signoff/cutlo.toml flow` on commit b4187e0 with a clean working tree, which took 4.1 minutes and 365 s of CPU (user plus system). Its parasitics were extracted from the routed logic by OpenRCX with the platform's rules. Three earlier runs of the same flow configuration, one of them on commit d5d91c9 (361 s), gave the same figures.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Setup slack (ns) | 3.26 | 3.84 | at least 0 |
| Hold slack (ns) | 0.36 | 0.12 | at least 0 |
| Routing DRC violations | 0 | | at most 0 |
| Antenna violations | 0 | | at most 0 |
| Power at the typical corner (mW) | 1.62 | | at most 30 |

The routed block holds 1,183 cells besides fill (174 flip-flops, 94 clock buffers and inverters, 108 buffers from timing repair) in 19,229 um2 of cell area, on a die of 240.9 um by 240.9 um.

With the amplitude calibration (commit 2d53e66), `make flow` took 1.7 minutes and 150 s of CPU and gave the figures below. The same command on a clone of commit 57aa7af, the logic before the calibration, run beside it on the same day, is the other column.

| Figure | 57aa7af | 2d53e66 | Row |
|---|---|---|---|
| Setup slack, slow and fast (ns) | 3.100, 3.740 | 3.290, 3.840 | at least 0 |
| Hold slack, slow and fast (ns) | 0.310, 0.100 | 0.310, 0.100 | at least 0 |
| Routing DRC and antenna violations | 0, 0 | 0, 0 | at most 0 |
| Power at the typical corner (mW) | 1.590 | 2.030 | at most 30 |
| Cells besides fill, flip-flops among them | 1,206, 177 | 1,321, 198 | |
| Cell area (um2) | | 21,644 | |

amp_high reaches only the first stage of u_amplitude.u_high, 0.10 ns through its input buffer against the 8.42 ns bound, 8.13 ns of slack at the slow corner (OpenSTA on the final database of commit 2d53e66). Of the 0.44 mW added, cutlo_amplitude itself takes 0.064 mW and the clock tree 0.081 mW (report_power by instance on each final database). The rest is spread over the edge counters, the search and the cells that synthesis left outside any module, whose activity OpenSTA propagates from the inputs at 10 million transitions a second and the clocks, so it moves with the netlist.

## 8. Not claimed

The flow's `make lvs` fails as installed, so no LVS of the routed logic is run or claimed. The final GDS is written by the flow but is not checked by a DRC deck, and the only DRC figure is the detailed router's own. Timing is the flow's own, with one session holding both corners. Sign-off's timing check does not run on this block, because signoff/cutlo.toml is a models configuration.
