# ------------------------------------------------------------------------
# corners_lost_include.toml   Configuration whose include is missing
# ------------------------------------------------------------------------
include = "tests/cases/corners_no_such.toml"

[[bench]]
name = "short"
deck = "benches/short.sp"
