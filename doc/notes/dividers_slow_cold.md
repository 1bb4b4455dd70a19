# Divider chain lost its clock at 3.8 GHz at the slow-cold crossing

## 1. Symptom

The dividers bench at the slow-cold crossing (ss devices and passives, every supply 0.95 times nominal, -40 C: `signoff sim signoff/cutlo.toml dividers --corner ss --at temp=-40`) read ratio_low = 32.000 at 2.6 GHz, but at 3.8 GHz div_out did not toggle after 5 ns and both ratio_high measures failed. The CML divider still divided correctly (0.3 V single-ended swing at 1.9 GHz), but the converter output div_clk swung only from -0.02 V to 0.26 V, so tspc_div2 received no clock. The TSPC cells alone divide correctly up to 3.0 GHz at ss and 85 C with a full-swing clock.

## 2. Cause

Hand runs of the bench deck at 3.8 GHz, with the converter's internal nodes probed over 8 to 12 ns, showed where the swing was lost (schematic, slow-cold crossing).

| Node | Low (V) | High (V) | Mean (V) |
|---|---|---|---|
| xp, front inverter input | 0.42 | 0.70 | 0.57 |
| yp, front inverter output | 0.32 | 0.79 | 0.56 |
| zp, second inverter output | 0.52 | 1.02 | 0.77 |
| div_clk | -0.02 | 0.26 | 0.07 |

The second inverter (2 um and 1 um) was half as wide as the front inverter and drove the output inverter's 6 um of gate, so at 1.9 GHz it had a gain of about 1 near threshold. Its output zp never came below 0.52 V, and the output inverter stayed low.

## 3. Attempts

Each attempt was one hand run of the bench deck at 3.8 GHz, with only the converter changed.

| Attempt | Change | div_clk at slow-cold (V) | Duty of div_clk |
|---|---|---|---|
| 1 | second inverter 4 um and 2 um | -0.03 to 0.86 | |
| 2 | attempt 1 with a 8 um header on the second inverter, as on the front | 0.03 to 1.16 | |
| 3 | attempt 1 with the front inverter doubled (header 16 um, 8 um and 4 um) | -0.05 to 1.19 | 46.6% |

Attempt 3 was taken. The same deck gave a full swing and duties of 49.8% at tt, 49.3% at ss, 53.5% at ff and 52.1% at the fast-hot crossing at low supply.

## 4. Fix

The front inverters of cml2cmos are twice as wide (header 16 um, pmos 8 um, nmos 4 um) and the second inverters are as wide as the front ones (4 um and 2 um), on both sides. The dividers bench at the slow-cold crossing then reads ratio_low = 32.000 and ratio_high = 31.9999, and the row divide_slow_cold holds ratio_high there. The divider outputs carry about twice the converter's gate load, which moved the quad bench's I/Q error without mismatch by less than 0.005 degree at every corner.
