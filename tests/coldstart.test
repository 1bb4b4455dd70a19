# ------------------------------------------------------------------------
# coldstart.test   Cold start measures and the two cold start runs
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. model coldstart.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc text_of {name} {
    set stream [open [case $name] r]
    set text [read $stream]
    close $stream
    return $text
}

# Reference edges every 10 ns from 2 ns, and divider edges at the given
# offsets (ps) from them
set period 10e-9
proc reference_edges {count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {2e-9 + $index * $::period}]
    }
    return $edges
}

proc divider_edges {offsets} {
    set edges {}
    set index 0
    foreach offset $offsets {
        lappend edges [expr {2e-9 + $index * $::period + $offset * 1e-12}]
        incr index
    }
    return $edges
}

proc rounded {values} {
    set result {}
    foreach value $values {
        if {$value eq {}} {
            lappend result -
        } else {
            lappend result [format %.3f $value]
        }
    }
    return $result
}

# Errors at 10 ns a cycle from the given values
proc errors_of {values} {
    set result {}
    set index 0
    foreach value $values {
        lappend result [expr {2e-9 + $index * $::period}] $value
        incr index
    }
    return $result
}

proc repeat {count value} {
    return [lrepeat $count $value]
}

# ------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------
test coldstart-errors-1 {a divider lagging by 37 ps reads +37 ps} -body {
    set errors [coldstart::errors [reference_edges 5] [divider_edges {37 37 37 37 37}] $period]
    rounded [dict values $errors]
} -result {37.000 37.000 37.000 37.000 37.000}

test coldstart-errors-2 {a leading divider reads negative} -body {
    set errors [coldstart::errors [reference_edges 3] [divider_edges {-37 -37 -37}] $period]
    rounded [dict values $errors]
} -result {-37.000 -37.000 -37.000}

test coldstart-errors-3 {each error keeps its reference edge} -body {
    set errors [coldstart::errors [reference_edges 3] [divider_edges {5 5 5}] $period]
    format "%.3f %.3f" [expr {[lindex $errors 0] * 1e9}] [expr {[lindex $errors 4] * 1e9}]
} -result {2.000 22.000}

test coldstart-errors-4 {no divider edge within half a period gives no error} -body {
    set errors [coldstart::errors [reference_edges 3] [list 30e-9] $period]
    rounded [dict values $errors]
} -result {- - -}

test coldstart-errors-5 {a stopped divider gives no error} -body {
    rounded [dict values [coldstart::errors [reference_edges 2] {} $period]]
} -result {- -}

# ------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------
test coldstart-settled-1 {a decay settles at its first cycle within 10 ps} -body {
    set values [concat {- - 200 120 60 30 12 9 4} [repeat 60 0.0]]
    set values [lmap value $values {expr {$value eq "-" ? {} : $value}}]
    lassign [coldstart::settled [errors_of $values] 10.0 16 32] final time
    list [format %.3f $final] [format %.1f [expr {$time * 1e9}]]
} -result {0.000 72.0}

test coldstart-settled-2 {the band is around the final value, not zero} -body {
    set values [concat {200 -150 80 51 41} [repeat 60 40.0]]
    lassign [coldstart::settled [errors_of $values] 10.0 16 32] final time
    list [format %.3f $final] [format %.1f [expr {$time * 1e9}]]
} -result {40.000 42.0}

test coldstart-settled-3 {a late excursion of 11 ps moves the settling past it} -body {
    set values [concat {100 50} [repeat 10 0.0] {-11} [repeat 50 0.0]]
    lassign [coldstart::settled [errors_of $values] 10.0 16 32] final time
    format %.1f [expr {$time * 1e9}]
} -result 132.0

test coldstart-settled-4 {a missing divider edge before the end breaks the settling} -body {
    set values [concat [repeat 10 0.0] {{}} [repeat 50 0.0]]
    lassign [coldstart::settled [errors_of $values] 10.0 16 32] final time
    format %.1f [expr {$time * 1e9}]
} -result 112.0

test coldstart-settled-5 {too few settled cycles fail} -body {
    coldstart::settled [errors_of [concat [repeat 40 100.0] [repeat 20 0.0]]] 10.0 16 32
} -returnCodes error -match glob -result {*only 20 cycles}

test coldstart-settled-6 {a missing edge among the last cycles fails} -body {
    coldstart::settled [errors_of [concat [repeat 40 0.0] {{}} [repeat 5 0.0]]] 10.0 16 32
} -returnCodes error -match glob -result {*divider edge is missing*}

# ------------------------------------------------------------------------
# Lock flag and lock time
# ------------------------------------------------------------------------
test coldstart-flag-1 {the last rise of a flag high at the end} -body {
    format %.1f [expr {1e9 * [coldstart::flag {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0 1.2 0 0 1.2 1.2} 0.6]}]
} -result 3.5

test coldstart-flag-2 {a flag low at the end gives no lock} -body {
    coldstart::flag {0 1e-9 2e-9} {0 1.2 0} 0.6
} -result {}

test coldstart-lock-1 {the flag later than the settling sets the lock time} -body {
    format %.3f [coldstart::lock_time 1e-6 20e-6 15e-6]
} -result 19.000

test coldstart-lock-2 {the settling later than the flag sets the lock time} -body {
    format %.3f [coldstart::lock_time 1e-6 15e-6 20e-6]
} -result 19.000

test coldstart-lock-3 {a lock before the enable write fails} -body {
    coldstart::lock_time 2e-6 1e-6 3e-6
} -returnCodes error -match glob -result {*before the enable write}

# ------------------------------------------------------------------------
# Driver report
# ------------------------------------------------------------------------
test coldstart-driver-1 {a locked report among progress lines} -body {
    set report [coldstart::driver [text_of coldstart_log_locked.txt]]
    list [dict get $report result] [dict get $report steps] [dict get $report state]
} -result {CUTLO_OK {{probe CUTLO_OK 0} {pump CUTLO_OK 0} {enable CUTLO_OK 936} {lock CUTLO_OK 1}} {status 1 bank 28 tail 17 icp 1 count -1}}

test coldstart-driver-2 {an out-of-range report} -body {
    set report [coldstart::driver [text_of coldstart_log_range.txt]]
    list [dict get $report result] [coldstart::status [dict get $report state status]] [dict get $report state bank]
} -result {CUTLO_ERR_RANGE out_of_range 63}

test coldstart-driver-3 {a report with no result fails} -body {
    coldstart::driver [text_of coldstart_log_unfinished.txt]
} -returnCodes error -match glob -result {*did not finish*}

test coldstart-driver-4 {a garbled line fails} -body {
    coldstart::driver [text_of coldstart_log_garbled.txt]
} -returnCodes error -match glob -result {*unparsed driver line*}

test coldstart-status-1 {status words} -body {
    lmap word {0x01 0x02 0x04 0x05 0x00} {coldstart::status $word}
} -result {locked busy out_of_range out_of_range idle}

# ------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------
test coldstart-params-1 {the nominal file holds every key} -body {
    set params [coldstart::load [case coldstart_nominal_tt.tcl]]
    coldstart::check $params
    list [dict get $params corner] [dict get $params fmax] [dict get $params td_div]
} -result {tt 3.4206e9 100e-12}

test coldstart-params-2 {a missing key fails by name} -body {
    set params [coldstart::load [case coldstart_nominal_tt.tcl]]
    dict unset params fmax
    coldstart::check $params
} -returnCodes error -result {coldstart::check: no fmax among the parameters}

test coldstart-params-3 {a key that is not a number fails} -body {
    set params [coldstart::load [case coldstart_nominal_tt.tcl]]
    dict set params icp_up 100u
    coldstart::check $params
} -returnCodes error -result {coldstart::check: icp_up is '100u', not a number}

test coldstart-params-4 {a missing file fails} -body {
    coldstart::load [case coldstart_none.tcl]
} -returnCodes error -match glob -result {*cannot read*}

# ------------------------------------------------------------------------
# Driver against a scripted register block
# ------------------------------------------------------------------------
# Each test process has its own folder, because make test can run twice
# at once in one checkout.
set folder [file normalize [file join $here .. build sim bringup test [pid]]]

test coldstart-driver-c-1 {every driver result from scripted status reads} -body {
    file mkdir $folder
    set program [file join $folder cutlo_drv_test]
    exec gcc -std=c11 -O2 -Wall -Wextra -Werror -DCUTLO_MODEL -I[file join $here .. sw] \
        [file join $here cutlo_drv_test.c] [file join $here .. sw cutlo_drv.c] -o $program
    lindex [split [string trim [exec $program]] "\n"] end
} -result {0 failed}

# ------------------------------------------------------------------------
# Cold starts
# ------------------------------------------------------------------------
# Both runs need the models that make all builds, and fail without them.

test coldstart-run-0 {a missing logic model fails before the run} -body {
    set params [coldstart::load [case coldstart_nominal_tt.tcl]]
    coldstart::run $params [file join $folder none] -cosim [file join $folder none.so]
} -returnCodes error -match glob -result {*cannot read*none.so}

test coldstart-run-1 {the nominal loop locks with the driver reporting success} -body {
    set params [coldstart::load [case coldstart_nominal_tt.tcl]]
    set result [coldstart::run $params [file join $folder tt] -tstop 30e-6]
    list [dict get $result driver] [dict get $result status] [dict get $result bank] \
        [expr {[dict get $result lock_us] > 15.0 && [dict get $result lock_us] < 23.0}] \
        [expr {abs([dict get $result final_ps]) < 10.0}]
} -result {CUTLO_OK locked 28 1 1}

test coldstart-run-2 {a bank range moved up by 15 percent ends out of range} -body {
    set params [coldstart::load [case coldstart_nominal_tt.tcl]]
    set result [coldstart::run $params [file join $folder range] -tstop 16e-6 -fmax_scale 1.15]
    list [dict get $result driver] [dict get $result status] [dict get $result bank] [dict get $result lock_us]
} -result {CUTLO_ERR_RANGE out_of_range 63 {}}

# The waveforms of a passing run are not kept
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $folder
}
cleanupTests
