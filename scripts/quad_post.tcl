# ------------------------------------------------------------------------
# quad_post.tcl   I/Q error, duty, swing and HBT junctions of the LO chain
# ------------------------------------------------------------------------
# iq_error_deg is the lag of Q behind I less 90 degrees, positive when Q
# lags by more than a quarter period. Each phase is placed at the middle
# of its positive half cycle, the mean of the lags of both edges, because
# a duty error alone must not read as phase.
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval quad {
    variable cycles 4
}

# ------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------
# Crossings of list inside the open interval (start, stop)
proc quad::between {list start stop} {
    set inside {}
    foreach value $list {
        if {$value > $start && $value < $stop} {
            lappend inside $value
        }
    }
    return $inside
}

# The single crossing of list inside (start, stop), or an error naming it
proc quad::one {list start stop what} {
    set inside [quad::between $list $start $stop]
    if {[llength $inside] != 1} {
        error "quad: [llength $inside] $what between [format %.4g $start] s and [format %.4g $stop] s, not 1"
    }
    return [lindex $inside 0]
}

# ------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------
# Mean share of the period spent positive over the last count full cycles,
# each from one rising edge to the next
proc quad::duty {rise fall count what} {
    if {[llength $rise] < $count + 1} {
        error "quad: [llength $rise] rising edges of $what, at least [expr {$count + 1}] needed"
    }
    set shares {}
    for {set k [expr {[llength $rise] - $count - 1}]} {$k < [llength $rise] - 1} {incr k} {
        set start [lindex $rise $k]
        set stop [lindex $rise [expr {$k + 1}]]
        set down [quad::one $fall $start $stop "falling edges of $what"]
        lappend shares [expr {100.0 * ($down - $start) / ($stop - $start)}]
    }
    return [wave::mean $shares]
}

# columns: dict from wave::read with time, lo_i and lo_q. The lag is
# averaged over count periods of I that end one period before the last
# rising edge of I, so the matching Q edges always lie inside the data.
proc quad::measure {columns {count ""}} {
    if {$count eq ""} {
        set count $quad::cycles
    }
    set times [wave::column $columns time]
    set i_values [wave::column $columns lo_i]
    set q_values [wave::column $columns lo_q]

    set i_rise [wave::crossings $times $i_values 0 rise]
    set i_fall [wave::crossings $times $i_values 0 fall]
    set q_rise [wave::crossings $times $q_values 0 rise]
    set q_fall [wave::crossings $times $q_values 0 fall]
    if {[llength $i_rise] < $count + 2} {
        error "quad: [llength $i_rise] rising edges of lo_i, at least [expr {$count + 2}] needed"
    }

    # Lag of Q behind I, per period of I
    set first [expr {[llength $i_rise] - $count - 2}]
    set last [expr {[llength $i_rise] - 2}]
    set periods {}
    set lags {}
    for {set k $first} {$k < $last} {incr k} {
        set start [lindex $i_rise $k]
        set stop [lindex $i_rise [expr {$k + 1}]]
        set period [expr {$stop - $start}]
        set fall [quad::one $i_fall $start $stop "falling edges of lo_i"]
        set q_up [quad::one $q_rise $start $stop "rising edges of lo_q"]
        set q_down [quad::one $q_fall $fall [expr {$fall + $period}] "falling edges of lo_q"]
        lappend periods $period
        lappend lags [expr {180.0 * (($q_up - $start) + ($q_down - $fall)) / $period}]
    }

    # A glitch or a divider that has not settled shows as uneven periods
    set mean_period [wave::mean $periods]
    foreach period $periods {
        if {abs($period - $mean_period) > 0.01 * $mean_period} {
            error "quad: periods of lo_i differ by more than 1% ([join $periods { }])"
        }
    }

    # Swing over the same window
    set start [lindex $i_rise $first]
    set stop [lindex $i_rise $last]
    lassign [wave::window $times $i_values $start $stop] -> i_window
    lassign [wave::window $times $q_values $start $stop] -> q_window

    return [dict create \
        window       [list $start $stop] \
        iq_error_deg [expr {[wave::mean $lags] - 90.0}] \
        duty_i_pct   [quad::duty $i_rise $i_fall $count lo_i] \
        duty_q_pct   [quad::duty $q_rise $q_fall $count lo_q] \
        swing_i_mv   [expr {1e3 * [wave::peak_to_peak $i_window]}] \
        swing_q_mv   [expr {1e3 * [wave::peak_to_peak $q_window]}] \
        lo_freq_mhz  [expr {1e-6 / $mean_period}]]
}

# Largest forward base-collector voltage of the divider's HBTs and of the
# buffers' over [start, stop]. Each column vbc_div_* or vbc_buf_* holds
# base less collector of one group of devices.
proc quad::junctions {columns start stop} {
    set times [wave::column $columns time]
    set figures [dict create]
    foreach group {div buf} {
        set names [lsearch -all -inline -glob [dict keys $columns] vbc_${group}_*]
        if {[llength $names] == 0} {
            error "quad: no vbc_${group}_ column in the junction file"
        }
        set worst ""
        foreach name $names {
            lassign [wave::window $times [dict get $columns $name] $start $stop] -> inside
            set peak [tcl::mathfunc::max {*}$inside]
            if {$worst eq "" || $peak > $worst} {
                set worst $peak
            }
        }
        dict set figures vbc_${group}_v $worst
    }
    return $figures
}

proc quad::report {figures} {
    foreach name {iq_error_deg duty_i_pct duty_q_pct swing_i_mv swing_q_mv lo_freq_mhz vbc_div_v vbc_buf_v} {
        if {[dict exists $figures $name]} {
            puts [format "%-13s = %.4f" $name [dict get $figures $name]]
        }
    }
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
# With no file named, the quad bench's LO and junction files are read from
# the run folder. A single file is an LO file alone (the div2 bench).
proc quad::main {arguments} {
    if {[llength $arguments] > 2} {
        error "usage: tclsh quad_post.tcl ?WAVEFILE ?JUNCTIONFILE??"
    }
    set paths $arguments
    if {[llength $arguments] == 0} {
        set paths {quad_lo.txt quad_junctions.txt}
    }

    # A relative name is the run folder's file under signoff
    set resolved {}
    foreach path $paths {
        if {[file pathtype $path] eq "relative"} {
            if {[info exists ::env(SIGNOFF_DIR)]} {
                set path [file join $::env(SIGNOFF_DIR) $path]
            } elseif {[llength $arguments] == 0} {
                error "quad: no wave file given and SIGNOFF_DIR is not set"
            }
        }
        lappend resolved $path
    }

    set figures [quad::measure [wave::read [lindex $resolved 0]]]
    if {[llength $resolved] == 2} {
        lassign [dict get $figures window] start stop
        set figures [dict merge $figures [quad::junctions [wave::read [lindex $resolved 1]] $start $stop]]
    }
    quad::report $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {quad::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
