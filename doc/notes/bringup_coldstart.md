# Behavioural cold start

## 1. Design

The cold start runs the bring-up code from power-up against the control logic and a behavioural loop in one ngspice transient. The deck model/coldstart.sp is filled in by model/coldstart.tcl from a model parameter dict. The loop starts with a discharged filter and every block disabled, and the run ends at a fixed stop time.

The table below lists the parts of the deck.

| Part | Model |
|---|---|
| Reference | 98.2 MHz pulse with 50 ps edges through 300 ohm |
| Power-on reset | Step at 20 ns through 300 ohm, into an adc_bridge |
| Control logic and bring-up code | d_cosim instance of the Verilator model, one input vector (rst_n, div_clk, ref_clk) and one output vector, outputs 200 ps after the edge that set them |
| Control outputs | dac_bridges with 50 ps edges, each observed output loaded with 2 fF |
| Bank code | Binary-weighted resistors from the six bank bits to one node at vdd × code / 63 |
| Oscillator | model/cutlo_vco.va, f = fmax / sqrt(1 + a × code + b × (vtune - vmid)), enabled by en_osc |
| Divider chain | adc_bridge at the wave's zero, AND gate with en_div, d_fdiv by 32 with td_div on its output, dac_bridge through 300 ohm |
| Detector | Two d_dff with a 180 ps reset AND gate, held reset while en_pfd is low |
| Pump | Currents icp_up and icp_dn scaled by the ICP code ((code + 1) × 50 uA at the fitted value for code 1) and gated by en_bias |
| Hold | 1 mS towards vmid, limited to the pump currents, while hold and en_bias are high |
| Filter | C2 on the pump output, R1 and C1 to ground, R3 to vtune, C3 and the varactor load cin on vtune |

Every XSPICE bridge and gate has its delays and loads set explicitly. The oscillator keeps the steep limited wave (gain 30) and the edge landing of the single-band model: it puts a time point 50 fs past each zero crossing and cuts the rest of the half cycle into steps of at most tmax. The tail code is carried to the result but does not change the oscillator, whose amplitude is fixed.

## 2. Logic and bring-up code

model/cosim/cutlo_cosim.v holds cutlo_ctrl and a bus master. On each falling edge of clk_logic the bus master passes the read data of the previous request to cutlo_bus_cycle (DPI) and drives the next request, so each register access takes exactly one logic cycle. The bring-up code runs as a ucontext coroutine in model/cosim/cutlo_bus.c, and each register access hands control back to the bus master. The code therefore advances with simulated time, and the run is repeatable with no threads. It starts 16 logic cycles after the reset, once the logic's reset synchronizers have released. Two more outputs mark the write of en (enable_write) and the end of the code (done).

`make cosim` compiles the C sources with gcc, builds the Verilator model with ngspice's vlnggen script, and links the shared library again with the bring-up code (Bring-up model failures, section 3).

## 3. Lock time

Lock time runs from the write of en, the first rise of enable_write, to the later of two times. The first is the last rise of the lock flag, which must be high at the end of the run. The second is the reference edge from which the phase error stays within 10 ps of its final value for every later reference cycle. The phase error is the divider's rising crossing less the reference's, both interpolated at vdd/2 on the analog nodes after their source resistors. The final value is the mean of the last 16 cycles. A missing divider edge counts as outside the band, and at least 32 cycles must follow the settling edge.

## 4. Results

The runs below used the plan's nominal values at tt (tests/cases/coldstart_nominal_tt.tcl, not a fit), the Verilator model of rtl/ at commit fe3fa58, a largest step of 160 ps, and one ngspice thread. The CPU time is ngspice's own analysis time.

| Run | fmax scale | Stop | Driver | Status | Bank | Lock flag | Settled | Lock time | Time points | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| make bringup CORNER=tt | 1 | 40 us | CUTLO_OK | locked | 28 | 19.05 us | 16.66 us | 19.05 us | 653,599 | 36 s |
| tests/coldstart.test | 1 | 30 us | CUTLO_OK | locked | 28 | 19.05 us | 16.64 us | 19.05 us | 487,736 | 27 s |
| by hand, largest step 80 ps | 1 | 30 us | CUTLO_OK | locked | 28 | 19.05 us | 16.68 us | 19.05 us | 615,871 | 40 s |
| by hand, recalibration after lock | 1 | 50 us | CUTLO_OK | locked | 27 | 36.22 us | 36.80 us | 36.80 us (to the relock) | 828,846 | 49 s |
| tests/coldstart.test | 1.15 | 16 us | CUTLO_ERR_RANGE | out_of_range | 63 | none | none | none | 236,261 | 15 s |
| by hand | 0.85 | 18 us | CUTLO_ERR_RANGE | out_of_range | 0 | none | none | none | 286,327 | 16 s |

One more run used fitted parameters at tt from a fit.tcl run of the block benches on the schematic (fmax 3.391 GHz, a 0.006842, b -0.08172, vmid 0.596 V, icp_up 100.9 uA, icp_dn 101.0 uA, td_div 709 ps), a file that is not in the repository. The table below gives its results.

| Run | fmax scale | Stop | Driver | Status | Bank | COUNT | Lock flag | Settled | Lock time | Time points | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| by hand, fitted tt parameters | 1 | 40 us | CUTLO_OK | locked | 25 | 0 | 17.75 us | 15.70 us | 17.75 us | 648,311 | 31 s |
| by hand, fitted tt parameters | 1.15 | 16 us | CUTLO_ERR_RANGE | out_of_range | 63 | +10 | none | none | none | 230,823 | 12 s |

In the runs on nominal values the enable write comes at 0.44 us, and the driver's enable call returned after 936 polls. The final phase error at tt is 0.36 ps, and vtune ends at 0.611 V. Runs from the same inputs give identical waveforms. Halving the largest step leaves the lock time unchanged to 1 ns, moves the settling edge by 0.04 us and the final phase error from +0.36 ps to -0.37 ps, a shift of the size expected from the bridges, which post the reference and divider edges to the detector at accepted time points. The recalibration run used a model built with CUTLO_BUS_RECALIBRATE=1, so that the code calls cutlo_calibrate (840 polls) and cutlo_wait_lock again after the first lock. Its search ended at code 27 with COUNT +1, where the first ended at code 28 with COUNT -1, because the target lies within a count of the tie between the two codes. In that run the phase error settled 0.58 us after the lock flag rose, so the lock time is the settling time. The corners ss and ff were not run, because no whole-bank fit (fmax, a, b) exists for them yet.

Each COUNT read by the driver agrees within one edge with the count that the fitted curve gives at vmid, 2 × f(code, vmid) / 32 × 128 / fref - 256. On nominal values code 28 gives -0.09 (read -1), code 27 gives +0.63 (read +1), code 63 at a scale of 1.15 gives +13.1 (read +13) and code 0 at 0.85 gives -19.1 (read -19). The edges therefore reach the logic's counters through d_cosim once each, with no edge lost or repeated at rejected time points.

The out-of-range case moves the oscillator's whole range with a scale on fmax, a parameter of the model deck only. At 1.15 the slowest code runs 160 MHz above the target, the search ends at code 63 with COUNT +13, and the driver's enable call returns CUTLO_ERR_RANGE after 608 polls. At 0.85 the search ends at code 0 with COUNT -19.

## 5. Use

`make bringup CORNER=tt` builds the models and runs `tclsh model/coldstart.tcl PARAMS FOLDER`, which prints the driver's results, the final state and the lock time and exits non-zero unless the driver reports CUTLO_OK with a lock time. The parameter file is tests/cases/coldstart_nominal_$(CORNER).tcl unless BRINGUP_PARAMS names another, either a Tcl dict or the model bench's JSON. With `-expect out_of_range` the command exits non-zero unless the driver reports CUTLO_ERR_RANGE.

A script calls `coldstart::run PARAMS FOLDER ?-tstop s? ?-tmax s? ?-fmax_scale x?`, which returns a dict with lock_us, flag_us, settle_us, final_ps, status, driver, steps, bank, tail, count, cpu_s, points, enable_us and vtune_end_v. The lock times are empty when the loop does not lock.
