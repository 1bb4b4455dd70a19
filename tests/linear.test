# ------------------------------------------------------------------------
# linear.test   Linear loop and reference spur
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. model linear.tcl]

# Nominal loop of the architecture, section 3.2: about 1 pF on vtune
proc nominal {args} {
    set loop [dict create icp 100e-6 kvco 100e6 n 32 r1 22e3 c1 45e-12 c2 1.0e-12 r3 6e3 c3 1.0e-12 cin 0]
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

cleanupTests
