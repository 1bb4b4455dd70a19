# Loop bench: CPU time of the whole-netlist runs

## 1. Runs of the bench

The loop bench makes six runs of the whole netlist at each corner, one after the other up to the last two. The table below gives what each run gives and its ngspice analysis time at tt in the whole sign-off run on commit b2d6710 (schematic leaves, extracted divider), which came on one of the machine's slow days.

| Run | Length | What it gives | Analysis time |
|---|---|---|---|
| free | 20 ns, pump idle | frequency at the mean vtune (12 to 20 ns), the start shift, the preset | 80.5 s |
| align_trial | 20 ns, reference low | the divider edge on which the trial run's reference is placed | 69.0 s |
| trial | 3 cycles | trimmed preset and start phase (balance_ps) | 215.0 s |
| align_lock | 20 ns, reference low | the divider edge for the two ten-cycle runs | 86.2 s |
| plain | 10 cycles | ratio, drift, power, tank swing | 549.7 s |
| stepped | 10 cycles | correction and agreement, with plain | 557.3 s |

Every time step of these runs is at the 6 ps largest step, and about four fifths of the analysis time is device evaluation (matrix load). Each run also spends about 6 s on its operating point and 2 s loading the kit.

## 2. Changes

The free run now has the closed runs' reference network (the source behind 100 ohm, held low), so up to the detector's release it is the deck of a closed run from the same start. The trial run starts from the free run's own initial condition and takes the free run's first divider edge after 12 ns, which removes align_trial. The trial run then starts at the free run's vtune at that edge, not at the free run's preset, and its drift still gives the offset at its own mean vtune. Where that start lies more than 15 mV from the preset (trial_reach), the trial run starts from the preset after an alignment run of its own, as before.

Every whole-netlist run (free, alignment, trial, the ten-cycle runs and the loop_start bench) uses the KLU solver. The trial deck from the sign-off run above, run twice side by side on one day, took 230.7 s with the default solver and 208.9 s with KLU, with its phase errors and vtune means equal to 0.1 fs and 0.1 uV. The divider's start depends on round-off, so a run and the run that aligns it always use the same solver.

The closed runs stop 1 ns after the divider edge of their last reference cycle is due, in place of half a reference period. Every figure is taken up to the last reference edge, and each run now fails unless every reference edge is paired with a divider edge, so a shorter run cannot drop a cycle from the figures.

## 3. Tried and not taken

A larger largest step was tried on the free run at tt. At 9 ps and 12 ps the run took 2,302 and 2,204 time points against 3,359 and 64.1 and 62.2 s against 82.0 s, but the free-running frequency fell from 3142.93 MHz to 3137.35 and 3131.46 MHz, the phase error of the trapezoidal rule at the tank's frequency. That moves every preset, so the step stays at 6 ps. Device bypass (`.option bypass=1`) left the free run's time unchanged (79.9 s).

## 4. Result at tt

The table below compares the runs of the sign-off run on b2d6710 with one `signoff sim signoff/cutlo.toml loop --corner tt` on commit 71a89a3. Other work loaded the machine to 10 or 11 on 8 cores during the second run's ten-cycle and settling runs, and their matrix load time per Newton iteration was 1.24 to 1.27 times that of the earlier run, for the unchanged settling deck as well (2.82 against 2.24 ms). The last column scales each run's analysis time by the ratio of the two runs' load time per iteration.

| Run | Time points | Iterations | Analysis time before | Analysis time after | After, at the earlier run's speed |
|---|---|---|---|---|---|
| free | 3,359 and 3,359 | 11,776 and 11,774 | 80.5 s | 79.4 s | 76.7 s |
| align_trial | 3,359 and none | 11,748 and none | 69.0 s | none | none |
| trial | 8,688 and 8,003 | 30,742 and 28,332 | 215.0 s | 177.8 s | 188.0 s |
| align_lock | 3,359 and 3,359 | 11,750 and 11,761 | 86.2 s | 77.9 s | 83.5 s |
| plain | 20,642 and 19,960 | 73,281 and 70,855 | 549.7 s | 645.0 s | 506 s |
| stepped | 20,647 and 19,959 | 73,329 and 70,870 | 557.3 s | 637.9 s | 513 s |
| all six | | | 1,557.7 s | 1,618.0 s | 1,367 s |

At equal machine speed the whole-netlist runs take about 190 s less a corner, 12% of their time. The block fit and the two settling runs are not changed here.

The loop bench's rows at tt before and after are given below (schematic leaves, extracted divider).

| Figure | Before (b2d6710) | After (71a89a3) |
|---|---|---|
| ratio | 31.9998 | 31.9998 |
| correction_mv | 11.1149 | 11.1000 |
| agreement_pct | 1.18 | 1.33 |
| drift_ps | 5.94 | 9.20 |
| drift_mv | -0.2516 | -0.1467 |
| power_mw | 20.029 | 20.029 |
| tank_lock_v | 0.7131 | 0.7130 |
| settle_ps | 0.6612 | 0.6380 |
| settle_quiet_ps | 0.0072 | 0.0020 |

The trial run now starts at 0.5208 V, 5.1 mV above the free run's preset, and drifts by -5.36 ps over its three cycles against -2.27 ps. Its trimmed preset is 0.5160 V against 0.5166 V and its start phase -34.66 ps against -32.91 ps, so the no-step run drifts by 9.20 ps against 5.94 ps (limit 20 ps), and correction and agreement move by the same start. The settling decks are unchanged but for the band's f0, which moved by 0.8 Hz with the free run's round-off under KLU. settle_ps and settle_quiet_ps move by that much because they are set by where the behavioural edges fall on the time steps.

After the feedback dividers gained their reset (en_tspc), the bench at tt on commit bae4d65 met every row, with ratio 31.9998, correction 11.0926 mV, agreement 1.39%, drift 7.96 ps and -1.5115 mV, power 20.037 mW, tank swing 0.7130 V, settle_ps 0.6677 and settle_quiet_ps 0.0038. The reset changes the start-up, so the start shift is 5.43 mV and the start phase -23.38 ps there. Its whole-netlist runs took 40.7, 111.6, 91.8, 498.0 and 483.7 s on a machine whose load varied during the run (2.9 to 6.6 ms of matrix load a Newton iteration).

## 5. Result at ss and ff

The loop bench was also run alone at ss (LOOP_JOBS=1) and ff (LOOP_JOBS=2) side by side on commit 0a3abda, which has the code of 71a89a3. Every row of the bench is met at both corners. The table below gives the rows before (whole sign-off run on b2d6710) and after.

| Figure | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| ratio | 32.0000 | 31.9999 | 31.9999 | 31.9999 |
| correction_mv | 11.0855 | 11.1151 | 10.6119 | 10.7315 |
| agreement_pct | 9.22 | 9.21 | 13.86 | 12.75 |
| drift_ps | 2.03 | -3.28 | 5.29 | -1.56 |
| drift_mv | -0.3648 | -1.0398 | -1.3545 | -2.4442 |
| power_mw | 16.865 | 16.865 | 23.044 | 23.044 |
| tank_lock_v | 0.6069 | 0.6070 | 0.6334 | 0.6336 |
| settle_ps | 0.6196 | 0.6164 | 0.8871 | 0.8848 |
| settle_quiet_ps | 0.0813 | 0.0753 | 0.0165 | 0.0199 |
| trimmed preset (V) | 0.5054 | 0.5068 | 0.6049 | 0.6069 |
| balance_ps | -56.01 | -56.62 | -16.27 | -16.55 |

The trial run started 8.2 mV below the free run's preset at ss (0.4995 V) and 6.6 mV below it at ff (0.5990 V), drifted by 6.10 and 8.00 ps over its three cycles, and its trimmed preset moved by 1.4 mV at ss and 2.0 mV at ff. The no-step run's control voltage now falls by 1.04 mV at ss and 2.44 mV at ff over its ten cycles (limit 5 mV), so the start in lock is about 1 mV less exact than with a trial run at the preset.

The table below gives the whole-netlist runs' analysis time. The earlier run's times come from a slow day, and those of these runs from a day with load 7 to 11 on 8 cores, so only the time points and iterations compare exactly.

| Run | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| free | 73.8 s | 56.9 s | 85.4 s | 100.2 s |
| align_trial | 67.8 s | none | 80.3 s | none |
| trial | 214.6 s | 174.2 s | 248.2 s | 191.0 s |
| align_lock | 80.0 s | 60.9 s | 103.2 s | 88.5 s |
| plain | 541.0 s | 410.6 s | 615.7 s | 447.0 s |
| stepped | 530.2 s | 409.6 s | 605.0 s | 449.9 s |
| all six | 1,507.4 s | 1,112.2 s | 1,737.8 s | 1,276.6 s |
