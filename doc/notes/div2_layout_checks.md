# Divider layout: first drawing against the kit's rules

## 1. Failure

The first complete drawing of layout/div2_cml.tcl, run through `signoff run signoff/div2_cml.toml --only drawn`, had markers of nine DRC rules and failed LVS. The table below gives each rule, its cause and the change made.

| Rule | Markers | Cause | Change |
|---|---|---|---|
| pSD.b | 42 | HBT columns 7.0 um apart leave 0.30 um between the pSD rings of the kit's npn13G2 cells, against 0.31 um | column pitch 7.1 um |
| M1.b | 98 | Metal1 stubs drawn as paths overhung the collector and base bars by half their width, 0.10 to 0.12 um from the emitter's Metal1 | stubs start at the bar's centre line (proc stub) |
| V1.a, V1.b | 6 | via stacks that started on Metal1 at a resistor's head put a second Via1 over the generator's own | stacks at resistor heads start on the head's Metal2 |
| Cnt.c, Cnt.g2 | 898 each | a substrate ring drawn as contact area alone has too little Activ and pSD around its cuts | 1.2 um of p+ diffusion with a 0.5 um contact strip inside |
| M2.d | 4 | the generator's gate pads on the 2 um by 0.45 um switches are 0.07 um2, under 0.144 um2 | each pad lengthened by 0.4 um away from the fingers |
| M3.d | 1 | a 0.3 um via pad on MNC's gate | 0.5 um pad, which the gate's Metal2 pad takes |
| TV1.d | 1 | the TopMetal1 strap onto CD's top plate ended at the TopVia1's edge | strap extended 0.5 um past the via |

LVS found no rppd in the layout against seven in the schematic, because Magic writes rppd without EXTBlock (doc/notes/layout_extblock.md).

## 2. Result

After these changes the drawing passed drc, lvs and pex at the first run with EXTBlock added, and the whole configuration (`signoff run signoff/div2_cml.toml`, lock, drc, lvs, pex, the div2 row at three corners and the planted fault) ends in SIGNOFF PASS.
