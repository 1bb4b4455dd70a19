# ------------------------------------------------------------------------
# phase.tcl   Phase error per reference cycle and settling figures
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

namespace eval phase {
    variable window 20
}

# ------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------
# Returns a flat list of reference edge time (s) and phase error (ps), one
# pair per reference cycle. The error is the divider's rising crossing
# less the reference's, so a positive value means the divider lags.
proc phase::errors {path reference divider level} {
    set columns [wave::read $path]
    set times [wave::column $columns time]
    set reference_edges [wave::crossings $times [wave::column $columns $reference] $level rise]
    set divider_edges [wave::crossings $times [wave::column $columns $divider] $level rise]
    return [phase::pair $reference_edges $divider_edges]
}

# Each reference edge takes the divider edge nearest to it. Edges at the
# ends of the run with no divider edge within half a period are dropped.
# Between paired edges the divider must advance by exactly one edge a
# cycle, so a divider at another rate or a gap in either signal fails.
proc phase::pair {reference_edges divider_edges} {
    if {[llength $reference_edges] < 2} {
        error "phase::pair: fewer than two reference edges"
    }
    if {[llength $divider_edges] == 0} {
        error "phase::pair: no divider edge"
    }
    set period [expr {([lindex $reference_edges end] - [lindex $reference_edges 0])
                      / ([llength $reference_edges] - 1)}]
    set last [expr {[llength $divider_edges] - 1}]

    # Nearest divider edge
    set matches {}
    set index 0
    foreach edge $reference_edges {
        while {$index < $last
               && abs([lindex $divider_edges [expr {$index + 1}]] - $edge)
                  <= abs([lindex $divider_edges $index] - $edge)} {
            incr index
        }
        set offset [expr {[lindex $divider_edges $index] - $edge}]
        if {abs($offset) > 0.5 * $period} {
            lappend matches $edge {} {}
        } else {
            lappend matches $edge $index $offset
        }
    }

    # Paired span
    set result {}
    set previous {}
    set gap 0
    foreach {edge index offset} $matches {
        if {$index eq ""} {
            if {$previous ne ""} {
                set gap 1
            }
            continue
        }
        if {$gap || ($previous ne "" && $index != $previous + 1)} {
            error "phase::pair: divider edges do not follow the reference one a cycle near [format %.4g $edge] s"
        }
        lappend result $edge [expr {$offset * 1e12}]
        set previous $index
    }
    if {[llength $result] == 0} {
        error "phase::pair: no divider edge within half a period of a reference edge"
    }
    return $result
}

# ------------------------------------------------------------------------
# Settling figures
# ------------------------------------------------------------------------
# Peak-to-peak phase error over the last window of reference cycles
proc phase::settle_ps {errors} {
    variable window
    set values [phase::values $errors]
    if {[llength $values] < $window} {
        error "phase::settle_ps: [llength $values] reference cycles, at least $window needed"
    }
    return [wave::peak_to_peak [lrange $values end-[expr {$window - 1}] end]]
}

# Time of the reference edge that closes the first window of cycles below
# limit (ps peak-to-peak), counted only if every later window stays below.
proc phase::settle_time {errors limit} {
    variable window
    set values [phase::values $errors]
    set count [llength $values]
    if {$count < $window} {
        error "phase::settle_time: $count reference cycles, at least $window needed"
    }
    set settled -1
    for {set first [expr {$count - $window}]} {$first >= 0} {incr first -1} {
        set span [lrange $values $first [expr {$first + $window - 1}]]
        if {[wave::peak_to_peak $span] >= $limit} {
            break
        }
        set settled $first
    }
    if {$settled < 0} {
        error "phase::settle_time: the last $window cycles span [format %.3f [phase::settle_ps $errors]] ps, not below $limit ps"
    }
    return [lindex $errors [expr {2 * ($settled + $window - 1)}]]
}

proc phase::values {errors} {
    if {[llength $errors] % 2} {
        error "phase::values: odd-length list of edge times and errors"
    }
    set values {}
    foreach {time value} $errors {
        lappend values $value
    }
    return $values
}
