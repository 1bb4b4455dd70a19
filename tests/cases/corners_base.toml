# ------------------------------------------------------------------------
# corners_base.toml   Benches for the crossing tests of corners.tcl
# ------------------------------------------------------------------------

[[bench]]
name    = "short"
deck    = "benches/short.sp"
minutes = 5

[[bench]]
name    = "loop"
command = "tclsh scripts/loop.tcl signoff"
minutes = 60

[[bench]]
name       = "logic"
command    = "tclsh scripts/logic.tcl"
no_corners = "the reason"
