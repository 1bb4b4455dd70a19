# ------------------------------------------------------------------------
# coldstart.tcl   Behavioural cold start with the logic and C code
# ------------------------------------------------------------------------
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts wave.tcl]

namespace eval coldstart {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root model coldstart.sp]
    variable keys     {vdd vmid fref n fmax a b icp_up icp_dn r1 c1 c2 r3 c3 cin td_div}
    variable band_ps  10.0
    variable final    16
    variable after    32
}

# ------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------
# A parameter file holds the model parameter dict, as Tcl or as JSON
proc coldstart::load {path} {
    if {![file readable $path]} {
        error "coldstart::load: cannot read $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    if {[string match *.json $path]} {
        package require json
        return [json::json2dict $text]
    }
    set result {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(#|$)} $line]} {
            append result $line "\n"
        }
    }
    if {[catch {dict size $result}]} {
        error "coldstart::load: $path is not a dict of parameters"
    }
    return $result
}

proc coldstart::check {params} {
    variable keys
    if {[catch {dict size $params}]} {
        error "coldstart::check: the parameters are not a dict"
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "coldstart::check: no $key among the parameters"
        }
        if {![string is double -strict [dict get $params $key]]} {
            error "coldstart::check: $key is '[dict get $params $key]', not a number"
        }
    }
    foreach key {vdd fref n fmax icp_up icp_dn r1 c1 c2 r3 c3} {
        if {[dict get $params $key] <= 0} {
            error "coldstart::check: $key is [dict get $params $key], not positive"
        }
    }
}

# ------------------------------------------------------------------------
# Driver report
# ------------------------------------------------------------------------
# Lines "cutlo: STEP RESULT polls N", then the state and the final result.
# Returns a dict of steps (step, result and polls each), state fields and
# result. A log with no result line fails.
proc coldstart::driver {log} {
    # ngspice's progress lines end in a carriage return and share their
    # line with whatever is printed next
    regsub -all {[ \t]*Reference value :[ \t]*[-+0-9.eE]+\r?} $log {} log
    set steps {}
    set state {}
    set result {}
    foreach line [split $log "\n"] {
        if {[regexp {^cutlo: (\S+)\s+(CUTLO_\S+)\s+polls (\d+)\s*$} $line -> step value polls]} {
            lappend steps [list $step $value $polls]
        } elseif {[regexp {^cutlo: state\s+status 0x([0-9a-f]{2}) bank (\d+) tail (\d+) icp (\d+) count (-?\d+)\s*$} \
                       $line -> status bank tail icp count]} {
            set state [dict create status [expr {"0x$status" + 0}] bank $bank tail $tail icp $icp count $count]
        } elseif {[regexp {^cutlo: result\s+(CUTLO_\S+)\s*$} $line -> value]} {
            set result $value
        } elseif {[regexp {^cutlo:} $line]} {
            error "coldstart::driver: unparsed driver line '$line'"
        }
    }
    if {$result eq "" || $state eq ""} {
        error "coldstart::driver: the bring-up code did not finish within the run"
    }
    return [dict create steps $steps state $state result $result]
}

# Status word of the final state
proc coldstart::status {word} {
    if {$word & 0x4} {
        return out_of_range
    } elseif {$word & 0x1} {
        return locked
    } elseif {$word & 0x2} {
        return busy
    }
    return idle
}

# ------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------
# One pair a reference rising edge: its time (s) and the divider's
# nearest rising edge less it (ps), or an empty error where no divider edge
# lies within half a period.
proc coldstart::errors {reference_edges divider_edges period} {
    set result {}
    set last [expr {[llength $divider_edges] - 1}]
    set index 0
    foreach edge $reference_edges {
        while {$index < $last
               && abs([lindex $divider_edges [expr {$index + 1}]] - $edge)
                  <= abs([lindex $divider_edges $index] - $edge)} {
            incr index
        }
        if {$last < 0} {
            lappend result $edge {}
            continue
        }
        set offset [expr {[lindex $divider_edges $index] - $edge}]
        if {abs($offset) > 0.5 * $period} {
            lappend result $edge {}
        } else {
            lappend result $edge [expr {$offset * 1e12}]
        }
    }
    return $result
}

# Final error (mean of the last cycles) and the time of the first reference
# edge from which every error stays within band of it. At least the given
# number of cycles must follow that edge, or the run has not settled.
proc coldstart::settled {errors band count after} {
    set values {}
    set times {}
    foreach {time value} $errors {
        lappend times $time
        lappend values $value
    }
    set total [llength $values]
    if {$total < $count} {
        error "coldstart::settled: $total reference cycles, at least $count needed"
    }
    set tail [lrange $values end-[expr {$count - 1}] end]
    if {[lsearch -exact $tail {}] >= 0} {
        error "coldstart::settled: a divider edge is missing in the last $count reference cycles"
    }
    set final [expr {[tcl::mathop::+ {*}$tail] / double($count)}]
    set first $total
    for {set index [expr {$total - 1}]} {$index >= 0} {incr index -1} {
        set value [lindex $values $index]
        if {$value eq "" || abs($value - $final) > $band} {
            break
        }
        set first $index
    }
    if {$total - $first < $after} {
        error "coldstart::settled: the phase error is within $band ps of its final value for only [expr {$total - $first}] cycles"
    }
    return [list $final [lindex $times $first]]
}

# Last rising crossing of the lock flag, which must be high at the end
proc coldstart::flag {times values level} {
    if {[lindex $values end] < $level} {
        return {}
    }
    set rises [wave::crossings $times $values $level rise]
    if {[llength $rises] == 0} {
        return [lindex $times 0]
    }
    return [lindex $rises end]
}

# Lock time (us) from the enable write: the later of the lock flag and the
# start of the settled phase error
proc coldstart::lock_time {enable flag settle} {
    foreach name {enable flag settle} {
        if {![string is double -strict [set $name]]} {
            error "coldstart::lock_time: $name is '[set $name]', not a time"
        }
    }
    if {$flag < $enable || $settle < $enable} {
        error "coldstart::lock_time: lock before the enable write"
    }
    return [expr {(max($flag, $settle) - $enable) * 1e6}]
}

# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------
# Options: -tstop (s, run length), -tmax (s, largest step), -fmax_scale
# (the model deck's scale on fmax), -cosim and -osdi (built models).
# Returns a dict with lock_us, flag_us, settle_us, final_ps, status,
# driver, steps, bank, tail, count, cpu_s, points, enable_us, vtune_end_v.
# lock_us, flag_us and settle_us are empty when the loop does not lock.
proc coldstart::run {params folder args} {
    variable root
    variable template
    variable keys
    variable band_ps
    variable final
    variable after
    set options [dict create \
        -tstop 40e-6 -tmax 160e-12 -fmax_scale 1.0 \
        -cosim [file join $root build cosim cutlo_cosim.so] \
        -osdi  [file join $root build osdi cutlo_vco.osdi]]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "coldstart::run: unknown option $name"
        }
        dict set options $name $value
    }
    foreach name {-tstop -tmax -fmax_scale} {
        set value [dict get $options $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "coldstart::run: $name is '$value', not a positive number"
        }
    }
    coldstart::check $params
    foreach path [list $template [dict get $options -cosim] [dict get $options -osdi]] {
        if {![file readable $path]} {
            error "coldstart::run: cannot read $path"
        }
    }

    # Deck
    file mkdir $folder
    set folder [file normalize $folder]
    set deck [file join $folder coldstart.sp]
    set log [file join $folder coldstart.log]
    set wave [file join $folder coldstart_wave.txt]
    file delete -force $wave $log
    set map [list @COSIM@ [file normalize [dict get $options -cosim]] \
                  @OSDI@  [file normalize [dict get $options -osdi]] \
                  @WAVE@  $wave \
                  @TSTOP@ [dict get $options -tstop] \
                  @TMAX@  [dict get $options -tmax] \
                  @HALF@  [expr {0.5 * [dict get $params vdd]}]]
    foreach key $keys {
        set value [dict get $params $key]
        if {$key eq "fmax"} {
            set value [expr {$value * [dict get $options -fmax_scale]}]
        }
        lappend map @[string toupper $key]@ $value
    }
    set stream [open $template r]
    set text [string map $map [read $stream]]
    close $stream
    if {[regexp {@[A-Z0-9_]+@} $text missing]} {
        error "coldstart::run: $missing left unfilled in the deck"
    }
    set stream [open $deck w]
    puts -nonewline $stream $text
    close $stream

    # Simulation
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >$log 2>@1} message]
    cd $here
    set stream [open $log r]
    set output [read $stream]
    close $stream
    if {$failed} {
        error "coldstart::run: ngspice failed ($message), see $log"
    }
    foreach line [split $output "\n"] {
        if {[regexp {(?i)\merror\M|aborted|too small|cannot|failed} $line]
            && ![regexp {(?i)^\s*warning} $line]} {
            error "coldstart::run: ngspice reported '[string trim $line]' in $log"
        }
    }
    foreach name {enable_s} {
        if {![regexp "\\m$name\\s*=\\s*(\\S+)" $output -> $name]
            || ![string is double -strict [set $name]]} {
            error "coldstart::run: no $name in $log"
        }
    }
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $output -> cpu]} {
        error "coldstart::run: no analysis time in $log"
    }
    if {![regexp {Accepted timepoints = (\d+)} $output -> points]} {
        error "coldstart::run: no count of time points in $log"
    }
    set driver [coldstart::driver $output]
    set state [dict get $driver state]

    # Lock flag and phase error
    set vdd [dict get $params vdd]
    set level [expr {0.5 * $vdd}]
    set columns [wave::read $wave]
    set times [wave::column $columns time]
    set flag [coldstart::flag $times [wave::column $columns v(lock)] $level]
    set lock_us {}
    set flag_us {}
    set settle_us {}
    set final_ps {}
    if {$flag ne ""} {
        set reference_edges [wave::crossings $times [wave::column $columns v(ref)] $level rise]
        set divider_edges [wave::crossings $times [wave::column $columns v(div)] $level rise]
        set errors [coldstart::errors $reference_edges $divider_edges [expr {1.0 / [dict get $params fref]}]]
        lassign [coldstart::settled $errors $band_ps $final $after] final_ps settle
        set flag_us [expr {($flag - $enable_s) * 1e6}]
        set settle_us [expr {($settle - $enable_s) * 1e6}]
        set lock_us [coldstart::lock_time $enable_s $flag $settle]
    }
    return [dict create \
        lock_us     $lock_us \
        flag_us     $flag_us \
        settle_us   $settle_us \
        final_ps    $final_ps \
        status      [coldstart::status [dict get $state status]] \
        driver      [dict get $driver result] \
        steps       [dict get $driver steps] \
        bank        [dict get $state bank] \
        tail        [dict get $state tail] \
        count       [dict get $state count] \
        cpu_s       $cpu \
        points      $points \
        enable_us   [expr {$enable_s * 1e6}] \
        vtune_end_v [lindex [wave::column $columns v(vtune)] end]]
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
# tclsh model/coldstart.tcl PARAMS FOLDER ?-expect locked|out_of_range? ?options?
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        puts stderr "usage: tclsh model/coldstart.tcl PARAMS FOLDER ?-expect locked|out_of_range? ?option value ...?"
        exit 2
    }
    set options [lrange $argv 2 end]
    set expect locked
    if {[dict exists $options -expect]} {
        set expect [dict get $options -expect]
        dict unset options -expect
    }
    if {[catch {
        set params [coldstart::load [lindex $argv 0]]
        coldstart::run $params [lindex $argv 1] {*}$options
    } result]} {
        puts stderr $result
        exit 1
    }
    puts "params    = [lindex $argv 0]"
    foreach step [dict get $result steps] {
        lassign $step name value polls
        puts [format "driver %-9s %-21s polls %s" $name $value $polls]
    }
    puts "driver    = [dict get $result driver]"
    puts "status    = [dict get $result status]"
    puts "bank      = [dict get $result bank]"
    puts "tail      = [dict get $result tail]"
    puts "count     = [dict get $result count]"
    foreach name {lock_us flag_us settle_us final_ps} {
        set value [dict get $result $name]
        if {$value eq ""} {
            set value none
        } else {
            set value [format %.3f $value]
        }
        puts "[format %-9s $name] = $value"
    }
    puts "cpu_s     = [dict get $result cpu_s]"
    puts "points    = [dict get $result points]"
    set good [expr {$expect eq "locked"
                    ? [dict get $result driver] eq "CUTLO_OK" && [dict get $result lock_us] ne ""
                    : [dict get $result driver] eq "CUTLO_ERR_RANGE"}]
    if {!$good} {
        puts stderr "the cold start did not end $expect"
        exit 1
    }
}
