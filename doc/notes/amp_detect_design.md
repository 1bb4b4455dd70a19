# Amplitude detector (amp_detect)

## 1. Design

amp_detect tells the control logic whether the tank's differential peak swing is above a threshold of about 0.72 V. The logic's tail calibration applies a code, waits 16 reference cycles, samples amp_high and clears the bit when it reads high, so the calibrated swing lies up to one tail step (about 3.5% near 0.7 V) under the threshold. The cell is placed inside the vco subcircuit with clk on ref_in and en on en_osc.

The detector is three npn13G2 emitter followers a side, whose bases take tp and tn through 0.5 pF coupling capacitors (CCP, CCN) and sit at a bias tap vb_det through 25 kohm. Their common emitter vdet holds the peak on 1 pF (CH) against a 7 uA sink. A follower that conducts only near its peaks must carry a peak current sqrt(2 pi a / VT) times its mean, so vdet settles (VT/2) ln(2 pi a / VT) under the peak less the Vbe of the mean current, where a is the swing of one side.

The replica is sixteen npn13G2 followers with their bases on a second tap vb_rep and no swing, on 2 uA, which is 9.3 times less current per device than the detector's mean. Its emitter vrep therefore sits VT ln 9.3 higher than a replica at the detector's density would. The comparator trips when vdet equals vrep, which happens at a half swing

a = 0.32 Vbe(QX) + (VT/2) ln(2 pi a / VT) + VT ln 9.3,

where 0.32 Vbe(QX) is the voltage between the two taps. The taps divide the Vbe of the diode QX (two npn13G2 on 20 uA) by R1, R2 and R3 (92, 64 and 44 kohm of rppd), so by hand the first term falls with temperature at about 0.35 mV/K and the two others rise by about as much. The sum is a fraction of a bandgap voltage, and the Vbe of the detector and replica and its temperature drift cancel between them. Because the droop and the density term are both taken into the balance, the replica runs at a lower current density than the detector, not at the same one.

The comparator is a preamp, two followers and a clocked latch. The preamp is an hv pmos pair (80 um2 a device) on 30 kohm rppd loads with a gain of 4.1, whose inputs are the hold nodes through 10 kohm filters. Two hv pmos followers lift its outputs to about 1.1 V, where a StrongARM latch with an hv nmos input pair decides on clk's rising edge. Its outputs set or reset a latch of two cross-coupled inverters, which holds amp_high until the next decision. The preamp keeps the latch's kick off the hold nodes and divides the offset of all that follows it.

With en low, the clock stops at a NAND, the output latch is cleared, both bias mirrors are off, and the threshold string is opened at vdd_osc and grounded, so every base of the cell sits at vss and the cell draws no static current. The bias is a 70 kohm rppd into a diode-connected hv nmos (about 10 uA), which only ratios reach the threshold. Every device that touches the 1.5 V domain is sg13_hv or npn13G2, and sg13_lv devices are used only in the clock gate and the latches on vdd.

## 2. Ports

The cell is `.subckt amp_detect vdd_osc vdd vss tp tn clk en amp_high`. The table below gives its ports.

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd_osc | supply | 1.5 V | detector, replica, reference, preamp and followers |
| vdd | supply | 1.2 V | clock gate, latch and output latch |
| vss | supply | | ground |
| tp, tn | input | 1.5 V | tank, common mode at vdd_osc, AC coupled inside the cell |
| clk | input | 1.2 V | reference clock (ref_in), decisions on its rising edge |
| en | input | 1.2 V | enable (en_osc), high to run |
| amp_high | output | 1.2 V | high while the last decision found the swing above the threshold |

## 3. Threshold

### 3.1 Corners and crossings

The amp bench (benches/amp.sp) drives tp and tn with a differential sine at 3142.4 MHz about vdd_osc through 200 ohm a side, clocks the cell at 98.2 MHz through 300 ohm, and bisects the drive in ten trials of 34.5 ns. Each trial reads amp_high with the clock low after its third decision, and the threshold is the mean of the measured swings at tp and tn of the last high and low trials. The table below gives the threshold from `signoff sim signoff/cutlo.toml amp --corner tt,ss,ff --samples 0` and `signoff sim signoff/crossings.toml amp --corner slow_cold,fast_hot_low,ff_wcs,ss_bcs --samples 0`, run on the working tree of commit bbf8d8b (schematic).

| Corner | Threshold (V) |
|---|---|
| tt | 0.7189 |
| ss (85 C, supplies 5% low, wcs) | 0.7178 |
| ff (-40 C, supplies 5% high, bcs) | 0.7193 |
| slow_cold | 0.7200 |
| fast_hot_low | 0.7108 |
| ff_wcs | 0.7269 |
| ss_bcs | 0.7061 |

Row amp_threshold holds 0.655 to 0.762 V at tt, ss and ff. Its limits leave the calibrated swing within 0.6 to 0.8 V after one tail step (3.5%) under the threshold and 5% of drift either way for a code held from -40 to 85 C.

### 3.2 Supply, temperature, process and frequency

Each run of the table below changes one condition from tt (1.2 V, 1.5 V, 27 C) on the same commit, with `signoff sim signoff/cutlo.toml amp --corner tt --samples 0 --at ...`, or with `--corner ss,ff --at temp=27 --at vdd=1.2 --at vdd_osc=1.5` for process. The frequency runs are the bench's tt deck from signoff sim run by hand with the drive's frequency changed.

| Condition | Threshold (V) | Change from tt (mV) |
|---|---|---|
| tt | 0.71893 | |
| vdd_osc 1.425 V | 0.71661 | -2.3 |
| vdd_osc 1.575 V | 0.72124 | +2.3 |
| vdd 1.14 V and 1.26 V | 0.71893 | 0.0 |
| -40 C | 0.71946 | +0.5 |
| 85 C | 0.71608 | -2.9 |
| ss MOS, wcs passives and HBT, 27 C | 0.72292 | +4.0 |
| ff MOS, bcs passives and HBT, 27 C | 0.71706 | -1.9 |
| Drive at 2.8 GHz | 0.71939 | +0.5 |
| Drive at 3.5 GHz | 0.71894 | 0.0 |

The threshold moves by 0.32% for 5% of vdd_osc, through QX's current, and not at all with vdd. It is flat within 3.4 mV from -40 to 85 C, with the curvature of a bandgap, and the HBT's process spread moves it by the 0.32 fraction of QX's Vbe spread. The crossings that pair ff or ss devices with the other passives and HBT give the extremes of 3.1 (0.706 and 0.727 V).

### 3.3 Mismatch

Thirty fixed-seed mismatch samples at each corner (`signoff sim signoff/cutlo.toml amp --corner C --samples 30 -j 2`, commit bbf8d8b, schematic) gave the spread in the table below.

| Corner | Mean (V) | Sigma (mV) | Least and largest sample (V) | Mean less and plus three sigma (V) |
|---|---|---|---|---|
| tt | 0.7196 | 4.77 | 0.7089, 0.7278 | 0.7053, 0.7339 |
| ss | 0.7171 | 6.22 | 0.7031, 0.7272 | 0.6984, 0.7357 |
| ff | 0.7209 | 3.96 | 0.7134, 0.7275 | 0.7090, 0.7328 |

Hand runs of a prototype of the same detector without the comparator put about 1.7 mV of sigma in the detector's HBTs, 1.2 mV in the divider, 1.0 mV in the replica, 0.9 mV in QX and 0.7 mV in the sinks, and the comparator's offset (0.93 mV at its inputs in a DC test) counts about twice in swing. Each sample costs about 48 s of CPU, so 30 samples take 24 to 27 minutes of CPU a corner (1,501, 1,625 and 1,620 s for the 31 runs at tt, ss and ff) and about 79 minutes for the three corners. That is far above a few minutes, so the configuration holds no mismatch row for the threshold.

### 3.4 Calibrated swing

Over the corners and crossings the threshold spans 0.706 to 0.727 V, and three sigma of mismatch adds at most 19 mV (ss). A calibration with one tail step of 3.5% under a threshold of 0.687 to 0.746 V leaves the swing within 0.663 to 0.746 V, so a code held over temperature keeps 0.6 to 0.8 V while the swing drifts by no more than 9.5% down or 7.2% up.

## 4. Tank loading

benches/amp_load.sp runs two oscillators side by side at tt, each as the vco_start bench builds it (bank code 23, 0.58 V of vtune, tail code 18, the divider's inputs and 15 fF of wire on the tank), with amp_detect on the first tank only, and an AC run of the cell's input at its operating point. The table below gives its figures (`ngspice -b amp_load.sp` in benches/ with the kit's .spiceinit, commit 20d8da5, schematic).

| Figure | With amp_detect | Without |
|---|---|---|
| Tank swing, differential peak (V) | 0.6487 | 0.6667 |
| Oscillator frequency (MHz) | 3148.9 | 3166.7 |
| Capacitance of tp or tn at 3142.4 MHz (fF) | 19.3 | |
| Parallel resistance of tp or tn at 3142.4 MHz (kohm) | 25.7 | |

The cell lowers the swing by 2.7% and the frequency by 17.8 MHz (0.56%). By hand, about 1.1% of the swing follows from the lower frequency, since the tank's parallel resistance rises with frequency, and about 0.8% from 25.7 kohm a side against a tank of about 200 ohm a side. The rest was not traced. The calibration makes up the swing. The frequency shift takes about 19 MHz from the bank range, whose top at ss stood 45 MHz above the 3.22 GHz row before the cell.

## 5. Current and stress

The table below gives the bench's other figures at the corners and crossings (same runs as 3.1). The supply currents are the mean over the last 10 ns of the run at 0.9 V of swing, and the vdd current is almost all the latch's switching. The current with en low is the mean over the last 100 ns of a microsecond after en falls, with the tank at rest.

| Corner | vdd_osc (uA) | vdd (uA) | en low (nA) | Forward Vbc (V) | sg13_lv terminal (V) |
|---|---|---|---|---|---|
| tt | 66.8 | 14.2 | 2.0 | -0.133 | 1.235 |
| ss | 52.4 | 12.6 | 2.5 | -0.080 | 1.170 |
| ff | 83.7 | 15.5 | 1.9 | -0.193 | 1.299 |
| slow_cold | 49.4 | 12.6 | -0.8 | -0.192 | 1.187 |
| fast_hot_low | 72.2 | 14.1 | 20.8 | -0.074 | 1.173 |
| ff_wcs | 71.3 | 16.1 | 0.9 | -0.199 | 1.295 |
| ss_bcs | 59.1 | 12.0 | 3.2 | -0.071 | 1.175 |

The forward base-collector voltage is the largest over every run of the bench, the swing of 0.9 V among them, and the bases stay under their collectors at every corner (rows amp_vbc, at most 0.4 V, and amp_lv_terminal, at most 1.32 V). With en low amp_high stays under 7 uV (fast_hot_low) and under 0.2 uV elsewhere. The figure at slow_cold is the tail of the tap capacitors' charge and lies within a nanoampere of zero.

## 6. Bench

One run of the bench takes 50.4, 53.3 and 52.1 s of CPU at tt, ss and ff (`signoff sim signoff/cutlo.toml amp --corner C --samples 0 -j 1`, commit bbf8d8b). It starts each trial with the hold node at the replica's level (design note: Amplitude detector bench, trials started from the operating point), and trials of 75.5 ns read the same threshold within 0.01 mV. The clock's edges fall on the same phase of the drive in every trial, since 3142.4 MHz is 32 times 98.2 MHz. The deck's second part calibrates the oscillator itself against this cell (design note: Amp calibration bench).

## 7. Planted fault

tests/faults/amp_detect_replica_tap.patch takes the replica's base resistor RBR from vb_det instead of vb_rep. On a copy of commit bbf8d8b with the patch applied and `make netlist`, the bench read 0.3963, 0.3963 and 0.3962 V at tt, ss and ff, the least swing that the bisection tries, and amp_threshold failed at all three. Without the patch the same row is met (3.1).

## 8. Not done

- The bench drives a pure differential sine. The oscillator's own common mode carries a ripple at twice its frequency (0.25 V peak to peak at ff, review DR-41), which both coupling capacitors pass to the bases and which moves the peak that the detector follows. The later part of the amp bench, on the oscillator itself, will show it.
- The cell is not placed in spice/vco.spice, whose ports belong to the oscillator's work.
- `make crossings` runs a fixed list of benches (scripts/corners.tcl), which does not hold amp. The crossings above were run with signoff sim.
- The bench's stress run stops at 0.9 V of swing. With the replica-tap fault, where the latch's input pair is driven as hard as a calibration trial far above the threshold drives it, the sg13_lv figure reached 1.318 V at ff.
- The static current with en low is not found from an operating point, because the operating point at ff fails (design note: Amplitude detector, no operating point with en low at ff).
