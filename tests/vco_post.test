# ------------------------------------------------------------------------
# vco_post.test   Oscillator sweep measurement
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts vco_post.tcl]

set cases [file join $here cases]

# ------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------
# Writes a run file in the wrdata layout of the benches: a sine of the
# given frequency and differential peak, whose envelope is multiplied by
# exp(-t/decay), with a constant control voltage and supply current. The
# stress columns follow the sine: oxide is 1.0 V plus half of it, vbc
# -0.4 V plus half of it, well -0.3 V plus a tenth, switch 1.2 V plus a
# fifth and junction -0.1 V plus a quarter, so their largest values are
# known.
proc write_tank {path frequency swing {control 0.6} {decay Inf} {stop 4.5e-9} {step 5e-12}} {
    set stream [open $path w]
    puts $stream " time            vdiff           control         supply          oxide           vbc             well            switch          junction        "
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set value [expr {$swing * exp(-$time / $decay) * sin(6.283185307179586 * $frequency * $time + 0.3)}]
        puts $stream [format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e " $time $value $control 2.5e-3 \
            [expr {1.0 + 0.5 * $value}] [expr {-0.4 + 0.5 * $value}] [expr {-0.3 + 0.1 * $value}] \
            [expr {1.2 + 0.2 * $value}] [expr {-0.1 + 0.25 * $value}]]
    }
    close $stream
}

proc tank {frequency swing {decay Inf}} {
    set path [makeFile {} tank.txt]
    write_tank $path $frequency $swing 0.6 $decay
    return [vco_post::point $path 1.5e-9]
}

# A folder of four codes whose ranges step down by 50 MHz and span 60 MHz
# over the window, so adjacent codes overlap by exactly 10 MHz. A broken
# code decays at the low end of the window, and a loud code swings 0.70 V
# at the high end, against 0.62 V and 0.66 V elsewhere. The searched
# code's runs on the second calibration's tail code span 3.10 to 3.16 GHz
# (lock_bottom) with their own swings, 0.64 V and 0.68 V by default.
proc write_sweep {folder {broken {}} {loud {}} {lock_swings {0.64 0.68}} {lock_bottom 3.10e9}} {
    file mkdir $folder
    for {set code 0} {$code < 4} {incr code} {
        set bottom [expr {3.25e9 - 0.05e9 * $code}]
        if {$code == $broken} {
            write_tank [file join $folder vco_c${code}_v0.txt] $bottom 1.6 0.3 8e-9
        } else {
            write_tank [file join $folder vco_c${code}_v0.txt] $bottom 0.62 0.3
        }
        set swing [expr {$code == $loud ? 0.70 : 0.66}]
        write_tank [file join $folder vco_c${code}_v1.txt] [expr {$bottom + 0.06e9}] $swing 0.9
    }
    lassign $lock_swings low high
    if {$broken eq "lock"} {
        write_tank [file join $folder vco_lock_v0.txt] $lock_bottom 1.6 0.3 8e-9
    } else {
        write_tank [file join $folder vco_lock_v0.txt] $lock_bottom $low 0.3
    }
    write_tank [file join $folder vco_lock_v1.txt] [expr {$lock_bottom + 0.06e9}] $high 0.9
}

# Runs from rest at codes 0 and 3 with the given steady swings
proc write_start {folder first last} {
    file mkdir $folder
    write_tank [file join $folder vco_start_c0.txt] 3.2e9 $first 0.6 Inf 12e-9
    write_tank [file join $folder vco_start_c3.txt] 3.0e9 $last 0.6 Inf 12e-9
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    return missing
}

# ------------------------------------------------------------------------
# Single points
# ------------------------------------------------------------------------
test vco-measure-1 {frequency and swing of a known sine} -body {
    set result [tank 3.1e9 0.6]
    list [format %.4f [expr {[dict get $result frequency] / 1e9}]] \
        [format %.3f [dict get $result swing]] [format %.3f [dict get $result ratio]]
} -result {3.1000 0.600 1.000}

test vco-measure-2 {swing is the differential peak, not peak to peak} -body {
    set result [tank 3.3e9 0.45]
    expr {abs([dict get $result swing] - 0.45) < 0.005}
} -result 1

test vco-measure-3 {control and supply are averaged over the interval} -body {
    set result [tank 3.0e9 0.6]
    list [format %.3f [dict get $result control]] [format %.2e [dict get $result supply]]
} -result {0.600 2.50e-03}

test vco-accept-1 {a steady tank is accepted} -body {
    vco_post::rejection [tank 3.1e9 0.6]
} -result {}

test vco-accept-2 {a decaying tank is rejected} -body {
    vco_post::rejection [tank 3.1e9 1.2 7.3e-9]
} -match glob -result {*decaying*}

test vco-accept-3 {a small swing is rejected} -body {
    vco_post::rejection [tank 3.1e9 0.35]
} -match glob -result {swing 0.350 V below*}

test vco-accept-4 {a stopped tank is rejected} -body {
    vco_post::rejection [tank 3.1e9 0.0]
} -match glob -result {*not oscillating}

test vco-start-1 {a small steady start-up swing counts as started} -body {
    vco_post::start_failure [tank 3.1e9 0.3]
} -result {}

test vco-start-2 {a start-up run that stays near the kick fails} -body {
    vco_post::start_failure [tank 3.1e9 0.02]
} -match glob -result {swing 0.020 V below*}

test vco-start-3 {a decaying start-up run fails} -body {
    vco_post::start_failure [tank 3.1e9 1.2 7.3e-9]
} -match glob -result {*decaying*}

test vco-start-4 {a stopped start-up run fails} -body {
    vco_post::start_failure [tank 3.1e9 0.0]
} -match glob -result {*did not start}

test vco-file-1 {a missing file fails} -body {
    vco_post::point [file join $cases vco_none.txt] 2.5e-9
} -returnCodes error -match glob -result {*no file*}

test vco-file-2 {a garbled number fails} -body {
    vco_post::point [file join $cases vco_garbled.txt] 0
} -returnCodes error -match glob -result {*holds '2.3x000000e-01'*}

test vco-file-3 {a file without the control column fails} -body {
    vco_post::point [file join $cases vco_no_control.txt] 0
} -returnCodes error -match glob -result {*no column control*}

test vco-file-4 {a file without the stress columns fails} -body {
    vco_post::point [file join $cases vco_no_stress.txt] 0
} -returnCodes error -match glob -result {*no column oxide*}

test vco-file-7 {an empty stress list reads frequency and control alone} -body {
    set result [vco_post::point [file join $cases vco_no_stress.txt] 0 {}]
    list [format %.3f [dict get $result control]] [dict exists $result oxide]
} -result {0.600 0}

test vco-file-5 {a sweep point without the bank switch column fails} -body {
    vco_post::point [file join $cases vco_no_switch.txt] 0
} -returnCodes error -match glob -result {*no column switch*}

test vco-file-6 {a start-up point needs no bank switch column} -body {
    set result [vco_post::point [file join $cases vco_no_switch.txt] 0 $vco_post::start_stress]
    list [format %.3f [dict get $result oxide]] [format %.3f [dict get $result well]] [dict exists $result switch]
} -result {1.150 -0.270 0}

# ------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------
test vco-stress-1 {stress columns give their largest value} -body {
    set result [tank 3.1e9 0.6]
    list [format %.3f [dict get $result oxide]] [format %.3f [dict get $result vbc]] \
        [format %.3f [dict get $result well]] [format %.3f [dict get $result switch]] \
        [format %.3f [dict get $result junction]]
} -result {1.300 -0.100 -0.240 1.320 0.050}

test vco-stress-2 {a larger swing gives a larger stress} -body {
    set result [tank 3.1e9 1.0]
    list [format %.3f [dict get $result oxide]] [format %.3f [dict get $result vbc]] \
        [format %.3f [dict get $result well]] [format %.3f [dict get $result switch]] \
        [format %.3f [dict get $result junction]]
} -result {1.500 0.100 -0.200 1.400 0.150}

test vco-stress-3 {a stopped tank keeps the sign of its junction bias} -body {
    set result [tank 3.1e9 0.0]
    list [format %.3f [dict get $result well]] [format %.3f [dict get $result junction]]
} -result {-0.300 -0.100}

# ------------------------------------------------------------------------
# Worst of the sweep
# ------------------------------------------------------------------------
proc pair {bottom top} {
    list [dict create frequency $bottom control 0.3 swing 0.6 supply 2e-3] \
        [dict create frequency $top control 0.9 swing 0.6 supply 2e-3]
}

test vco-ranges-1 {overlap is the top of code k + 1 less the bottom of code k} -body {
    set figures [vco_post::ranges [dict create 0 [pair 3.30e9 3.36e9] 1 [pair 3.25e9 3.305e9]]]
    format %.1f [dict get $figures overlap_mhz]
} -result 5.0

test vco-ranges-2 {a gap gives a negative overlap} -body {
    set figures [vco_post::ranges [dict create 0 [pair 3.30e9 3.36e9] 1 [pair 3.24e9 3.29e9]]]
    format %.1f [dict get $figures overlap_mhz]
} -result -10.0

test vco-ranges-3 {least overlap found at the first pair} -body {
    set figures [vco_post::ranges [dict create 0 [pair 3.30e9 3.36e9] 1 [pair 3.26e9 3.302e9] 2 [pair 3.20e9 3.28e9]]]
    list [format %.1f [dict get $figures overlap_mhz]] [dict get $figures overlap_code]
} -result {2.0 0}

test vco-ranges-4 {least overlap found at the last pair} -body {
    set figures [vco_post::ranges [dict create 0 [pair 3.30e9 3.36e9] 1 [pair 3.26e9 3.32e9] 2 [pair 3.20e9 3.263e9]]]
    list [format %.1f [dict get $figures overlap_mhz]] [dict get $figures overlap_code]
} -result {3.0 1}

test vco-ranges-5 {extremes taken from either end of the bank and window} -body {
    set forward [vco_post::ranges [dict create 0 [pair 3.40e9 3.46e9] 1 [pair 3.35e9 3.41e9]]]
    set reverse [vco_post::ranges [dict create 0 [pair 3.46e9 3.40e9] 1 [pair 3.41e9 3.35e9]]]
    list [dict get $forward f_low_ghz] [dict get $forward f_high_ghz] \
        [dict get $reverse f_low_ghz] [dict get $reverse f_high_ghz]
} -result {3.35 3.46 3.35 3.46}

test vco-ranges-6 {a missing code in the sweep fails} -body {
    vco_post::ranges [dict create 0 [pair 3.30e9 3.36e9] 2 [pair 3.20e9 3.28e9]]
} -returnCodes error -match glob -result {*code 2 follows code 0*}

test vco-lock-1 {lock code, control voltage and a positive gain} -body {
    set lock [vco_post::lock [dict create 0 [pair 3.20e9 3.26e9] 1 [pair 3.10e9 3.16e9]] 3.1424e9]
    list [dict get $lock code] [format %.3f [dict get $lock control]] [format %.1f [expr {[dict get $lock gain] / 1e6}]]
} -result {1 0.724 100.0}

test vco-lock-2 {a falling tuning curve gives a negative gain} -body {
    set points [dict create 0 [list [dict create frequency 3.16e9 control 0.3 swing 0.6 supply 2e-3] \
        [dict create frequency 3.10e9 control 0.9 swing 0.6 supply 2e-3]]]
    set lock [vco_post::lock $points 3.1424e9]
    list [format %.3f [dict get $lock control]] [format %.1f [expr {[dict get $lock gain] / 1e6}]]
} -result {0.476 -100.0}

test vco-lock-3 {the code nearest mid-window is taken} -body {
    set lock [vco_post::lock [dict create 0 [pair 3.12e9 3.18e9] 1 [pair 3.11e9 3.17e9]] 3.1424e9]
    dict get $lock code
} -result 1

# ------------------------------------------------------------------------
# Whole run folder
# ------------------------------------------------------------------------
test vco-report-1 {figures of a clean sweep} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    set folder [makeDirectory sweep_clean]
    write_sweep $folder
} -body {
    set lines [vco_post::report $folder]
    list [figure $lines f_low_ghz] [figure $lines f_high_ghz] [format %.1f [figure $lines overlap_mhz]] \
        [figure $lines lock_code] [figure $lines lock_vtune_v] [figure $lines kvco_lock_mhz_per_v] \
        [format %.2f [figure $lines amplitude_min_v]] [format %.2f [figure $lines amplitude_max_v]] \
        [figure $lines oxide_search_v] [figure $lines vbc_lock_v] [figure $lines well_forward_v] \
        [figure $lines switch_terminal_v] [figure $lines switch_forward_v] \
        [format %.2f [figure $lines amplitude_lock_v]] [figure $lines oxide_lock_v]
} -cleanup {
    set vco_post::codes $saved
    removeDirectory sweep_clean
} -result {3.10000 3.31000 10.0 missing 0.7240 100.00 0.62 0.66 1.3300 -0.0600 -0.2340 1.3320 0.0650 0.66 1.3400}

test vco-report-5 {search stress is the largest of the sweep, lock stress the larger of the lock runs} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    write_sweep [makeDirectory sweep_loud_first] {} 0 {0.68 0.64}
    write_sweep [makeDirectory sweep_loud_last] {} 3 {0.64 0.68}
} -body {
    set first [vco_post::report [file join [temporaryDirectory] sweep_loud_first]]
    set last  [vco_post::report [file join [temporaryDirectory] sweep_loud_last]]
    list [figure $first oxide_search_v] [figure $first oxide_lock_v] [figure $first vbc_search_v] \
        [figure $first vbc_lock_v] [figure $last oxide_search_v] [figure $last oxide_lock_v] \
        [figure $last vbc_lock_v]
} -cleanup {
    set vco_post::codes $saved
    removeDirectory sweep_loud_first
    removeDirectory sweep_loud_last
} -result {1.3500 1.3400 -0.0500 -0.0600 1.3500 1.3400 -0.0600}

test vco-report-6 {junction and switch figures are the largest of the sweep, in either order} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    write_sweep [makeDirectory sweep_hot_first] {} 0
    write_sweep [makeDirectory sweep_hot_last] {} 3
} -body {
    set first [vco_post::report [file join [temporaryDirectory] sweep_hot_first] ]
    set last  [vco_post::report [file join [temporaryDirectory] sweep_hot_last] ]
    list [figure $first well_forward_v] [figure $first switch_terminal_v] [figure $first switch_forward_v] \
        [figure $last well_forward_v] [figure $last switch_terminal_v] [figure $last switch_forward_v]
} -cleanup {
    set vco_post::codes $saved
    removeDirectory sweep_hot_first
    removeDirectory sweep_hot_last
} -result {-0.2300 1.3400 0.0750 -0.2300 1.3400 0.0750}

test vco-report-2 {a decaying point gives a reason and no frequency figure, but the lock figures} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    set folder [makeDirectory sweep_decaying]
    write_sweep $folder 2
} -body {
    set lines [vco_post::report $folder]
    list [figure $lines f_low_ghz] [figure $lines overlap_mhz] \
        [llength [lsearch -all -glob $lines {vco_post: rejected code 2 *decaying*}]] \
        [format %.2f [figure $lines amplitude_lock_v]]
} -cleanup {
    set vco_post::codes $saved
    removeDirectory sweep_decaying
} -result {missing missing 1 0.66}

test vco-report-7 {a searched code that misses the lock frequency gives no lock figure} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    set folder [makeDirectory sweep_missed]
    write_sweep $folder {} {} {0.64 0.68} 3.15e9
} -body {
    set lines [vco_post::report $folder]
    list [figure $lines f_low_ghz] [figure $lines amplitude_lock_v] [figure $lines vbc_lock_v] \
        [llength [lsearch -all -glob $lines {vco_post: the searched code does not hold*}]]
} -cleanup {
    set vco_post::codes $saved
    removeDirectory sweep_missed
} -result {3.10000 missing missing 1}

test vco-report-8 {a decaying lock run gives a reason and no lock figure} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    set folder [makeDirectory sweep_lock_decaying]
    write_sweep $folder lock
} -body {
    set lines [vco_post::report $folder]
    list [figure $lines f_high_ghz] [figure $lines amplitude_lock_v] \
        [llength [lsearch -all -glob $lines {vco_post: rejected the searched code *decaying*}]]
} -cleanup {
    set vco_post::codes $saved
    removeDirectory sweep_lock_decaying
} -result {3.31000 missing 1}

# ------------------------------------------------------------------------
# Start-up folder
# ------------------------------------------------------------------------
test vco-start-report-1 {two steady runs from rest} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    write_start [makeDirectory start_clean] 0.45 0.3
} -body {
    set lines [vco_post::start_report [file join [temporaryDirectory] start_clean]]
    list [figure $lines start_ok] [format %.2f [figure $lines start_amplitude_v]] \
        [figure $lines start_oxide_v] [figure $lines start_vbc_v] \
        [format %.2f [figure $lines start_amplitude_code0_v]] [figure $lines start_well_forward_v]
} -cleanup {
    set vco_post::codes $saved
    removeDirectory start_clean
} -result {1 0.30 1.2250 -0.1750 0.45 -0.2550}

test vco-start-report-2 {the least swing is found at either end of the bank} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    write_start [makeDirectory start_low_first] 0.25 0.5
} -body {
    set lines [vco_post::start_report [file join [temporaryDirectory] start_low_first]]
    list [format %.2f [figure $lines start_amplitude_v]] [figure $lines start_oxide_v] \
        [format %.2f [figure $lines start_amplitude_code0_v]]
} -cleanup {
    set vco_post::codes $saved
    removeDirectory start_low_first
} -result {0.25 1.2500 0.25}

test vco-start-report-3 {a run that stays at rest clears start_ok} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    write_start [makeDirectory start_rest] 0.45 0.001
} -body {
    set lines [vco_post::start_report [file join [temporaryDirectory] start_rest]]
    list [figure $lines start_ok] [llength [lsearch -all -glob $lines {vco_post: start-up at code 3 failed*}]]
} -cleanup {
    set vco_post::codes $saved
    removeDirectory start_rest
} -result {0 1}

test vco-start-report-4 {a missing run from rest fails} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    set folder [makeDirectory start_short]
    write_start $folder 0.45 0.3
    file delete [file join $folder vco_start_c0.txt]
} -body {
    vco_post::start_report $folder
} -cleanup {
    set vco_post::codes $saved
    removeDirectory start_short
} -returnCodes error -match glob -result {*no file*vco_start_c0.txt}

test vco-report-4 {a missing run file fails} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    set folder [makeDirectory sweep_short]
    write_sweep $folder
    file delete [file join $folder vco_c1_v1.txt]
} -body {
    vco_post::report $folder
} -cleanup {
    set vco_post::codes $saved
    removeDirectory sweep_short
} -returnCodes error -match glob -result {*no file*vco_c1_v1.txt}

test vco-report-9 {a missing lock run fails} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    set folder [makeDirectory sweep_no_lock]
    write_sweep $folder
    file delete [file join $folder vco_lock_v1.txt]
} -body {
    vco_post::report $folder
} -cleanup {
    set vco_post::codes $saved
    removeDirectory sweep_no_lock
} -returnCodes error -match glob -result {*no file*vco_lock_v1.txt}

# ------------------------------------------------------------------------
# Frequency table
# ------------------------------------------------------------------------
test vco-table-1 {one line a code, low end of the window first} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    write_sweep [makeDirectory table_clean]
} -body {
    set lines [vco_post::table [file join [temporaryDirectory] table_clean] "a known sweep"]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lindex $lines 5]
} -cleanup {
    set vco_post::codes $saved
    removeDirectory table_clean
} -result {6 {# Generated by scripts/vco_post.tcl from a known sweep} {0 3250.00 3310.00} {3 3100.00 3160.00}}

test vco-table-2 {a decaying point fails the table} -setup {
    set saved $vco_post::codes
    set vco_post::codes 4
    write_sweep [makeDirectory table_decaying] 1
} -body {
    vco_post::table [file join [temporaryDirectory] table_decaying] "a broken sweep"
} -cleanup {
    set vco_post::codes $saved
    removeDirectory table_decaying
} -returnCodes error -match glob -result {*code 1, window end 0*decaying*}

cleanupTests
