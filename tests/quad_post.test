# ------------------------------------------------------------------------
# quad_post.test   I/Q error, duty and swing measurement
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts quad_post.tcl]
set cases [file join $here cases]
source $script

# ------------------------------------------------------------------------
# Synthetic LO waveforms
# ------------------------------------------------------------------------
# A limited sine with an offset has the duty asked for, and the middle of
# its positive half cycle stays where the unshifted sine peaks, so the lag
# of Q behind I is exactly lag whatever the two duties are.
proc lo_wave {time period lag duty sharpness} {
    set pi [expr {acos(-1)}]
    set offset [expr {sin($pi * ($duty - 0.5))}]
    set phase [expr {2 * $pi * $time / $period - $lag * $pi / 180.0}]
    return [expr {0.4 * tanh($sharpness * (sin($phase) + $offset))}]
}

proc lo_columns {lag duty_i duty_q {step 5e-12} {sharpness 3.0} {stop 7e-9}} {
    set period 636.46e-12
    set times {}
    set i_values {}
    set q_values {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set time [expr {$k * $step}]
        lappend times $time
        lappend i_values [lo_wave $time $period 0 $duty_i $sharpness]
        lappend q_values [lo_wave $time $period $lag $duty_q $sharpness]
    }
    return [dict create time $times lo_i $i_values lo_q $q_values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figure {figures name} {
    format %.3f [dict get $figures $name]
}

# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------
test quad-known-1 {stored case: Q lags by 91.5 degrees, duties 51 and 49} -body {
    set figures [quad::measure [wave::read [file join $cases quad_known.txt]]]
    list [near [dict get $figures iq_error_deg] 1.5 0.01] \
         [near [dict get $figures duty_i_pct] 51.0 0.01] \
         [near [dict get $figures duty_q_pct] 49.0 0.01] \
         [near [dict get $figures lo_freq_mhz] 1571.19 0.05] \
         [near [dict get $figures swing_i_mv] 796.0 1.0]
} -result {1 1 1 1 1}

test quad-known-2 {duties in the other order stay with their phases} -body {
    set figures [quad::measure [lo_columns 90.0 0.49 0.515]]
    list [near [dict get $figures duty_i_pct] 49.0 0.005] \
         [near [dict get $figures duty_q_pct] 51.5 0.005] \
         [near [dict get $figures iq_error_deg] 0.0 0.005]
} -result {1 1 1}

test quad-sign-1 {Q lagging by less than 90 degrees reads negative} -body {
    figure [quad::measure [lo_columns 88.0 0.5 0.5]] iq_error_deg
} -result {-2.000}

test quad-sign-2 {swapped I and Q read 180 degrees off} -body {
    figure [quad::measure [lo_columns -90.0 0.5 0.5]] iq_error_deg
} -result {180.000}

test quad-sign-3 {a duty error alone moves no phase} -body {
    set figures [quad::measure [lo_columns 90.0 0.53 0.5]]
    list [near [dict get $figures iq_error_deg] 0.0 0.005] [near [dict get $figures duty_i_pct] 53.0 0.005]
} -result {1 1}

test quad-coarse-1 {plain sine sampled every 20 ps} -body {
    set figures [quad::measure [lo_columns 90.7 0.5 0.5 20e-12 0.3]]
    list [near [dict get $figures iq_error_deg] 0.7 0.01] [near [dict get $figures duty_q_pct] 50.0 0.01]
} -result {1 1}

test quad-swing-1 {swing is the differential peak to peak in mV} -body {
    set figures [quad::measure [lo_columns 90.0 0.5 0.5 5e-12 30.0]]
    list [near [dict get $figures swing_i_mv] 800.0 0.5] [near [dict get $figures swing_q_mv] 800.0 0.5]
} -result {1 1}

test quad-folder-1 {a relative wave file is read from the run folder} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases
    set code [catch {exec [info nameofexecutable] $script quad_known.txt} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $code [regexp {iq_error_deg  = 1\.50} $output]
} -result {0 1}

# ------------------------------------------------------------------------
# Junctions
# ------------------------------------------------------------------------
# Two columns for each group, with the larger peak in column a or b as
# asked. The first and last samples lie outside the window and hold the
# largest values.
proc junction_columns {div_a div_b buf_a buf_b} {
    dict create \
        time      {0.0   1e-9  2e-9  3e-9  4e-9} \
        vbc_div_a [list 0.9 0.1 $div_a 0.2 0.9] \
        vbc_div_b [list 0.9 0.2 $div_b 0.1 0.9] \
        vbc_buf_a [list 0.9 $buf_a 0.05 0.0 0.9] \
        vbc_buf_b [list 0.9 0.0 0.05 $buf_b 0.9]
}

proc junction_figures {figures} {
    list [format %.3f [dict get $figures vbc_div_v]] [format %.3f [dict get $figures vbc_buf_v]]
}

test quad-junction-1 {stored case: largest forward voltage inside the LO window} -body {
    set window [dict get [quad::measure [wave::read [file join $cases quad_known.txt]]] window]
    junction_figures [quad::junctions [wave::read [file join $cases quad_junctions_known.txt]] {*}$window]
} -result {0.330 0.140}

test quad-junction-2 {worst divider group in the first column} -body {
    junction_figures [quad::junctions [junction_columns 0.31 0.27 0.12 0.08] 0.5e-9 3.5e-9]
} -result {0.310 0.120}

test quad-junction-3 {worst divider group in the second column} -body {
    junction_figures [quad::junctions [junction_columns 0.27 0.31 0.08 0.12] 0.5e-9 3.5e-9]
} -result {0.310 0.120}

test quad-junction-4 {junctions reverse biased throughout read negative} -body {
    set columns [dict create \
        time      {0.0   1e-9  2e-9  3e-9  4e-9} \
        vbc_div_a {-0.5  -0.4  -0.3  -0.4  -0.5} \
        vbc_div_b {-0.5  -0.4  -0.35 -0.4  -0.5} \
        vbc_buf_a {-0.5  -0.1  -0.4  -0.4  -0.5} \
        vbc_buf_b {-0.5  -0.4  -0.4  -0.2  -0.5}]
    junction_figures [quad::junctions $columns 0.5e-9 3.5e-9]
} -result {-0.300 -0.100}

test quad-junction-5 {the run folder's LO and junction files, no file named} -setup {
    set folder [makeDirectory quad_run]
    file copy -force [file join $cases quad_known.txt] [file join $folder quad_lo.txt]
    file copy -force [file join $cases quad_junctions_known.txt] [file join $folder quad_junctions.txt]
} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] $script} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $code [regexp {vbc_div_v     = 0\.3300} $output] [regexp {vbc_buf_v     = 0\.1400} $output] \
        [regexp {iq_error_deg  = 1\.50} $output]
} -cleanup {
    removeDirectory quad_run
} -result {0 1 1 1}

test quad-junction-6 {an LO file alone reports no junctions} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases
    set code [catch {exec [info nameofexecutable] $script quad_known.txt} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $code [string match *vbc_* $output]
} -result {0 0}

# ------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------
test quad-fail-1 {missing file} -body {
    quad::main [list [file join $cases quad_no_such_file.txt]]
} -returnCodes error -match glob -result {*no file*}

test quad-fail-2 {garbled number} -body {
    quad::main [list [file join $cases quad_garbled.txt]]
} -returnCodes error -match glob -result {*line 300 holds*}

test quad-fail-3 {no lo_q column} -body {
    quad::main [list [file join $cases quad_no_q.txt]]
} -returnCodes error -match glob -result {*no column lo_q*}

test quad-fail-4 {too few cycles} -body {
    quad::main [list [file join $cases quad_short.txt]]
} -returnCodes error -match glob -result {*at least 6 needed*}

test quad-fail-5 {a divider that never toggles} -body {
    set columns [lo_columns 90.0 0.5 0.5]
    dict set columns lo_i [lrepeat [llength [dict get $columns time]] 0.01]
    quad::measure $columns
} -returnCodes error -match glob -result {*0 rising edges of lo_i*}

test quad-fail-6 {a glitch on Q} -body {
    set columns [lo_columns 90.0 0.5 0.5]
    set values [dict get $columns lo_q]
    set index [expr {[llength $values] - 400}]
    set level [lindex $values $index]
    lset values $index [expr {-$level}]
    dict set columns lo_q $values
    quad::measure $columns
} -returnCodes error -match glob -result {*edges of lo_q*not 1}

test quad-fail-7 {no file named and no run folder} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {quad::main {}} message]
    array set ::env $saved
    list $code $message
} -result {1 {quad: no wave file given and SIGNOFF_DIR is not set}}

test quad-fail-9 {a relative name missing from the run folder} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases
    set code [catch {quad::main {quad_lo.txt}} message]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $code [string match {*no file*quad_lo.txt*} $message]
} -result {1 1}

test quad-fail-10 {the run folder without its junction file} -setup {
    set folder [makeDirectory quad_run_lo]
    file copy -force [file join $cases quad_known.txt] [file join $folder quad_lo.txt]
} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {quad::main {}} message]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $code [string match {*no file*quad_junctions.txt*} $message]
} -cleanup {
    removeDirectory quad_run_lo
} -result {1 1}

test quad-fail-11 {garbled number in the junction file} -body {
    quad::main [list [file join $cases quad_known.txt] [file join $cases quad_junctions_garbled.txt]]
} -returnCodes error -match glob -result {*line 7 holds*}

test quad-fail-12 {no buffer column in the junction file} -body {
    quad::main [list [file join $cases quad_known.txt] [file join $cases quad_junctions_no_buf.txt]]
} -returnCodes error -match glob -result {*no vbc_buf_ column*}

test quad-fail-13 {a junction file that ends before the LO window} -body {
    set columns [junction_columns 0.3 0.3 0.1 0.1]
    quad::junctions $columns 5e-9 6e-9
} -returnCodes error -match glob -result {*fewer than two samples*}

test quad-fail-14 {three files named} -body {
    quad::main {a.txt b.txt c.txt}
} -returnCodes error -match glob -result {usage:*}

test quad-fail-8 {the command exits non-zero on a bad input} -body {
    catch {exec [info nameofexecutable] $script [file join $cases quad_garbled.txt]} message options
    dict get $options -errorcode
} -match glob -result {CHILDSTATUS * 1}

cleanupTests
