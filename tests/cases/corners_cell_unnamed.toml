# ------------------------------------------------------------------------
# corners_cell_unnamed.toml   An extracted netlist with no cell name
# ------------------------------------------------------------------------
[[cell]]
extracted = "build/extracted/lost.spice"
