# ------------------------------------------------------------------------
# corners_config.toml   Bench list for the corners.tcl tests
# ------------------------------------------------------------------------
include = "signoff/nokit.limits.toml"

[library]
cells = ["one"]

[[bench]]
name    = "first"
deck    = "benches/first.sp"
minutes = 10

[[spec]]
name   = "not_a_bench"
figure = "first.value"

[[bench]]
name       = "second"
command    = "tclsh scripts/second.tcl"
no_corners = "the reason"
