# ------------------------------------------------------------------------
# flow.test   Readers of the logic flow's reports
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    return [flow::read_report [file join $::cases $name]]
}

# ------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------
test flow-timing-1 {worst setup and hold of one corner} -body {
    flow::path_slacks [case flow_timing_slow.rpt]
} -result {setup 4.41 hold 0.33}

test flow-timing-2 {violated paths keep their sign} -body {
    flow::path_slacks [case flow_timing_violated.rpt]
} -result {setup -0.25 hold -0.03}

test flow-timing-3 {setup from the slow corner, hold from the fast one} -body {
    flow::worst_slacks [dict create slow [case flow_timing_slow.rpt] fast [case flow_timing_fast.rpt]]
} -result {setup 4.41 hold 0.09}

test flow-timing-4 {the same with the corners in the other order} -body {
    flow::worst_slacks [dict create fast [case flow_timing_fast.rpt] slow [case flow_timing_slow.rpt]]
} -result {setup 4.41 hold 0.09}

test flow-timing-5 {a garbled slack fails} -body {
    flow::path_slacks [case flow_timing_garbled.rpt]
} -returnCodes error -match glob -result {*unparsed slack line*}

test flow-timing-6 {a report without a hold path fails} -body {
    flow::path_slacks [case flow_timing_no_hold.rpt]
} -returnCodes error -match glob -result {*no hold path*}

test flow-timing-7 {a report cut inside a path fails} -body {
    flow::path_slacks [case flow_timing_cut.rpt]
} -returnCodes error -match glob -result {*2 paths but 1 slack lines*}

test flow-timing-8 {an empty report fails} -body {
    flow::path_slacks "No paths found.\n"
} -returnCodes error -match glob -result {*no setup path*}

test flow-timing-9 {a missing report fails} -body {
    case flow_timing_none.rpt
} -returnCodes error -match glob -result {*no file*}

# ------------------------------------------------------------------------
# Routing DRC
# ------------------------------------------------------------------------
test flow-drc-1 {violations of the final report} -body {
    flow::drc_errors [case flow_drc_two.rpt] [case flow_route_two.log]
} -result 2

test flow-drc-2 {a clean route leaves an empty report} -body {
    flow::drc_errors [case flow_drc_clean.rpt] [case flow_route_clean.log]
} -result 0

test flow-drc-3 {a report that disagrees with the log fails} -body {
    flow::drc_errors [case flow_drc_clean.rpt] [case flow_route_two.log]
} -returnCodes error -match glob -result {*gives 2 violations, the report 0*}

test flow-drc-4 {a garbled report fails} -body {
    flow::drc_errors [case flow_drc_garbled.rpt] [case flow_route_two.log]
} -returnCodes error -match glob -result {*unparsed DRC report line*}

test flow-drc-5 {a log cut before the first count fails} -body {
    flow::drc_errors [case flow_drc_clean.rpt] [case flow_route_cut.log]
} -returnCodes error -match glob -result {*no violation count*}

# ------------------------------------------------------------------------
# Antenna
# ------------------------------------------------------------------------
test flow-antenna-1 {the last check counts, clean after a repair} -body {
    flow::antenna_violations [case flow_route_two.log]
} -result 0

test flow-antenna-2 {the last check counts, violations after a clean one} -body {
    flow::antenna_violations [case flow_route_clean.log]
} -result 5

test flow-antenna-3 {a log without the check fails} -body {
    flow::antenna_violations [case flow_route_cut.log]
} -returnCodes error -match glob -result {*no antenna check*}

test flow-antenna-4 {a garbled count fails} -body {
    flow::antenna_violations [case flow_route_garbled.log]
} -returnCodes error -match glob -result {*unparsed antenna counts*}

# ------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------
test flow-power-1 {total in mW} -body {
    format %.4f [flow::power_mw [case flow_power_typ.rpt]]
} -result 1.6300

test flow-power-2 {an infinite total fails} -body {
    flow::power_mw [case flow_power_inf.rpt]
} -returnCodes error -match glob -result {*unparsed power 'inf'*}

test flow-power-3 {a report without its total fails} -body {
    flow::power_mw [case flow_power_no_total.rpt]
} -returnCodes error -match glob -result {*no total*}

test flow-power-4 {a report without the table fails} -body {
    flow::power_mw [case flow_drc_two.rpt]
} -returnCodes error -match glob -result {*no power table*}

cleanupTests
