# ------------------------------------------------------------------------
# corners_cells_include.toml   Extracted cells of an included file
# ------------------------------------------------------------------------
include = "tests/cases/corners_cells.toml"

[[cell]]
name      = "four"
extracted = "build/extracted/{cell}.spice"

[[cell]]
name      = "two"
extracted = "build/extracted/{cell}.spice"
