# Behavioural cold start

## 1. Design

The cold start runs the bring-up code from power-up against the control logic and a behavioural loop in one ngspice transient. The deck model/coldstart.sp is filled in by model/coldstart.tcl from the model bench's parameter file (model_parameters.json) and the pump's output characteristic (coldstart_pump.tsv), both in the bench's folder. The loop starts with a discharged filter and every block disabled. A run to lock stops 2 us after the lock flag first rises, or at 31 us when it never rises.

The table below lists the parts of the deck.

| Part | Model |
|---|---|
| Reference | 98.2 MHz repeating PWL source with 50 ps edges, each with a corner at vdd/2, through 300 ohm |
| Power-on reset | Step at 20 ns through 300 ohm, into an adc_bridge |
| Control logic and bring-up code | d_cosim instance of the Verilator model, one input vector (amp_high, rst_n, div_clk, ref_clk, the reference last) and one output vector of 24 bits, outputs 200 ps after the edge that set them |
| Control outputs | dac_bridges with 50 ps edges, each observed output loaded with 2 fF |
| Bank code | Binary-weighted resistors from the six bank bits to one node at vdd × code / 63, read to the nearest code |
| Tail code | The same from the six tail bits to the node tcode |
| Amplitude detector | The swing is amp_scale × the parameter file's amp_tail_swing_v against the tail code (at bank code 16) × its amp_bank_ratio against the bank code, both pwl from code 0 to 63, and 0 while en_osc is low. An adc_bridge at amp_threshold_v and a d_dff on the reference's rising edge with a 300 ps clock-to-output delay give amp_high |
| Oscillator frequency | At each band's code the band's measured curve (vtune against frequency, 0 V to vdd, linear between points), at every other code fmax / sqrt(1 + a × code + b × (vtune - vmid)) |
| Oscillator and divider chain | model/cutlo_vco.va: the oscillator's phase, the divide-by-two on en_div, and the divide-by-16 held reset and high while en_tspc is low, as the cells hold it, falling 8 and first rising 16 div_clk periods after en_tspc rises, td_div on every edge, and each falling edge a tenth of a div_clk period late |
| Divider output | adc_bridge at the model's output zero; to the detector and the logic through a 26 ps buffer, and to the analog node div through a dac_bridge with 50 ps edges |
| Detector | Two d_dff with a 180 ps reset AND gate, held reset while en_pfd is low |
| Pump | The transistor pump's output current against output voltage at code 1, with up and with dn asserted, scaled by the ICP code ((code + 1) × 50 uA at code 1) and gated by en_bias |
| Hold | The same pump's current in hold against output voltage, gated by hold and en_bias |
| Filter | C2 and cout on the pump output, R1 and C1 to ground, R3 to vtune, C3 and the varactor load cin on vtune |

Every XSPICE bridge and gate has its delays and loads set explicitly. The model's output is the divider chain's output, so the oscillator itself sets no time step. A time point is put 50 fs past each edge of that output, and the rest of its half period is cut into steps of at most 1 ns. The tail code sets the model's swing and so the calibration, but not the oscillator's frequency. The cold start fails when the parameter file lacks any of the five amplitude fields, and a table that does not run from code 0 to code 63 in ascending codes fails too.

The pump's characteristic comes from one DC run of the transistor pump at the corner (xschem/cp.sch as netlisted, with its own bias cell for each of the three cases), its output swept from 0 V to vdd in 20 mV steps with up asserted, with dn asserted and in hold. The run goes through the fit's runner with the bench's header and netlist. The deck takes every point within 0.1 V of either rail and one point every 0.1 V between, because each point of a B source's pwl costs time at every Newton iteration.

## 2. Logic and bring-up code

model/cosim/cutlo_cosim.v holds cutlo_ctrl and a bus master. On each falling edge of clk_logic the bus master passes the read data of the previous request to cutlo_bus_cycle (DPI) and drives the next request, so each register access takes exactly one logic cycle. The bring-up code runs as a ucontext coroutine in model/cosim/cutlo_bus.c, and each register access hands control back to the bus master. The code therefore advances with simulated time, and the run is repeatable with no threads. It starts 16 logic cycles after the reset, once the logic's reset synchronizers have released. Two more outputs mark the write of en (enable_write) and the end of the code (done).

`make cosim` compiles the C sources with gcc, builds the Verilator model with ngspice's vlnggen script, and links the shared library again with the bring-up code (Bring-up model failures, section 3).

## 3. Figures

Lock time runs from the write of en, the first rise of enable_write, to the later of two times. The first is the last rise of the lock flag, which must be high at the end of the run. The second is the reference edge from which the phase error stays within 10 ps of its final value for every later reference cycle. The phase error is the divider's rising crossing less the reference's, both interpolated at vdd/2. The final value is the mean of the last 16 cycles. A missing divider edge counts as outside the band, and at least 32 cycles must follow the settling edge.

The release is the detector's first enable. From there to the end of the run the largest and least vtune are taken, and each later reference edge at which the detector is enabled gets a window of one reference period centred on it. A window that holds other than one divider rising edge is a cycle slip, a phase error that has wrapped by a period. The first phase error after the release is printed as well.

## 4. Cold starts of the model bench

The model bench makes four cold starts at each corner, one after another. The table below gives the runs.

| Run | Deck parameters | Stop |
|---|---|---|
| search | as fitted | 2 us after the lock flag |
| least | hold level moved so that the search ends on band_least | 2 us after the lock flag |
| two phases | oscillator phase at time zero of 2/3 and 4/3 cycles, so div_clk's phase at the release moves by a third of its period each | 2 us after the search run's release |

The bench prints the figures in the table below.

| Figure | Meaning |
|---|---|
| lock_us_search, lock_band_search | lock time and band of the search run |
| lock_us_least, lock_band_least | the same of the least run |
| hold_shift_least_mv, least_attempts | the hold level's move in the least run, and the runs made to land it |
| lock_us | the worse of the two lock times |
| release_us, release_first_ps | the search run's release and its first phase error |
| release_vtune_max_v, release_vtune_min_v, release_vtune_room_v | largest and least vtune after the release over all four runs, and vdd less the largest |
| release_slips | most slips of any run |
| release_runs | runs that the release figures cover |

The search ends on the highest code whose count at the hold level reaches 256 (the target), and one count is fref / 8, 12.3 MHz, about one band step. A scale on every frequency would land the search on the band of least bandwidth only by moving that band's lock voltage near vmid, where its gain differs. The least run therefore moves the pump's hold level instead, a parameter of the model deck alone, to where band_least runs a twentieth of a count above the target, so the loop locks on that band's own curve near its own lock voltage. The next code runs less than a count lower, so its count can still round up to 256 and the search then ends one code higher. A run that ends on another band is made again with the band a fiftieth and then a quarter of a count above the target, the bench prints the number of runs made (least_attempts), and it stops with an error when none lands. A margin that the band's curve cannot reach below vdd is skipped. The least run starts from its moved hold level, which the release figures include.

## 5. Results

The table below gives the model bench's cold starts of commit dc6e330 at each corner, on the control logic whose en_tspc holds the TSPC dividers reset from the end of the search to the release, built into the co-simulation model from that logic's own sources. The fits are the model bench's own on the schematic blocks with the extracted divider: at ss and at the slow-cold crossing from `signoff sim signoff/cutlo.toml model --corner ss` on commit 67a3024, at ff from `make model CORNER=ff` on commit 67a3024, and at tt from `make release CORNER=tt` on commit dc6e330 (design note: Cold start: release on the settling deck). The cold starts at ss, ff and the crossing were run by hand on those fits with coldstart::model_bench, one ngspice thread a run with other work on the machine. CPU is ngspice's own analysis time of the four cold starts, without the pump's DC run of about 4 to 6 s.

| Figure | tt | ss | ff | slow-cold |
|---|---|---|---|---|
| Search's band, lock time (us) | 26, 17.770 | 11, 17.770 | 45, 17.770 | 15, 17.770 |
| Band of least bandwidth, lock time (us) | 28, 17.770 | 12, 17.770 | 47, 17.770 | 15, 17.770 |
| Hold level's move, runs to land (mV, count) | 172.2, 1 | 160.3, 1 | 145.3, 1 | -17.3, 1 |
| First phase error of the search's release (ps) | 891.2 | 846.0 | 568.9 | 793.0 |
| Least and largest vtune after the release (V) | 0.5831, 0.8911 | 0.5536, 0.8657 | 0.5914, 0.9083 | 0.5257, 0.7694 |
| Slips | 0 | 0 | 0 | 0 |
| CPU of the four cold starts (s) | 50.0 | 56.6 | 65.6 | 55.1 |

Every lock time is the lock flag's, 4.94 us after the release, because the phase error settles within 10 ps of its final value earlier (13.0 to 16.9 us from the enable write at ss, ff and the crossing). The largest vtune comes from the run on the band of least bandwidth at tt, ss and ff, which starts from its moved hold level. The first phase errors after the release, 0.14 to 1.27 ns over every run at ss, ff and the crossing, are the chain's fitted delay (516 ps at ff, 1,012 ps at ss, 1,023 ps at the crossing) plus the release's phase against div_clk, up to one 636 ps period less. The CI run on commit b2d6710, on a slow day for this machine, took 41.4 s (tt), 51.7 s (ss) and 43.3 s (ff) for its one cold start.

After the merge of the logic's labelled search windows and the fit's whole-bank form from five points, `LOOP_JOBS=1 make model CORNER=tt` on commit c7bf83a locked on bands 27 and 28 at 17.77 us, with a first phase error of 453.3 ps, vtune from 0.5164 to 0.8390 V after the release and no slip (model_cpu_s 556.7). Its four cold starts took 165.6 s, 134.1 s of it in the run on band 28, where the reference's and the divider's falling edges met. With the divider's falling edge 64 ps late they took 36.8 s on the same fit with the same figures (design note: Cold start: coincident falling edges at lock).

## 6. Use

`make bringup CORNER=tt` runs `tclsh model/coldstart.tcl PARAMS FOLDER` on the model bench's fit at the corner, which prints the driver's results, the final state with amp_error, the two calibrated tail codes (on the tail bus at en_div's and en_pfd's first rise) beside the codes that the file's tables give at bank code 16 and at the final bank, the lock time and the release figures. It exits non-zero unless the driver reports CUTLO_OK with a lock time, or when a calibrated code differs from its table's. With `AMP_SCALE=0.3` the swing is scaled by 0.3 (`-amp_scale`), and the command must end with CUTLO_ERR_AMPLITUDE, amp_error and a lock time (`-expect amplitude`). The pump's table is read from coldstart_pump.tsv beside the parameter file, unless the file holds its own (key pump, rows of vout, up, dn and hold). With `-expect out_of_range` the command exits non-zero unless the driver reports CUTLO_ERR_RANGE.

A script calls `coldstart::run PARAMS FOLDER ?option value ...?` with the options -tstop, -tmax, -fmax_scale, -amp_scale, -phase, -vshift, -finish and -after, and `coldstart::model_bench PARAMS FOLDER` for the model bench's four runs.
