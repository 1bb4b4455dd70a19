# ------------------------------------------------------------------------
# fit.test   Model fit from block runs
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# ------------------------------------------------------------------------
# Least squares and band fits
# ------------------------------------------------------------------------
test squares-1 {an exact line} -body {
    lmap value [fit::least_squares {{1 0} {1 1} {1 2}} {1 3 5}] {format %.6f $value}
} -result {1.000000 2.000000}

test squares-2 {a singular fit fails} -body {
    fit::least_squares {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test squares-3 {fewer rows than unknowns fail} -body {
    fit::least_squares {{1 2 3} {1 3 4}} {1 2}
} -returnCodes error -match glob -result {*fewer rows*}

# 3.1 GHz + 100 MHz/V (v - 0.6) + 20 MHz/V^2 (v - 0.6)^2
proc curve {v} {
    expr {3.1e9 + 100e6 * ($v - 0.6) + 20e6 * ($v - 0.6) ** 2}
}

test band-1 {three points give the quadratic} -body {
    set band [fit::band [list [list 5 0.3 [curve 0.3]] [list 5 0.6 [curve 0.6]] [list 5 0.9 [curve 0.9]]] 0.6]
    list [dict get $band code] [format %.1f [expr {[dict get $band k1] / 1e6}]] [format %.1f [expr {[dict get $band k2] / 1e6}]]
} -result {5 100.0 20.0}

test band-2 {the lock voltage and the gain there} -body {
    set band [dict create code 5 f0 3.1e9 k1 100e6 k2 20e6 v0 0.6]
    set tune [fit::band_voltage $band 3.1424e9]
    list [format %.4f $tune] [format %.2f [expr {[fit::band_gain $band $tune] / 1e6}]]
} -result {0.9931 115.72}

test band-3 {a falling curve gives its own root} -body {
    set band [dict create code 5 f0 3.1e9 k1 -100e6 k2 0 v0 0.6]
    format %.3f [fit::band_voltage $band 3.09e9]
} -result 0.700

test band-4 {a curve that never reaches the target gives no voltage} -body {
    fit::band_voltage [dict create code 5 f0 3.1e9 k1 0 k2 -20e6 v0 0.6] 3.2e9
} -result {}

# ------------------------------------------------------------------------
# Whole-bank fit and bands
# ------------------------------------------------------------------------
proc bank_rows {fmax a b vmid points} {
    set rows {}
    foreach point $points {
        lassign $point code tune
        lappend rows [list $code $tune [expr {$fmax / sqrt(1 + $a * $code + $b * ($tune - $vmid))}]]
    }
    return $rows
}

test bank-1 {five points give fmax, a and b} -body {
    set rows [bank_rows 3.45e9 0.0078 -0.05 0.6 {{0 0.6} {31 0.6} {63 0.6} {31 0.3} {31 0.9}}]
    set bank [fit::whole_bank $rows 0.6]
    list [format %.4f [expr {[dict get $bank fmax] / 1e9}]] [format %.5f [dict get $bank a]] [format %.4f [dict get $bank b]]
} -result {3.4500 0.00780 -0.0500}

# 3.45 GHz / sqrt(1 + 0.0078 code) meets 3142.4 MHz near code 26.5
test bank-2 {the bands lie around the target, the search below the middle} -body {
    set bank [dict create fmax 3.45e9 a 0.0078 b -0.05]
    lassign [fit::predicted_bands $bank 0.6 0.3 0.9] bands search
    list [lindex $bands 0] [lindex $bands end] $search
} -result {25 28 26}

test bank-3 {a bank that never reaches the target fails} -body {
    fit::predicted_bands [dict create fmax 2.9e9 a 0.0078 b -0.05] 0.6 0.3 0.9
} -returnCodes error -match glob -result {*no code holds*}

# ------------------------------------------------------------------------
# Every band
# ------------------------------------------------------------------------
# A bank of 8 fF a code on 1 nH, with a varactor of 60 fF whose C-V step
# (tanh, 0.15 V wide) is centred mid-window at 0.6 V. Codes 17 to 23 hold
# 3142.4 MHz inside 0.3 to 0.9 V. By hand their lock voltages are 0.4327
# 0.5095 0.5581 0.5991 0.6400 0.6880 0.7624 V, and their gains between
# the lock voltage less and plus 25 mV are 43.32 86.79 112.60 121.38
# 113.32 88.27 45.62 MHz/V.
fit::configure {header none netlist none folder none corner tt vdd 1.2 vdd_osc 1.5 vdd_cml 2.5}

proc bank_frequency {code tune} {
    set capacitance [expr {2.375e-12 + 8e-15 * $code + 60e-15 - 30e-15 * (1 + tanh(($tune - 0.6) / 0.15))}]
    expr {1.0 / (2 * 3.14159265358979 * sqrt(1e-9 * $capacitance))}
}

set asked {}
proc bank_measure {points} {
    lappend ::asked {*}$points
    lmap point $points {bank_frequency {*}$point}
}

proc bank_prior {} {
    set rows {}
    foreach point {{0 0.6} {31 0.3} {31 0.6} {31 0.9}} {
        lappend rows [list {*}$point [bank_frequency {*}$point]]
    }
    fit::prior $rows 0.6
}

test survey-1 {the C-V step mid-window: seven bands, the search's at or below vmid} -body {
    set found [fit::survey bank_measure [bank_prior]]
    list [lmap band [dict get $found bands] {dict get $band code}] [dict get $found search]
} -result {{17 18 19 20 21 22 23} 20}

test survey-2 {each band's lock voltage within 5 mV and gain within 6% of the hand values} -body {
    set found [fit::survey bank_measure [bank_prior]]
    set misses {}
    foreach band [dict get $found bands] tune {0.4327 0.5095 0.5581 0.5991 0.6400 0.6880 0.7624} \
            gain {43.32 86.79 112.60 121.38 113.32 88.27 45.62} {
        if {abs([dict get $band v_lock] - $tune) > 0.005 || abs([dict get $band gain] / 1e6 / $gain - 1) > 0.06} {
            lappend misses [dict get $band code]
        }
    }
    list [llength [dict get $found bands]] $misses
} -result {7 {}}

test survey-3 {each band's curve spans 0 V to vdd in ascending vtune} -body {
    set found [fit::survey bank_measure [bank_prior]]
    set spans {}
    foreach band [dict get $found bands] {
        set curve [dict get $band curve]
        set tunes [lmap pair $curve {lindex $pair 0}]
        lappend spans [expr {[lindex $tunes 0] == 0 && [lindex $tunes end] == 1.2 && $tunes eq [lsort -real $tunes]
                             && [llength $tunes] >= 6}]
    }
    lsort -unique $spans
} -result 1

test survey-4 {the codes beyond the bands are tried, at the deciding end only} -body {
    set ::asked {}
    fit::survey bank_measure [bank_prior]
    lmap code {16 24} {lmap point [lsearch -inline -all -index 0 $::asked $code] {format "%d %.3f" {*}$point}}
} -result {{{16 0.300}} {{24 0.900}}}

test survey-5 {a garbled frequency fails} -body {
    fit::survey {apply {{points} {lmap point $points {string cat nan}}}} [bank_prior]
} -returnCodes error -match glob -result {*gave 'nan'*}

test survey-6 {a short answer fails} -body {
    fit::survey {apply {{points} {lrange [lmap point $points {bank_frequency {*}$point}] 1 end}}} [bank_prior]
} -returnCodes error -match glob -result {*frequencies for*points*}

test survey-7 {a bank above the target everywhere fails} -body {
    fit::survey {apply {{points} {lmap point $points {expr {4e9}}}}} [bank_prior]
} -returnCodes error -match glob -result {*no measured code holds*}

# codes 19 and 21 measured about their lock voltages, code 20 between them
proc bank_results {codes} {
    set results [dict create]
    foreach code $codes {
        set curve [dict create]
        foreach tune {0.3 0.9} {
            dict set curve $tune [bank_frequency $code $tune]
        }
        dict set results $code curve $curve
    }
    foreach {code tune} {19 0.5581 21 0.6400} {
        foreach point [list [expr {$tune - 0.025}] [expr {$tune + 0.025}]] {
            dict set results $code curve $point [bank_frequency $code $point]
        }
        dict set results $code band measured
    }
    return $results
}

test shared-1 {a code's lock voltage from its measured neighbours} -body {
    format %.3f [fit::shared_lock 20 19 [bank_results {19 20 21}] 0.3 0.9]
} -result 0.599

test shared-2 {beyond the measured codes the neighbour's pair extrapolates} -body {
    set results [bank_results {18 19 20 21}]
    expr {abs([fit::shared_lock 18 19 $results 0.3 0.9] - 0.5095) < 0.01}
} -result 1

test shared-3 {a target that no samples bracket fails} -body {
    set results [bank_results {19 20 21}]
    dict set results 20 curve [dict create 0.3 4e9 0.9 4.1e9]
    fit::shared_lock 20 19 $results 0.3 0.9
} -returnCodes error -match glob -result {*no measured samples bracket*}

test prior-1 {code 0 missing from the prior fails} -body {
    fit::prior {{31 0.3 3.1e9} {31 0.6 3.15e9} {31 0.9 3.2e9}} 0.6
} -returnCodes error -match glob -result {*needs code 0*}

# f = 3.1 GHz + 100 MHz/V x + 20 MHz/V^2 x^2 about 0.6 V
test pair-1 {a quadratic through the pair and a window end} -body {
    set band [fit::pair_band 5 0.6 [curve 0.575] [curve 0.625] [list 0.3 [curve 0.3]]]
    list [format %.1f [expr {[dict get $band k1] / 1e6}]] [format %.1f [expr {[dict get $band k2] / 1e6}]] \
        [format %.4f [dict get $band v_lock]] [format %.2f [expr {[dict get $band gain] / 1e6}]]
} -result {100.0 20.0 1.0239 100.00}

test pair-2 {a third point inside the pair fails} -body {
    fit::pair_band 5 0.6 [curve 0.575] [curve 0.625] [list 0.6 [curve 0.6]]
} -returnCodes error -match glob -result {*inside its pair*}

# ------------------------------------------------------------------------
# Static phase offset
# ------------------------------------------------------------------------
# 100 uA for 300 ps at every cycle of 10 ns: 30 fC a cycle
test charge-1 {a pulse train's charge a cycle} -body {
    set times {}
    set currents {}
    for {set k 0} {$k < 5} {incr k} {
        set edge [expr {$k * 10e-9 + 1e-9}]
        lappend times [expr {$edge - 1e-12}] $edge [expr {$edge + 300e-12}] [expr {$edge + 301e-12}]
        lappend currents 0 100e-6 100e-6 0
    }
    format %.2f [expr {1e15 * [fit::net_charge $times $currents 1e-9 10e-9]}]
} -result 30.10

test charge-2 {a run shorter than the cycle fails} -body {
    fit::net_charge {0 1e-9 2e-9} {0 0 0} 1e-9 10e-9
} -returnCodes error -match glob -result {*does not cover*}

# 100 uA of pump current: zero charge 33 ps before the reference edge
test balance-1 {the offset of zero net charge} -body {
    set charges [lmap offset {-80e-12 0.0} {expr {100e-6 * ($offset + 33e-12)}}]
    format %.2f [expr {1e12 * [fit::balance_offset {-80e-12 0.0} $charges 100e-6]}]
} -result -33.00

test balance-2 {a charge that falls as the divider lags fails} -body {
    fit::balance_offset {-80e-12 0.0} {3.3e-15 -4.7e-15} 100e-6
} -returnCodes error -match glob -result {*against*pump current*}

test balance-3 {a garbled charge fails} -body {
    fit::balance_offset {-80e-12 0.0} {x 3.3e-15} 100e-6
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------
proc elements {args} {
    set list {
        {xc2 c in vss cap_cmim {} {}}
        {xr1 r in zero rppd {} {vss}}
        {xc1 c zero vss cap_cmim {} {}}
        {xr3 r in vtune rppd {} {vss}}
        {xc3 c vtune vss cap_cmim {} {}}
        {xw1 c in vss cparasitic {} {}}
    }
    return [concat $list $args]
}

set measured [dict create xc2 1e-12 xr1 22e3 xc1 45e-12 xr3 6e3 xc3 0.5e-12 xw1 10e-15 xw3 20e-15]

test filter-1 {elements sorted by their nodes, wires folded} -body {
    set filter [fit::filter_values [elements] $measured]
    lmap key {r1 c1 c2 r3 c3} {format %.4g [dict get $filter $key]}
} -result {2.2e+04 4.5e-11 1.01e-12 6000 5e-13}

test filter-2 {a resistor from in to vtune is R3, not R1} -body {
    set filter [fit::filter_values [elements] [dict replace $measured xr1 6e3 xr3 22e3]]
    list [dict get $filter r1] [dict get $filter r3]
} -result {6000.0 22000.0}

test filter-3 {a filter with no C1 fails} -body {
    fit::filter_values [lsearch -all -inline -not -index 0 [elements] xc1] $measured
} -returnCodes error -match glob -result {*no c1*}

test filter-4 {an element across the filter fails} -body {
    fit::filter_values [elements {xw3 c in vtune cparasitic {} {}}] $measured
} -returnCodes error -match glob -result {*no place*}

# ------------------------------------------------------------------------
# Interpolation, stage delay and ripple
# ------------------------------------------------------------------------
test interpolate-1 {between two points} -body {
    format %.4g [fit::interpolate {{0.3 1e-4} {0.4 2e-4}} 0.35]
} -result 0.00015

test interpolate-2 {outside the sweep fails} -body {
    fit::interpolate {{0.3 1e-4} {0.4 2e-4}} 0.5
} -returnCodes error -match glob -result {*outside*}

test delay-1 {a stage 80 ps behind its input} -body {
    format %.1f [expr {1e12 * [fit::stage_delay {0 1e-9 2e-9 3e-9} 2.08e-9]}]
} -result 80.0

test delay-2 {a stage slower than half its input's period} -body {
    format %.1f [expr {1e12 * [fit::stage_delay {0 1e-9 2e-9 3e-9} 2.7e-9]}]
} -result 700.0

test delay-3 {an output edge before the second input edge fails} -body {
    fit::stage_delay {1e-9 2e-9 3e-9} 1.5e-9
} -returnCodes error -match glob -result {*too few input edges*}

test delay-4 {an output edge before every input edge fails} -body {
    fit::stage_delay {1e-9 2e-9 3e-9} 0.5e-9
} -returnCodes error -match glob -result {*no input edge before*}

proc ripple {amplitude slope} {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 10e-9 / 1000}]
        lappend times $time
        lappend values [expr {0.6 + $slope * $time + $amplitude * sin(2 * 3.14159265358979 * 98.2e6 * $time + 0.4)
                              + 0.3 * $amplitude * sin(4 * 3.14159265358979 * 98.2e6 * $time)}]
    }
    return [list $times $values]
}

test ripple-1 {1 mV at fref on a drift of 1 mV a cycle, a harmonic beside it} -body {
    lassign [ripple 1e-3 1e5] times values
    format %.3f [expr {1e3 * [fit::fundamental $times $values 5e-9 3 98.2e6]}]
} -result 1.000

test ripple-2 {twice the ripple reads twice} -body {
    lassign [ripple 2e-3 -1e5] times values
    format %.3f [expr {1e3 * [fit::fundamental $times $values 5e-9 3 98.2e6]}]
} -result 2.000

test ripple-3 {a window beyond the samples fails} -body {
    lassign [ripple 1e-3 0] times values
    fit::fundamental $times $values 20e-9 3 98.2e6
} -returnCodes error -match glob -result {*do not cover*}

# ------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------
test printed-1 {a value printed by ngspice} -body {
    fit::printed "x\ncin0 = 3.240000e-13\ny" cin0
} -result 3.240000e-13

test printed-2 {a missing value fails} -body {
    fit::printed "x\ncin1 = 3.2e-13\n" cin0
} -returnCodes error -match glob -result {*no value of cin0*}

test printed-3 {a garbled value fails} -body {
    fit::printed "cin0 = nan\n" cin0
} -returnCodes error -match glob -result {*no value of cin0*}

# ------------------------------------------------------------------------
# Amplitude
# ------------------------------------------------------------------------
# A swing of 25 mV a tail code at bank code 16 against a 0.7 V threshold:
# 28 is the largest code at or under it. Bank code 40 swings half as much,
# so its code is 56, and bank code 8 swings 1.2 times, so 23.
proc amplitude {args} {
    set fit::amplitude [dict create threshold 0.71 tails {0 0.0 63 1.575} \
        steady {} scale 1.0 ratios {0 1.2 8 1.2 16 1.0 40 0.5 63 0.5} ratio_tail 28 references {} first 28 cpu 0.0]
    foreach {key value} $args {
        dict set fit::amplitude $key $value
    }
}

test amp-calibrate-1 {the binary search ends on the largest code at or under the threshold} -setup amplitude -body {
    list [fit::calibrate 16] [fit::calibrate 40] [fit::calibrate 8]
} -result {{28 0} {56 0} {23 0}}

test amp-calibrate-2 {a swing above the threshold clears the bit: the code falls as the swing rises} -setup amplitude -body {
    set low [lindex [fit::calibrate 16 0.5] 0]
    set high [lindex [fit::calibrate 16 2.0] 0]
    list $low $high
} -result {56 14}

test amp-calibrate-3 {out of reach at either end is an error} -setup amplitude -body {
    set low [fit::calibrate 16 0.3]
    amplitude tails {0 0.9 63 1.575}
    list $low [fit::calibrate 16]
} -result {{63 1} {0 1}}

test amp-calibrate-4 {code 0 reading low is no error} -body {
    amplitude tails {0 0.0 1 0.9 63 0.9}
    fit::calibrate 16
} -result {0 0}

test amp-tail-1 {the second calibration's code at a measured bank code, the first at bank code 16} -setup amplitude -body {
    list [fit::tail 40] [fit::tail 16] [fit::tail_first]
} -result {56 28 28}

test amp-tail-2 {a bank code with no measured ratio fails} -setup amplitude -body {
    fit::tail 41
} -returnCodes error -result {fit::tail: no swing ratio at bank code 41}

test amp-tail-3 {no amplitude fit fails} -body {
    set fit::amplitude {}
    fit::tail 16
} -returnCodes error -result {fit::tail: no amplitude fit}

test amp-crossing-1 {the crossing between measured codes, and at the ends} -body {
    list [format %.2f [fit::crossing {0 0.0 16 0.4 32 0.8} 0.7]] [fit::crossing {0 0.0 63 0.6} 0.7] \
        [fit::crossing {0 0.8 63 1.6} 0.7]
} -result {28.00 63 0}

# A batch that records the runs and a swing read of 25 mV a code, or of
# a swing that rises with every round
proc stub_runs {slope} {
    set ::ran {}
    set ::slope $slope
    rename fit::batch saved_batch
    rename fit::swing_read saved_swing_read
    proc fit::batch {runs} {
        foreach run $runs {
            lappend ::ran [lindex $run 0]
            set fit::seconds([lindex $run 0]) 1.0
        }
    }
    proc fit::swing_read {kind bank tail} {
        if {$::slope eq "rising"} {
            return [expr {0.025 * $tail * (1.0 + 0.05 * [llength $::ran])}]
        }
        return [expr {$::slope * $tail}]
    }
}

proc unstub_runs {} {
    rename fit::batch {}
    rename fit::swing_read {}
    rename saved_batch fit::batch
    rename saved_swing_read fit::swing_read
}

test amp-cover-1 {the first calibration's code and its neighbours at bank code 16, the ending and the code above at bank code 40} -setup {
    fit::configure {header none netlist none folder none corner tt vdd 1.2 vdd_osc 1.5 vdd_cml 2.5}
    amplitude tails {0 0.0 16 0.4 32 0.8 63 1.575}
    stub_runs 0.025
} -body {
    fit::cover {16 40}
    list $::ran [fit::calibrate 16] [fit::calibrate 40]
} -cleanup unstub_runs -result {{steady_16_28 steady_16_29 steady_16_27 steady_16_30 steady_16_56 steady_16_57} {28 0} {56 0}}

test amp-cover-2 {an ending that keeps moving fails} -setup {
    fit::configure {header none netlist none folder none corner tt vdd 1.2 vdd_osc 1.5 vdd_cml 2.5}
    amplitude tails {0 0.0 63 1.575}
    stub_runs rising
} -body {
    fit::cover {16}
} -cleanup unstub_runs -returnCodes error -match glob -result {fit::cover: the calibrations still end beside unmeasured codes*}

test amp-settle-1 {the settled ratio scales the steady codes alone, and the steady codes read after it} -setup {
    amplitude tails {0 0.0 27 0.68 28 0.70 63 1.575} steady {27 28}
    stub_runs 0.025
} -body {
    fit::settle_scale 0.99
    fit::settle_scale 0.98
    fit::steady_store {29}
    lmap code {0 27 28 29 63} {format %.4f [dict get $fit::amplitude tails $code]}
} -cleanup unstub_runs -result {0.0000 0.6664 0.6860 0.7105 1.5750}

test amp-fields-1 {the tables in ascending code} -body {
    amplitude tails {63 1.575 0 0.0 28 0.7}
    set fields [fit::amplitude_fields]
    list [dict get $fields amp_threshold_v] [dict get $fields amp_tail_codes] [dict get $fields amp_tail_swing_v] \
        [dict get $fields amp_bank_codes] [dict get $fields tail_first]
} -result {0.71 {0 28 63} {0.0 0.7 1.575} {0 8 16 40 63} 28}

test amp-json-1 {the tables as JSON arrays} -body {
    fit::json [dict create amp_tail_codes {0 28 63} amp_threshold_v 0.7]
} -result "{\n  \"amp_tail_codes\": \[0, 28, 63\],\n  \"amp_threshold_v\": 0.7\n}\n"

test amp-threshold-1 {the mean of the last swings that read low and high, and the elapsed time} -body {
    set stream [open [file join $cases fit_threshold_tt.log] r]
    set parsed [fit::threshold_parse [read $stream]]
    close $stream
    list [format %.6f [dict get $parsed threshold]] [dict get $parsed elapsed]
} -result {0.719216 24.936}

test amp-threshold-2 {no trial reading low fails} -body {
    set stream [open [file join $cases fit_threshold_high.log] r]
    set text [read $stream]
    close $stream
    fit::threshold_parse $text
} -returnCodes error -match glob -result {*read high}

test amp-threshold-3 {a log without the high swing fails} -body {
    set stream [open [file join $cases fit_threshold_cut.log] r]
    set text [read $stream]
    close $stream
    fit::threshold_parse $text
} -returnCodes error -match glob -result {*no value of threshold_high*}

# A differential sine sampled every 10 ps at 3.125 GHz, its peaks on samples
proc sine_file {folder name peak} {
    set stream [open [file join $folder $name.txt] w]
    puts $stream "time vdiff"
    for {set k 0} {$k <= 1000} {incr k} {
        set time [expr {$k * 10e-12}]
        puts $stream [format "%.6e %.9e" $time [expr {$peak * sin(2 * 3.14159265358979 * 3.125e9 * $time)}]]
    }
    close $stream
}

test amp-swing-1 {the swing of a steady sine, and twice that at twice the peak} -setup {
    set folder [makeDirectory fit_swing]
    fit::configure [dict create header none netlist none folder $folder corner tt vdd 1.2 vdd_osc 1.5 vdd_cml 2.5]
    sine_file $folder steady_16_28 0.35
    sine_file $folder steady_16_29 0.70
} -body {
    list [format %.3f [fit::swing_read steady 16 28]] [format %.3f [fit::swing_read steady 16 29]]
} -cleanup {
    removeDirectory fit_swing
} -result {0.350 0.700}

test amp-swing-2 {a missing run file fails} -setup {
    set folder [makeDirectory fit_swing]
    fit::configure [dict create header none netlist none folder $folder corner tt vdd 1.2 vdd_osc 1.5 vdd_cml 2.5]
} -body {
    fit::swing_read ratio 0 28
} -cleanup {
    removeDirectory fit_swing
} -returnCodes error -match glob -result {*ratio_00_28.txt*}

test amp-swing-3 {an unknown run kind fails} -body {
    fit::swing_timing quick
} -returnCodes error -result {fit::swing_timing: no run kind 'quick'}

# ------------------------------------------------------------------------
# Pump and varactor decks
# ------------------------------------------------------------------------
set static_folder [file join [tcltest::temporaryDirectory] static_decks]

proc static_setup {} {
    global static_folder
    file delete -force $static_folder
    file mkdir $static_folder
    set netlist [file join $static_folder cells.spice]
    set stream [open $netlist w]
    puts $stream ".subckt loop_filter vss in vtune\nxr1 in zero vss rppd w=1e-6 l=10e-6 m=1 b=0\nxc1 zero vss cap_cmim w=10e-6 l=10e-6 m=1\nxc2 in vss cap_cmim w=1e-6 l=1e-6 m=1\nxr3 in vtune vss rppd w=1e-6 l=5e-6 m=1 b=0\nxc3 vtune vss cap_cmim w=1e-6 l=1e-6 m=1\n.ends\n.subckt pfd vdd vss ref div en up upb dn dnb\n.ends"
    close $stream
    fit::configure [dict create header none netlist $netlist folder $static_folder corner tt vdd 1.2 vdd_osc 1.5 vdd_cml 2.5]
}

# The sweep written as ngspice does, and each deck's printed values
proc static_logs {var_log} {
    global static_folder
    set stream [open [file join $static_folder static.txt] w]
    puts $stream " v-sweep i(vsense_up) i(vsense_dn)\n 0.3 -1.0e-4 0.99e-4\n 0.6 -1.01e-4 1.0e-4\n 0.9 -1.02e-4 1.01e-4"
    close $stream
    set stream [open [file join $static_folder static.log] w]
    puts $stream "value_xr1 = 22000\nvalue_xc1 = 4.5e-11\nvalue_xc2 = 1e-12\nvalue_xr3 = 6000\nvalue_xc3 = 5e-13"
    close $stream
    if {$var_log ne ""} {
        set stream [open [file join $static_folder static_var.log] w]
        puts $stream $var_log
        close $stream
    }
}

test static-1 {the varactors run in a deck of their own, the pumps and filter in the other} -setup static_setup -body {
    set runs [fit::static_run {0.4 0.7}]
    lassign $runs pump load
    list [lindex $pump 0] [lindex $load 0] \
        [regexp {xvar|vtk|cin} [lindex $pump 1]] [regexp {xcp_|vout|value_} [lindex $load 1]] \
        [regexp -all -line {^vtk\d tune\d 0 dc \S+ ac 1$} [lindex $load 1]] [regexp -all {print cin\d} [lindex $load 1]] \
        [regexp {dc vout 0.3 0.(9|899+\d*) 0.005} [lindex $pump 1]]
} -result {static static_var 0 0 2 2 1}

test static-2 {each band's load from the varactor deck, in order} -setup static_setup -body {
    fit::static_run {0.4 0.7}
    static_logs "cin0 = 6.7e-13\ncin1 = 5.1e-13"
    set read [fit::static_read 2]
    list [dict get $read cin] [lindex [dict get $read up] 0] [format %.4g [dict get $read filter r1]]
} -result {{6.7e-13 5.1e-13} {0.3 0.0001} 2.2e+04}

test static-3 {a varactor deck with one load short fails} -setup static_setup -body {
    fit::static_run {0.4 0.7}
    static_logs "cin0 = 6.7e-13"
    fit::static_read 2
} -returnCodes error -match glob -result {fit::printed: no value of cin1*}

test static-4 {a missing varactor log fails} -setup static_setup -body {
    fit::static_run {0.4 0.7}
    static_logs ""
    file delete -force [file join $static_folder static_var.log]
    fit::static_read 2
} -returnCodes error -match glob -result {*static_var.log*}

# The bias cell's pump reference (its 14th port) must feed a pump or a
# load in the same deck, or go to a supply
proc pump_reference {deck} {
    set lines [split $deck \n]
    set bias [lsearch -inline -regexp $lines {^xbias\S* }]
    set node [lindex [regexp -all -inline {\S+} $bias] 14]
    if {$node in {vdd vdd_osc vdd_cml 0}} {
        return supply
    }
    set users [lsearch -all -regexp $lines "^\[^*\].*\\s${node}(\\s|\$)"]
    return [expr {[llength $users] > 1 ? "fed" : "open"}]
}

test static-5 {the pump reference feeds the pump in the ripple deck and a load in the hold-voltage deck, and a supply in the varactor deck} -setup static_setup -body {
    list [pump_reference [lindex [fit::ripple_run 0.6] 1]] [pump_reference [lindex [fit::vmid_run] 1]] \
        [pump_reference [lindex [fit::static_run {0.5}] 1 1]]
} -result {fed fed supply}

file delete -force $static_folder

cleanupTests
