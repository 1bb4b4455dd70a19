# Short crossing benches: preset after the fit of every band

## 1. Failure

After the model's fit took every band, the short benches loop_start (fast-hot crossing at low supply) and loop_settle_start (slow-cold crossing) stopped before their first run with `invalid command name "fit::bank_points"`. Their preset came from the whole-bank points of the earlier fit, which the fit of every band no longer has (signoff sim of each bench on commit ec33d40, schematic leaves, extracted divider).

## 2. Fix

Both benches now take the loop bench's own fit of the search's band (fit::search_parameters) and place their preset where that band reaches 3142.4 MHz. At the slow-cold crossing the fit then stopped again: the prior, a quadratic in vtune through code 31 at three voltages, did not reach the target at code 15 anywhere between 0 V and vdd, so it gave the pair no centre. The pair now starts at vmid in that case and moves to the measured lock voltage, as it does whenever the first pair misses its centre.

## 3. Result

| Bench | Corner | Figure | Value | Row |
|---|---|---|---|---|
| loop_start | ff, 85 C, supplies 5% low | start_worst_mv | 22.381 mV (band 37, preset 0.5069 V) | at most 50 |
| loop_settle_start | ss, -40 C, supplies 5% low | start_error_mv, start_phase_ps | 0 mV, 0.05 ps (band 15, preset 0.5337 V) | at most 5, within 20 |

Both from `signoff sim` of each bench alone, schematic leaves and the extracted divider.
