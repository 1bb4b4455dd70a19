# LO buffer: forward-biased base-collector junctions

## 1. Failure

The LO buffer took its bases straight from the divider's loads. The divider's high output sits at vdd_cml, and the buffer's conducting collector sits one buffer swing (about 0.4 V a side) below it, so the conducting devices were forward biased base to collector by about the whole buffer swing. The plan allows 0.4 V. No row measured it.

The quad bench now writes base less collector of every group of divider and buffer HBTs to quad_junctions.txt, and quad_post.tcl gives the largest value over the measured LO cycles as vbc_div_v and vbc_buf_v. The table below gives the figures before the fix, from `signoff sim signoff/cutlo.toml quad --corner C --samples 0` on commit f2b54b3 with those probes added to the quad deck (schematic leaves, extracted divider, no mismatch). The fast-hot crossing is ff with `--at temp=85 --at vdd=1.14 --at vdd_osc=1.425 --at vdd_cml=2.375`.

| Corner | Divider (V) | Buffers (V) |
|---|---|---|
| tt | 0.289 | 0.429 |
| ss | 0.266 | 0.394 |
| ff | 0.320 | 0.464 |
| fast-hot crossing, low supply | 0.286 | 0.412 |

The divider's own junctions stay under 0.4 V at every corner, with the hold pairs the worst group, so the divider is left as drawn.

## 2. Fix

Each buffer input is AC coupled (CCP, CCN, cap_cmim 10 um by 10 um) onto a base held at vbase through RBP and RBN (rppd, 0.5 um by 6 um). vbase is vdd_cml less half a reference current across RS (rppd, 1 um by 22 um), sunk by MNS from the tail mirror's nbias and decoupled by CD, about 0.3 V below vdd_cml. RB and CC give about 0.6 ns, long against the half period at 1571.2 MHz and short against the 2.2 ns before the quad bench's measured cycles. The output pair, its loads and its tail are unchanged, so the LO port still drives 200 fF a side with 0.8 V to 0.9 V differential peak to peak.

An emitter follower between divider and buffer was not used, because a whole Vbe of shift puts about 1.8 V across an off pair transistor at ff, over the model's 1.6 V. With the coupled bases the largest collector-emitter voltage of the buffer's HBTs is 1.17 V at ff (hand run of the ff deck below).

## 3. Results

The table below gives the quad bench after the fix, from `signoff sim signoff/cutlo.toml quad --corner C -j 2` on commit 447bfa7 (schematic leaves, extracted divider). The junction figures are the bench's run without mismatch, and the 30-sample range of vbc_buf_v is given beside it. The crossing row (vbc_buffer_fast_hot_low) is the ff run's.

| Corner | Divider (V) | Buffers (V) | Buffers over 30 samples (V) |
|---|---|---|---|
| tt | 0.272 | 0.190 | 0.183 to 0.201 |
| ss | 0.252 | 0.154 | 0.146 to 0.163 |
| ff | 0.300 | 0.219 | 0.211 to 0.231 |
| fast-hot crossing, low supply | | 0.185 | |

The four crossings of signoff/crossings.toml, run the same way without mismatch (`signoff sim signoff/crossings.toml quad --corner X --samples 0` on commit 447bfa7), give the figures in the table below.

| Crossing | Divider (V) | Buffers (V) |
|---|---|---|
| slow_cold | 0.258 | 0.182 |
| fast_hot_low | 0.268 | 0.185 |
| ff_wcs | 0.281 | 0.212 |
| ss_bcs | 0.268 | 0.185 |

The mismatch rows stay met. The table below gives the mean and 3 sigma of the 30 fixed-seed samples from the same runs, beside the record of the whole CI run on commit 077d4db.

| Row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| I/Q error (deg) | -0.78 to 0.95 | -0.62 to 0.80 | -0.87 to 1.13 | -0.70 to 0.98 | -0.71 to 0.81 | -0.53 to 0.61 |
| Duty cycle of I (%) | 49.52 to 50.49 | 49.52 to 50.56 | 49.31 to 50.77 | 49.24 to 50.93 | 49.68 to 50.32 | 49.73 to 50.31 |
| Duty cycle of Q (%) | 49.61 to 50.34 | 49.56 to 50.39 | 49.43 to 50.50 | 49.29 to 50.63 | 49.73 to 50.23 | 49.76 to 50.22 |

Each buffer draws 1.919 mA from vdd_cml against 1.879 mA before (hand runs of the tt decks of the runs above with a 0 V source in each block's supply), 0.04 mA for vbase. The two buffers take 3.84 mA, inside the plan's 4.0 mA. The loop bench at tt gives 20.47 mW for the analog blocks, with every loop row met, against 20.04 mW in the record of the CI run on commit 077d4db (`signoff sim signoff/cutlo.toml loop --corner tt` on commit d90e96c, 1,698 s of CPU). About 0.24 mW of the rise is the converters' bias input (design note: Converter bias port left open).

## 4. Start-up of the coupling

The divider's first output cycle is uneven (the first high half of I lasts about 55% of a period), and a coupling network stores that difference. With RB at 9.9 kOhm and CC at 0.3 pF (about 3 ns, a run without mismatch on the working tree of commit f2b54b3) the Q duty at tt still moved from 49.57% to 49.88% across the run. With 0.6 ns the measured cycles at ss read within 0.08 percentage points of the last cycle's duty, against 0.02 before the change (runs without mismatch on the trees of commits 447bfa7 and f2b54b3). The note on the level shift gives the alternatives that were tried.
