# ------------------------------------------------------------------------
# logic.test   Logic bench logs and the nominal oscillator table
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts logic.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# ------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------
test logic-cases-1 {cases, failures and count} -body {
    lassign [logic::cases [logic::read_log [file join $cases logic_bench_known.log]]] lines failures count
    list [llength $lines] $failures $count [lindex [lindex $lines 1] 1]
} -result {3 1 3 power_up_tt}

test logic-cases-2 {totals that disagree with the cases fail} -body {
    logic::cases [logic::read_log [file join $cases logic_bench_mismatch.log]]
} -returnCodes error -match glob -result {*do not match*}

test logic-cases-3 {a log cut short fails} -body {
    logic::cases [logic::read_log [file join $cases logic_bench_cut.log]]
} -returnCodes error -match glob -result {*no totals*}

test logic-cases-4 {missing log fails} -body {
    logic::read_log [file join $cases no_such_file.log]
} -returnCodes error -match glob -result {*no file*}

# ------------------------------------------------------------------------
# Reset log
# ------------------------------------------------------------------------
test logic-reset-1 {unknown outputs} -body {
    logic::unknown_outputs [logic::read_log [file join $cases logic_reset_known.log]]
} -result 3

test logic-reset-2 {a test that checked nothing fails} -body {
    logic::unknown_outputs [logic::read_log [file join $cases logic_reset_empty.log]]
} -returnCodes error -match glob -result {*checked nothing*}

test logic-reset-3 {a log without the count fails} -body {
    logic::unknown_outputs [logic::read_log [file join $cases logic_bench_known.log]]
} -returnCodes error -match glob -result {*no count*}

# ------------------------------------------------------------------------
# Nominal table
# ------------------------------------------------------------------------
# 3430 MHz at code 0 and 2880 MHz at code 63 at vmid, 100 MHz/V at target
test logic-nominal-1 {ends of the bank and gain near the target} -body {
    set rows [logic::nominal_rows]
    lassign [lindex $rows 0] code low high
    set top [expr {($low + $high) / 2.0}]
    lassign [lindex $rows 63] code low high
    set bottom [expr {($low + $high) / 2.0}]
    lassign [lindex $rows 29] code low high
    set gain [expr {($high - $low) / 0.6}]
    list [llength $rows] [expr {abs($top - 3430.0) < 2.0}] [expr {abs($bottom - 2880.0) < 2.0}] \
        [expr {$gain > 95.0 && $gain < 105.0}]
} -result {64 1 1 1}

test logic-nominal-2 {frequency falls with the code and rises with vtune} -body {
    set falling 1
    set rising 1
    set previous 1e9
    foreach row [logic::nominal_rows] {
        lassign $row code low high
        if {$low >= $previous} {
            set falling 0
        }
        if {$high <= $low} {
            set rising 0
        }
        set previous $low
    }
    list $falling $rising
} -result {1 1}

test logic-nominal-3 {committed table equals a fresh generation} -body {
    set stream [open [file join $cases vco_table_nominal.txt] r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    expr {[lrange $lines 2 end] eq [logic::nominal_rows]}
} -result 1

cleanupTests
