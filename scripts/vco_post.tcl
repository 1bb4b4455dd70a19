# ------------------------------------------------------------------------
# vco_post.tcl   Oscillator range, swing, stress and start-up
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval vco_post {
    variable codes        64
    variable lock_ghz     3.1424
    variable min_swing    0.4
    variable min_ratio    0.95
    variable count_start  1.2e-9
    variable start_window 4e-9
    variable start_swing  0.1
    variable min_cycles   6
    variable sweep_stress {oxide vbc well switch junction}
    variable start_stress {oxide vbc well}
}

# ------------------------------------------------------------------------
# One waveform
# ------------------------------------------------------------------------
# Frequency, swing and envelope ratio of a differential tank voltage
# between start and stop. Swing is the differential peak of each cycle,
# taken between rising zero crossings. A tank that crosses zero fewer
# than min_cycles times is reported with no frequency.
proc vco_post::measure {times values start stop} {
    variable min_cycles
    lassign [wave::window $times $values $start $stop] inside_times inside_values
    set edges [wave::crossings $inside_times $inside_values 0.0 rise]
    if {[llength $edges] <= $min_cycles} {
        set swing [expr {[wave::peak_to_peak $inside_values] / 2.0}]
        return [dict create cycles [expr {max(0, [llength $edges] - 1)}] swing $swing]
    }
    set swings {}
    set index 0
    set count [llength $inside_times]
    foreach lower [lrange $edges 0 end-1] upper [lrange $edges 1 end] {
        set low 0.0
        set high 0.0
        while {$index < $count && [lindex $inside_times $index] < $lower} {
            incr index
        }
        while {$index < $count && [lindex $inside_times $index] <= $upper} {
            set value [lindex $inside_values $index]
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
            incr index
        }
        lappend swings [expr {($high - $low) / 2.0}]
    }
    set first [wave::mean [lrange $swings 0 1]]
    set last  [wave::mean [lrange $swings end-1 end]]
    set cycles [expr {[llength $edges] - 1}]
    set frequency [expr {$cycles / ([lindex $edges end] - [lindex $edges 0])}]
    return [dict create cycles $cycles frequency $frequency swing $last \
        ratio [expr {$last / $first}]]
}

# Reads one run file and measures it over the counting interval. The
# stress columns (varactor oxide, forward base-collector voltage,
# isolation junction bias, bank switch terminal voltage and junction
# bias) are taken as their largest value there.
# stress is the list of stress columns to read, by default the sweep's.
proc vco_post::point {path start {stress sweep}} {
    variable sweep_stress
    if {$stress eq "sweep"} {
        set stress $sweep_stress
    }
    set columns [wave::read $path]
    set times [wave::column $columns time]
    set stop [lindex $times end]
    if {$stop <= $start} {
        error "vco_post::point: $path ends at $stop s, before the counting interval"
    }
    set result [vco_post::measure $times [wave::column $columns vdiff] $start $stop]
    dict set result control [wave::average $times [wave::column $columns control] $start $stop]
    dict set result supply  [wave::average $times [wave::column $columns supply] $start $stop]
    foreach name $stress {
        set inside [lindex [wave::window $times [wave::column $columns $name] $start $stop] 1]
        dict set result $name [tcl::mathfunc::max {*}$inside]
    }
    return $result
}

# Empty when the point is accepted, else the reason
proc vco_post::rejection {result} {
    variable min_swing
    return [vco_post::failure $result $min_swing "the tank is not oscillating"]
}

# Empty when a start-up run from rest has grown to a steady oscillation,
# else the reason. It must reach 100 times the 1 mV kick, below the
# sweep's floor, so that a weak start is reported with its swing.
proc vco_post::start_failure {result} {
    variable start_swing
    return [vco_post::failure $result $start_swing "the tank did not start"]
}

proc vco_post::failure {result floor stopped} {
    variable min_ratio
    if {![dict exists $result frequency]} {
        return [format "%d cycles, %s" [dict get $result cycles] $stopped]
    }
    set swing [dict get $result swing]
    set ratio [dict get $result ratio]
    if {$swing < $floor} {
        return [format "swing %.3f V below %.2f V" $swing $floor]
    }
    if {$ratio < $min_ratio} {
        return [format "envelope ratio %.3f below %.2f, the tank is decaying" $ratio $min_ratio]
    }
    return ""
}

# ------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------
# points is a dict keyed by code, each a list of two measured points
# (low and high end of the control window). Returns a dict of figures.
# Higher codes add capacitance, so code k + 1 lies below code k and the
# overlap of a pair is the top of code k + 1 less the bottom of code k.
proc vco_post::ranges {points} {
    set figures [dict create]
    set low_all  Inf
    set high_all -Inf
    set ranges [dict create]
    foreach code [lsort -integer [dict keys $points]] {
        set frequencies {}
        foreach point [dict get $points $code] {
            lappend frequencies [dict get $point frequency]
        }
        set bottom [tcl::mathfunc::min {*}$frequencies]
        set top    [tcl::mathfunc::max {*}$frequencies]
        dict set ranges $code [list $bottom $top]
        set low_all  [expr {min($low_all, $bottom)}]
        set high_all [expr {max($high_all, $top)}]
    }
    set overlap Inf
    set worst_pair {}
    set codes [lsort -integer [dict keys $ranges]]
    foreach code [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        if {$next != $code + 1} {
            error "vco_post::ranges: code $next follows code $code"
        }
        set margin [expr {[lindex [dict get $ranges $next] 1] - [lindex [dict get $ranges $code] 0]}]
        if {$margin < $overlap} {
            set overlap $margin
            set worst_pair $code
        }
    }
    if {$worst_pair eq ""} {
        error "vco_post::ranges: fewer than two codes"
    }
    dict set figures f_low_ghz   [expr {$low_all / 1e9}]
    dict set figures f_high_ghz  [expr {$high_all / 1e9}]
    dict set figures overlap_mhz [expr {$overlap / 1e6}]
    dict set figures overlap_code $worst_pair
    return $figures
}

# The code whose window holds the lock frequency with the control voltage
# nearest mid-window, as the bank search leaves it
proc vco_post::lock {points target} {
    set best {}
    set best_distance Inf
    foreach code [lsort -integer [dict keys $points]] {
        lassign [dict get $points $code] low high
        set f_low  [dict get $low frequency]
        set f_high [dict get $high frequency]
        set v_low  [dict get $low control]
        set v_high [dict get $high control]
        if {$target < min($f_low, $f_high) || $target > max($f_low, $f_high) || $f_low == $f_high} {
            continue
        }
        set share   [expr {($target - $f_low) / ($f_high - $f_low)}]
        set control [expr {$v_low + $share * ($v_high - $v_low)}]
        set distance [expr {abs($control - 0.5 * ($v_low + $v_high))}]
        if {$distance < $best_distance} {
            set best_distance $distance
            set best [dict create code $code control $control \
                gain  [expr {($f_high - $f_low) / ($v_high - $v_low)}] \
                swing [expr {0.5 * ([dict get $low swing] + [dict get $high swing])}] \
                supply [expr {0.5 * ([dict get $low supply] + [dict get $high supply])}]]
        }
    }
    return $best
}

# ------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------
# Prints the figures of one run folder: the sweep on the first
# calibration's tail code, and the searched code on the second's (the
# runs vco_lock_v0 and vco_lock_v1). The deck prints the codes itself.
# Returns the list of printed lines.
proc vco_post::report {folder} {
    variable codes
    variable count_start
    variable lock_ghz
    set lines {}

    # sweep points
    set points [dict create]
    set reasons {}
    set swings {}
    for {set code 0} {$code < $codes} {incr code} {
        set pair {}
        foreach point {0 1} {
            set path [file join $folder vco_c${code}_v${point}.txt]
            set result [vco_post::point $path $count_start]
            lappend swings [dict get $result swing]
            set reason [vco_post::rejection $result]
            if {$reason ne ""} {
                lappend reasons [format "code %d at vtune %.3f V: %s" $code [dict get $result control] $reason]
            }
            lappend pair $result
        }
        dict set points $code $pair
    }
    lappend lines [format "amplitude_min_v = %.4f" [tcl::mathfunc::min {*}$swings]]
    lappend lines [format "amplitude_max_v = %.4f" [tcl::mathfunc::max {*}$swings]]

    # device stress over every point of the sweep
    foreach {name label} {oxide oxide_search_v vbc vbc_search_v well well_forward_v
            switch switch_terminal_v junction switch_forward_v} {
        set values {}
        dict for {code pair} $points {
            foreach result $pair {
                lappend values [dict get $result $name]
            }
        }
        lappend lines [format "%s = %.4f" $label [tcl::mathfunc::max {*}$values]]
    }

    if {[llength $reasons] > 0} {
        foreach reason $reasons {
            lappend lines "vco_post: rejected $reason"
        }
        lappend lines "vco_post: [llength $reasons] points rejected, so no frequency figure is given"
    } else {
        set figures [vco_post::ranges $points]
        foreach name {f_low_ghz f_high_ghz} {
            lappend lines [format "%s = %.5f" $name [dict get $figures $name]]
        }
        lappend lines [format "overlap_mhz = %.3f" [dict get $figures overlap_mhz]]
        lappend lines [format "overlap_code = %d" [dict get $figures overlap_code]]
    }

    # searched code on the second calibration's tail code
    set pair {}
    foreach point {0 1} {
        set result [vco_post::point [file join $folder vco_lock_v${point}.txt] $count_start]
        set reason [vco_post::rejection $result]
        if {$reason ne ""} {
            lappend lines [format "vco_post: rejected the searched code at vtune %.3f V: %s" \
                [dict get $result control] $reason]
            return $lines
        }
        lappend pair $result
    }
    set lock [vco_post::lock [dict create 0 $pair] [expr {$lock_ghz * 1e9}]]
    if {$lock eq ""} {
        lappend lines "vco_post: the searched code does not hold $lock_ghz GHz inside the window"
        return $lines
    }
    lappend lines [format "lock_vtune_v = %.4f" [dict get $lock control]]
    lappend lines [format "kvco_lock_mhz_per_v = %.2f" [expr {[dict get $lock gain] / 1e6}]]
    lappend lines [format "amplitude_lock_v = %.4f" [dict get $lock swing]]
    lappend lines [format "current_lock_ma = %.4f" [expr {[dict get $lock supply] * 1e3}]]

    # stress at the searched code, the larger of the two window ends
    lassign $pair low high
    lappend lines [format "oxide_lock_v = %.4f" [expr {max([dict get $low oxide], [dict get $high oxide])}]]
    lappend lines [format "vbc_lock_v = %.4f" [expr {max([dict get $low vbc], [dict get $high vbc])}]]
    return $lines
}

# ------------------------------------------------------------------------
# Start-up folder
# ------------------------------------------------------------------------
# Prints the figures of the runs from rest at the two ends of the bank
# on the first calibration's tail code, which the chip holds through the
# bank search. Code 0 is also given alone. Returns the list of printed
# lines.
proc vco_post::start_report {folder} {
    variable codes
    variable start_window
    variable start_stress
    set lines {}
    set started 1
    set swings {}
    set oxide {}
    set forward {}
    set well {}
    foreach code [list 0 [expr {$codes - 1}]] {
        set path [file join $folder vco_start_c${code}.txt]
        set columns [wave::read $path]
        set stop [lindex [wave::column $columns time] end]
        set result [vco_post::point $path [expr {$stop - $start_window}] $start_stress]
        set reason [vco_post::start_failure $result]
        if {$reason ne ""} {
            set started 0
            lappend lines "vco_post: start-up at code $code failed: $reason"
        }
        lappend swings  [dict get $result swing]
        lappend oxide   [dict get $result oxide]
        lappend forward [dict get $result vbc]
        lappend well    [dict get $result well]
    }
    lappend lines "start_ok = $started"
    lappend lines [format "start_amplitude_v = %.4f" [tcl::mathfunc::min {*}$swings]]
    lappend lines [format "start_amplitude_code0_v = %.4f" [lindex $swings 0]]
    lappend lines [format "start_oxide_v = %.4f" [tcl::mathfunc::max {*}$oxide]]
    lappend lines [format "start_vbc_v = %.4f" [tcl::mathfunc::max {*}$forward]]
    lappend lines [format "start_well_forward_v = %.4f" [tcl::mathfunc::max {*}$well]]
    return $lines
}

# ------------------------------------------------------------------------
# Frequency table for the logic's testbench
# ------------------------------------------------------------------------
# One line a bank code: the frequencies at both ends of the control
# window in MHz, under a first line that names the run.
proc vco_post::table {folder source} {
    variable codes
    variable count_start
    set lines [list "# Generated by scripts/vco_post.tcl from $source" \
        "# code f_low_window_mhz f_high_window_mhz"]
    for {set code 0} {$code < $codes} {incr code} {
        set frequencies {}
        foreach point {0 1} {
            set path [file join $folder vco_c${code}_v${point}.txt]
            set result [vco_post::point $path $count_start]
            set reason [vco_post::rejection $result]
            if {$reason ne ""} {
                error "vco_post::table: code $code, window end $point: $reason"
            }
            lappend frequencies [expr {[dict get $result frequency] / 1e6}]
        }
        lappend lines [format "%d %.2f %.2f" $code {*}$frequencies]
    }
    return $lines
}

# vco_post.tcl [start] [FOLDER], the folder by default from SIGNOFF_DIR;
# vco_post.tcl table FOLDER OUTPUT SOURCE writes the frequency table.
proc vco_post::main {arguments} {
    if {[lindex $arguments 0] eq "table"} {
        if {[llength $arguments] != 4} {
            error "vco_post: table needs the run folder, the output file and the run's description"
        }
        lassign $arguments -> folder output source
        set lines [vco_post::table $folder $source]
        set stream [open $output w]
        puts $stream [join $lines "\n"]
        close $stream
        return
    }
    set mode sweep
    if {[lindex $arguments 0] eq "start"} {
        set mode start
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "vco_post: give the run folder or set SIGNOFF_DIR"
    }
    if {$mode eq "start"} {
        set lines [vco_post::start_report $folder]
    } else {
        set lines [vco_post::report $folder]
    }
    foreach line $lines {
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {vco_post::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
