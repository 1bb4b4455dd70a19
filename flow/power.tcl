# ------------------------------------------------------------------------
# power.tcl   Power of the routed logic at the typical corner
# ------------------------------------------------------------------------
read_liberty $::env(FLOW_TYP_LIB)
read_db   $::env(FLOW_RESULTS)/6_final.odb
read_sdc  $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Activity is given once, as a density in transitions a nanosecond: a
# second set_power_activity in one session was seen to leave the first
# in place, and -activity before the first timing update gave inputs
# 2.7e10 transitions a second
set_power_activity -input -density $::env(FLOW_INPUT_DENSITY)

# OpenSTA gives tie cells' outputs an infinite density
set ties [get_pins -of_objects [get_cells -filter "ref_name =~ sg13g2_tie*" *] -filter "direction == output"]
if {[llength $ties] > 0} {
    set_power_activity -pins $ties -density 0.0 -duty 1.0
}

report_power > $::env(FLOW_POWER_REPORT)
