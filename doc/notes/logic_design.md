# Control logic

## 1. Design

The control logic `cutlo_ctrl` (rtl/) is synthesisable SystemVerilog in three clock domains. The logic clock clk_logic is the reference divided by two in a toggle flop (49.1 MHz), and it clocks the sequencer, the amplitude calibration, the search, the lock detector and the register block. The divider output div_clk clocks three edge counters, two on its rising edge and one on its falling edge. One flop on the falling reference edge launches the lock window. The reset rst_n is asserted asynchronously and released through a two-stage synchronizer in each domain.

The modules are listed in the table below.

| Module | Function |
|---|---|
| cutlo_ctrl | Top: logic clock, reset synchronizers, instances, tail code output |
| cutlo_sequencer | Start-up order, calibration and search starts, phase-aligned release, lock, restarts and out_of_range |
| cutlo_amplitude | Binary search of the tail code against the synchronized amp_high, amp_error |
| cutlo_search | Binary search of the bank code, labelled count windows, count read-out, off-target check |
| cutlo_lock_detect | Lock windows of 128 reference cycles, launched on the falling reference edge |
| cutlo_edge_counter | Divider edges between two toggles of a window, behind its own synchronizer |
| cutlo_regs | Register block on the logic clock, COUNT saturation |
| cutlo_sync | Two-stage bit synchronizer |
| cutlo_reset_sync | Reset release synchronizer |

`verilator --lint-only -Wall` is clean on the whole top. Its one waiver covers wdata[7:3], which no register uses, and it carries its reason in the source.

## 2. Registers

The register block is a synchronous bus on clk_logic. A write takes effect at the clock edge where we is high. Read data is registered, so rdata holds the register of an address from the clock edge after the address is applied. The table below gives the map as built.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CTRL | R/W | 0 en, 1 cal_start (a written 1 starts both calibrations and a search, and reads 0), 2 auto_relock | 0x00 |
| 0x1 | STATUS | R | 0 lock, 1 busy, 2 out_of_range, 3 amp_error | 0x00 |
| 0x2 | BANK | R | 5:0 bank code in use | 0x00 |
| 0x3 | TAIL | R | 5:0 tail code in use, 0 while en_osc is low | 0x00 |
| 0x4 | ICP | R/W | 1:0 pump current code | 0x01 |
| 0x5 | COUNT | R | last search count less 256, signed, saturated to -128 and +127 | 0x80 |
| 0x6 | ID | R | 0x4C | 0x4C |
| 0x7 to 0xF | | R | read as 0 | 0x00 |

COUNT reads 0x80 after reset because no count has been made, and a count of 0 saturates to -128. The same reading follows a search with a stopped divider. busy is high from enable until lock, and during the calibrations, the search and the acquisition after a restart. It is low while locked, while tracking after a loss of lock with auto_relock clear, and once stopped. amp_error keeps its value through a disable and is cleared only when the first calibration of the next sequence starts.

## 3. Sequence

Reset leaves every enable low, hold high and icp at 1. Writing en = 1 starts the sequence in the order below. The waits are named constants of cutlo_sequencer and cutlo_search, counted in logic cycles of 20.37 ns.

| Step | Outputs | Wait before the next step |
|---|---|---|
| Bias | en_bias | 12 cycles (0.24 us) |
| Pump in hold | hold stays high, bank preset to 16 | 128 cycles (2.61 us), HOLD_SETTLE_CYCLES |
| Oscillator | en_osc at tail code 32 | 16 cycles (0.33 us) |
| First calibration | tail code searched at bank code 16 | 11 cycles a step (1.34 us for six) |
| Dividers | en_div and en_tspc | 4 cycles (0.08 us) |
| Search | six trials with hold high, the first calibration's tail code | 74 cycles a trial (9.04 us) |
| Second calibration | tail code searched at the searched bank code | 11 cycles a step (1.34 us for six) |
| Divider reset | en_tspc low | 1 cycle |
| Release | en_tspc high, hold low and en_pfd high on the same edge | lock after 4 exact windows |

The hold wait covers the 2.3 us that vtune needs in hold at tt to reach vmid from a discharged filter, which exceeds the 1.5 us that the plan allows for bias, hold and start-up. With a cycle of hand-over at each calibration's start and end, the release comes 743 cycles (15.13 us) after en_bias rises (logic bench on commit 2d53e66).

en_div enables the CML divider, the LO buffers and the converters, and en_tspc the two TSPC dividers, which the search needs as well. A search that ends in range drops en_tspc for one logic cycle, which resets the TSPC chain to the state whose first output edge comes 16 input periods (10.18 ns) after its release. The next logic edge raises en_tspc, releases hold and raises en_pfd together. A logic edge is a rising reference edge, so the chain's first edge falls on the next reference edge that the released detector compares, off by the logic's clock-to-output delay and the chain's own delay. Restarts and calibrations end their searches the same way. On the routed block of the flow run on commit 8ef4db0 (OpenSTA with the flow's constraints and extracted parasitics), en_tspc reaches its port 0.66 to 0.73 ns after the rising edge at ref_clk with the fast Liberty, 0.97 to 1.09 ns with the typical one and 1.52 to 1.70 ns with the slow one, within 0.05 ns of hold and en_pfd. The spread of about 1 ns over the corners is more than the plan's 0.7 ns for the whole error of the first comparison, before the TSPC chain's own delay from en_tspc is added. While en_osc is high, TAIL is the calibration's code register, and it is 0 otherwise. The code moves only during the calibrations, with hold high.

## 4. Amplitude calibration

amp_detect's comparator decides on each rising edge of ref_in and holds amp_high until its next decision. Those edges are also the logic clock's edges, and the comparator's regeneration time grows as the swing nears the threshold, so amp_high is taken as asynchronous and passes the two-stage synchronizer u_amplitude.u_high on clk_logic. Each calibration starts at code 32. A step applies its trial code and waits 11 cycles: 8 (16 reference cycles) for the tank and detector to settle, and 3 because the decision made at the 16th reference edge can miss the first synchronizer stage by one cycle and then needs two more to reach the step's reading. A high reading clears the bit under trial, and the next step sets the next lower bit. Code 0 is never tried by the six steps, so a calibration that ends there takes a seventh step at code 0.

A calibration that ends at code 63 (every reading low) or at code 0 with its own reading high sets amp_error. The sequencer goes on with that code. amp_error is cleared when a sequence's first calibration starts (at enable, at a written cal_start and at every restart) and set when either calibration of that sequence fails. The first calibration runs at bank code 16, which the search's preset sets at the end of the bias step and again as a restart's first calibration starts, and the search then runs on its code. The second runs at the searched code and ends one cycle before the divider reset.

## 5. Bank search

Each trial sets one bit, waits 4 cycles (8 reference cycles) and counts both divider edges over 64 cycles (128 reference cycles). The count is read 6 cycles after the window closes. The rising and falling counters each take the window through their own synchronizer on their own edge, so the sum resolves one edge in 256 (12.3 MHz at the oscillator). A count of 256 or more keeps the trial bit, because more capacitance lowers the frequency. The code left therefore lies between 12.3 MHz below the target and one step above it.

Each counter has its own window. When a trial applies its code, each window is set to the label that its counter last returned, and the window opens 4 cycles later. A count is used only when both labels still equalled their windows at the opening and then followed the opening and the closing toggle. A counter that missed a toggle while the divider was stopped thus sees no change before the opening, and a stopped divider reads as a count of 0, never as an old count or as part of one (design note: Divider stopped during a search step).

A search that ends at code 63 with a count of 262 or more, or at code 0 with a count of 250 or less, is off target. Code 0 is never counted by the trials, so it gets one more count of 74 cycles when the search ends there. A count 6 off the target lies beyond the control window's reach at every corner after one count of quantization, so a target that the window can still reach releases the loop (design note: Out of range within reach of the control window). A target beyond the reach but nearer than 6 counts fails by the acquisition time-out and the restart count.

## 6. Lock detection and restarts

The lock window toggles every 64 logic cycles and is retimed on the falling reference edge, so it spans exactly 128 reference cycles. In lock the rising divider edges sit on the rising reference edges, a quarter period or more from any window boundary, and the count is exactly 128. The count of the first window after release is dropped, because it began before release.

Lock is declared after 4 consecutive windows of exactly 128. Any later window of another count, or one whose count was not returned, is a loss of lock. With auto_relock set, the loss restarts the sequence (hold high, en_pfd low, the hold wait, the first calibration at bank code 16, the search and the second calibration). With auto_relock clear, the loop stays closed and lock is declared again after 4 exact windows. Lock must come within 16 windows of release, or the search restarts (acquisition time-out). The restart comes at the return of the 16th window's count, about 16.1 windows after the release (design note: Acquisition time-out).

Each loss of lock with auto_relock and each time-out is a failed restart. The count of failed restarts is cleared after 16 locked windows, on each enable and on each written cal_start, never by the calibrations and search of a restart itself (DR-30). The fourth failure sets out_of_range, as does an off-target search. out_of_range stops the sequencer with hold high and en_pfd low, and only the next enable clears it. A calibration write is ignored while stopped.

## 7. Clock domain crossings

The crossings are listed below for the logic's flow.

- Synchronizers into the logic clock: u_search.u_rise_label, u_search.u_fall_label, u_lock_detect.u_label and u_amplitude.u_high (amp_high).
- Synchronizers into div_clk: u_window in u_search_rise, u_search_fall and u_lock_rise.
- Reset synchronizers: u_ref_reset, u_logic_reset and u_reset in each edge counter.
- Held words: the count of each edge counter, read only after its label synchronizer shows the window's last toggle.

clk_logic is a generated clock of ref_clk (divide by two). window_ref in u_lock_detect is launched on the falling edge of ref_clk from a clk_logic flop, a half-cycle path. div_clk is asynchronous to the reference, and u_search_fall runs on its inverse.
