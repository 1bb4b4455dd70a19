# Loop bench: alignment run stopped in an isolation well

## 1. Failure

With the varactor pairs in isolated p-wells, `signoff sim signoff/cutlo.toml loop --corner tt` (a merge of commits 9eb95d3 and cbaba9e, schematic leaves with the extracted divider) stopped in its 20 ns alignment run: "Timestep too small; time = 3.2869e-13", trouble with the edge diode of pair 0's isolation n-well to substrate junction (douteredge0 of ddnwpsub). The free run and the three-cycle trial run, whose decks differ from it only in the start's vtune and the reference, had passed.

## 2. Cause

The node viso is held only by the bias cell's always-on pmos and 1 pF, and by reverse-biased junctions, and the isolbox's diode models make the first time steps after the kicked start ill-conditioned. Earlier forms of the same node failed elsewhere (design note: Varactor wells, operating point lost at -40 C). Hand runs of the failing deck for 2 ns from its own folder: trap with KLU stopped at 0.33 ps; Gear with KLU passed (388 time points); trap with the default solver passed (362); trap with KLU and viso tied to vdd by 1 ohm passed (362). The last is not a circuit of the kit's devices and the second leaves the whole-netlist runs on the slower solver.

## 3. Fix

Every whole-netlist run of the loop bench (free, alignment, trial and the ten-cycle runs, and loop_start, which shares them) now runs in Gear with KLU. The runs that align one another keep equal options, as the divider's start depends on round-off. `signoff sim signoff/cutlo.toml loop` at tt and ss after the change gives the figures of README section 4.
