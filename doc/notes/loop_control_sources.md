# Loop decks: control sources behind 1 kohm

## 1. Change

The loop decks drove en, hold, the bank, tail and pump codes from ideal level sources, where the vco bench drives them through 1 kohm. Every control bit of the whole-netlist decks (en_bias, en_osc, en_div, en_tspc, hold, en_pfd, bank0 to bank5, tail0 to tail4, icp0 and icp1) and of the settling deck (en, hold, icp0 and icp1) is now a level source behind 1 kohm. The whole-netlist decks of the loop bench, loop_start and make loop share one writer, so the free, alignment, trial and ten-cycle runs all carry the same sources, as the alignment of the closed runs requires. The fit's oscillator decks keep their ideal sources.

## 2. Figures at tt

The table below compares the loop bench at tt in the whole CI run on commit 077d4db with `signoff sim signoff/cutlo.toml loop --corner tt` on commit 05f4c0c (schematic leaves, extracted divider). The settling runs are also shorter on the later commit (design note: Settling run, CPU time).

| Figure | Ideal sources | 1 kohm |
|---|---|---|
| free_frequency_mhz | 3144.358 | 3144.356 |
| start_shift_mv | 4.513 | 4.511 |
| trial_drift_ps | -18.04 | -18.01 |
| trimmed_preset_v | 0.5783 | 0.5783 |
| ratio | 31.9997 | 31.9997 |
| correction_mv | 11.0944 | 11.1047 |
| tune_change_plain_mv | -2.0084 | -2.0141 |
| tune_change_step_mv | 9.0860 | 9.0905 |
| model_change_plain_mv | -0.1306 | -0.1306 |
| model_change_step_mv | 11.0930 | 10.9670 |
| agreement_pct | 1.17 | 0.06 |
| drift_ps | 4.86 | 4.85 |
| power_mw | 20.038 | 20.038 |
| tank_lock_v | 0.7171 | 0.7171 |
| settle_ps | 0.6819 | 0.9237 |
| settle_quiet_ps | 0.0144 | 0.0816 |

The transistor figures move by under 0.1 mV and 0.1 ps. The agreement moved by 1.1 points because the model's own step run moved by 0.126 mV, not the transistors. The free run's frequency moved the band's curve by 1.65 kHz and the preset by 12 uV, and the model's deck run by hand with the earlier f0 and preset gave 11.0930 mV again, and with the new ones 10.9670 mV. The model run is that sensitive to its preset, so the agreement figure carries about a point of numerical spread of its own.

The loop_start bench at the fast-hot crossing at low supply read start_worst_mv 22.432 against 22.381 mV, and loop_settle_start at the slow-cold crossing start_error_mv 0.000 and start_phase_ps 0.05, as before.

At ss (`signoff sim` on commit 78f0bc7 against the CI run on 077d4db) the correction moved from 11.0737 to 11.0836 mV, drift_ps from 2.83 to 2.82 ps, and ratio, power and tank swing were equal. The agreement moved from 5.44% to 6.87%, again through the model's step run (11.6552 against 11.8234 mV), with the trimmed preset at 0.5060 against 0.5059 V after the free run's frequency moved by 15 kHz. At ff the correction moved from 10.5963 to 10.6090 mV, drift_ps from 7.98 to 7.94 ps, ratio, power and tank swing were equal, and the agreement moved from 11.63% to 10.53% through the model's step run (9.1857 against 9.3133 mV).

## 3. Review runs

The review runs (`tclsh scripts/loop.tcl review tt` on commit 78f0bc7) gave the figures of the table below, against those of commit b3088c3 with ideal sources.

| Figure | Ideal sources (b3088c3) | 1 kohm (78f0bc7) |
|---|---|---|
| correction at the preset | 11.10 mV | 11.1047 mV |
| correction at the preset plus 10 mV | 11.31 mV | 11.3001 mV |
| agreement at the preset | 6.44% | 0.06% |
| agreement at the preset plus 10 mV | 4.46% | 1.79% |
| transistors after a -100 ps step | -11.15 mV | -11.2493 mV |
| model after a -100 ps step | -11.84 mV | -11.0535 mV |

Moving the preset by 10 mV moves the correction by 1.8% and the agreement by 1.7 points. Both the transistors and the model change sign with the step.
