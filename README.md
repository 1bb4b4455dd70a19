# Cutlo

Cutlo is a quadrature LO synthesizer IP for the L1 GPS receiver on IHP SG13G2. It is an integer-N charge-pump PLL that locks an HBT LC oscillator at 3142.4 MHz to a 98.2 MHz reference (N = 32) and gives the down-conversion mixer I and Q at 1571.2 MHz. Every analog block is a transistor-level circuit on the kit's devices: leaf cells are xschem schematics in xschem/, and the levels above them (vco, lo_chain, cutlo) are hand-written SPICE in spice/. The quadrature divider is also drawn, in Magic from one Tcl script in layout/, and the benches simulate its extracted netlist. The control logic is SystemVerilog in rtl/, placed and routed by the kit's stock OpenROAD flow from flow/, and the bring-up code is C in sw/. The datasheet, doc/cutlo_datasheet.pdf, is built by `make datasheet` from the sources and the record of the last sign-off run.

## 1. Block diagram

The oscillator's tank drives an HBT CML master-slave divide-by-two, whose master and slave outputs are I and Q. Each phase feeds one CML LO buffer into the mixer's 200 fF a side and one CML-to-CMOS converter. The converter on I closes the loop through two TSPC dividers, and the converter on Q is an identical dummy. The control logic, clocked at half the reference rate, enables the blocks in turn, calibrates the oscillator's tail code against an amplitude detector, searches the bank, and detects lock and loss of lock.

```
             +--------------------------------------------------------+
             |                                                        |
 ref_in --> PFD --> CP --> loop filter --vtune--> VCO ---+--> div2_cml -+--> lo_buffer I --> lo_ip, lo_in
             ^ en_pfd ^ hold, icp                  ^     |      |      +--> lo_buffer Q --> lo_qp, lo_qn
             |     bias (vmid/R currents, vvar)    |     |      +--> cml2cmos I --+
             |                                  bank, tail      +--> cml2cmos Q (dummy)
             |                                     ^                              |
             |                         cutlo_ctrl -+ (register bus)               |
             |                                     ^                              |
             +---- div_out <-- tspc_div8 <-- tspc_div2 <--------------------------+
```

The varactor is three AC-coupled pairs of the kit's RF nmos whose gates sit at staggered biases (vvar0 to vvar2, at 5/12, 3/5 and 7/8 of vdd), so their C-V transitions overlap across the control window. Each pair sits in its own isolated p-well (the kit's isolbox) with its source, drain and well on vtune, so its oxide sees the gate-to-vtune voltage alone and the top pair can be biased high in the window. The isolation n-wells sit on viso, which the bias cell takes from vdd. The LO buffers' inputs are AC coupled onto bases held about 0.3 V below vdd_cml, so no HBT of the LO chain is forward biased base to collector by the divider's swing. The pump current is vmid across an rppd resistor of the same type and width as the filter's R1, so the product Icp R1 that sets the loop gain follows only the supply. Both pump directions are cascoded. The oscillator's tail is a 6-bit DAC of about 0.08 mA per LSB at tt on a reference of twelve beta-multiplier currents less a small vmid/R current, which rises with temperature as the tank's loss does, so that a tail code calibrated at one temperature holds the swing over -40 to 85 C (doc/notes/vco_tail_dac.md). The control logic calibrates the tail code against the amplitude detector amp_detect, a peak detector on the tank with a comparator clocked by the reference, at bank code 16 before the bank search and again at the searched code (section 5). The detector is held reset by en_pfd until the logic releases hold.

## 2. Tools

The project needs these tools, which the machine image provides, and Debian's packages that .ci/run installs (gcc, Python 3 with NumPy and Matplotlib, groff, poppler-utils and img2pdf):

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with OSDI, XSPICE and d_cosim | every simulation |
| xschem | netlists of the leaf cells |
| OpenVAF | the behavioural oscillators (model/cutlo_osc.va, model/cutlo_vco.va, model/cutlo_edges.va) |
| Verilator | lint of the logic, and its co-simulation model with the C code through DPI |
| Icarus Verilog | the logic's testbench and reset test |
| gcc | the bring-up code |
| tclsh with tcltest | measurement scripts, the model and their tests |
| Python 3 with NumPy | the noise budget (model/budget.py), and Matplotlib for its plot |
| Magic 8.3 | draws the quadrature divider from layout/div2_cml.tcl |
| KLayout's Python module (`$PYTHON_EXE`) | adds EXTBlock to the divider's GDS and draws its picture |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, symbols, device generators and the npn13G2 layout cell |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys | synthesis, place and route, timing and power of the control logic (flow/) |
| GNU groff 1.23 with gropdf, pdfinfo and img2pdf | the datasheet (ms macros, tbl and pic), with the plots converted to PDF |

## 3. Set-up and commands

On a fresh machine two commands do the work:

```
make loop          # closed loop on transistors at CORNER=tt (default), 40 reference cycles
make test          # the tests of the project's own measurement code, model, logic and driver
```

The targets are listed below. Each takes `CORNER=tt|ss|ff` where it runs at one corner.

| Target | What it does |
|---|---|
| `make loop` | the loop bench's runs at the corner with 40 reference cycles in each all-transistor run; prints the loop bench's figures over those cycles, each run's phase error at its first and last reference edge, and the stepped run's settling (the time from the step until its phase error stays within 5 ps of its last value, and that value), and draws the lock transient in build/loop/CORNER/lock_transient.png (doc/loop_lock_tt.png is that plot from the make loop run on commit 15b3b3e given in Run times, section 3) |
| `make model CORNER=ss` | fits the model to short block runs at the corner, runs the linear loop, the cold start and the noise budget, and prints the model's figures |
| `make budget` | prints the noise budget by source at the corner's fit and draws its plot |
| `make bringup` | runs the C bring-up code from power-up against the behavioural loop at the corner's fit; `AMP_SCALE=0.3` scales the model's tank swing out of the calibration's reach, and that run must end with the driver's amplitude error |
| `make quad` | the fixed-seed mismatch bench at the three corners |
| `make clock_offset` | the DC offset of the divider's master clock pair with one device at area 1.1 against its hand estimate, at tt; exits 1 unless it is within 20% |
| `make corners` | the loop and every block bench at every corner, written to doc/corners.md (`BENCHES` names a subset, `JOBS=N` runs N benches side by side) |
| `make crossings` | the short benches and the loop bench at the four crossings of signoff/crossings.toml (slow-cold, fast-hot at low supply, and ff and ss devices against the other passives), written to doc/crossings.md |
| `make layout` | draws the quadrature divider in Magic, adds EXTBlock over its rppd resistors, extracts it, draws doc/div2_cml_layout.png, runs `signoff run signoff/div2_cml.toml`, and runs the quad bench (no mismatch) and the loop bench at tt on the extracted divider and on its schematic; it prints their figures side by side with the CPU time of each step, and exits 1 when a run fails or a figure is missing (`JOBS=2` runs the two loop benches side by side, `FROM=signoff` starts at a later step) |
| `make logic` | the logic's testbench and reset test |
| `make flow` | the stock OpenROAD flow on the control logic (ihp-sg13g2, sg13g2_stdcell, slow and fast corners with a 5% derate) in build/flow; prints the worse setup and hold slack of the two corners, routing DRC, antenna violations and the power at the typical corner. The sign-off runs it as the bench `flow` |
| `make datasheet` | builds doc/cutlo_datasheet.pdf with groff from the sources, the record doc/datasheet/results.tsv and the committed plots, in seconds and without simulation |
| `make record RUN='...'` | copies the figures and verdicts of build/signoff/cutlo/report.json and build/signoff/div2_cml/report.json (with the spec/values.csv beside each) into doc/datasheet/results.tsv, with the working tree's commit and RUN's description of the run |
| `make datasheet_plots` | redraws doc/tuning_curves.png and doc/lock_transient.png from the tables in doc/datasheet/ |
| `make signoff` | `signoff run` on both configurations in signoff/ |

CI (.ci/run) builds everything from source (the netlists, the divider's GDS and its extracted netlist among them), runs `make test` and `make datasheet`, and then the whole sign-off of signoff/div2_cml.toml and signoff/cutlo.toml. A bench can be run alone at one corner with `signoff sim signoff/cutlo.toml BENCH --corner tt`. The bench tail of signoff/tail.toml is run by hand, never by CI: `LOOP_JOBS=2 signoff sim signoff/tail.toml tail --corner tt` prints the tail DAC's current against code and the calibrated tail code at bank code 16 and at the lock code (doc/notes/vco_tail_dac.md).

## 4. Results

Every figure below comes from one whole sign-off run, `bash .ci/run` on a fresh clone of commit 1f9f629 beside the project with an empty HOME, unless it names another run. That run passed signoff/div2_cml.toml and met or listed every row of signoff/cutlo.toml, but exited 1 because one pending row (amplitude_lock_loop) was met and still listed and a planted fault left its row without a value. The run on the next commit, 0b22425, which mends both, exited 0 with SIGNOFF PASS for signoff/div2_cml.toml and SIGNOFF OPEN for signoff/cutlo.toml (spec 78 of 81 items, every failing item on the pending list, goals and faults 4 of 4 passed, 41.2 minutes and 13,776 s of CPU on 8 cores) and gave the same figures. The datasheet's record (doc/datasheet/results.tsv) is still that of the whole run on commit 990dbec, because the datasheet's generated tables overflow the page with the new record's rows, so the datasheet's tables do not yet carry these figures. In that run the quadrature divider is its extracted layout (4.7) in every bench that holds it (vco, vco_start, amp, quad, loop, loop_start and model) and in its own configuration. Every other block is its schematic (xschem netlists with junction areas and wire estimates), and the model's figures say so. The sign-off command holds each figure to the specification at the typical, slow and fast corners of the locked limits (tt at 1.2 V and 27 C; ss at 0.95 times every supply, 85 C, wcs passives; ff at 1.05 times, -40 C, bcs passives).

### 4.1 Oscillator

The oscillator benches run the chip's sequence. The tail code is calibrated against the oscillator's own amp_detect at bank code 16 with vtune at vmid, by the logic's binary search with one run a trial (benches/tail_search.control), the bank is searched at vmid on that code, and the tail code is calibrated again at the searched code. The vco bench then sweeps 64 bank codes at both ends of the control window on the first calibration's code and runs the searched code on the second's, with the extracted quadrature divider as the tank's load, the bias cell feeding the oscillator and its well bias, and loop_filter's R3 and C3 on vtune. The start-up bench starts codes 0 and 63 from rest on the first calibration's code. The table below gives their figures.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| Lowest oscillator frequency (GHz) | at most 3.07 | 2.800 | 2.655 | 2.950 |
| Highest oscillator frequency (GHz) | at least 3.22 | 3.395 | 3.248 | 3.554 |
| Least overlap of adjacent codes (MHz) | at least 0 | 38.33 | 28.65 | 49.56 |
| First calibration's tail code (start-up bench) | 4 to 59 | 27 | 39 | 20 |
| Tank swing at the searched code (V, differential peak) | at least 0.6 | 0.6649 | 0.7560 | 0.5916 |
| Least and largest tank swing over the sweep (V) | 0.4 to 0.8 | 0.5106 to 0.7481 | 0.5281 to 0.8366 | 0.5004 to 0.7034 |
| Largest varactor gate-to-vtune voltage, lock code and search (V) | at most 1.32 | 0.957, 0.958 | 0.916, 0.923 | 0.993, 0.997 |
| Largest forward bias of the varactor's isolation junctions (V) | at most 0 | -0.282 | -0.283 | -0.279 |
| Largest bank switch terminal voltage (V) | at most 1.32 | 1.3035 | 1.2403 | 1.3694 |
| Largest forward bias of the bank switches' junctions (V) | at most 0.3 | 0.111 | 0.109 | 0.115 |
| Largest forward base-collector voltage, lock code and search (V) | at most 0.4 | 0.2300, 0.2871 | 0.2637, 0.3146 | 0.1581, 0.2505 |
| Swing from rest at code 0, first calibration's tail code (V) | at least 0.4 | 0.7159 | 0.7709 | 0.6724 |

The swing at the searched code is missed at ff and the largest swing of the sweep at ss, and both stand in the pending list. On the oscillator's own tank the detector trips near 0.675 V at tt, 0.73 to 0.75 V at ss and about 0.62 to 0.65 V at ff, against 0.718 to 0.719 V on a driven sine, and code 0 at the top of the window swings up to 1.15 times the calibrated swing at bank code 16 (design notes: Calibrated vco bench at ss, swing over 0.8 V at the low bank codes; Calibrating vco bench). The bank switches' terminal voltage is missed at ff, where an on switch has its gate at vdd while the tank pulls its drain and source below vss.

The amp bench measures the detector's threshold on a driven sine and calibrates the oscillator against the detector as the vco bench does. The table below gives its figures.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| Detector threshold (V, differential peak) | 0.655 to 0.762 | 0.7189 | 0.7177 | 0.7193 |
| Threshold under mismatch, 30 samples, 3 sigma (V) | 0.655 to 0.762 | 0.7076 to 0.7307 | 0.6995 to 0.7328 | 0.7107 to 0.7318 |
| Calibrated swing at the searched code, vtune at vmid (V) | 0.6 to 0.8 | 0.6656 | 0.7402 | 0.6385 |
| Swing on a code held from the other end of -40 to 85 C (V) | 0.6 to 0.8 | 0.6073 to 0.7150 | 0.6438 to 0.7969 | 0.6263 to 0.6730 |
| Calibrated codes' least distance from 0 and 63 | at least 4 | 25 | 23 | 21 |
| Tail DAC step (mA) | 0.06 to 0.10 at tt | 0.0722 | | |
| Detector's largest forward base-collector voltage (V) | at most 0.4 | -0.133 | -0.080 | -0.193 |
| Detector's largest sg13_lv terminal voltage (V) | at most 1.32 | 1.234 | 1.170 | 1.299 |

At the slow-cold crossing the tank swings 0.4811 V from rest and 0.6672 V calibrated in lock (rows amp_start_slow_cold and amp_lock_swing_slow_cold), and at the fast-hot crossing at low supply the core's junctions are 0.2283 V forward in lock (amp_vbc_lock_fast_hot_low). The amp bench decides each calibration trial on the first reference edge of a 12 ns run started near the predicted swing, while the chip waits 16 reference cycles, and at ff that edge can read one code high (pending amp_trial_length).

### 4.2 LO chain, detector and pump

The table below gives the quad bench (30 fixed-seed mismatch samples, mean and 3 sigma), the divider's own configuration (signoff/div2_cml.toml, no mismatch), the dividers bench and the pump bench.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| I/Q error, 30 samples (deg) | within 2 | -0.59 to 0.78 | -0.66 to 0.99 | -0.49 to 0.58 |
| Duty cycle of I, 30 samples (%) | 48 to 52 | 49.66 to 50.40 | 49.46 to 50.66 | 49.81 to 50.21 |
| Duty cycle of Q, 30 samples (%) | 48 to 52 | 49.69 to 50.35 | 49.50 to 50.57 | 49.82 to 50.20 |
| Largest forward base-collector voltage of the divider, no mismatch (V) | at most 0.4 | 0.2723 | 0.2524 | 0.3001 |
| Largest forward base-collector voltage of the LO buffers, no mismatch (V) | at most 0.4 | 0.1905 | 0.1540 | 0.2189 |
| I/Q error of the divider alone (deg) | within 0.5 | 0.0860 | 0.1252 | 0.0503 |
| Divide ratio at 2.6 and 3.8 GHz | 31.99 to 32.01 | 32.00038, 31.99991 | 32.00114, 31.99988 | 32.00327, 31.99995 |
| Icp R1 (V) | 2.024 to 2.376 | 2.224 | 2.118 | 2.329 |
| Up, down and up against down over the window (%) | within 2 | -0.3503, -1.041, 0.9734 | -0.4271, -1.146, 1.199 | -0.3112, -0.9739, 0.8051 |
| Shortest pulse in lock (ps) | at least 200 | 339.4 | 485.0 | 239.7 |
| Charge slope from -50 to +50 ps (% of Icp) | 85 to 110 | 94.76 | 91.70 | 96.72 |
| Slope near zero over the wide slope | 0.8 to 1.25 | 1.005 | 1.076 | 1.005 |

The LO buffers' inputs are AC coupled onto bases held about 0.3 V below vdd_cml, so the divider's high output no longer forward biases the buffers' base-collector junctions (0.43, 0.39 and 0.46 V at tt, ss and ff before, DR-26). At ff, 85 C and every supply 5% low the buffers reach 0.1853 V (row vbc_buffer_fast_hot_low). The I/Q error at ss, 0.99 degree at 3 sigma, now also meets the 1 degree stretch row.

While en_tspc is low the feedback dividers hold every output high, so their first rising edge after release comes on the 16th div_clk edge. On the dividers bench's own release (whole CI run on commit 077d4db, schematic TSPC cells) the first edge comes -0.029, 0.152 and -0.146 ns from 16 periods of 1571.2 MHz at tt, ss and ff, and 0.179 ns at ss and -40 C, against the row's -0.22 to 0.24 ns (design note: first edge after release came late at ss). With one master clock device of the quadrature divider at area 1.1, a DC run of the clock pair gives 0.723 mV of offset against 0.639 mV by hand, within the 20% of DR-6 (`make clock_offset` on commit 274ebf7, kit devices).

### 4.3 Model

The model bench fits the behavioural loop to short block runs at each corner and evaluates the linear loop at every band, each with the oscillator's gain between its lock voltage less and plus 25 mV and the pump's up and down currents there, the divider delay, the pump's output capacitance and the filter's devices. The reference spur comes from the vtune ripple of the transistor detector, pump and filter at the detector's own static phase offset, where the pump's net charge per cycle is zero. The bench also runs four cold starts with the logic and the C driver (one from power-up, a second that lands on the band of least bandwidth through the model deck's hold level, and two more with the divider at other phases at the release) and the noise budget. The model's pump carries the transistor pump's output current against output voltage from 0 V to vdd, and its divider chain takes the TSPC cells' reset. The table below gives its figures (model) from the whole CI run named above, fitted to every block's schematic with the extracted divider, and they hold for the bank and tail codes that a calibration at that corner finds. Each worst figure is given with its band.

| Figure | Row | tt | ss | ff | ss, -40 C, supplies 5% low |
|---|---|---|---|---|---|
| Search's band, first and second calibrated tail codes (amplitude fit) | | 21, 28, 29 | 7, 40, 37 | 39, 21, 23 | 9, 36, 35 |
| Least phase margin (deg) | at least 50 | 60.30 (19) | 59.89 (6) | 60.18 (36) | 59.72 (9) |
| Least bandwidth (MHz) | at least 0.6 | 0.8495 (24) | 0.7613 (9) | 0.9609 (39) | 0.8129 (12) |
| Greatest bandwidth (MHz) | at most 1.5 | 1.0540 (19) | 0.9744 (6) | 1.2558 (40) | 1.0412 (9) |
| Reference spur at the LO (dBc) | at most -45 | -96.37 (19) | -95.80 (6) | -95.07 (40) | -95.99 (9) |
| Lock time from enable, both calibrations and the bank search included (us), both cold starts | at most 30 | 20.54 | 20.54 | 20.54 | 20.54 |
| vtune after the release, least and largest (V) | within 0 V and vdd | 0.585, 0.951 | 0.490, 0.827 | 0.564, 0.682 | 0.558, 0.878 |
| Cycle slips after the release | none | 0 | 0 | 0 | 0 |
| Jitter at the LO, 10 kHz to 10 MHz, estimate (ps rms) | at most 2 | 0.4547 (21) | 0.4961 (7) | 0.4327 (39) | 0.4433 (9) |

The row lock_time_slow_cold holds the last column's lock time, and the other figures of that column are not held by a row. The cold starts run both amplitude calibrations of the logic against a comparator on the fitted swing, which adds about 2.8 us to the lock time (17.77 us before). At tt a bring-up with the swing scaled by 0.3 ends with the driver's amplitude error and still locks (row amp_error_report). At the slow-cold crossing the noise budget solves its held points with a 10 Gohm shunt, because their operating point fails without one (design note: Noise budget at the slow-cold crossing). The cold start runs in Gear, since trap stalled after lock at ff (design note: Model bench at ff, cold start stalls at 18 us), and the search's cold start meets its first reference edge after the release late by the figures of the pending list (dr_35). The logic's own testbench and reset test pass (Icarus, same run): failures 0, cases 41, unknown outputs 0.

### 4.4 Closed loop

The settling runs use the behavioural oscillator and divider fitted at the corner, with the detector, pump, filter and bias as transistors. Ratio, correction, drift, power and the tank swing in lock come from two all-transistor runs of ten reference cycles, started in lock, with the detector reset until 0.5 ns before the first reference edge. A free-running start of the same netlist gives a first preset, and a three-cycle closed run from the same start gives the final preset (from its drift in phase) and the start phase (the phase error at which the pump's charge per cycle balances what the filter takes otherwise, balance_ps). Each closed run's reference is placed on the first divider edge after 12 ns of a 20 ns run with the same netlist and start, the reference held low and the detector reset, because the divider's first toggle can move by a whole LO period with a millivolt of starting vtune (DR-22). For the three-cycle run that is the free run itself. The block fit of this bench measures the search's band alone. Agreement compares the control-voltage change over those ten cycles after a 100 ps step, model against transistors. Every whole-netlist run uses KLU and Gear (design note: Loop bench, alignment run stopped in an isolation well), and every control bit reaches the netlist through 1 kOhm. The settling runs' oscillator and divide-by-32 are one Verilog-A block that gives the divider's edges (model/cutlo_edges.va), with a 640 ps largest step, 1.6 us with the step and 0.6 us without it at tt alone (design note: Settling run, CPU time). The table below gives the loop bench's figures from the whole CI run named above (schematic leaves, extracted divider).

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| Band (the search's) and the second calibration's tail code (amplitude fit) | | 20, 28 | 6, 37 | 37, 23 |
| settle_ps, 100 ps step (model oscillator and divider) | at most 2 | 0.9534 | 0.8809 | 0.9582 |
| settle_ps, no step (model oscillator and divider) | at most 0.5 at tt | 0.0067 | | |
| Divide ratio (all transistors) | 31.99 to 32.01 | 31.9998 | 31.9999 | 31.9999 |
| Correction after a 100 ps step (mV, all transistors) | at least 0.1 | 12.04 | 12.02 | 12.91 |
| Agreement, model against transistors (%) | at most 20 | 8.91 | 7.64 | 6.87 |
| Drift of the no-step run (ps, mV) | within 20 ps, 5 mV | 5.34, 0.500 | -0.63, -0.614 | 3.02, -0.363 |
| Least tank swing in lock (V) | at least 0.6 | 0.6759 | 0.6885 | 0.6951 |
| Power of the analog blocks (mW) | at most 30 at tt | 20.42 | 17.69 | 24.08 |
| Start phase error in lock, balance_ps (ps, all transistors) | | -18.46 | -39.21 | -9.04 |

The whole-netlist runs take the second calibration's code at their band from the model's amplitude fit, so the swing in lock, 0.5251 V at ss and 0.5816 V at ff on the fixed tail table, is now met at every corner (design note: Model: amplitude fit and calibrated tail codes). The drift at ff, 24.95 ps on the table's code, is 3.02 ps.

The crossings of the loop are kept on short benches: at ff, 85 C and 0.95 times every supply the whole netlist holds vtune within 5.16 mV of its preset up to the first reference edge (row start_fast_hot_low, at most 50 mV), and at ss and -40 C the settling deck starts 0 mV and 0.05 ps from its preset (rows settle_start_slow_cold and settle_start_phase_slow_cold).

### 4.5 Noise budget

The noise budget (`make budget`, model/budget.py) estimates the phase noise at the LO by source. It takes .noise of the schematic's devices at their operating points and the oscillator's impulse sensitivity from charge kicks in one transient at the lock code, and shapes each source by the fitted loop from its own injection point. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an estimate. The table below gives the estimate at tt from `make budget CORNER=tt` on a fresh clone of commit 41bf5e0, which refitted the model first (the fit of every band at tt, the search's band 26 at 0.588 V, 138.7 MHz/V, loop bandwidth 1.39 MHz, 6.8 minutes and 551 s of CPU in all), beside the figures measured in the reference paper (A Low Power Dissipation Wide-Band CMOS Frequency Synthesizer for a Dual-Band GPS Receiver, section 3, Table 1), which are given at its 3.142 GHz oscillator.

| Offset | Estimate at the LO (1571.2 MHz, dBc/Hz) | Estimate at the oscillator (dBc/Hz) | Reference paper, measured at 3.142 GHz (dBc/Hz) |
|---|---|---|---|
| 10 kHz | -113.8 | -107.8 | below -82 in band |
| 100 kHz | -114.7 | -108.7 | below -82 in band |
| 1 MHz | -114.4 | -108.4 | -112 |
| 10 MHz | -136.7 | -130.7 | |

Pump and bias noise lead in band, the filter's resistors and the oscillator near the loop bandwidth, and the oscillator above it. The reference is taken as -150 dBc/Hz at 98.2 MHz. The integrated jitter at the LO from 10 kHz to 10 MHz is 0.429 ps rms in that run, the same figure as the model bench's at tt in the whole CI run on commit 077d4db. That run predates the varactor pairs in isolated p-wells and the calibrated tail code, and the budget by source was not run again on them. The model bench's estimate at tt is now 0.4547 ps at band 21 on the second calibration's tail code 29 (4.3). doc/phase_noise.png shows the estimate by source from the same run, and doc/notes/budget_method.md gives the method and its limits. The jitter row of 4.3 runs the same program at each corner on the model bench's fit, at the search's band.

### 4.6 Crossings

The crossings are run outside CI by `make crossings`, which runs the short benches, the vco and amp benches and the loop bench of signoff/cutlo.toml at four further corners of signoff/crossings.toml: slow-cold (ss devices, -40 C, every supply 5% low, wcs passives), fast-hot at low supply (ff devices, 85 C, every supply 5% low, bcs passives), and ff and ss devices against the other corner's passives (ff_wcs at -40 C, ss_bcs at 85 C). doc/crossings.md holds every figure of its last run, on a fresh clone of commit 7a4056c with the fixed tail table, and has not been regenerated on the calibrating benches.

The calibrating benches were run at each crossing with `signoff sim signoff/crossings.toml` (schematic with the extracted divider; amp bench on commit 56cdaf5 and its working tree, vco bench on commit d0dcc2d, bias, dividers and pump on commit abc5000). The table below gives what each crossing misses there.

| Crossing | Rows missed (schematic) |
|---|---|
| slow_cold | none of the amp, vco, vco_start, bias, dividers and pump rows |
| fast_hot_low | held-code swing 0.5997 V (at least 0.6), largest swing of the vco sweep 0.8072 V (at most 0.8) |
| ff_wcs | bank switch terminal voltage 1.3654 V (at most 1.32) |
| ss_bcs | held-code swing 0.5926 V, largest swing of the vco sweep 0.8248 V |

The failing cases of the fixed table hold on the calibrated code: the swing from rest is 0.481 V at slow_cold and 0.482 V at ff_wcs, the swing in lock 0.667 V at slow_cold and 0.667 V at ff_wcs, and the core's junctions 0.228 V forward in lock at fast_hot_low. The loop and quad benches were not run at the crossings on the calibrated codes, and crossing_runs stays in the pending list.

### 4.7 Divider layout

The divider is drawn by layout/div2_cml.tcl, one Magic script that places the kit's own npn13G2 cell and Magic's generated hv MOS, rppd and MIM devices and draws every wire (doc/div2_cml_layout.png, 153 by 104 um). Each latch has three rows of eight HBTs, four of each side in the order A B B A A B B A, and the slave is the master's mirror image but for the order of its track-row base tracks and the crossing between the latches. The two tails share one row of sixteen units, A B B A repeated. The tracks of each output pair are 1.4 um apart, and a grounded shield keeps the I tracks from the Q tracks where each latch's outputs meet the other's inputs (DR-20 in doc/design_review.rst). Magic's rppd lacks the EXTBlock layer, which scripts/gds_extblock.py adds. A substrate tie under the bias mirror's nmos row keeps every part of the divider's N+Activ within 20 um of a tie (latch-up rule LU.b). The kit's deck checks that rule shape by shape, passing a diffusion shape of which any part is within reach, so scripts/latchup.py checks each part at every `make gds` and the build fails on a part out of reach (design note: Divider layout: latch-up rule LU.b on the bias row). With the tie, the whole CI run on 889b83a gives SIGNOFF PASS for signoff/div2_cml.toml, with the same area, 418.1 fF of wiring capacitance and an I/Q error of the divider alone of at most 0.1252 deg over the three corners (extracted). The benches simulate signoff's extraction (capacitance only) with each MOS's parallel fingers as one instance (scripts/merge_fingers.py), which gives the same figures as the unmerged netlist (vco bench at tt, in one pair of runs 331 s of CPU against 452 s).

The table below gives the divider's own configuration (signoff/div2_cml.toml, SIGNOFF PASS, its planted clock-stub fault caught by LVS) and a `make layout JOBS=2` run on a fresh clone of commit 2d7db92 (21.8 minutes and 2,581 s of CPU, and the same figures again on commit b2d6710), which runs the same chain at tt on the schematic and on the extracted divider. The schematic's figure for the divider alone comes from `signoff sim signoff/div2_cml.toml div2 --corner tt --schematic` on commit 129175a.

| Figure | Row | Schematic | Extracted |
|---|---|---|---|
| DRC errors and LVS | none, match | | 0, match |
| Area (um2) and wiring capacitance (fF) | | | 15,984 and 418 |
| I/Q error of the divider alone at tt, ss, ff (deg) | within 0.5 | -0.006 at tt | 0.082, 0.125, 0.046 |
| I/Q error in the LO chain, no mismatch, tt (deg) | | -0.003 | 0.089 |
| Duty cycle of I and Q, no mismatch, tt (%) | | 49.996, 49.997 | 49.996, 49.973 |
| Current from vdd_cml, LO chain, tt (mA) | | 5.628 | 5.624 |
| Least tank swing in lock, loop bench at tt (V) | at least 0.6 | 0.708 | 0.713 |

The extraction loads the divider's clock inputs with 13 fF each and 6.6 fF between them, against the schematic's 5 fF estimates, so the tank's fixed capacitor is 15 fF smaller than its first cut (DR-21). The schematic's column runs with that smaller capacitor too.

### 4.8 Control logic flow

The bench `flow` runs the stock OpenROAD flow on cutlo_ctrl (ihp-sg13g2, sg13g2_stdcell) with the slow and fast Liberty corners and a 5% derate, and reads the flow's own timing on the routed block's extracted parasitics, the detailed router's DRC count and the final antenna check. The constraints (flow/cutlo_ctrl.sdc) time the logic clock (49.1 MHz, generated from ref_clk by its toggle flip-flop), ref_clk at 98.2 MHz and div_clk at 118.75 MHz, the divider output at the top of the search (3.8 GHz over 32). The crossings between them are bounded by one div_clk period into each synchronizer's first stage, and doc/notes/flow_setup.md gives each exception with its reason. Power is OpenROAD's estimate with the typical Liberty, the data inputs at 10 million transitions a second and the clocks at their own rates. LVS of the routed logic is not run, because the flow's `make lvs` fails as installed. The table below gives the bench's figures in the whole run named above (flow).

| Figure | Row | slow | fast |
|---|---|---|---|
| Setup slack (ns) | at least 0 | 3.260 | 3.840 |
| Hold slack (ns) | at least 0 | 0.360 | 0.120 |
| Routing DRC violations | 0 | 0 | |
| Antenna violations | 0 | 0 | |
| Logic power at tt (mW) | at most 30 | 1.620 | |

The routed block holds 1,183 cells besides fill (174 flip-flops) in 19,229 um2 of cell area on a 240.9 um square die. With the logic, the total power at tt is 21.628 mW against 30 mW (goal total_power_mw, whole CI run on commit 077d4db).

After the logic gained en_tspc and its labelled search windows, the bench gives a setup slack of 3.100 ns at the slow corner and 3.740 ns at the fast one, a hold slack of 0.310 and 0.100 ns, no routing DRC or antenna violation, and a logic power at tt of 1.590 mW (flow; `signoff sim signoff/cutlo.toml flow` alone on commit 8ef4db0, 6.8 minutes of CPU, and the same figures in the whole CI run on commit 077d4db, where the total power at tt is 21.628 mW).

With the amplitude calibration, `make flow` on commit 2d53e66 gives a setup slack of 3.290 ns at the slow corner and 3.840 ns at the fast one, a hold slack of 0.310 and 0.100 ns, no routing DRC or antenna violation, and a logic power at tt of 2.030 mW, in 1,321 cells besides fill (198 flip-flops) and 21,644 um2 of cell area (150 s of CPU). The constraints bound amp_high, asynchronous into its synchronizer, as the other crossings (doc/notes/flow_setup.md). With the 20.31 mW of the analog blocks at tt (4.4), the total would be 22.34 mW against 30 mW, a sum that no sign-off run has made yet.

### 4.9 Not met or not built

Everything that is not met or not built yet stands in signoff/pending with its reason and best figure, and CI prints it. Three rows are not met. The tank's swing at the searched code is 0.5916 V at ff against 0.6 V, and the largest swing of the vco bench's sweep is 0.8366 V at ss against 0.8 V (4.1). Both come from the detector's trip point on the oscillator's own tank, which spreads from about 0.62 V at ff to 0.75 V at ss while a driven sine gives 0.718 to 0.719 V at every corner, and the window of 0.6 to 0.8 V leaves no room for that spread with the sweep's ratio of 1.15 between code 0 and bank code 16. The bank switches' terminal voltage reaches 1.3694 V at ff against 1.32 V, on which no attempt has been made yet. The swing in lock on the whole netlist, pending before, is met at every corner with the calibrated codes (4.4).

Of the review's findings on amplitude calibration, DR-27, DR-28 and DR-31 stay open with the figures above and those of the crossings (4.6), where the code held from the other end of the temperature range loses 4 to 6.5% at the hot crossings with bcs passives, and DR-29 and DR-30 are met. The core's base-collector junctions at the tail DAC's top codes, which the search's first trial visits, are far beyond 0.4 V forward (tail_top_codes), and the benches decide each calibration trial earlier than the chip does (amp_trial_length). Two findings of the earlier reviews are still open: the agreement's change with a 10 mV preset shift (DR-5) and the first comparison's error after the release (part of DR-35), each with its figures in the pending list. Of the lesser findings, the divider's clock bases at about 0.52 V differential peak and the bias cell's two converter sinks, which the self-biased converters end in a mirror input that mirrors nothing, stay open. The whole CI run on 889b83a took 20,004 s of CPU and 57.7 minutes on 8 cores on a slow day (13,656 s and 39.8 minutes on dfb4904 with the same decks), over the 10,000 s budget of a 2-core machine and the 30 minutes, and stands in the pending list as ci_cpu (doc/run_time.md section 2). The design review findings and their tests are in doc/design_review.rst, and each design failure met is described in doc/notes.

`signoff run signoff/cutlo.toml --release` was run once, on a clone of commit 94a78f6 beside the project, with make quad, model, bringup and budget beside it on the same machine (44.7 minutes). Its verdict was SIGNOFF FAIL: lock, goals (total power 21.649 mW) and faults (3 of 3) passed, and spec passed 54 of 56 items. The two items that stand between the project and SIGNOFF PASS are the rows bandwidth_high (1.5635 to 1.7144 MHz against at most 1.5, model) and amplitude_ceiling (0.8584 V at tt against at most 0.8, vco bench, schematic with the extracted divider), which a release does not take as pending. Neither carries out_of_reach in the locked limits. An earlier attempt on commit cbb18d3, with more work beside it, also lost the vco rows at ss and ff to the bench's 20-minute time-out (design note: Vco bench: time-out on a loaded machine).

## 5. Control logic and bring-up

### 5.1 Registers

The register block is a synchronous bus in the logic clock domain (addr[3:0], wdata[7:0], we, rdata[7:0]), and read data arrives one logic clock after the address. The table below gives the register map.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CTRL | R/W | 0 en, 1 cal_start (a written 1 starts a calibration and search, reads 0), 2 auto_relock | 0x00 |
| 0x1 | STATUS | R | 0 lock, 1 busy, 2 out_of_range, 3 amp_error | 0x00 |
| 0x2 | BANK | R | 5:0 bank code in use | 0x00 |
| 0x3 | TAIL | R | 5:0 tail code in use, 0 while the oscillator is off | 0x00 |
| 0x4 | ICP | R/W | 1:0 pump current code (50 to 200 uA) | 0x01 |
| 0x5 | COUNT | R | last search count less 256, signed, saturated to -128 to +127 | 0x80 |
| 0x6 | ID | R | 0x4C | 0x4C |
| 0x7 to 0xF | | R | read 0 | 0x00 |

### 5.2 Sequence

Writing en starts the logic's own order, given in the table below in logic cycles of 20.37 ns. en_div enables the CML divider, the LO buffers and the converters, and en_tspc the two TSPC dividers.

| Step | Outputs | Length |
|---|---|---|
| Bias | en_bias, bank code 16 | 12 cycles |
| Pump in hold | hold stays high, vtune settles to vmid | 128 cycles |
| Oscillator | en_osc at tail code 32 | 16 cycles |
| First calibration | tail code searched at bank code 16 | six steps of 11 cycles |
| Dividers | en_div and en_tspc | 4 cycles |
| Bank search | six trials of 74 cycles, hold high, the first calibration's tail code | 444 cycles |
| Second calibration | tail code searched at the searched bank code | six steps of 11 cycles |
| Divider reset | en_tspc low | 1 cycle |
| Release | en_tspc high, hold low and en_pfd high on one edge | until lock |

The amplitude detector (amp_detect) compares the tank's differential peak swing with its threshold (0.7 V nominal) on each rising edge of ref_in and holds amp_high until its next decision. amp_high is asynchronous to the logic clock and passes a two-stage synchronizer on it. Each calibration is a binary search of the 6-bit tail code from 32. A step applies the code under trial, waits 8 cycles (16 reference cycles) for the detector to settle and 3 more for that decision to pass the synchronizer, and a high reading clears the bit under trial. A calibration that ends at code 63 still reading low, or at code 0 reading high, sets amp_error, and code 0, which no trial reads, gets a seventh step of its own. The sequencer goes on with that code, since a low swing can still lock. amp_error is cleared when the first calibration of a sequence starts and set when either calibration fails. The code is held from the second calibration on, while the loop is closed.

Each search step waits 8 reference cycles and counts both divider edges over 128 reference cycles, and a count of 256 or more keeps the bit under trial. Each count window is labelled before it opens, and a count is taken only from a window whose opening and closing toggles both counters saw, so a step during which the divider stops reads 0. A search that ends at code 0 or 63 sets out_of_range only when its last count is 6 or more off 256, beyond the control window's reach. Every rising edge of the logic clock is a rising reference edge, and the TSPC chain's first output edge comes 16 input periods (10.18 ns) after en_tspc rises, so it falls on the next reference edge that the released detector compares. The logic's clock-to-output delay (0.66 to 1.70 ns on the routed block), the chain's own delay and the phase of div_clk at the release put that first edge 0.14 to 1.27 ns late in the model's cold starts, over the plan's 0.7 ns, and the release still keeps vtune inside the rails with no cycle slip (4.3). Restarts and cal_start end their searches the same way.

Lock is declared after 4 consecutive windows of exactly 128 divider edges, launched from the reference's falling edge. A later window of another count is loss of lock, which restarts the sequence from the hold when auto_relock is set. Lock must come within 16 windows of the release, or the sequence restarts (acquisition time-out). A restart and a written cal_start run both calibrations and the search again before the release. Consecutive failed restarts are counted, and the count clears only on enable, on a written cal_start and after 16 locked windows, never on a restart's own calibrations and search (DR-30). The fourth consecutive failed restart sets out_of_range, which stops the sequencer until the next enable.

The bank and tail codes are those of the last calibration. On a slow part, codes found at -40 C can leave the loop at 85 C locked above the control window, where the oscillator's gain and the loop bandwidth are much lower, so cal_start is written again after a large change of temperature.

The logic bench (`signoff sim signoff/cutlo.toml logic` on commit 2d53e66, Icarus on the RTL with the behavioural loop of tb/) runs the calibration on the model's fitted swing curves at tt, ss, ff, the slow-cold crossing and the fast-hot crossing at low supply (tb/cutlo_ctrl_tb.sv names the runs), and its 41 cases pass in the whole CI run of section 4. The release comes 743 cycles (15.13 us) after en_bias rises, a cycle of hand-over at each calibration's start and end included. Lock comes 20.57 us after the enable write in its power-up cases, against 17.80 us before the calibrations, and a target 40 MHz beyond code 0, which restarts four times, sets out_of_range 148.7 us after the enable write.

### 5.3 Driver

The C driver (sw/cutlo_drv.h) wraps that sequence. Its register layer is a volatile byte access at CUTLO_BASE on the chip and a DPI call in the model, so the same source serves both. Time-outs are counted in status polls. The table below gives its calls.

| Call | Action | Results |
|---|---|---|
| `cutlo_probe()` | reads ID and expects 0x4C | OK, ERR_ID |
| `cutlo_set_pump(code)` | writes ICP and reads it back | OK, ERR_ARGUMENT, ERR_READBACK |
| `cutlo_enable(auto_relock, timeout)` | writes en and waits for the sequence | OK, ERR_ARGUMENT, ERR_NO_START, ERR_RANGE, ERR_AMPLITUDE, ERR_TIMEOUT |
| `cutlo_calibrate(timeout)` | writes cal_start on an enabled block that has not stopped out of range, and waits | OK, ERR_ARGUMENT, ERR_NOT_ENABLED, ERR_NO_START, ERR_RANGE, ERR_AMPLITUDE, ERR_TIMEOUT |
| `cutlo_wait_lock(timeout)` | polls STATUS until lock on an enabled block | OK, ERR_ARGUMENT, ERR_NOT_ENABLED, ERR_RANGE, ERR_AMPLITUDE, ERR_TIMEOUT |
| `cutlo_disable()`, `cutlo_read_state()` | turn the block off, read its registers | |

CUTLO_ERR_AMPLITUDE (-8) is returned when the sequence has ended in lock with amp_error set, so the loop runs on a swing outside the detector's window. out_of_range takes precedence. amp_error keeps the previous sequence's value until the first calibration starts, so only the status that ends the sequence counts.

Bring-up calls `cutlo_probe`, `cutlo_set_pump(1)`, `cutlo_enable(1, 8192)` and `cutlo_wait_lock(8192)`, then reads the state, and it reports an amplitude error with the tail code and the side of the threshold. In the model the Verilator model of cutlo_ctrl runs this code through DPI, and ngspice co-simulates it with the behavioural loop (Verilog-A oscillator, XSPICE dividers and detector, the fitted pump and filter). The model's amplitude detector takes the swing from the parameter file's tables against the tail and bank codes (amp_tail_codes, amp_tail_swing_v, amp_bank_codes, amp_bank_ratio) and compares it with amp_threshold_v on the reference's rising edge, and the cold start fails when the file lacks them. The model bench's fit does not write them yet.

The table below gives `make bringup BRINGUP_PARAMS=tests/cases/model_parameters_tt.json` on commit 2d53e66 (model, tt, the fit of that file with the swing estimate at tt in its amplitude fields), with and without `AMP_SCALE=0.3`.

| Run | Driver result | STATUS | Bank | First and second tail codes | Lock (us) |
|---|---|---|---|---|---|
| AMP_SCALE=1 | CUTLO_OK | 0x01 | 26 | 25 and 27 | 20.54 |
| AMP_SCALE=0.3 | CUTLO_ERR_AMPLITUDE, tail 63 below threshold | 0x09 | 26 | 63 and 63 | 20.54 |

## 6. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | vco, lo_chain and cutlo, and the tail code table |
| layout/ | Magic drawing script of the quadrature divider |
| benches/ | ngspice decks of the block benches |
| rtl/ | control logic |
| flow/ | OpenROAD flow configuration, constraints and run script of the control logic |
| tb/ | the logic's testbench and reset test |
| sw/ | C bring-up code |
| model/ | Verilog-A oscillators, behavioural decks, the fit and the linear loop, the noise budget, the co-simulation wrapper |
| scripts/ | Tcl measurement and run scripts |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, their inputs and planted faults |
| doc/ | datasheet and its sources (doc/datasheet/), design review, design notes, run times and plots |

