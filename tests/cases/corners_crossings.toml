# ------------------------------------------------------------------------
# corners_crossings.toml   Crossings for the corners.tcl tests
# ------------------------------------------------------------------------
include = "tests/cases/corners_base.toml"

[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.14
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = { vdd_osc = 1.425, vdd_cml = 2.375 }

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.14
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
params  = { vdd_osc = 1.425, vdd_cml = 2.375 }
