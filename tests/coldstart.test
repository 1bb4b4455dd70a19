# ------------------------------------------------------------------------
# coldstart.test   Cold start measures and the two cold start runs
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. model coldstart.tcl]
set argv0 none
source [file join $here .. scripts release.tcl]

# Each test process has its own folder, because make test can run twice
# at once in one checkout.
set folder [file normalize [file join $here .. build sim bringup test [pid]]]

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

test coldstart-driver-5 {an amplitude report after lock} -body {
    set report [coldstart::driver [text_of coldstart_log_amplitude.txt]]
    list [dict get $report result] [dict get $report amplitude] [coldstart::status [dict get $report state status]] \
        [lindex [dict get $report steps] 2]
} -result {CUTLO_ERR_AMPLITUDE {63 below} locked {enable CUTLO_ERR_AMPLITUDE 1009}}

test coldstart-driver-6 {an amplitude result with no report fails} -body {
    coldstart::driver [text_of coldstart_log_amplitude_unreported.txt]
} -returnCodes error -match glob -result {*CUTLO_ERR_AMPLITUDE with amplitude report ''}

test coldstart-status-1 {status words} -body {
    lmap word {0x01 0x02 0x04 0x05 0x00} {coldstart::status $word}
} -result {locked busy out_of_range out_of_range idle}

# ------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------
# The plan's nominal loop values at tt, not a fit: seven bands whose
# curves follow the whole-bank form, and a pump of 100 uA that falls to
# zero within 150 mV of either rail with a 1 mS hold towards 0.6 V
proc nominal {} {
    return [coldstart::load [case coldstart_bands_tt.json]]
}

test coldstart-params-1 {the nominal file holds every key} -body {
    set params [nominal]
    coldstart::check_run $params
    list [dict get $params corner] [dict get $params fmax] [dict get $params td_div] \
        [llength [dict get $params bands]] [dict get $params band_least] [llength [dict get $params pump]]
} -result {tt 3420600000.0 1e-10 7 31 9}

test coldstart-params-2 {a missing key fails by name} -body {
    set params [nominal]
    dict unset params cout
    coldstart::check_run $params
} -returnCodes error -result {coldstart::check: no cout among the parameters}

test coldstart-params-3 {a key that is not a number fails} -body {
    set params [nominal]
    dict set params c2 1p
    coldstart::check $params
} -returnCodes error -result {coldstart::check: c2 is '1p', not a number}

test coldstart-params-4 {a missing file fails} -body {
    coldstart::load [case coldstart_none.json]
} -returnCodes error -match glob -result {*cannot read*}

test coldstart-params-5 {a file that is not JSON fails} -body {
    coldstart::load [case coldstart_bands_garbled.json]
} -returnCodes error -match glob -result {*is not JSON*}

test coldstart-params-6 {a band_least that is not a band fails} -body {
    set params [nominal]
    dict set params band_least 40
    coldstart::check_run $params
} -returnCodes error -result {coldstart::band_of: code '40' is not among the bands}

test coldstart-params-7 {the model bench's file takes the pump table beside it} -body {
    file mkdir $folder
    set params [nominal]
    set pump [dict get $params pump]
    dict unset params pump
    set stream [open [file join $folder model_parameters.json] w]
    puts $stream "{\"vdd\": 1.2, \"n\": 32}"
    close $stream
    coldstart::pump_write $pump [file join $folder coldstart_pump.tsv]
    set loaded [coldstart::load_model [file join $folder model_parameters.json]]
    list [dict get $loaded n] [llength [dict get $loaded pump]] [format %.1f [expr {1e6 * [lindex [dict get $loaded pump] 0 3]}]]
} -result {32 9 100.0}

test coldstart-params-8 {the model bench's file with no pump table beside it fails} -body {
    file mkdir [file join $folder nopump]
    set stream [open [file join $folder nopump model_parameters.json] w]
    puts $stream "{\"vdd\": 1.2}"
    close $stream
    coldstart::load_model [file join $folder nopump model_parameters.json]
} -returnCodes error -match glob -result {*cannot read*coldstart_pump.tsv}

# ------------------------------------------------------------------------
# Amplitude detector
# ------------------------------------------------------------------------
# The nominal file holds the estimate at tt: 0.027 V a tail code at bank
# code 16, limited to 1.2 V, times exp(-0.0056 (bank - 16)), against 0.7 V
test coldstart-amp-1 {the swing from both tables} -body {
    set params [nominal]
    list [format %.4f [coldstart::swing $params 25 16]] [format %.4f [coldstart::swing $params 27 28]] \
        [format %.4f [coldstart::swing $params 60 16]] [format %.4f [coldstart::swing $params 25 16 0.3]]
} -result {0.6750 0.6816 1.2000 0.2025}

test coldstart-amp-2 {the calibration's codes at bank 16 and at a high bank} -body {
    set params [nominal]
    list [coldstart::calibration $params 16] [coldstart::calibration $params 28] [coldstart::calibration $params 0]
} -result {{25 0} {27 0} {23 0}}

test coldstart-amp-3 {a swing out of reach ends at either end code with an error} -body {
    set params [nominal]
    set low [coldstart::calibration $params 16 0.3]
    dict set params amp_tail_swing_v [lrepeat 64 0.9]
    list $low [coldstart::calibration $params 16]
} -result {{63 1} {0 1}}

test coldstart-amp-4 {code 0 reading low is no error} -body {
    set params [nominal]
    dict set params amp_tail_swing_v [lreplace [lrepeat 64 0.9] 0 0 0.1]
    coldstart::calibration $params 16
} -result {0 0}

test coldstart-amp-5 {each missing field fails by name} -body {
    set names {}
    foreach key {amp_threshold_v amp_tail_codes amp_tail_swing_v amp_bank_codes amp_bank_ratio} {
        set params [nominal]
        dict unset params $key
        catch {coldstart::check_run $params} message
        lappend names [string match "*no $key among the parameters" $message]
    }
    set names
} -result {1 1 1 1 1}

test coldstart-amp-6 {tables of unequal length fail} -body {
    set params [nominal]
    dict set params amp_bank_ratio [lrange [dict get $params amp_bank_ratio] 1 end]
    coldstart::amplitude $params
} -returnCodes error -match glob -result {*amp_bank_codes and amp_bank_ratio hold 64 and 63 values*}

test coldstart-amp-7 {a table that stops short of code 63 fails} -body {
    set params [nominal]
    dict set params amp_tail_codes {0 32}
    dict set params amp_tail_swing_v {0 0.8}
    coldstart::amplitude $params
} -returnCodes error -match glob -result {*amp_tail_codes run from 0 to 32, not 0 to 63}

test coldstart-amp-8 {codes out of order and garbled values fail} -body {
    set params [nominal]
    dict set params amp_tail_codes {0 40 32 63}
    dict set params amp_tail_swing_v {0 0.8 0.7 1.2}
    catch {coldstart::amplitude $params} first
    dict set params amp_tail_codes {0 32 63}
    dict set params amp_tail_swing_v {0 high 1.2}
    catch {coldstart::amplitude $params} second
    list [string match {*not in ascending order} $first] [string match {*'32' and 'high'*} $second]
} -result {1 1}

test coldstart-amp-9 {a threshold that is not a number fails} -body {
    set params [nominal]
    dict set params amp_threshold_v 0.7V
    coldstart::amplitude $params
} -returnCodes error -result {coldstart::check: amp_threshold_v is '0.7V', not a number}

test coldstart-amp-10 {the deck's pwl points of each table} -body {
    set params [nominal]
    dict set params amp_tail_codes {0 63}
    dict set params amp_tail_swing_v {0 1.2}
    list [coldstart::amp_points $params 0] [lrange [split [coldstart::amp_points $params 1] ,] 32 33]
} -result {{0, 0, 63, 1.2} {{ 16} { 1.0}}}

test coldstart-amp-11 {the tail code on the bus at a signal's first rise} -body {
    set columns [dict create time {0 1e-9 2e-9 3e-9 4e-9} v(en_div) {0 0 1.2 1.2 1.2} \
        v(tcode) {0.0 0.6 0.6 0.3 0.3} v(en_pfd_a) {0 0 0 0 0}]
    list [coldstart::code_at $columns v(en_div) 0.6] [coldstart::code_at $columns v(en_pfd_a) 0.6]
} -result {32 {}}

test coldstart-amp-12 {codes on the bus equal to the tables pass} -body {
    coldstart::expect_codes {tail_first 25 tail_second 27 expect_first {25 0} expect_second {27 0} amp_error 0} search
} -result {}

test coldstart-amp-13 {a second code off the tables fails, in either direction} -body {
    catch {coldstart::expect_codes {tail_first 25 tail_second 28 expect_first {25 0} expect_second {27 0} amp_error 0} search} above
    catch {coldstart::expect_codes {tail_first 24 tail_second 27 expect_first {25 0} expect_second {27 0} amp_error 0} least} below
    list $above $below
} -result {{coldstart::model_bench: the search cold start's second calibration ended on tail code 28, the tables give 27} {coldstart::model_bench: the least cold start's first calibration ended on tail code 24, the tables give 25}}

test coldstart-amp-14 {amp_error that the tables do not give fails, and so does one missing} -body {
    catch {coldstart::expect_codes {tail_first 25 tail_second 27 expect_first {25 0} expect_second {27 0} amp_error 1} search} set
    catch {coldstart::expect_codes {tail_first 63 tail_second 63 expect_first {63 1} expect_second {63 1} amp_error 0} search} cleared
    list [string match {*amp_error 1, the tables give 0} $set] [string match {*amp_error 0, the tables give 1} $cleared]
} -result {1 1}

test coldstart-amp-15 {a run with no calibration on the bus fails} -body {
    coldstart::expect_codes {tail_first {} tail_second 27 expect_first {25 0} expect_second {27 0} amp_error 0} search
} -returnCodes error -result {coldstart::model_bench: the search cold start has no first calibration on the tail bus}

# ------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------
# A two-band set with curves unlike the whole-bank form, so a lookup that
# takes the wrong one is seen
proc two_bands {} {
    set params [nominal]
    dict set params bands [list \
        [dict create code 10 v_lock 0.5 gain 2e8 curve {{0 3.0e9} {0.6 3.2e9} {1.2 3.26e9}}] \
        [dict create code 11 v_lock 0.8 gain 1e8 curve {{0 2.9e9} {0.6 3.1e9} {1.2 3.16e9}}]]
    dict set params band_least 11
    dict set params search_band 10
    return $params
}

test coldstart-bands-1 {a band's code reads its curve, another code the whole bank} -body {
    set params [two_bands]
    list [format %.4e [coldstart::frequency $params 10 0.3]] \
        [format %.4e [coldstart::frequency $params 11 0.9]] \
        [format %.4e [coldstart::frequency $params 27 0.6]]
} -result {3.1000e+09 3.1300e+09 3.1501e+09}

test coldstart-bands-2 {a curve is read straight on past its ends} -body {
    format %.4e [coldstart::interpolate {{0 1.0} {1 3.0}} 1.5]
} -result {4.0000e+00}

test coldstart-bands-3 {the voltage at which a code reaches a frequency} -body {
    set params [two_bands]
    list [format %.4f [coldstart::voltage_at $params 10 3.1424e9]] \
        [format %.4f [coldstart::voltage_at $params 11 3.1424e9]] \
        [coldstart::voltage_at $params 11 3.5e9]
} -result {0.4272 1.0240 {}}

test coldstart-bands-4 {the frequency source names each band and ends on the whole bank} -body {
    set lines [split [coldstart::ratio_lines [two_bands]] "\n"]
    list [llength $lines] [regexp {/ 1.2 - 10\) < 0.5\) \? pwl\(v\(vtune\), 0, 3.0e9, } [lindex $lines 0]] \
        [regexp {/ 1.2 - 11\) < 0.5\) } [lindex $lines 1]] [regexp {sqrt.*\)\)$} [lindex $lines 2]]
} -result {3 1 1 1}

test coldstart-bands-9 {ngspice's frequency source gives each band's curve and the whole bank} -body {
    file mkdir $folder
    set params [two_bands]
    dict set params vdd 1.14
    dict set params bands [lmap band [dict get $params bands] {
        dict set band code [expr {[dict get $band code] + 4}]
        dict set band curve [lreplace [dict get $band curve] end end [list 1.14 [lindex [dict get $band curve] end 1]]]
    }]
    set deck [file join $folder ratio.sp]
    set stream [open $deck w]
    puts $stream "frequency source"
    puts $stream "vtune vtune 0 0.45"
    puts $stream "vcode code 0 0"
    puts $stream "bratio ratio 0 V = 1 / 3.1424e9 * ("
    puts $stream [coldstart::ratio_lines $params]
    puts $stream "+ )"
    puts $stream ".control"
    puts $stream "set num_threads=1"
    foreach code {13 14 15 16} {
        puts $stream "alter vcode dc = [expr {1.14 * $code / 63.0}]"
        puts $stream "op"
        puts $stream "print v(ratio)"
    }
    puts $stream ".endc"
    puts $stream ".end"
    close $stream
    set log [exec ngspice -b $deck 2>@1]
    set read [lmap {-> value} [regexp -all -inline -line {^v\(ratio\)\s*=\s*(\S+)} $log] {set value}]
    set result {}
    foreach code {13 14 15 16} value $read {
        lappend result [format %.2f [expr {abs($value * 3.1424e9 - [coldstart::frequency $params $code 0.45]) / 1e6}]]
    }
    set result
} -result {0.00 0.00 0.00 0.00}

test coldstart-bands-5 {a curve that stops short of vdd fails} -body {
    set params [two_bands]
    dict set params bands [list [dict create code 10 v_lock 0.5 gain 2e8 curve {{0 3.0e9} {0.9 3.2e9}}]]
    coldstart::bands $params
} -returnCodes error -match glob -result {*spans 0 to 0.9 V, not 0 V to 1.2 V}

test coldstart-bands-6 {a curve out of order fails} -body {
    set params [two_bands]
    dict set params bands [list [dict create code 10 v_lock 0.5 gain 2e8 curve {{0 3.0e9} {0.9 3.2e9} {0.6 3.1e9} {1.2 3.3e9}}]]
    coldstart::bands $params
} -returnCodes error -match glob -result {*not in ascending vtune}

test coldstart-bands-7 {a garbled curve point fails} -body {
    set params [two_bands]
    dict set params bands [list [dict create code 10 v_lock 0.5 gain 2e8 curve {{0 3.0e9} {0.6 x} {1.2 3.3e9}}]]
    coldstart::bands $params
} -returnCodes error -match glob -result {*curve point '0.6 x'}

test coldstart-bands-8 {bands out of code order fail} -body {
    set params [two_bands]
    dict set params bands [lreverse [dict get $params bands]]
    coldstart::bands $params
} -returnCodes error -match glob -result {*band code '10' is not a bank code in ascending order}

# ------------------------------------------------------------------------
# Pump characteristic
# ------------------------------------------------------------------------
test coldstart-pump-1 {a table written is read back} -body {
    file mkdir $folder
    set rows [dict get [nominal] pump]
    coldstart::pump_write $rows [file join $folder pump.tsv]
    set back [coldstart::pump_read [file join $folder pump.tsv]]
    list [llength $back] [lindex $back 0] [lindex $back end]
} -result {9 {0 0.0001 0 0.0001} {1.2 0 0.0001 -0.0001}}

test coldstart-pump-2 {a garbled row fails} -body {
    coldstart::pump_read [case coldstart_pump_garbled.tsv]
} -returnCodes error -match glob -result {*cannot read '0.3*}

test coldstart-pump-3 {a missing table fails} -body {
    coldstart::pump_read [case coldstart_pump_none.tsv]
} -returnCodes error -match glob -result {*cannot read*}

test coldstart-pump-4 {the hold level where the hold current falls through zero} -body {
    format %.4f [coldstart::hold_level {{0 0 0 2e-4} {0.5 0 0 1e-4} {0.7 0 0 -3e-4} {1.2 0 0 -4e-4}}]
} -result 0.5500

test coldstart-pump-5 {a hold current that never falls through zero fails} -body {
    coldstart::hold_level {{0 0 0 2e-4} {1.2 0 0 1e-4}}
} -returnCodes error -match glob -result {*never falls through zero}

test coldstart-pump-6 {the deck keeps the rows near the rails and the hold level, and every 0.1 V} -body {
    set rows {}
    foreach vout {0 0.02 0.04 0.12 0.14 0.2 0.22 0.4 0.44 0.5 0.52 0.54 0.6 0.66 0.7 0.72 1.0 1.08 1.1 1.14} {
        lappend rows [list $vout 1e-4 2e-4 [expr {1e-3 * (0.52 - $vout)}]]
    }
    lmap row [coldstart::pump_subset $rows] {lindex $row 0}
} -result {0 0.02 0.04 0.2 0.4 0.44 0.5 0.52 0.54 0.6 0.7 1.0 1.08 1.1 1.14}

test coldstart-pump-7 {the hold column is held flat one vdd past either end} -body {
    list [coldstart::pump_points {{0 1e-4 0 2e-4} {1.2 0 1e-4 -2e-4}} 2 1.2] \
        [coldstart::pump_points {{0 1e-4 0 2e-4} {1.2 0 1e-4 -2e-4}} 3 1.2]
} -result {{0, 0, 1.2, 1e-4} {-1.2, 2e-4, 0, 2e-4, 1.2, -2e-4, 2.4, -2e-4}}

test coldstart-pump-9 {the sweep's sense currents become currents into and out of cpout} -body {
    set rows [coldstart::pump_rows [dict create v-sweep {0.6} i(vsense_up) {-1.0e-4} i(vsense_dn) {0.98e-4} i(vsense_hold) {2e-6}]]
    lmap value [lindex $rows 0] {format %.3g $value}
} -result {0.6 0.0001 9.8e-05 -2e-06}

test coldstart-pump-8 {a table that stops short of vdd fails} -body {
    coldstart::pump_check {{0 1 1 1} {0.6 1 1 0} {1.0 1 1 -1}} 1.2
} -returnCodes error -match glob -result {*spans 0 to 1.0 V*}

# ------------------------------------------------------------------------
# Landing on a band
# ------------------------------------------------------------------------
test coldstart-landing-1 {the hold level puts the band a fraction of a count above the target} -body {
    set params [two_bands]
    dict set params pump {{0 1 1 1e-4} {0.6 1 1 0} {1.2 1 1 -1e-4}}
    set shift [coldstart::landing $params 11 0.5]
    set level [expr {0.6 + $shift}]
    list [format %.4f $level] [format %.3f [expr {([coldstart::frequency $params 11 $level] - 3.1424e9) / (98.2e6 / 8)}]]
} -result {1.0854 0.500}

test coldstart-landing-2 {a band that never reaches the target fails} -body {
    set params [two_bands]
    dict set params pump {{0 1 1 1e-4} {0.6 1 1 0} {1.2 1 1 -1e-4}}
    dict set params bands [list [dict create code 11 v_lock 0.8 gain 1e8 curve {{0 2.9e9} {1.2 3.0e9}}]]
    coldstart::landing $params 11 0.5
} -returnCodes error -match glob -result {*never runs 6.1 MHz above the target*}

# ------------------------------------------------------------------------
# Release
# ------------------------------------------------------------------------
test coldstart-slips-1 {one divider edge in every window is no slip} -body {
    coldstart::slips [reference_edges 5] [divider_edges {300 -200 4000 -4000 0}] $period
} -result 0

test coldstart-slips-2 {a divider that gains a period slips once} -body {
    coldstart::slips [reference_edges 5] [lsort -real [concat [divider_edges {300 300 300 300 300}] 25e-9]] $period
} -result 1

test coldstart-slips-3 {a divider that loses a period slips once} -body {
    coldstart::slips [reference_edges 5] [lreplace [divider_edges {300 300 300 300 300}] 2 2] $period
} -result 1

# Columns of a cold start: en_pfd rises at 20 ns, the reference rises every
# 10 ns from 2 ns, the divider 0.5 ns after it, vtune swings after release
proc release_columns {tune} {
    set columns [dict create time {} v(en_pfd_a) {} v(ref) {} v(div) {} v(vtune) {}]
    set index 0
    foreach value $tune {
        foreach offset {0 1 2.5 3 7.5 8} level_ref {0 1.2 1.2 1.2 0 0} level_div {0 0 1.2 1.2 0 0} {
            set time [expr {($index * 10 + $offset) * 1e-9}]
            dict lappend columns time $time
            dict lappend columns v(en_pfd_a) [expr {$time > 20.5e-9 ? 1.2 : 0.0}]
            dict lappend columns v(ref) $level_ref
            dict lappend columns v(div) $level_div
            dict lappend columns v(vtune) $value
        }
        incr index
    }
    return $columns
}

test coldstart-release-1 {the release's vtune range, first error and slips} -body {
    set result [coldstart::release [release_columns {0.9 0.9 0.6 0.75 0.4 0.62 0.6 0.6}] 0.6 $period]
    list [format %.1f [expr {1e9 * [dict get $result release_s]}]] [dict get $result tune_max] \
        [dict get $result tune_min] [dict get $result slips] [format %.1f [dict get $result first_ps]]
} -result {20.5 0.75 0.4 0 1250.0}

test coldstart-release-2 {a run whose detector is never enabled fails} -body {
    set columns [release_columns {0.6 0.6 0.6}]
    dict set columns v(en_pfd_a) [lrepeat [llength [dict get $columns time]] 0.0]
    coldstart::release $columns 0.6 $period
} -returnCodes error -match glob -result {*never enabled}

test coldstart-release-3 {a run without vtune fails} -body {
    set columns [release_columns {0.6 0.6 0.6}]
    dict unset columns v(vtune)
    coldstart::release $columns 0.6 $period
} -returnCodes error -match glob -result {*no column v(vtune)*}

# ------------------------------------------------------------------------
# Worst of the cold starts
# ------------------------------------------------------------------------
proc run_of {lock high low slips} {
    return [dict create lock_us $lock tune_max_v $high tune_min_v $low slips $slips]
}

test coldstart-worst-1 {each worst comes from its own run} -body {
    set worst [coldstart::worst [dict create \
        search [run_of 18.0 0.70 0.50 0] least [run_of 21.5 0.92 0.55 0] phase [run_of {} 0.71 0.31 1]]]
    dict values $worst
} -result {21.5 least 0.92 least 0.31 phase 1 phase}

test coldstart-worst-2 {the same runs in the other order give the same worst} -body {
    set worst [coldstart::worst [dict create \
        phase [run_of {} 0.71 0.31 1] least [run_of 21.5 0.92 0.55 0] search [run_of 18.0 0.70 0.50 0]]]
    dict values $worst
} -result {21.5 least 0.92 least 0.31 phase 1 phase}

test coldstart-worst-3 {the search's lock time when it is the longer} -body {
    dict get [coldstart::worst [dict create search [run_of 23.0 0.7 0.5 0] least [run_of 21.5 0.7 0.5 0]]] lock_us_run
} -result search

test coldstart-worst-4 {a run with no release figure fails} -body {
    coldstart::worst [dict create search [run_of 18.0 {} 0.5 0]]
} -returnCodes error -match glob -result {*has no tune_max_v}

# ------------------------------------------------------------------------
# Settling deck's comparison
# ------------------------------------------------------------------------
test coldstart-excursion-1 {the larger departure from the start value} -body {
    set result [release::excursion {0 1 2 3 4} {0.6 0.6 0.7 0.45 0.6} 1 3]
    list [dict get $result start_v] [dict get $result max_v] [dict get $result min_v] \
        [format %.3f [dict get $result excursion_v]]
} -result {0.6 0.7 0.45 0.150}

test coldstart-excursion-2 {a window past the samples fails} -body {
    release::excursion {0 1 2} {0.6 0.6 0.6} 1 3
} -returnCodes error -match glob -result {*outside the samples}

test coldstart-excursion-3 {agreement in both directions} -body {
    list [format %.1f [release::agreement_pct 0.100 0.120]] [format %.1f [release::agreement_pct 0.120 0.100]]
} -result {20.0 16.7}

test coldstart-excursion-4 {no model excursion fails} -body {
    release::agreement_pct 0 0.01
} -returnCodes error -match glob -result {*not positive}

test coldstart-quadratic-1 {the settling deck's quadratic passes through the band's curve} -body {
    set params [two_bands]
    set fitted [release::quadratic $params 10 0.55 0.45]
    dict with fitted {}
    list [format %.4f $v0] [format %.4e $f0] [format %.5e [expr {$f0 - $k1 * 0.15 + $k2 * 0.0225}]] \
        [format %.5e [expr {$f0 + $k1 * 0.15 + $k2 * 0.0225}]]
} -result {0.5000 3.1667e+09 3.11667e+09 3.20500e+09}

test coldstart-release-deck-1 {the release runs the settling deck at its own largest step, from the given preset, unchecked} -setup {
    rename settle::run saved_settle_run
    proc settle::run {header netlist oscillator step folder length maxstep fill check} {
        return [list $maxstep $fill $check $length]
    }
} -body {
    release::settle_run {header h.spice netlist n.spice} {f0 3.1424e9} 0 0.6123456789 [pwd] 1e-6
} -cleanup {
    rename settle::run {}
    rename saved_settle_run settle::run
} -result [list $settle::max_step {@VPRE@ 0.612345679} 0 1e-6]

test coldstart-release-deck-2 {the settling deck's largest step is 640 ps} -body {
    set settle::max_step
} -result 640e-12

# ------------------------------------------------------------------------
# Driver against a scripted register block
# ------------------------------------------------------------------------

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
    coldstart::run [nominal] [file join $folder none] -cosim [file join $folder none.so]
} -returnCodes error -match glob -result {*cannot read*none.so}

test coldstart-run-1 {the nominal loop locks, with a release inside the rails} -body {
    set result [coldstart::run [nominal] [file join $folder tt] -tstop 24e-6]
    list [dict get $result driver] [dict get $result status] [dict get $result amp_error] \
        [dict get $result tail_first] [lindex [dict get $result expect_first] 0] \
        [expr {[dict get $result tail_second] == [lindex [dict get $result expect_second] 0]}] \
        [expr {[dict get $result bank] in {27 28}}] \
        [expr {[dict get $result lock_us] > 15.0 && [dict get $result lock_us] < 23.0}] \
        [expr {abs([dict get $result final_ps]) < 10.0}] \
        [expr {[dict get $result tune_min_v] > 0.3 && [dict get $result tune_max_v] < 0.9}] \
        [dict get $result slips] [expr {abs([dict get $result first_ps]) < 700}]
} -result {CUTLO_OK locked 0 25 25 1 1 1 1 1 0 1}

test coldstart-run-2 {a bank range moved up by 15 percent ends out of range} -body {
    set result [coldstart::run [nominal] [file join $folder range] -tstop 16e-6 -fmax_scale 1.15]
    list [dict get $result driver] [dict get $result status] [dict get $result bank] [dict get $result lock_us]
} -result {CUTLO_ERR_RANGE out_of_range 63 {}}

test coldstart-run-3 {a swing scaled out of reach locks with the amplitude error} -body {
    set result [coldstart::run [nominal] [file join $folder amplitude] -tstop 24e-6 -amp_scale 0.3]
    list [dict get $result driver] [dict get $result status] [dict get $result amp_error] \
        [dict get $result tail] [dict get $result tail_first] [dict get $result amplitude] \
        [expr {[dict get $result lock_us] ne ""}]
} -result {CUTLO_ERR_AMPLITUDE locked 1 63 63 {63 below} 1}

# The waveforms of a passing run are not kept
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $folder
}
cleanupTests
