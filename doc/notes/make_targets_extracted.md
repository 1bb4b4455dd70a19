# Make targets on the extracted divider

## 1. Failure

`make model CORNER=ss` on a fresh clone of commit e6255dc stopped in its block fit: the oscillator run at bank code 31 and 0.57 V found no operating point (gmin and source stepping failed, "timestep too small" at the core's HBT). The model bench of the sign-off passed the same run at ss. The make targets that run at one corner (loop, model, bringup, budget) built their cell netlist from every schematic in build/netlist, while the sign-off's benches take the divider's merged extracted netlist, which signoff/cutlo.toml names. The make targets thus simulated another circuit than the one the README's figures come from, and at ss its operating point did not converge.

## 2. Change

corner::prepare now reads the cells with an extracted netlist from signoff/cutlo.toml and its includes, and takes that netlist in place of the schematic, as the sign-off does. A missing extracted netlist stops the run with its path. The reader is the one that scripts/corners.tcl uses to name the extracted cells in its tables, moved into scripts/corner.tcl.
