# ------------------------------------------------------------------------
# tail_sweep.test   Tail DAC and swing sweep figures
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set saved_argv0 [expr {[info exists argv0] ? $argv0 : ""}]
source [file join [file dirname [file normalize [info script]]] .. scripts tail_sweep.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Swing in proportion to the code, slope volts a code
proc linear {slope {offset 0.0}} {
    set swings [dict create]
    for {set code 0} {$code < 64} {incr code} {
        dict set swings $code [expr {$offset + $slope * $code}]
    }
    return $swings
}

# ------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------
test calibrate-1 {the largest code at or below the threshold} -body {
    tail_sweep::calibrate [linear 0.0251] 0.70
} -result 27

test calibrate-2 {twice the swing a code halves the code} -body {
    tail_sweep::calibrate [linear 0.0502] 0.70
} -result 13

test calibrate-3 {a tank that never reaches the threshold ends at code 63} -body {
    tail_sweep::calibrate [linear 0.001] 0.70
} -result 63

test calibrate-4 {a tank above the threshold at every code ends at code 0} -body {
    tail_sweep::calibrate [linear 0.001 0.9] 0.70
} -result 0

test calibrate-5 {a missing trial code fails} -body {
    set swings [linear 0.0251]
    dict unset swings 32
    tail_sweep::calibrate $swings 0.70
} -returnCodes error -match glob -result {*no swing at code 32*}

test reach-1 {fractional code by interpolation} -body {
    format %.3f [tail_sweep::reach [linear 0.0251] 0.70]
} -result 27.888

test reach-2 {no code reaches} -body {
    tail_sweep::reach [linear 0.001] 0.70
} -result {}

# ------------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------------
proc currents {lsb {short_code {}} {short 0.0}} {
    set currents [dict create 0 0.0]
    set total 0.0
    for {set code 1} {$code < 64} {incr code} {
        set total [expr {$total + ($code == $short_code ? $short : $lsb)}]
        dict set currents $code $total
    }
    return $currents
}

test dac-1 {least step found low in the range} -body {
    set figures [tail_sweep::dac_figures [currents 80e-6 10 30e-6]]
    list [format %.1f [expr {1e6 * [dict get $figures lsb]}]] [format %.3f [expr {1e3 * [dict get $figures top]}]] \
        [format %.1f [expr {1e6 * [dict get $figures least_step]}]] [dict get $figures least_step_code] \
        [dict get $figures monotonic]
} -result {80.0 4.990 30.0 10 1}

test dac-2 {least step found high in the range} -body {
    set figures [tail_sweep::dac_figures [currents 80e-6 50 30e-6]]
    list [dict get $figures least_step_code] [dict get $figures monotonic]
} -result {50 1}

test dac-3 {a step that takes current away is not monotonic} -body {
    set figures [tail_sweep::dac_figures [currents 80e-6 32 -5e-6]]
    list [dict get $figures least_step_code] [dict get $figures monotonic]
} -result {32 0}

test dac-4 {a missing code fails} -body {
    set values [currents 80e-6]
    dict unset values 40
    tail_sweep::dac_figures $values
} -returnCodes error -match glob -result {*no current at code 40*}

test dac-read-1 {collector current is turned positive, the reference to its size} -body {
    set points [tail_sweep::dac_read [file join $cases tail_dac_known.txt]]
    list [dict size $points] [dict get $points 0] [dict get $points 2]
} -result {3 {7e-9 0.65 0.000105} {0.000155 0.36 0.000105}}

test dac-read-2 {a garbled point fails} -body {
    tail_sweep::dac_read [file join $cases tail_dac_garbled.txt]
} -returnCodes error -match glob -result {*cannot read 'dac 1 -7.7E-05 x*}

test dac-read-3 {a missing log fails} -body {
    tail_sweep::dac_read [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*no file*}

# ------------------------------------------------------------------------
# Lock code
# ------------------------------------------------------------------------
test bank-1 {nearest frequency, in either order} -body {
    list [tail_sweep::nearest_bank {{23 3150e6} {24 3141e6} {25 3131e6}} 3142.4e6] \
        [tail_sweep::nearest_bank {{25 3131e6} {24 3141e6} {23 3150e6}} 3142.4e6] \
        [tail_sweep::nearest_bank {{23 3144e6} {24 3135e6}} 3142.4e6]
} -result {24 24 23}

test bank-2 {estimate between the bracketing codes} -body {
    set rows [lmap bank {0 8 16 24 32 40} {list $bank [expr {3.4e9 - 10e6 * $bank}]}]
    format %.2f [tail_sweep::bank_estimate $rows 3142.4e6]
} -result 25.76

test bank-3 {a target outside the rows fails} -body {
    tail_sweep::bank_estimate {{0 3.3e9} {8 3.2e9}} 3142.4e6
} -returnCodes error -match glob -result {*no pair of bank codes brackets 3142.4 MHz*}

# ------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------
# A wrdata file of a tank at 3.2 GHz and 0.7 V differential peak, the
# emitter node at 0.3 V less a quarter of the swing's size, vbc following
# half the swing
proc write_point {path} {
    set stream [open $path w]
    puts $stream " time vdiff control supply vbc em "
    for {set index 0} {$index <= 3200} {incr index} {
        set time [expr {$index * 2.5e-12}]
        set value [expr {0.7 * sin(6.283185307179586 * 3.2e9 * $time + 0.2)}]
        puts $stream [format " %.8e %.8e %.8e %.8e %.8e %.8e " $time $value 0.6 2.4e-3 \
            [expr {-0.2 + 0.5 * $value}] [expr {0.3 - 0.25 * abs($value)}]]
    }
    close $stream
}

test point-1 {swing, frequency, supply, vbc and emitter minimum of a known tank} -setup {
    set path [makeFile {} point.txt]
    write_point $path
} -body {
    lassign [tail_sweep::point_row $path 16 30] bank code swing frequency supply vbc em
    list $bank $code [format %.3f $swing] [format %.0f $frequency] $supply [format %.3f $vbc] [format %.3f $em]
} -cleanup {
    removeFile point.txt
} -result {16 30 0.700 3200 2.4000 0.150 0.125}

# ------------------------------------------------------------------------
# Tables and the held code
# ------------------------------------------------------------------------
proc table_rows {bank slope} {
    set rows {}
    for {set code 0} {$code < 64} {incr code} {
        lappend rows [list $bank $code [format %.4f [expr {$slope * $code}]] 3142.40 2.0 0.1 0.3]
    }
    return $rows
}

test table-1 {written and read back} -setup {
    set path [makeFile {} table.tsv]
} -body {
    tail_sweep::write_table $path [table_rows 24 0.0251]
    set table [tail_sweep::read_table $path]
    list [dict keys $table] [dict get [tail_sweep::swings $table 24] 28]
} -cleanup {
    removeFile table.tsv
} -result {24 0.7028}

test table-2 {a garbled row fails} -body {
    tail_sweep::read_table [file join $cases tail_sweep_garbled.tsv]
} -returnCodes error -match glob -result {*cannot read '16	2	0.1x*}

test table-3 {a file without the column names fails} -body {
    tail_sweep::read_table [file join $cases tail_dac_known.txt]
} -returnCodes error -match glob -result {*does not begin with the column names*}

test table-4 {a missing table fails} -body {
    tail_sweep::read_table [file join $cases no_such.tsv]
} -returnCodes error -match glob -result {*no file*}

test held-1 {the cold code held hot, and the hot code held cold} -body {
    set cold [dict create 16 [dict get [tail_sweep::read_table_rows [table_rows 16 0.0251]] 16]]
    set hot  [dict create 16 [dict get [tail_sweep::read_table_rows [table_rows 16 0.0201]] 16]]
    list [tail_sweep::held $cold $hot] [tail_sweep::held $hot $cold]
} -result {{{16 27 0.6777 0.5427}} {{16 34 0.6834 0.8534}}}

test held-2 {tables with no bank code in common fail} -body {
    tail_sweep::held [tail_sweep::read_table_rows [table_rows 16 0.0251]] [tail_sweep::read_table_rows [table_rows 24 0.0251]]
} -returnCodes error -match glob -result {*share no bank code*}

set argv0 $saved_argv0
cleanupTests
