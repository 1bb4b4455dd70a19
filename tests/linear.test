# ------------------------------------------------------------------------
# linear.test   Linear loop and reference spur
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. model linear.tcl]

# Nominal loop of the architecture, section 3.2: about 1 pF on vtune
proc nominal {args} {
    set loop [dict create icp 100e-6 kvco 100e6 n 32 r1 22e3 c1 45e-12 c2 1.0e-12 r3 6e3 c3 1.0e-12 cin 0 \
        cout 0 td_div 0]
    return [dict merge $loop $args]
}

# ------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------
test linear-1 {nominal loop: 1.02 MHz} -body {
    format %.2f [expr {[linear::bandwidth [nominal]] / 1e6}]
} -result 1.02

test linear-2 {nominal loop: 64 degrees} -body {
    format %.0f [linear::phase_margin [nominal]]
} -result 64

test linear-3 {cin adds to C3} -body {
    expr {[linear::bandwidth [nominal c3 0.5e-12 cin 0.5e-12]] == [linear::bandwidth [nominal]]}
} -result 1

# A factor of two in Icp Kvco moves the bandwidth well away from 1.02 MHz
test linear-4 {twice the pump current raises the bandwidth} -body {
    set ratio [expr {[linear::bandwidth [nominal icp 200e-6]] / [linear::bandwidth [nominal]]}]
    expr {$ratio > 1.5 && $ratio < 2.1}
} -result 1

test linear-5 {half the gain lowers the bandwidth} -body {
    format %.2f [expr {[linear::bandwidth [nominal kvco 50e6]] / 1e6}]
} -result 0.54

# The zero of R1 C1 is at 161 kHz: a smaller R1 leaves less phase
test linear-6 {half R1 loses eight degrees} -body {
    format %.1f [linear::phase_margin [nominal r1 11e3]]
} -result 55.8

test linear-7 {a sixth of the gain near the zero loses phase margin} -body {
    expr {[linear::phase_margin [nominal kvco 16.7e6]] < [linear::phase_margin [nominal]]}
} -result 1

test linear-8 {the open-loop phase lies between -180 and -90 degrees at 1 MHz} -body {
    set angle [expr {[linear::angle [linear::open_loop [nominal] 1e6]] * 180 / 3.14159265358979}]
    expr {$angle < -90 && $angle > -180}
} -result 1

# ------------------------------------------------------------------------
# Pump output and divider delay
# ------------------------------------------------------------------------
test linear-13 {cout adds to C2} -body {
    expr {[linear::phase_margin [nominal c2 1.17e-12]] == [linear::phase_margin [nominal cout 0.17e-12]]}
} -result 1

test linear-14 {170 fF on the pump output costs phase} -body {
    set lost [expr {[linear::phase_margin [nominal]] - [linear::phase_margin [nominal cout 0.17e-12]]}]
    expr {$lost > 0.5 && $lost < 3}
} -result 1

# 1 ns at 1.02 MHz lags 0.37 degrees and leaves the gain as it was
test linear-15 {the divider delay lags by 360 f td} -body {
    set loop [nominal td_div 1e-9]
    list [expr {[linear::bandwidth $loop] == [linear::bandwidth [nominal]]}] \
        [format %.3f [expr {[linear::phase_margin [nominal]] - [linear::phase_margin $loop]}]]
} -result {1 0.367}

test linear-16 {a negative delay fails} -body {
    linear::phase_margin [nominal td_div -1e-9]
} -returnCodes error -match glob -result {*td_div*not zero or positive*}

# ------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------
test linear-9 {a missing value fails} -body {
    linear::bandwidth [dict remove [nominal] r3]
} -returnCodes error -match glob -result {*no r3*}

test linear-10 {a garbled value fails} -body {
    linear::phase_margin [nominal kvco abc]
} -returnCodes error -match glob -result {*not a number*}

test linear-11 {a negative gain fails} -body {
    linear::bandwidth [nominal kvco -100e6]
} -returnCodes error -match glob -result {*not positive*}

test linear-12 {a loop with no gain has no unity-gain frequency} -body {
    linear::bandwidth [nominal icp 1e-18]
} -returnCodes error -match glob -result {*does not cross unity*}

# ------------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------------
# 100 MHz/V and 1 mV: 100 kHz / (2 x 98.2 MHz) = -65.9 dBc, -71.9 dBc at the LO
test spur-1 {1 mV of ripple at 100 MHz/V} -body {
    format %.1f [linear::spur_dbc 100e6 1e-3 98.2e6]
} -result -71.9

test spur-2 {twice the ripple adds 6 dB} -body {
    format %.1f [expr {[linear::spur_dbc 100e6 2e-3 98.2e6] - [linear::spur_dbc 100e6 1e-3 98.2e6]}]
} -result 6.0

test spur-3 {no ripple fails} -body {
    linear::spur_dbc 100e6 0 98.2e6
} -returnCodes error -match glob -result {*ripple*}

test spur-4 {a garbled gain fails} -body {
    linear::spur_dbc x 1e-3 98.2e6
} -returnCodes error -match glob -result {*kvco*}

# ------------------------------------------------------------------------
# The noise budget's loop
# ------------------------------------------------------------------------
# model/budget.py shapes every noise source by its own copy of the loop.
# Both are held here to the same bandwidth and phase margin at every band
# of a fit of the model bench at tt.
package require json
set here [file dirname [file normalize [info script]]]
set fitted [file join $here cases model_parameters_tt.json]

proc budget_loop {path} {
    set script {
import json, sys
sys.path.insert(0, sys.argv[1])
import budget
params = budget.read_params(sys.argv[2])
for band in params["bands"]:
    local = dict(params, icp_up=band["icp_up"], icp_dn=band["icp_dn"], cin=band["cin"])
    print(band["code"], budget.unity_gain(local, band["gain"]), budget.phase_margin(local, band["gain"]))
}
    exec /usr/bin/python3 -c $script [file join $::here .. model] $path
}

proc tcl_loop {path} {
    set stream [open $path r]
    set parameters [json::json2dict [read $stream]]
    close $stream
    set rows {}
    foreach band [dict get $parameters bands] {
        set loop [dict create icp [expr {0.5 * ([dict get $band icp_up] + [dict get $band icp_dn])}] \
            kvco [dict get $band gain] n [dict get $parameters n] cin [dict get $band cin]]
        foreach key {r1 c1 c2 r3 c3 cout td_div} {
            dict set loop $key [dict get $parameters $key]
        }
        lappend rows [list [dict get $band code] [linear::bandwidth $loop] [linear::phase_margin $loop]]
    }
    return $rows
}

test agreement-1 {the budget's loop and linear.tcl agree within 0.1% and 0.05 degrees at every band} -body {
    set misses {}
    set count 0
    foreach line [split [string trim [budget_loop $fitted]] \n] row [tcl_loop $fitted] {
        lassign $line code width margin
        lassign $row tcl_code tcl_width tcl_margin
        incr count
        if {$code != $tcl_code || abs($width / $tcl_width - 1) > 1e-3 || abs($margin - $tcl_margin) > 0.05} {
            lappend misses $code
        }
    }
    list [expr {$count > 3}] $misses
} -result {1 {}}

test agreement-2 {the fitted delay and pump capacitance reach both} -body {
    set stream [open $fitted r]
    set parameters [json::json2dict [read $stream]]
    close $stream
    list [expr {[dict get $parameters td_div] > 100e-12}] [expr {[dict get $parameters cout] > 50e-15}]
} -result {1 1}

cleanupTests
