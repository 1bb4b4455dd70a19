# Varactor wells: operating point lost at -40 C

## 1. Failure

With the varactor pairs in isolated p-wells and viso taken from vdd through an rppd in the bias cell, the model bench stopped in decks at -40 C. At the slow-cold crossing of the tt run (`signoff sim signoff/cutlo.toml model --corner tt` on commit 8759c44, 80 um rppd of 0.5 um width) the ripple deck lost its operating point: gmin and source stepping failed, and the transient operating point ended with the timestep too small and every node of the bias cell at NaN. With a 2 um rppd (commit 5a4a2ad) the ff run stopped the same way in the oscillator deck at code 38 and 0.407 V. The vco bench at tt on commit b6011fe (80 um rppd) aborted three points (codes 9, 32 and 46 at 0.3 V) with the timestep too small at the first step, the bias cell's node at 1/2 of vdd named as the trouble.

## 2. Cause

Hand runs of the failing ripple deck and oscillator deck from the bench's own files isolated the combination. Each deck converged without the three isolboxes, with the p-well diode or the n-well diode alone, and with viso tied to vdd by a 0 V source or a 700 ohm SPICE resistor. It failed with the kit's rppd between vdd and viso, at 2 um and at 80 um. The operating point of these decks is close to singular (see the note on the whole netlist at ss), and the rppd's internal nodes on a net held only by reverse-biased junctions tip it over.

## 3. Fix

viso comes from vdd through an always-on sg13_lv_pmos (MW1, 1 um by 0.13 um, gate on vss). Both failing decks converge with it (hand runs at -40 C, tt and ff).

With MW1 alone the pump bench at tt (`signoff sim signoff/cutlo.toml pump --corner tt`, commit 1aed618) stopped at its first time step of the tighter-tolerance transient, with the timestep too small at 0.1 ps. The bench's own deck run by hand converged without the isolboxes, with either of their two diodes alone, with the pump bench's varactor well on vdd itself, and with 1 pF of cap_cmim from viso to vss. CW1 (1 pF) is now in the bias cell, and the pump bench meets every row at tt, ss and ff with it (commit 665ccc1). The wells remain a sensitive point for ngspice, so a deck that holds them can stop again at its operating point or its first step without any fault in the circuit.
