# Divider layout: rppd resistors without EXTBlock

## 1. Failure

The quadrature divider's GDS as Magic writes it (layout/div2_cml.tcl in the working tree at commit 154a04e) failed LVS in `signoff run signoff/div2_cml.toml`: "the resistor at (-10,-48) has no EXTBlock (111/0), so it is no device", with no rppd in the layout against 7 in the schematic. The div2 bench on the extracted netlist gave no value at two of the three corners, because the load resistors were open and lo_q had no edges.

## 2. Cause

Magic writes its rppd resistors without the EXTBlock layer (111/0), which the kit's decks need over each rppd to take it for a device. The kit's own rppd cell (sg13g2_pr.gds) has it.

## 3. Fix

scripts/gds_extblock.py adds 111/0 over every rppd body of Magic's GDS and writes build/gds/div2_cml.gds. A body is PolyRes (128/0) under pSD and SalBlock, with no nSD (rhigh) and no RES (rsil). Its EXTBlock is the box of the body and its two GatPoly heads, grown by the kit cell's own margins, which the script reads from sg13g2_pr.gds: 0.2 um across the body (the SalBlock edge) and 0.18 um beyond the heads (the pSD edge). In the kit cell this gives exactly its EXTBlock.

With the layer added, a GDS from the same script (a scratch configuration naming it in place of build/gds/div2_cml.gds) passed drc, lvs, pex and the div2 row at tt, ss and ff (0.0879, 0.13 and 0.0593 degree on the extracted layout, against -0.0031, 0.0471 and -0.0311 degree on the schematic).

## 4. Effect on DRC

The kit's KLayout deck was run through `signoff run CONFIG --only drawn` on scratch layouts of Magic-generated devices, with and without the layer. The table below gives what changed.

| Layout | Without EXTBlock | With EXTBlock |
|---|---|---|
| npn13G2, hv nmos, rppd with guard ring, cmim | drc clean | drc clean |
| 11 devices, three rppd without guard ring | M2.d, LU.a, LU.b; lvs: resistor is no device | the same drc markers; the lvs message is gone |
| one rppd (0.5 x 9.5 um) with a ptap and port labels | M2.d; lvs: 0 rppd in the layout, 1 in the schematic | M2.d; lvs and pex pass |
| two rppd (0.5 x 9.5 um) side by side, pSD 0.31 um apart | Sal.b, M2.d | EXTB.b and EXTB.c too |
| the same, pSD 0.35 um apart | Sal.b, M2.d | Sal.b, M2.d |

EXTBlock reaches 0.02 um beyond the rppd's pSD at its sides, so another pSD shape must stay at least 0.33 um from that pSD edge (EXTB.c is 0.31 um). Beside another rppd, Sal.b (0.42 um between SalBlock shapes, which EXTBlock matches across the body) is already the tighter rule. M2.d comes from the small Metal2 pads that Magic's rppd places at each head, and is met once the heads are wired on Metal2.
