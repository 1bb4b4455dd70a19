# Quad bench: one clock device's area at 1.1

## 1. Run

The design review's check of the HBT mismatch estimate (DR-6) is one run of the quad bench without mismatch, with one clock device's area at 1.1, the value that the kit's mismatch model (sg13g2_hbt_mod_mismatch, area agauss(1, 0.1, 1)) draws at one sigma. The device is XQMCT1, one of the four master track devices on clkp in div2_cml.

The runs were made by hand on the deck that `signoff sim signoff/cutlo.toml quad --corner tt --samples 0 --schematic` writes (typical corner, schematic netlists, converters of the slow-cold fix), with the transient set to `tran 2p 9n 0 2p` and the I/Q error measured by quad_post.tcl over the last six output cycles. The area was set with `alter @q.xchain.xdiv.xqmct1.qnpn13g2[area]=1.1` before the transient. In a separate check on one npn13G2 at 0.85 V and 1 GHz, that alter scaled the collector current, the base conductance and the base capacitance each by 1.10, as the instance area of the mismatch model does.

## 2. Hand estimate

One device of four at 1.1 raises its side's saturation current by 2.5%, an offset of Vt ln(4.1/4) = 0.638 mV at 27 C on the master clock pair. The offset moves the master's clock crossings by dV / (A w), and only the master's, so the I/Q error is dV / A x 90 / pi degrees. With A = 0.6 V differential peak (the source) this is 0.030 degree, and with the 0.512 V measured at the clock bases it is 0.036 degree.

## 3. Results

The table below gives the I/Q error of each run and its change from the run without the change.

| Run | Clock | I/Q error (deg) | Change (deg) | Hand estimate (deg) |
|---|---|---|---|---|
| nominal | 3142.4 MHz | 0.0008 | | |
| XQMCT1 area 1.1 | 3142.4 MHz | 0.0019 | 0.0011 | 0.036 |
| 0.638 mV source in the bases of XQMCT1 to XQMCT4 | 3142.4 MHz | 0.0392 | 0.0384 | 0.036 |
| nominal | 314.24 MHz | 0.0025 | | |
| XQMCT1 area 1.1 | 314.24 MHz | 0.0255 | 0.0230 | 0.037 |
| 0.638 mV source in the bases of XQMCT1 to XQMCT4 | 314.24 MHz | 0.0394 | 0.0369 | 0.037 |

The 314.24 MHz runs used `tran 20p 70n 0 20p`, with the clock reaching the bases at 0.488 V differential peak.

## 4. Finding

An explicit offset of the same size agrees with the hand estimate within 8% at 3142.4 MHz (26% above it with the 0.6 V of the source) and within 2% at 314.24 MHz. The area run does not: at 3142.4 MHz it moves the I/Q error by 3% of the estimate, and at a tenth of the frequency by 62%. The kit's area factor scales the whole device, capacitances and base resistance included, and at 3142.4 MHz the clock pair's crossing is set more by the charge that each side must move than by the ratio of the saturation currents. The hand estimate, which takes the area factor as a pure base-emitter offset, therefore overstates the clock devices' share of the I/Q error at the divider's frequency by about 30 times, and the check of DR-6 is not met within 20%. The quad bench's 30 fixed-seed samples at every corner, which draw every device's area from the kit's model, remain the measure of the mismatch rows.
