# Divider layout: latch-up rule LU.b on the bias row

## 1. Failure

Latch-up rule LU.b of the kit (the largest space from any portion of N+Activ inside PWell to a pSD-PWell tie is 20 um) was broken by one part of the divider: the lower 1.13 by 1.40 um of XMNE's diffusion, centred at (-51.0, -58.7) um, lay 20.35 um from the substrate ring, the only tie near the bias row. The sign-off's drc passed it, because the kit's KLayout deck flags a diffusion shape only when no part of it meets the grown tie, and the upper part of the same shape is within reach.

## 2. Cause

The bias mirror's nmos row (XMN0, XMNK, XMNE) stands 20 um above the ring's lower side and 25 um right of its left side, with no tie of its own, and its devices are drawn without guard rings.

## 3. Change

layout/div2_cml.tcl draws a substrate tie under the row on vss_b: 1.2 um of p+ diffusion from x = -66.0 to -50.5 um with a 0.5 um contact strip inside and Metal1 over it, joined to the vss_b line by three via stacks. Every part of the row is now within 6.9 um of a tie. scripts/latchup.py checks each part of the N+Activ against the rule's space (read from the kit deck's rule values, grown as a disc) at every `make gds`, and the build fails on any part out of reach; tests/test_layout_gds.py holds its cases, among them a strip whose near end is within reach and whose far part is not.

## 4. Result

`make gds` on the layout of this note, which runs scripts/latchup.py: 69 N+Activ shapes, 51 ties, every part within reach; on the GDS drawn without the strip it reports the one part above. `signoff run signoff/div2_cml.toml --only drc,lvs,pex` passes drc, lvs and pex, with area 15,983 um2 and wiring capacitance 418.1 fF of the extracted divider, as before.
