# Amp calibration bench

## 1. Design

The second part of the amp bench (benches/amp.sp) calibrates the real oscillator against its own amp_detect, as the control logic does. It loads the oscillator as the vco bench does: the bias cell, the extracted quadrature divider with its loads and wires, loop_filter's R3 and C3 on vtune, and every control bit through 1 kOhm. amp_detect is the one inside the vco subcircuit, clocked at 98.2 MHz through 300 ohm. vtune is held at vdd/2, the search's vmid (0.6 V at 1.2 V). The threshold part and the oscillator are two circuits of one deck, chosen by the parameter part in a `.if` block, because every run would otherwise pay for the other circuit's devices at each step.

Every trial of a calibration is one run at the code under trial. A current pulse of 100 ps across the tank starts it at about 0.95 of the swing that the last trial's swing per code predicts, and the detector's hold node and its filter start at the replica's level at the run's temperature (.ic), so the comparator's inputs start balanced. The first rising clock edge comes at 9 ns and is the trial's only decision, and amp_high is read at 11.99 ns. The swing is the largest differential peak of v(tp) - v(tn) from 7 to 12 ns. A high reading clears the bit under trial, from 32 down, as in rtl/cutlo_amplitude.sv. These steps are in benches/tail_search.control, which the vco bench can include as well.

The table below gives the bench's steps in order at one corner.

| Step | Runs | Length of each (ns) |
|---|---|---|
| DC operating points at tail codes 0 and 32, bank code 16 | 2 | |
| First calibration at bank code 16 | 6 | 12 |
| Codes 0 and 63 from rest on the first calibration's code | 2 | 14 |
| Bank search at vdd/2 on the first calibration's code | 6 | 4.5 |
| Second calibration at the searched code | 6 | 12 |
| Calibration at the other end of -40 to 85 C, at the corner's process and supply | 2 to 16 each | 12 |
| Held code at the other end | 2 | 12 |

A run from rest starts at tail code 0 with en high, and the code's bits rise at 0.2 ns with no kick (design note: Amp bench, no operating point with the oscillator disabled at -40 C). It has started when it swings at least 0.1 V over its last 2 ns, and that swing is the figure.

Each step of the bank search measures the frequency over eight cycles of rising zero crossings from 1.5 ns and keeps the bit under trial at 3142.4 MHz or more. The logic counts both divider edges over 128 reference cycles, one count for each 12.275 MHz, so a frequency at or above 3142.4 MHz always counts 256 or more and one under 3130.1 MHz always counts less. Between the two the count depends on the window's phase, and the chip may keep the bit either way. search_margin_mhz gives the least distance of a step's frequency from 3142.4 MHz, and a step inside that band is named in section 2.

The calibration runs only at enable, so a code is held while the temperature moves. The bench sets the temperature with `option temp` after each reset, because a reset restores the deck's own temperature (benches/tail_search.control takes cal_temp for this). A calibration at the corner's own temperature is the second one. At the other end the bench walks one code at a time from the second calibration's code to the largest code that reads low. Since the reading rises with the code, that is the code that the search would find, in one run more than the code moves. The coil's resistance at the operating point (tc1 of 3.8e-3/K) gives the temperature that reached the circuit, and the DAC's current at code 32 shows it in the devices: at tt it reads 1738.5 uA at -40 C and 2803.2 uA at 85 C, against 1738 and 2799 uA from the tail bench (design note: Oscillator tail DAC and tail reference, section 3).

The DAC step is the oscillator's supply current at tail code 32 less that at code 0, over 32, at DC and bank code 16. At tt it reads 72.24 uA, and the tail bench's collector current at code 32 gives 72.19 uA.

## 2. Figures

The table below gives the figures (schematic leaves, extracted divider) from `signoff sim signoff/cutlo.toml amp --corner C -j 1` on the working tree of commit c839be0 for tt and ss, whose deck differs from the final one only in the start criterion and the hold node's level in the held runs (neither moves a swing or a code), and RUNS_FF for the others. The slow-cold and fast-hot-low columns are the rows' `at` runs on ss and ff, which are those crossings, and the ff_wcs and ss_bcs columns come from `signoff sim signoff/crossings.toml amp --corner C --at temp=T -j 1`.

TABLE

## 3. Trial length

TRIAL

## 4. Run time

CPU

## 5. Planted fault half_tail

HALF

## 6. Runs not made

OPEN
