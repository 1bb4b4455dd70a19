# ------------------------------------------------------------------------
# corners_cells.toml   Cells with and without an extracted netlist
# ------------------------------------------------------------------------
[library]
cells     = ["one", "two", "three"]
schematic = ["build/netlist/{cell}.spice"]

[[cell]]
name      = "two"
layout    = "build/gds/{cell}.gds"
extracted = "build/extracted/{cell}.spice"

[[cell]]
name   = "one"
bench  = "first"
reason = "judged by its bench"

[[cell]]
extracted = "build/extracted/{cell}_merged.spice"
name      = "three"

[[bench]]
name    = "third"
deck    = "benches/third.sp"
minutes = 5
