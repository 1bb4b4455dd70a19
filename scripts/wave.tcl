# ------------------------------------------------------------------------
# wave.tcl   Waveform reading and edge measurement
# ------------------------------------------------------------------------
namespace eval wave {}

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict of column name to list of numbers; the scale (time, or
# v-sweep for a DC sweep) is under its own name.
proc wave::read {path {scale time}} {
    if {![file readable $path]} {
        error "wave::read: no file $path"
    }
    set stream [open $path r]
    set lines [split [string trim [::read $stream]] "\n"]
    close $stream
    if {[llength $lines] < 3} {
        error "wave::read: $path holds fewer than two samples"
    }
    set names [lindex $lines 0]
    if {[lindex $names 0] ne $scale} {
        error "wave::read: $path has no $scale column in its header"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $count} {
            error "wave::read: $path line $row has [llength $line] fields, not $count"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "wave::read: $path line $row holds '$value'"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Column by name, with an error that names what the file holds
proc wave::column {columns name} {
    if {![dict exists $columns $name]} {
        error "wave::column: no column $name (there are [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# ------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------
# Times where the values cross level, interpolated linearly between
# samples. edge is rise, fall or both.
proc wave::crossings {times values level edge} {
    if {$edge ni {rise fall both}} {
        error "wave::crossings: edge is rise, fall or both, not $edge"
    }
    if {[llength $times] != [llength $values]} {
        error "wave::crossings: [llength $times] times against [llength $values] values"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set now [expr {$value - $level}]
        set rising [expr {$previous < 0 && $now >= 0}]
        set falling [expr {$previous > 0 && $now <= 0}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set share [expr {$previous / ($previous - $now)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $now
    }
    return $found
}

# ------------------------------------------------------------------------
# Windows and averages
# ------------------------------------------------------------------------
proc wave::window {times values start stop} {
    set inside_times {}
    set inside_values {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend inside_times $time
            lappend inside_values $value
        }
    }
    if {[llength $inside_times] < 2} {
        error "wave::window: fewer than two samples between $start and $stop"
    }
    return [list $inside_times $inside_values]
}

# Time average over [start, stop] of the piecewise-linear wave, with the
# ends interpolated between samples
proc wave::average {times values start stop} {
    if {$stop <= $start} {
        error "wave::average: empty window from $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "wave::average: window $start to $stop lies outside the samples"
    }
    set area 0.0
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set low [expr {max($previous_time, $start)}]
        set high [expr {min($time, $stop)}]
        if {$high > $low && $time > $previous_time} {
            set slope [expr {($value - $previous) / ($time - $previous_time)}]
            set at_low [expr {$previous + $slope * ($low - $previous_time)}]
            set at_high [expr {$previous + $slope * ($high - $previous_time)}]
            set area [expr {$area + 0.5 * ($at_low + $at_high) * ($high - $low)}]
        }
        set previous_time $time
        set previous $value
    }
    return [expr {$area / ($stop - $start)}]
}

proc wave::peak_to_peak {values} {
    if {[llength $values] == 0} {
        error "wave::peak_to_peak: no values"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

proc wave::mean {values} {
    if {[llength $values] == 0} {
        error "wave::mean: no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
