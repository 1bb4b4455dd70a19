# ------------------------------------------------------------------------
# loop_measure.tcl   Figures of the closed-loop transistor runs
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval loop_measure {}

# ------------------------------------------------------------------------
# Divide ratio
# ------------------------------------------------------------------------
# Oscillator cycles per divider cycle between the first and the last
# divider edge given. Each divider edge is placed between the oscillator
# crossings around it, so a fraction of a cycle counts too.
proc loop_measure::ratio {oscillator_edges divider_edges} {
    if {[llength $divider_edges] < 2} {
        error "loop_measure::ratio: fewer than two divider edges"
    }
    set first [loop_measure::edge_index $oscillator_edges [lindex $divider_edges 0]]
    set last  [loop_measure::edge_index $oscillator_edges [lindex $divider_edges end]]
    return [expr {($last - $first) / double([llength $divider_edges] - 1)}]
}

# Fractional position of a time within a list of rising edges
proc loop_measure::edge_index {edges time} {
    set count [llength $edges]
    if {$count < 2 || $time < [lindex $edges 0] || $time > [lindex $edges end]} {
        error "loop_measure::edge_index: $time lies outside the oscillator's edges"
    }
    for {set k 1} {$k < $count} {incr k} {
        set upper [lindex $edges $k]
        if {$time <= $upper} {
            set lower [lindex $edges [expr {$k - 1}]]
            return [expr {$k - 1 + ($time - $lower) / ($upper - $lower)}]
        }
    }
}

# ------------------------------------------------------------------------
# Control voltage
# ------------------------------------------------------------------------
# Change of the control voltage from the first to the last reference
# cycle of a run, each taken as its time average so pump ripple cancels.
proc loop_measure::tune_change {times tune reference_edges} {
    if {[llength $reference_edges] < 3} {
        error "loop_measure::tune_change: fewer than three reference edges"
    }
    set start [wave::average $times $tune [lindex $reference_edges 0] [lindex $reference_edges 1]]
    set stop  [wave::average $times $tune [lindex $reference_edges end-1] [lindex $reference_edges end]]
    return [expr {$stop - $start}]
}

# Correction in mV from the runs with and without a reference advanced by
# the step. A reference that leads asks for a higher frequency, so the
# correction is positive when the control voltage moves the way that
# raises it (sign of the oscillator gain).
proc loop_measure::correction_mv {change_step change_plain gain} {
    if {$gain == 0} {
        error "loop_measure::correction_mv: the oscillator gain is zero"
    }
    set sign [expr {$gain > 0 ? 1.0 : -1.0}]
    return [expr {1000.0 * $sign * ($change_step - $change_plain)}]
}

# ------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------
# supplies is a list of {volts current_column}. ngspice gives a source's
# current into its positive node, so a supply that delivers power reads
# negative.
proc loop_measure::power_mw {columns supplies start stop} {
    if {[llength $supplies] == 0} {
        error "loop_measure::power_mw: no supply given"
    }
    set times [wave::column $columns time]
    set total 0.0
    foreach supply $supplies {
        lassign $supply volts name
        set current [wave::average $times [wave::column $columns $name] $start $stop]
        set total [expr {$total - $volts * $current}]
    }
    return [expr {1000.0 * $total}]
}

# ------------------------------------------------------------------------
# Tank swing
# ------------------------------------------------------------------------
# Least swing of the differential tank voltage over the reference cycles
# between the edges given: half the peak-to-peak of each cycle, the least
# of them. This is the clock that the quadrature divider gets in lock.
proc loop_measure::least_swing {times tank reference_edges} {
    if {[llength $reference_edges] < 2} {
        error "loop_measure::least_swing: fewer than two reference edges"
    }
    set least {}
    foreach start [lrange $reference_edges 0 end-1] stop [lrange $reference_edges 1 end] {
        lassign [wave::window $times $tank $start $stop] cycle_times cycle_tank
        set swing [expr {[wave::peak_to_peak $cycle_tank] / 2.0}]
        if {$least eq "" || $swing < $least} {
            set least $swing
        }
    }
    return $least
}

# ------------------------------------------------------------------------
# Start from the preset
# ------------------------------------------------------------------------
# A run that does not start from its preset fails, since its figures
# would describe an acquisition rather than a step response. tune is
# vtune at the first reference edge (V) and phase the first phase error
# (ps), against the preset and the step's expected error.
proc loop_measure::check_start {tune preset tune_limit phase expected phase_limit what} {
    foreach {name value} [list tune $tune preset $preset phase $phase expected $expected] {
        if {![string is double -strict $value]} {
            error "loop_measure::check_start: $name is '$value', not a number ($what)"
        }
    }
    if {abs($tune - $preset) > $tune_limit} {
        error [format "the run starts with vtune at %.4f V, not at its preset %.4f V (%s)" $tune $preset $what]
    }
    if {abs($phase - $expected) > $phase_limit} {
        error [format "the run's first phase error is %.1f ps, not %.1f ps (%s)" $phase $expected $what]
    }
}

# Every reference edge of a closed run must have its divider edge, or
# its first or last cycle would silently drop out of the figures
proc loop_measure::check_pairs {errors reference_edges what} {
    if {[llength $errors] % 2} {
        error "loop_measure::check_pairs: odd-length list of edge times and errors ($what)"
    }
    set pairs [expr {[llength $errors] / 2}]
    if {$pairs != [llength $reference_edges]} {
        error "the run pairs $pairs of its [llength $reference_edges] reference edges with a divider edge ($what)"
    }
}

# Change of the phase error (ps) from the first to the last reference
# cycle of a run, from a flat list of edge time and error pairs
proc loop_measure::phase_drift {errors} {
    if {[llength $errors] < 4} {
        error "loop_measure::phase_drift: fewer than two phase errors"
    }
    return [expr {[lindex $errors end] - [lindex $errors 1]}]
}

# Agreement (%) of the model's control-voltage change after the step with
# the transistors', each the difference of its step and no-step runs
proc loop_measure::agreement_pct {model_step model_plain transistor_step transistor_plain} {
    set transistor [expr {$transistor_step - $transistor_plain}]
    set model [expr {$model_step - $model_plain}]
    if {$transistor == 0} {
        error "loop_measure::agreement_pct: the transistor runs show no correction"
    }
    return [expr {100.0 * abs($model - $transistor) / abs($transistor)}]
}

# ------------------------------------------------------------------------
# Start in lock
# ------------------------------------------------------------------------
# Control-voltage correction (V) that takes out a run's drift in phase,
# from a flat list of edge time and error pairs. A divider edge that
# comes earlier each cycle means an oscillator above the target.
proc loop_measure::tune_correction {errors target gain} {
    if {$gain == 0} {
        error "loop_measure::tune_correction: the oscillator gain is zero"
    }
    set drift [loop_measure::phase_drift $errors]
    set span [expr {[lindex $errors end-1] - [lindex $errors 0]}]
    if {$span <= 0} {
        error "loop_measure::tune_correction: the phase errors span no time"
    }
    set offset [expr {-$target * 1e-12 * $drift / $span}]
    return [expr {-$offset / $gain}]
}

# Phase error (ps) at which the pump's charge per cycle balances every
# other current into the filter. nodes is a list of {farads voltages}, one
# for each filter node. The filter's charge is taken as its mean over each
# reference cycle, and its change from one cycle to the next less the
# pump's charge at the error of the edge between them (icp times the error)
# is the charge that the pump must take back in lock.
proc loop_measure::balance_phase {times nodes reference_edges errors icp} {
    if {![string is double -strict $icp] || $icp <= 0} {
        error "loop_measure::balance_phase: the pump current is '$icp'"
    }
    if {[llength $nodes] == 0} {
        error "loop_measure::balance_phase: no filter node given"
    }
    if {[llength $reference_edges] < 3} {
        error "loop_measure::balance_phase: fewer than three reference edges"
    }

    # filter charge per cycle
    set charges {}
    foreach start [lrange $reference_edges 0 end-1] stop [lrange $reference_edges 1 end] {
        set charge 0.0
        foreach node $nodes {
            lassign $node capacitance values
            if {[llength $values] != [llength $times]} {
                error "loop_measure::balance_phase: a node has [llength $values] samples against [llength $times] times"
            }
            set charge [expr {$charge + $capacitance * [wave::average $times $values $start $stop]}]
        }
        lappend charges $charge
    }

    # balance at each inner edge
    set period [expr {([lindex $reference_edges end] - [lindex $reference_edges 0]) / ([llength $reference_edges] - 1)}]
    set balances {}
    for {set k 1} {$k < [llength $charges]} {incr k} {
        set edge [lindex $reference_edges $k]
        set error {}
        foreach {time value} $errors {
            if {abs($time - $edge) < 0.01 * $period} {
                set error $value
            }
        }
        if {$error eq ""} {
            error [format "loop_measure::balance_phase: no phase error at the reference edge at %.4g s" $edge]
        }
        set added [expr {[lindex $charges $k] - [lindex $charges [expr {$k - 1}]]}]
        lappend balances [expr {$error - 1e12 * $added / $icp}]
    }
    return [expr {[tcl::mathop::+ {*}$balances] / [llength $balances]}]
}

# ------------------------------------------------------------------------
# Settling after the step
# ------------------------------------------------------------------------
# Time (s) from the first reference edge to the edge from which every
# later phase error stays within band (ps) of the last one, and that last
# error. The band must hold over at least count cycles, or the run has not
# settled.
proc loop_measure::settling {errors band count} {
    if {[llength $errors] % 2} {
        error "loop_measure::settling: odd-length list of edge times and errors"
    }
    foreach value $errors {
        if {![string is double -strict $value]} {
            error "loop_measure::settling: '$value' is not a number"
        }
    }
    if {$band <= 0 || $count < 1} {
        error "loop_measure::settling: a band of $band ps over $count cycles"
    }
    set pairs [expr {[llength $errors] / 2}]
    if {$pairs <= $count} {
        error "loop_measure::settling: $pairs phase errors, more than $count needed"
    }
    set level [lindex $errors end]
    set settled [expr {$pairs - 1}]
    for {set k [expr {$pairs - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $errors [expr {2 * $k + 1}]] - $level) > $band} {
            break
        }
        set settled $k
    }
    if {$pairs - 1 - $settled < $count} {
        error [format "the run stays within %.1f ps of its last phase error for %d cycles, not %d" \
            $band [expr {$pairs - 1 - $settled}] $count]
    }
    return [list [expr {[lindex $errors [expr {2 * $settled}]] - [lindex $errors 0]}] $level]
}
