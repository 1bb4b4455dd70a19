# Cold start: release on the settling deck

## 1. Run

`make release CORNER=tt` fits the model at the corner when its fit is older than its sources (the model bench's own runs, cold starts included), and then runs scripts/release.tcl. That script reads the search's cold start from the model bench's folder: the detector's first enable, vtune there, the first phase error and the band. It then runs the settling deck (model/settle.sp through scripts/settle.tcl: behavioural oscillator and dividers, transistor detector, pump, filter and bias) from the same state. Every filter node starts at the model's vtune at the release, and the reference is placed so that the first comparison sees the model's first phase error. The oscillator is the band's curve as a quadratic through its lock voltage and 0.1 V beyond the lower and the higher of the release's vtune and the model's least vtune after it. The deck's first divider edge comes 1.35 ns in and its detector is released 0.5 ns before the first reference edge, so a divider that lags by more than 0.8 ns is compared from its second edge. Both excursions, the larger departure of vtune from its value at the release, are taken over the 1 us that follows, which holds the model's peak (0.11 us after the release at tt). The script exits 1 when they differ by more than 20% of the model's.

## 2. Results

The table below gives `LOOP_JOBS=1 make release CORNER=tt` on commit dc6e330 in a working clone, with the co-simulation model built from the control logic whose en_tspc holds the TSPC dividers reset from the end of the search to the release. The fit and the cold start come from the schematic blocks with the extracted divider.

| Figure | Model | Settling deck |
|---|---|---|
| Band | 26 | 26 |
| vtune at the release (V) | 0.5836 | 0.5836 (preset) |
| First phase error (ps) | 891.2 | 893.0 |
| Largest vtune in the 1 us after the release (V) | 0.7363 | 0.7100 |
| Least vtune in the same 1 us (V) | 0.5831 | 0.5833 |
| Excursion (mV) | 152.66 | 126.33 |
| Agreement (% of the model's) | 17.2 | |
| CPU time (s) | 50.0 for the bench's four cold starts | 334.2 |

The whole target took 14.9 minutes and 892 s of CPU (user plus system, from `time`), of which the model bench printed model_cpu_s = 482.6. The model's excursion is the larger, so its release figures on the model bench err towards the rail. An earlier run on commit ff12543, before the input bridges' edges were mended, gave 151.39 mV against 124.96 mV (17.5%).
