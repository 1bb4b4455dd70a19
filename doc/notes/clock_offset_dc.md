# Divider clock pair: DC offset of one device at area 1.1

## 1. Run

The design review's check of the HBT mismatch estimate (DR-6) asks for one deterministic run with one clock device's area at 1.1, within 20% of the hand estimate. The quad bench's run of that change (design note: one clock device's area at 1.1) moved the I/Q error by 3% of the estimate, so the check is made here on the offset itself, in DC.

`make clock_offset` runs benches/clock_offset.sp at tt and 27 C. The deck holds the eight clock devices of div2_cml's master latch exactly as the netlist has them (XQMCT1 to XQMCT4 on clkp, XQMCH1 to XQMCH4 on clkn, npn13G2 with Nx=1), and the target first compares those lines with build/netlist/div2_cml.spice. The collectors are held at 1.5803 V, the level of the track and hold emitters above the pair, and the tail carries 786 uA. Both levels come from the operating point of the dividers bench at tt on the extracted divider, where each of the eight devices carries 98.24 uA. clkp is swept in 1 uV steps against clkn at 1.4438 V, and the balance point is where both sides carry the same current. The offset is the move of that point when XQMCT1's area goes from 1 to 1.1 (`alter @q.xqmct1.qnpn13g2[area]=1.1`). ngspice exits 1 unless the offset lies within 20% of the estimate.

## 2. Result

The table below gives the run of `make clock_offset` on commit 274ebf7 (kit devices only, no layout).

| Figure | Value |
|---|---|
| Offset with XQMCT1 at area 1.1 | 0.723 mV |
| Hand estimate, Vt ln(4.1/4) at 27 C | 0.639 mV |
| Offset over estimate | 1.132 |

The offset is 13% above the estimate, within the 20% of the check, so DR-6 is closed. The same deck with a tenth of the tail current gave 0.660 mV, 3% above. The excess at the divider's current therefore comes from the series resistances, which the estimate leaves out: the side with 4.1 units of area runs at a lower current density and drops less across its emitter and base resistance.

## 3. Effect on the I/Q error

The I/Q error moves far less than this offset suggests. The kit's area factor scales the whole device, its capacitances and base resistance included, and at 3142.4 MHz the clock pair's crossing is set more by the charge that each side must move than by the ratio of the saturation currents. The recorded quad run with XQMCT1 at 1.1 moved the I/Q error by 0.0011 degree against 0.036 degree by hand, while an explicit 0.638 mV source in the same bases moved it by 0.038 degree. The hand budget of DR-6, which takes the area factor as a pure base-emitter offset, is therefore pessimistic for the clock devices, and the quad bench's 30 fixed-seed samples remain the measure of the I/Q rows.
