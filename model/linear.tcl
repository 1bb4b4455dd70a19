# ------------------------------------------------------------------------
# linear.tcl   Linear third-order loop and reference spur
# ------------------------------------------------------------------------
namespace eval linear {
    variable pi 3.14159265358979
}

# ------------------------------------------------------------------------
# Complex arithmetic on {re im} pairs
# ------------------------------------------------------------------------
proc linear::add {x y} {
    return [list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]]
}

proc linear::multiply {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc linear::inverse {x} {
    lassign $x a b
    set norm [expr {$a * $a + $b * $b}]
    if {$norm == 0} {
        error "linear::inverse: division by zero"
    }
    return [list [expr {$a / $norm}] [expr {-$b / $norm}]]
}

proc linear::magnitude {x} {
    return [expr {hypot([lindex $x 0], [lindex $x 1])}]
}

proc linear::angle {x} {
    return [expr {atan2([lindex $x 1], [lindex $x 0])}]
}

# ------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------
# loop is a dict: icp (A), kvco (Hz/V), n, r1 c1 c2 r3 c3 (ohm, F), cin
# (F, the varactors' load, in parallel with c3), cout (F, the pump's
# output, in parallel with c2) and td_div (s, the divider chain's delay).
proc linear::check {loop} {
    foreach key {icp kvco n r1 c1 c2 r3 c3 cin cout td_div} {
        if {![dict exists $loop $key]} {
            error "linear: no $key among the loop values"
        }
        set value [dict get $loop $key]
        if {![string is double -strict $value]} {
            error "linear: $key is '$value', not a number"
        }
        if {$key in {cin cout td_div}} {
            if {$value < 0} {
                error "linear: $key is $value, not zero or positive"
            }
        } elseif {$value <= 0} {
            error "linear: $key is $value, not positive"
        }
    }
}

# Transimpedance from the pump current to vtune:
#   Zin = 1 / (s C2' + 1 / (R1 + 1 / (s C1)) + 1 / (R3 + 1 / (s C3')))
#   Z   = Zin / (1 + s R3 C3'),  C2' = C2 + cout,  C3' = C3 + cin
proc linear::impedance {loop frequency} {
    variable pi
    dict with loop {}
    set s [list 0.0 [expr {2 * $pi * $frequency}]]
    set c3_total [expr {$c3 + $cin}]
    set shunt [linear::multiply $s [list [expr {$c2 + $cout}] 0.0]]
    set zero_branch [linear::add [list $r1 0.0] [linear::inverse [linear::multiply $s [list $c1 0.0]]]]
    set tune_branch [linear::add [list $r3 0.0] [linear::inverse [linear::multiply $s [list $c3_total 0.0]]]]
    set admittance [linear::add $shunt [linear::add [linear::inverse $zero_branch] [linear::inverse $tune_branch]]]
    set pole [linear::add {1.0 0.0} [linear::multiply $s [list [expr {$r3 * $c3_total}] 0.0]]]
    return [linear::multiply [linear::inverse $admittance] [linear::inverse $pole]]
}

# Open-loop gain G(s) = Icp Kvco Z(s) exp(-s td_div) / (s N)
proc linear::open_loop {loop frequency} {
    variable pi
    linear::check $loop
    dict with loop {}
    set omega [expr {2 * $pi * $frequency}]
    set s [list 0.0 $omega]
    set scale [list [expr {$icp * $kvco / $n}] 0.0]
    set delay [list [expr {cos($omega * $td_div)}] [expr {-sin($omega * $td_div)}]]
    set gain [linear::multiply $scale [linear::impedance $loop $frequency]]
    return [linear::multiply [linear::multiply $gain $delay] [linear::inverse $s]]
}

# Unity-gain frequency, by bisection on a log scale between 1 kHz and
# 1 GHz, where |G| falls through 1 exactly once for a third-order loop
proc linear::bandwidth {loop} {
    set low 1e3
    set high 1e9
    if {[linear::magnitude [linear::open_loop $loop $low]] <= 1
        || [linear::magnitude [linear::open_loop $loop $high]] >= 1} {
        error "linear::bandwidth: the loop gain does not cross unity between 1 kHz and 1 GHz"
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[linear::magnitude [linear::open_loop $loop $middle]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Phase margin (degrees) at the unity-gain frequency
proc linear::phase_margin {loop} {
    variable pi
    set crossing [linear::bandwidth $loop]
    set gain [linear::open_loop [dict replace $loop td_div 0.0] $crossing]
    set phase [expr {[linear::angle $gain] * 180.0 / $pi}]
    # the integrator and the two poles put the phase between -180 and -270
    if {$phase > 0} {
        set phase [expr {$phase - 360.0}]
    }
    # the delay's lag is added apart, as atan2 would wrap it
    return [expr {180.0 + $phase - 360.0 * $crossing * [dict get $loop td_div]}]
}

# ------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------
# Narrow-band FM: a ripple of amplitude A at fref on vtune gives sidebands
#   S = 20 log10(Kvco A / (2 fref))   dBc at the oscillator
# and the divide by two lowers them by 20 log10(2) at the LO.
proc linear::spur_dbc {kvco ripple fref} {
    foreach {name value} [list kvco $kvco ripple $ripple fref $fref] {
        if {![string is double -strict $value] || $value <= 0} {
            error "linear::spur_dbc: $name is '$value', not a positive number"
        }
    }
    set oscillator [expr {20.0 * log10($kvco * $ripple / (2.0 * $fref))}]
    return [expr {$oscillator - 20.0 * log10(2.0)}]
}
