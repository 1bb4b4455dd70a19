# ------------------------------------------------------------------------
# wave.test   Waveform reading and edge measurement
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts wave.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------
test wave-read-1 {columns by name} -body {
    set columns [wave::read [file join $cases wave_ramp.txt]]
    list [dict keys $columns] [lindex [wave::column $columns v(out)] 2]
} -result {{time v(out) v(ref)} 0.4}

test wave-read-2 {missing file fails} -body {
    wave::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no file*}

test wave-read-3 {garbled number fails} -body {
    wave::read [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*line 4 holds*}

test wave-read-4 {short row fails} -body {
    wave::read [file join $cases wave_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 1 fields*}

test wave-read-5 {absent column fails} -body {
    wave::column [wave::read [file join $cases wave_ramp.txt]] v(nothing)
} -returnCodes error -match glob -result {*no column*}

# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------
# A 1 GHz sine sampled coarsely: crossings must land on the exact zeros.
proc sine {frequency count step} {
    set times {}
    set values {}
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $step}]
        lappend times $time
        lappend values [expr {sin(2 * acos(-1) * $frequency * $time + 0.3)}]
    }
    return [list $times $values]
}

test wave-cross-1 {rising crossings of a sine} -body {
    lassign [sine 1e9 400 1e-11] times values
    set rising [wave::crossings $times $values 0 rise]
    set expected [expr {(2 * acos(-1) - 0.3) / (2 * acos(-1) * 1e9)}]
    list [llength $rising] [expr {abs([lindex $rising 0] - $expected) < 2e-13}] \
        [format %.4f [expr {([lindex $rising end] - [lindex $rising 0]) / ([llength $rising] - 1) * 1e9}]]
} -result {4 1 1.0000}

test wave-cross-2 {falling edges are half a period from rising ones} -body {
    lassign [sine 1e9 400 1e-11] times values
    set rising [wave::crossings $times $values 0 rise]
    set falling [wave::crossings $times $values 0 fall]
    set lag [expr {[lindex $falling 0] - [lindex $rising 0]}]
    if {$lag < 0} { set lag [expr {$lag + 1e-9}] }
    format %.4f [expr {$lag * 1e9}]
} -result 0.5000

test wave-cross-3 {both edges} -body {
    lassign [sine 1e9 400 1e-11] times values
    llength [wave::crossings $times $values 0 both]
} -result 8

test wave-cross-4 {a level off the middle moves the crossing} -body {
    wave::crossings {0 1 2} {0 1 0} 0.25 rise
} -result 0.25

test wave-cross-5 {unknown edge fails} -body {
    wave::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise, fall or both*}

# ------------------------------------------------------------------------
# Averages
# ------------------------------------------------------------------------
test wave-average-1 {ramp average} -body {
    wave::average {0 1 2 3 4} {0 1 2 3 4} 0 4
} -result 2.0

test wave-average-2 {window limits} -body {
    wave::average {0 1 2 3 4} {0 0 2 2 0} 1 3
} -result 1.5

test wave-average-3 {empty window fails} -body {
    wave::average {0 1 2} {0 1 2} 5 6
} -returnCodes error -match glob -result {*outside the samples*}

test wave-peak-1 {peak to peak in either order} -body {
    list [wave::peak_to_peak {1 -2 3}] [wave::peak_to_peak {3 -2 1}]
} -result {5 5}

cleanupTests
