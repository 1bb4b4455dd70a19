# ------------------------------------------------------------------------
# loop_measure.test   Closed-loop figures
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts loop_measure.tcl]

# Edges of an oscillator with the given period, from time 0
proc edges {period count {start 0}} {
    set found {}
    for {set k 0} {$k < $count} {incr k} {
        lappend found [expr {$start + $k * $period}]
    }
    return $found
}

# ------------------------------------------------------------------------
# Ratio
# ------------------------------------------------------------------------
test ratio-1 {thirty-two oscillator cycles per divider cycle} -body {
    set oscillator [edges 318.2e-12 400]
    set divider [edges [expr {32 * 318.2e-12}] 10 [expr {3.5 * 318.2e-12}]]
    format %.4f [loop_measure::ratio $oscillator $divider]
} -result 32.0000

test ratio-2 {a divide by sixteen is not taken for thirty-two} -body {
    set oscillator [edges 318.2e-12 400]
    set divider [edges [expr {16 * 318.2e-12}] 10 [expr {1.25 * 318.2e-12}]]
    format %.4f [loop_measure::ratio $oscillator $divider]
} -result 16.0000

test ratio-3 {one slipped cycle shows as a fraction} -body {
    set oscillator [edges 318.2e-12 400]
    set divider [list 0.0 [expr {32 * 318.2e-12}] [expr {65 * 318.2e-12}]]
    format %.2f [loop_measure::ratio $oscillator $divider]
} -result 32.50

test ratio-4 {a divider edge beyond the oscillator's fails} -body {
    loop_measure::ratio [edges 1e-9 10] {0 20e-9}
} -returnCodes error -match glob -result {*outside the oscillator's edges*}

test ratio-5 {one divider edge fails} -body {
    loop_measure::ratio [edges 1e-9 10] {1e-9}
} -returnCodes error -match glob -result {*fewer than two divider edges*}

# ------------------------------------------------------------------------
# Control voltage and correction
# ------------------------------------------------------------------------
test tune-1 {a ramp of 1 mV per reference cycle over ten cycles} -body {
    set times {}
    set tune {}
    for {set k 0} {$k <= 1000} {incr k} {
        set time [expr {$k * 1e-10}]
        lappend times $time
        lappend tune [expr {0.6 + 1e-3 * $time / 10e-9}]
    }
    format %.4f [expr {1000 * [loop_measure::tune_change $times $tune [edges 10e-9 11]]}]
} -result 9.0000

test tune-2 {ripple inside a cycle cancels} -body {
    set times {}
    set tune {}
    for {set k 0} {$k <= 1000} {incr k} {
        set time [expr {$k * 1e-10}]
        lappend times $time
        lappend tune [expr {0.6 + 0.01 * sin(2 * acos(-1) * $time / 10e-9)}]
    }
    format %.4f [expr {1000 * [loop_measure::tune_change $times $tune [edges 10e-9 11]]}]
} -result 0.0000

test correction-1 {sign follows the run with the step} -body {
    list [loop_measure::correction_mv 0.0031 0.0011 1e8] [loop_measure::correction_mv 0.0011 0.0031 1e8]
} -result {2.0 -2.0}

test correction-2 {a negative gain turns the sign} -body {
    loop_measure::correction_mv 0.0031 0.0011 -1e8
} -result -2.0

test correction-3 {zero gain fails} -body {
    loop_measure::correction_mv 0.0031 0.0011 0
} -returnCodes error -match glob -result {*gain is zero*}

# ------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------
test power-1 {two supplies, delivered current reads negative} -body {
    set columns [dict create time {0 1 2} i(vdd) {-0.001 -0.001 -0.001} i(vosc) {-0.002 -0.002 -0.002}]
    format %.3f [loop_measure::power_mw $columns {{1.2 i(vdd)} {1.5 i(vosc)}} 0 2]
} -result 4.200

test power-2 {a missing supply column fails} -body {
    set columns [dict create time {0 1 2} i(vdd) {-0.001 -0.001 -0.001}]
    loop_measure::power_mw $columns {{1.2 i(vdd)} {1.5 i(vosc)}} 0 2
} -returnCodes error -match glob -result {*no column i(vosc)*}

# ------------------------------------------------------------------------
# Tank swing
# ------------------------------------------------------------------------
# A 3.1424 GHz tank wave sampled at 4 ps whose amplitude is first and
# second for the first and last five of ten 10 ns reference cycles
proc tank {first second} {
    set times {}
    set tank {}
    for {set k 0} {$k <= 25000} {incr k} {
        set time [expr {$k * 4e-12}]
        set amplitude [expr {$time < 50e-9 ? $first : $second}]
        lappend times $time
        lappend tank [expr {$amplitude * sin(2 * acos(-1) * 3.1424e9 * $time)}]
    }
    return [list $times $tank]
}

test swing-1 {half the peak-to-peak, the least cycle, falling swing} -body {
    lassign [tank 0.70 0.62] times values
    format %.3f [loop_measure::least_swing $times $values [edges 10e-9 11]]
} -result 0.620

test swing-2 {the least cycle, rising swing} -body {
    lassign [tank 0.62 0.70] times values
    format %.3f [loop_measure::least_swing $times $values [edges 10e-9 11]]
} -result 0.620

test swing-3 {one reference edge fails} -body {
    lassign [tank 0.62 0.70] times values
    loop_measure::least_swing $times $values {10e-9}
} -returnCodes error -match glob -result {*fewer than two reference edges*}

test swing-4 {a cycle beyond the samples fails} -body {
    lassign [tank 0.62 0.70] times values
    loop_measure::least_swing $times $values {90e-9 100e-9 110e-9}
} -returnCodes error -match glob -result {*fewer than two samples*}

test swing-5 {a garbled sample fails} -body {
    loop_measure::least_swing {0 1e-9 2e-9 3e-9} {0.1 0.2 nonsense 0.3} {0 3e-9}
} -returnCodes error -match glob -result {*expected floating-point number*}

# ------------------------------------------------------------------------
# Start from the preset
# ------------------------------------------------------------------------
test start-1 {a run at its preset and its step passes} -body {
    loop_measure::check_start 0.5952 0.5950 0.005 -101.5 -100.0 20 plain
} -result {}

test start-2 {vtune drained before the first edge fails} -body {
    loop_measure::check_start 0.151 0.526 0.005 48 0 20 plain
} -returnCodes error -match glob -result {*vtune at 0.1510 V, not at its preset 0.5260 V*}

test start-3 {a run from 0 V after a failed operating point fails} -body {
    loop_measure::check_start 0.0 0.494 0.005 -2 0 20 settle
} -returnCodes error -match glob -result {*not at its preset*}

test start-4 {a phase far from the step fails} -body {
    loop_measure::check_start 0.595 0.595 0.005 2700 -100 20 settle
} -returnCodes error -match glob -result {*first phase error is 2700.0 ps, not -100.0 ps*}

test start-5 {a step of the other sign fails} -body {
    loop_measure::check_start 0.595 0.595 0.005 100 -100 20 settle
} -returnCodes error -match glob -result {*first phase error*}

test start-6 {a missing first error fails} -body {
    loop_measure::check_start 0.595 0.595 0.005 {} 0 20 settle
} -returnCodes error -match glob -result {*phase is '', not a number*}

# ------------------------------------------------------------------------
# Drift and agreement
# ------------------------------------------------------------------------
test drift-1 {phase error change over the run} -body {
    loop_measure::phase_drift {0 -2.0 10e-9 -1.0 20e-9 3.0}
} -result 5.0

test drift-2 {one error is no drift} -body {
    loop_measure::phase_drift {0 -2.0}
} -returnCodes error -match glob -result {*fewer than two*}

test agreement-1 {model 10% over the transistors} -body {
    format %.1f [loop_measure::agreement_pct 0.0132 0.0011 0.0120 0.0010]
} -result 10.0

test agreement-2 {model 10% under, no-step runs taken off} -body {
    format %.1f [loop_measure::agreement_pct 0.0100 0.0001 0.0120 0.0010]
} -result 10.0

test agreement-3 {a model of the wrong sign is far off} -body {
    format %.0f [loop_measure::agreement_pct -0.011 0 0.011 0]
} -result 200

test agreement-4 {no transistor correction fails} -body {
    loop_measure::agreement_pct 0.01 0 0.002 0.002
} -returnCodes error -match glob -result {*no correction*}

# ------------------------------------------------------------------------
# Start in lock
# ------------------------------------------------------------------------
test trim-1 {a divider that comes early asks for a lower vtune} -body {
    format %.4f [expr {1000 * [loop_measure::tune_correction {0 0.0 10e-9 -1.0 20e-9 -2.0} 3.2e9 160e6]}]
} -result -2.0000

test trim-2 {a divider that comes late asks for a higher vtune} -body {
    format %.4f [expr {1000 * [loop_measure::tune_correction {0 0.0 10e-9 1.0 20e-9 2.0} 3.2e9 160e6]}]
} -result 2.0000

test trim-3 {a negative gain turns the correction} -body {
    format %.4f [expr {1000 * [loop_measure::tune_correction {0 0.0 10e-9 -1.0 20e-9 -2.0} 3.2e9 -160e6]}]
} -result 2.0000

test trim-4 {the same drift over twice the time is half the correction} -body {
    format %.4f [expr {1000 * [loop_measure::tune_correction {0 0.0 20e-9 -1.0 40e-9 -2.0} 3.2e9 160e6]}]
} -result -1.0000

test trim-5 {a zero gain fails} -body {
    loop_measure::tune_correction {0 0.0 10e-9 -1.0} 3.2e9 0
} -returnCodes error -match glob -result {*gain is zero*}

test trim-6 {one error fails} -body {
    loop_measure::tune_correction {0 0.0} 3.2e9 160e6
} -returnCodes error -match glob -result {*fewer than two*}

test trim-7 {a garbled error fails} -body {
    loop_measure::tune_correction {0 0.0 10e-9 nonsense} 3.2e9 160e6
} -returnCodes error -match glob -result {*non-numeric*}

# A filter whose charge steps at each 10 ns reference edge by the pump's
# charge at that edge's error (100 uA) plus a steady charge that the pump
# must take back at the balance error. share splits each step between a
# large and a small capacitor, so each node counts at its own value.
proc filter_run {errors balance {share 0.8} {large 40e-12} {small 2e-12}} {
    set icp 100e-6
    set times {}
    set high {}
    set low {}
    set charge 0.0
    set k 0
    foreach {edge error} $errors {
        lappend times [expr {$edge - 1e-12}]
        lappend high [expr {$share * $charge / $large}]
        lappend low [expr {(1 - $share) * $charge / $small}]
        if {$k > 0} {
            set charge [expr {$charge + $icp * 1e-12 * ($error - $balance)}]
        }
        lappend times [expr {$edge + 1e-12}]
        lappend high [expr {$share * $charge / $large}]
        lappend low [expr {(1 - $share) * $charge / $small}]
        incr k
    }
    set nodes [list [list $large $high] [list $small $low]]
    return [list $times $nodes]
}

proc filter_edges {errors} {
    return [lmap {edge error} $errors {set edge}]
}

test balance-1 {a steady charge into the filter asks for a divider that leads} -body {
    set errors {1e-12 -20.0 10e-9 -22.0 20e-9 -24.0 30e-9 -26.0 40e-9 -28.0}
    lassign [filter_run $errors -50.0] times nodes
    format %.2f [loop_measure::balance_phase $times $nodes [filter_edges $errors] $errors 100e-6]
} -result -50.00

test balance-2 {a steady drain asks for a divider that lags} -body {
    set errors {1e-12 5.0 10e-9 12.0 20e-9 18.0 30e-9 21.0 40e-9 22.0}
    lassign [filter_run $errors 30.0 0.3] times nodes
    format %.2f [loop_measure::balance_phase $times $nodes [filter_edges $errors] $errors 100e-6]
} -result 30.00

test balance-3 {twice the pump current halves the charge's weight} -body {
    set errors {1e-12 0.0 10e-9 0.0 20e-9 0.0 30e-9 0.0}
    lassign [filter_run $errors -40.0] times nodes
    format %.2f [loop_measure::balance_phase $times $nodes [filter_edges $errors] $errors 200e-6]
} -result -20.00

test balance-4 {the small capacitor counts at its own value} -body {
    set errors {1e-12 0.0 10e-9 0.0 20e-9 0.0 30e-9 0.0}
    lassign [filter_run $errors -40.0 0.5] times nodes
    lassign $nodes large small
    set nodes [list $large [list 4e-12 [lindex $small 1]]]
    format %.2f [loop_measure::balance_phase $times $nodes [filter_edges $errors] $errors 100e-6]
} -result -60.00

test balance-5 {two reference edges fail} -body {
    set errors {1e-12 0.0 10e-9 0.0 20e-9 0.0}
    lassign [filter_run $errors -40.0] times nodes
    loop_measure::balance_phase $times $nodes {1e-12 10e-9} $errors 100e-6
} -returnCodes error -match glob -result {*fewer than three reference edges*}

test balance-6 {an edge with no phase error fails} -body {
    set errors {1e-12 0.0 10e-9 0.0 20e-9 0.0}
    lassign [filter_run $errors -40.0] times nodes
    loop_measure::balance_phase $times $nodes [filter_edges $errors] {1e-12 0.0 20e-9 0.0} 100e-6
} -returnCodes error -match glob -result {*no phase error at the reference edge*}

test balance-7 {a node cut short fails} -body {
    set errors {1e-12 0.0 10e-9 0.0 20e-9 0.0}
    lassign [filter_run $errors -40.0] times nodes
    set nodes [list [list 40e-12 [lrange [lindex $nodes 0 1] 0 end-1]]]
    loop_measure::balance_phase $times $nodes [filter_edges $errors] $errors 100e-6
} -returnCodes error -match glob -result {*samples against*}

test balance-8 {a garbled sample fails} -body {
    set errors {1e-12 0.0 10e-9 0.0 20e-9 0.0}
    lassign [filter_run $errors -40.0] times nodes
    set nodes [list [list 40e-12 [lreplace [lindex $nodes 0 1] 2 2 nonsense]]]
    loop_measure::balance_phase $times $nodes [filter_edges $errors] $errors 100e-6
} -returnCodes error -match glob -result {*non-numeric*}

test balance-9 {a missing pump current fails} -body {
    set errors {1e-12 0.0 10e-9 0.0 20e-9 0.0}
    lassign [filter_run $errors -40.0] times nodes
    loop_measure::balance_phase $times $nodes [filter_edges $errors] $errors {}
} -returnCodes error -match glob -result {*pump current is ''*}

# ------------------------------------------------------------------------
# Pairs of a closed run
# ------------------------------------------------------------------------
test pairs-1 {every reference edge paired passes} -body {
    loop_measure::check_pairs {0 -30.0 10e-9 -31.0 20e-9 -29.0} {0 10e-9 20e-9} plain
} -result {}

test pairs-2 {a last edge without its divider edge fails} -body {
    loop_measure::check_pairs {0 -30.0 10e-9 -31.0} {0 10e-9 20e-9} plain
} -returnCodes error -match glob -result {*pairs 2 of its 3 reference edges*}

test pairs-3 {a garbled list fails} -body {
    loop_measure::check_pairs {0 -30.0 10e-9} {0 10e-9} plain
} -returnCodes error -match glob -result {*odd-length*}

# ------------------------------------------------------------------------
# Settling after the step
# ------------------------------------------------------------------------
# Phase errors at 10 ns reference edges that start at start and approach
# level as exp(-cycle / tau)
proc approach {start level tau count} {
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        lappend errors [expr {$k * 10e-9}] [expr {$level + ($start - $level) * exp(-double($k) / $tau)}]
    }
    return $errors
}

test settling-1 {a decay from +68 ps towards -33 ps settles at cycle 24} -body {
    lassign [loop_measure::settling [approach 68.0 -33.0 8.0 61] 5.0 5] time level
    list [format %.1f [expr {1e9 * $time}]] [format %.2f $level]
} -result {240.0 -32.94}

test settling-2 {the same decay from below settles at the same cycle} -body {
    lassign [loop_measure::settling [approach -134.0 -33.0 8.0 61] 5.0 5] time level
    list [format %.1f [expr {1e9 * $time}]] [format %.2f $level]
} -result {240.0 -33.06}

test settling-3 {twice the band settles earlier} -body {
    lassign [loop_measure::settling [approach 68.0 -33.0 8.0 61] 10.0 5] time
    format %.1f [expr {1e9 * $time}]
} -result 190.0

test settling-4 {an error that leaves the band again counts from its return} -body {
    set errors [approach 68.0 -33.0 4.0 41]
    lset errors 61 -20.0
    lassign [loop_measure::settling $errors 5.0 5] time
    format %.1f [expr {1e9 * $time}]
} -result 310.0

test settling-5 {a run still moving at its end fails} -body {
    set errors {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend errors [expr {$k * 10e-9}] [expr {68.0 - 2.0 * $k}]
    }
    loop_measure::settling $errors 5.0 5
} -returnCodes error -match glob -result {*for 2 cycles, not 5*}

test settling-6 {too few errors fail} -body {
    loop_measure::settling {0 -30.0 10e-9 -31.0} 5.0 5
} -returnCodes error -match glob -result {*2 phase errors*}

test settling-7 {a garbled error fails} -body {
    loop_measure::settling {0 -30.0 10e-9 nonsense 20e-9 -31.0} 5.0 1
} -returnCodes error -match glob -result {*'nonsense' is not a number*}

test settling-8 {an odd-length list fails} -body {
    loop_measure::settling {0 -30.0 10e-9} 5.0 1
} -returnCodes error -match glob -result {*odd-length*}

cleanupTests
