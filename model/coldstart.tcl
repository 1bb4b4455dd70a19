# ------------------------------------------------------------------------
# coldstart.tcl   Behavioural cold start with the logic and C code
# ------------------------------------------------------------------------
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts wave.tcl]

namespace eval coldstart {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable template  [file join $root model coldstart.sp]
    variable keys      {vdd vmid fref n fmax a b icp_up icp_dn r1 c1 c2 r3 c3 cin td_div}
    variable band_ps   10.0
    variable final     16
    variable after     32
    variable phases    {0.6667 1.3333}
    variable margins   {0.05 0.02 0.25}
    variable pump_file coldstart_pump.tsv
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
        if {[catch {json::json2dict $text} result]} {
            error "coldstart::load: $path is not JSON ($result)"
        }
        return $result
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

# The model bench's parameter file leaves the pump out, and the pump's
# characteristic is read from its own table in the same folder
proc coldstart::load_model {path} {
    variable pump_file
    set params [coldstart::load $path]
    if {![catch {dict size $params}] && ![dict exists $params pump]} {
        dict set params pump [coldstart::pump_read [file join [file dirname $path] $pump_file]]
    }
    return $params
}

proc coldstart::check {params} {
    variable keys
    if {[catch {dict size $params}]} {
        error "coldstart::check: the parameters are not a dict"
    }
    foreach key $keys {
        coldstart::number $params $key
    }
    foreach key {vdd fref n fmax r1 c1 c2 r3 c3} {
        if {[dict get $params $key] <= 0} {
            error "coldstart::check: $key is [dict get $params $key], not positive"
        }
    }
}

# What a run needs besides the whole-bank parameters: the pump's output
# capacitance, the bands, the codes of the search and of least bandwidth,
# and the pump characteristic
proc coldstart::check_run {params} {
    coldstart::check $params
    coldstart::number $params cout
    coldstart::bands $params
    foreach key {band_least search_band} {
        if {![dict exists $params $key]} {
            error "coldstart::check: no $key among the parameters"
        }
        coldstart::band_of $params [dict get $params $key]
    }
    if {![dict exists $params pump]} {
        error "coldstart::check: no pump characteristic among the parameters"
    }
    coldstart::pump_check [dict get $params pump] [dict get $params vdd]
    coldstart::amplitude $params
}

# ------------------------------------------------------------------------
# Amplitude detector
# ------------------------------------------------------------------------
# The comparator's threshold, the swing at bank code 16 against the tail
# code and the swing's ratio against the bank code. Each table runs from
# code 0 to code 63 in ascending codes, so the deck's pwl never
# extrapolates. Returns the two tables as lists of {code value}.
proc coldstart::amplitude {params} {
    coldstart::number $params amp_threshold_v
    if {[dict get $params amp_threshold_v] <= 0} {
        error "coldstart::amplitude: amp_threshold_v is [dict get $params amp_threshold_v], not positive"
    }
    set tables {}
    foreach {codes values} {amp_tail_codes amp_tail_swing_v amp_bank_codes amp_bank_ratio} {
        foreach key [list $codes $values] {
            if {![dict exists $params $key]} {
                error "coldstart::amplitude: no $key among the parameters"
            }
        }
        set code_list [dict get $params $codes]
        set value_list [dict get $params $values]
        if {[llength $code_list] != [llength $value_list] || [llength $code_list] < 2} {
            error "coldstart::amplitude: $codes and $values hold [llength $code_list] and [llength $value_list] values, not two or more each"
        }
        set rows {}
        set previous {}
        foreach code $code_list value $value_list {
            if {![string is double -strict $code] || ![string is double -strict $value] || $value < 0} {
                error "coldstart::amplitude: '$code' and '$value' in $codes and $values are not a code and a value"
            }
            if {$previous ne "" && $code <= $previous} {
                error "coldstart::amplitude: $codes are not in ascending order"
            }
            set previous $code
            lappend rows [list $code $value]
        }
        if {[lindex $rows 0 0] != 0 || [lindex $rows end 0] != 63} {
            error "coldstart::amplitude: $codes run from [lindex $rows 0 0] to [lindex $rows end 0], not 0 to 63"
        }
        lappend tables $rows
    }
    return $tables
}

proc coldstart::swing {params tail bank {scale 1.0}} {
    lassign [coldstart::amplitude $params] tails banks
    return [expr {$scale * [coldstart::interpolate $tails $tail] * [coldstart::interpolate $banks $bank]}]
}

# The code that the logic's binary search ends on at a bank code, and
# whether that is an amplitude error: a high reading clears the trial bit,
# and code 0, which no trial reads, gets one reading of its own
proc coldstart::calibration {params bank {scale 1.0}} {
    set threshold [dict get $params amp_threshold_v]
    set code 0
    for {set index 5} {$index >= 0} {incr index -1} {
        set code [expr {$code | (1 << $index)}]
        if {[coldstart::swing $params $code $bank $scale] > $threshold} {
            set code [expr {$code & ~(1 << $index)}]
        }
    }
    set failed [expr {$code == 63 || ($code == 0 && [coldstart::swing $params 0 $bank $scale] > $threshold)}]
    return [list $code $failed]
}

# pwl points of one table (0 tail, 1 bank)
proc coldstart::amp_points {params table} {
    set points {}
    foreach row [lindex [coldstart::amplitude $params] $table] {
        lappend points {*}$row
    }
    return [join $points ", "]
}

# Tail code on the bus at the first rise of a control signal: the first
# calibration's code at en_div and the second's at en_pfd. Empty where the
# signal never rises.
proc coldstart::code_at {columns signal level} {
    set times [wave::column $columns time]
    set rises [wave::crossings $times [wave::column $columns $signal] $level rise]
    if {[llength $rises] == 0} {
        return {}
    }
    set volts [coldstart::value_at $times [wave::column $columns v(tcode)] [lindex $rises 0]]
    return [expr {round(63.0 * $volts / (2.0 * $level))}]
}

proc coldstart::number {params key} {
    if {![dict exists $params $key]} {
        error "coldstart::check: no $key among the parameters"
    }
    if {![string is double -strict [dict get $params $key]]} {
        error "coldstart::check: $key is '[dict get $params $key]', not a number"
    }
}

# Bands in code order, each checked: code, v_lock and gain are numbers and
# the curve is a list of {vtune frequency} in ascending vtune from 0 V to
# vdd
proc coldstart::bands {params} {
    if {![dict exists $params bands] || [llength [dict get $params bands]] == 0} {
        error "coldstart::bands: no bands among the parameters"
    }
    set vdd [dict get $params vdd]
    set last -1
    foreach band [dict get $params bands] {
        if {[catch {dict size $band}]} {
            error "coldstart::bands: a band is not a dict"
        }
        foreach key {code v_lock gain curve} {
            if {![dict exists $band $key]} {
                error "coldstart::bands: a band has no $key"
            }
        }
        set code [dict get $band code]
        if {![string is integer -strict $code] || $code < 0 || $code > 63 || $code <= $last} {
            error "coldstart::bands: band code '$code' is not a bank code in ascending order"
        }
        set last $code
        foreach key {v_lock gain} {
            if {![string is double -strict [dict get $band $key]]} {
                error "coldstart::bands: band $code has $key '[dict get $band $key]', not a number"
            }
        }
        set curve [dict get $band curve]
        if {[llength $curve] < 2} {
            error "coldstart::bands: band $code has fewer than two curve points"
        }
        set previous {}
        foreach point $curve {
            if {[llength $point] != 2
                || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
                error "coldstart::bands: band $code has the curve point '$point'"
            }
            if {$previous ne "" && [lindex $point 0] <= $previous} {
                error "coldstart::bands: band $code's curve is not in ascending vtune"
            }
            set previous [lindex $point 0]
        }
        if {[lindex $curve 0 0] > 0.01 || [lindex $curve end 0] < $vdd - 0.01} {
            error "coldstart::bands: band $code's curve spans [lindex $curve 0 0] to [lindex $curve end 0] V, not 0 V to $vdd V"
        }
    }
    return [dict get $params bands]
}

proc coldstart::band_of {params code} {
    foreach band [dict get $params bands] {
        if {[dict get $band code] == $code} {
            return $band
        }
    }
    error "coldstart::band_of: code '$code' is not among the bands"
}

# Frequency of a code at a control voltage: the band's curve at a band's
# code, the whole-bank form elsewhere
proc coldstart::frequency {params code tune} {
    foreach band [dict get $params bands] {
        if {[dict get $band code] == $code} {
            return [coldstart::interpolate [dict get $band curve] $tune]
        }
    }
    dict with params {
        return [expr {$fmax / sqrt(max(1.0 + $a * $code + $b * ($tune - $vmid), 1e-3))}]
    }
}

# Linear interpolation in {x y} pairs sorted by x, straight on past the ends
# as ngspice's pwl does
proc coldstart::interpolate {rows x} {
    set count [llength $rows]
    if {$count < 2} {
        error "coldstart::interpolate: fewer than two points"
    }
    for {set index 1} {$index < $count - 1} {incr index} {
        if {$x <= [lindex $rows $index 0]} {
            break
        }
    }
    lassign [lindex $rows [expr {$index - 1}]] x0 y0
    lassign [lindex $rows $index] x1 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Control voltage at which a code reaches a frequency, by bisection over
# 0 V to vdd, or empty where it does not
proc coldstart::voltage_at {params code frequency} {
    set low 0.0
    set high [dict get $params vdd]
    set f_low [coldstart::frequency $params $code $low]
    set f_high [coldstart::frequency $params $code $high]
    if {($f_low - $frequency) * ($f_high - $frequency) > 0} {
        return {}
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [coldstart::frequency $params $code $middle]
        if {($f_low - $frequency) * ($f_middle - $frequency) <= 0} {
            set high $middle
        } else {
            set low $middle
            set f_low $f_middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------
# Continuation lines of the B source that gives the frequency. A band is
# picked by the code's distance from its own, because ngspice's nint of
# 63 * 15 / 63 compares unequal to 15.
proc coldstart::ratio_lines {params} {
    set vdd [dict get $params vdd]
    set code "nint(63 * v(code) / $vdd)"
    set lines {}
    set close ""
    foreach band [dict get $params bands] {
        set points [join [lmap point [dict get $band curve] {join $point ", "}] ", "]
        lappend lines "+ (abs(63 * v(code) / $vdd - [dict get $band code]) < 0.5) ? pwl(v(vtune), $points) : ("
        append close ")"
    }
    dict with params {
        lappend lines "+ $fmax / sqrt(max(1 + $a * $code + $b * (v(vtune) - $vmid), 1e-3))$close"
    }
    return [join $lines "\n"]
}

# ------------------------------------------------------------------------
# Pump output characteristic
# ------------------------------------------------------------------------
# Rows of {vout up dn hold}: the current into cpout with up asserted, the
# current out of it with dn asserted, and the current into it in hold
# (A), in ascending vout from 0 V to vdd
proc coldstart::pump_check {rows vdd} {
    if {[llength $rows] < 3} {
        error "coldstart::pump_check: fewer than three points in the pump characteristic"
    }
    set previous {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "coldstart::pump_check: the pump row '$row' has not four values"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "coldstart::pump_check: the pump row '$row' holds '$value', not a number"
            }
        }
        if {$previous ne "" && [lindex $row 0] <= $previous} {
            error "coldstart::pump_check: the pump characteristic is not in ascending vout"
        }
        set previous [lindex $row 0]
    }
    if {[lindex $rows 0 0] > 0.01 || [lindex $rows end 0] < $vdd - 0.01} {
        error "coldstart::pump_check: the pump characteristic spans [lindex $rows 0 0] to [lindex $rows end 0] V, not 0 V to $vdd V"
    }
    return $rows
}

# The characteristic as a tab-separated table with a heading line
proc coldstart::pump_write {rows path} {
    set stream [open $path w]
    puts $stream "vout_v\tup_a\tdn_a\thold_a"
    foreach row $rows {
        puts $stream [join [lmap value $row {format %.6g $value}] "\t"]
    }
    close $stream
}

proc coldstart::pump_read {path} {
    if {![file readable $path]} {
        error "coldstart::pump_read: cannot read $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {[lindex $lines 0] ne "vout_v\tup_a\tdn_a\thold_a"} {
        error "coldstart::pump_read: $path has no heading vout_v up_a dn_a hold_a"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [split $line "\t"]
        if {[llength $row] != 4} {
            error "coldstart::pump_read: cannot read '$line' in $path"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "coldstart::pump_read: cannot read '$line' in $path"
            }
        }
        lappend rows $row
    }
    return $rows
}

# Rows that the deck takes: every row within 0.1 V of either rail, where
# the currents bend, and of the hold level, where the hold current turns,
# and rows 0.1 V apart between, because each pwl point costs time at every
# Newton iteration
proc coldstart::pump_subset {rows} {
    set level [coldstart::hold_level $rows]
    set low [lindex $rows 0 0]
    set high [lindex $rows end 0]
    set kept {}
    foreach row $rows {
        set vout [lindex $row 0]
        if {$vout <= $low + 0.1 || $vout >= $high - 0.1 || abs($vout - $level) <= 0.1
            || abs(10.0 * $vout - round(10.0 * $vout)) < 1e-6} {
            lappend kept $row
        }
    }
    return $kept
}

# pwl points of one column (1 up, 2 dn, 3 hold) of the deck's rows. The
# hold column is held flat one vdd past either end, because the deck reads
# it shifted.
proc coldstart::pump_points {rows column vdd} {
    set points {}
    if {$column == 3} {
        lappend points [expr {[lindex $rows 0 0] - $vdd}] [lindex $rows 0 $column]
    }
    foreach row $rows {
        lappend points [lindex $row 0] [lindex $row $column]
    }
    if {$column == 3} {
        lappend points [expr {[lindex $rows end 0] + $vdd}] [lindex $rows end $column]
    }
    return [join $points ", "]
}

# Level at which the hold current crosses zero
proc coldstart::hold_level {rows} {
    foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
        set i0 [lindex $left 3]
        set i1 [lindex $right 3]
        if {$i0 >= 0 && $i1 < 0} {
            set v0 [lindex $left 0]
            set v1 [lindex $right 0]
            return [expr {$v0 + ($v1 - $v0) * $i0 / ($i0 - $i1)}]
        }
    }
    error "coldstart::hold_level: the hold current never falls through zero"
}

# Transistor pump at code 1 with up asserted, with dn asserted and in hold,
# the output swept from 0 V to vdd; each pump has its own bias cell. The
# deck goes through the fit's runner, with its header and netlist.
proc coldstart::pump_deck {} {
    set ports [fit::ports cp]
    if {$ports ne "vdd vss up upb dn dnb out vmid hold icp0 icp1 iref"} {
        error "coldstart::pump_deck: the pump's ports are '$ports'"
    }
    set lines [list [fit::includes {}] [fit::supplies] "vhigh high 0 {vdd}"]
    foreach {mode up dn hold} {up high 0 0 dn 0 high 0 hold 0 0 high} {
        set upb [expr {$up eq "high" ? 0 : "high"}]
        set dnb [expr {$dn eq "high" ? 0 : "high"}]
        lappend lines \
            "xbias_$mode vdd 0 vdd vmid_$mode v0_$mode v1_$mode v2_$mode vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib_$mode viso_$mode bias" \
            "r${mode}_up $up up_$mode 1k" \
            "r${mode}_upb $upb upb_$mode 1k" \
            "r${mode}_dn $dn dn_$mode 1k" \
            "r${mode}_dnb $dnb dnb_$mode 1k" \
            "r${mode}_hold $hold hold_$mode 1k" \
            "vsense_$mode out out_$mode 0" \
            "xcp_$mode vdd 0 up_$mode upb_$mode dn_$mode dnb_$mode out_$mode vmid_$mode hold_$mode icp0 0 ib_$mode cp"
    }
    lappend lines \
        "ricp0 high icp0 1k" \
        "vout out 0 0.6" \
        [fit::control pump_output "dc vout 0 [fit::get vdd] 0.02" "i(vsense_up) i(vsense_dn) i(vsense_hold)"]
    return [list pump_output [join $lines "\n"]]
}

# Rows from the run's data: up leaves the pump into out, dn and hold as
# currents into and out of cpout
proc coldstart::pump_rows {columns} {
    set rows {}
    foreach vout [wave::column $columns v-sweep] \
            up [wave::column $columns i(vsense_up)] \
            dn [wave::column $columns i(vsense_dn)] \
            hold [wave::column $columns i(vsense_hold)] {
        lappend rows [list $vout [expr {-$up}] $dn [expr {-$hold}]]
    }
    return $rows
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
    set amplitude {}
    foreach line [split $log "\n"] {
        if {[regexp {^cutlo: (\S+)\s+(CUTLO_\S+)\s+polls (\d+)\s*$} $line -> step value polls]} {
            lappend steps [list $step $value $polls]
        } elseif {[regexp {^cutlo: state\s+status 0x([0-9a-f]{2}) bank (\d+) tail (\d+) icp (\d+) count (-?\d+)\s*$} \
                       $line -> status bank tail icp count]} {
            set state [dict create status [expr {"0x$status" + 0}] bank $bank tail $tail icp $icp count $count]
        } elseif {[regexp {^cutlo: result\s+(CUTLO_\S+)\s*$} $line -> value]} {
            set result $value
        } elseif {[regexp {^cutlo: amplitude\s+tail (\d+) (below|above) threshold\s*$} $line -> code side]} {
            set amplitude [list $code $side]
        } elseif {[regexp {^cutlo:} $line]} {
            error "coldstart::driver: unparsed driver line '$line'"
        }
    }
    if {$result eq "" || $state eq ""} {
        error "coldstart::driver: the bring-up code did not finish within the run"
    }
    if {($result eq "CUTLO_ERR_AMPLITUDE") != ($amplitude ne "")} {
        error "coldstart::driver: result $result with amplitude report '$amplitude'"
    }
    return [dict create steps $steps state $state result $result amplitude $amplitude]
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
# Release
# ------------------------------------------------------------------------
# Slips after the release: each reference edge at which the detector is
# enabled gets a window of one period centred on it, which holds exactly
# one divider edge unless the phase error has wrapped by a period. Returns
# the count of windows with another number of divider edges.
proc coldstart::slips {reference_edges divider_edges period} {
    set slips 0
    set index 0
    set count [llength $divider_edges]
    foreach edge $reference_edges {
        set low [expr {$edge - 0.5 * $period}]
        set high [expr {$edge + 0.5 * $period}]
        while {$index < $count && [lindex $divider_edges $index] <= $low} {
            incr index
        }
        set inside 0
        for {set next $index} {$next < $count && [lindex $divider_edges $next] <= $high} {incr next} {
            incr inside
        }
        if {$inside != 1} {
            incr slips
        }
    }
    return $slips
}

# Release figures: the detector's first enable, the reference edges it
# compares from then on, the largest and least vtune from the release to
# the end, and the slips over those edges. A run with no release fails.
proc coldstart::release {columns level period} {
    set times [wave::column $columns time]
    set enables [wave::crossings $times [wave::column $columns v(en_pfd_a)] $level rise]
    if {[llength $enables] == 0} {
        error "coldstart::release: the detector is never enabled"
    }
    set start [lindex $enables 0]
    set tune [wave::window $times [wave::column $columns v(vtune)] $start [lindex $times end]]
    set enable_values [wave::column $columns v(en_pfd_a)]
    set compared {}
    foreach edge [wave::crossings $times [wave::column $columns v(ref)] $level rise] {
        if {$edge > $start && [coldstart::value_at $times $enable_values $edge] > $level} {
            lappend compared $edge
        }
    }
    if {[llength $compared] == 0} {
        error "coldstart::release: no reference edge after the release"
    }
    set divider_edges [wave::crossings $times [wave::column $columns v(div)] $level rise]
    set first [coldstart::errors [lrange $compared 0 0] $divider_edges $period]
    return [dict create \
        release_s $start \
        tune_max  [tcl::mathfunc::max {*}[lindex $tune 1]] \
        tune_min  [tcl::mathfunc::min {*}[lindex $tune 1]] \
        slips     [coldstart::slips $compared $divider_edges $period] \
        first_ps  [lindex $first 1]]
}

proc coldstart::value_at {times values time} {
    set index [lsearch -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    if {$t1 == $t0} {
        return [lindex $values $index]
    }
    set v0 [lindex $values $index]
    return [expr {$v0 + ([lindex $values [expr {$index + 1}]] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------
# Options: -tstop (s, run length), -tmax (s, largest step), -fmax_scale
# (the model deck's scale on every frequency), -amp_scale (its scale on
# the tank's swing), -phase (the oscillator's phase at time zero, cycles),
# -vshift (V, the move of the hold level), -finish (0 for a run that stops
# before the bring-up code ends), -after (s, the run's length past the
# lock flag's first rise when it finishes), -cosim and -osdi (built
# models). Returns a dict with lock_us, flag_us, settle_us, final_ps,
# status, driver, steps, bank, tail, count, cpu_s, points, enable_us,
# vtune_end_v, amp_error, amplitude (the driver's report), tail_first and
# tail_second (the calibrated codes on the tail bus at en_div's and
# en_pfd's first rise), expect_first and expect_second (code and error
# that the tables give at bank code 16 and at the final bank), release_us,
# tune_max_v, tune_min_v, slips and first_ps. The lock times are empty
# when the loop does not lock.
proc coldstart::run {params folder args} {
    variable root
    variable template
    variable keys
    variable band_ps
    variable final
    variable after
    set options [dict create \
        -tstop 31e-6 -tmax 1e-9 -fmax_scale 1.0 -amp_scale 1.0 -phase 0.0 -vshift 0.0 -finish 1 -after 2e-6 \
        -cosim [file join $root build cosim cutlo_cosim.so] \
        -osdi  [file join $root build osdi cutlo_vco.osdi]]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "coldstart::run: unknown option $name"
        }
        dict set options $name $value
    }
    foreach name {-tstop -tmax -fmax_scale -amp_scale -after} {
        set value [dict get $options $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "coldstart::run: $name is '$value', not a positive number"
        }
    }
    foreach name {-phase -vshift} {
        if {![string is double -strict [dict get $options $name]]} {
            error "coldstart::run: $name is '[dict get $options $name]', not a number"
        }
    }
    coldstart::check_run $params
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
    set vdd [dict get $params vdd]
    set pump [coldstart::pump_subset [dict get $params pump]]
    set map [list @COSIM@ [file normalize [dict get $options -cosim]] \
                  @OSDI@  [file normalize [dict get $options -osdi]] \
                  @WAVE@  $wave \
                  @TSTOP@ [dict get $options -tstop] \
                  @TMAX@  [dict get $options -tmax] \
                  @PHASE0@ [dict get $options -phase] \
                  @VSHIFT@ [dict get $options -vshift] \
                  @SCALE@ [dict get $options -fmax_scale] \
                  @AMP_SCALE@ [dict get $options -amp_scale] \
                  @AMP_THRESHOLD@ [dict get $params amp_threshold_v] \
                  @AMP_TAIL@ [coldstart::amp_points $params 0] \
                  @AMP_BANK@ [coldstart::amp_points $params 1] \
                  @STOP_LOCK@ [expr {[dict get $options -finish] ? "stop when v(lock) > [expr {0.5 * $vdd}]" : "*"}] \
                  @AFTER@ [dict get $options -after] \
                  @RATIO@ [coldstart::ratio_lines $params] \
                  @PUMP_UP@ [coldstart::pump_points $pump 1 $vdd] \
                  @PUMP_DN@ [coldstart::pump_points $pump 2 $vdd] \
                  @PUMP_HOLD@ [coldstart::pump_points $pump 3 $vdd] \
                  @HALF@  [expr {0.5 * $vdd}]]
    foreach key [concat $keys cout] {
        lappend map @[string toupper $key]@ [dict get $params $key]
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
    # A run stopped soon after the release ends before the bring-up code
    if {[dict get $options -finish]} {
        set driver [coldstart::driver $output]
    } else {
        set driver [dict create steps {} result unfinished amplitude {} \
            state [dict create status 2 bank {} tail {} count {}]]
    }
    set state [dict get $driver state]

    # Lock flag, phase error and release
    set level [expr {0.5 * $vdd}]
    set period [expr {1.0 / [dict get $params fref]}]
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
        set errors [coldstart::errors $reference_edges $divider_edges $period]
        lassign [coldstart::settled $errors $band_ps $final $after] final_ps settle
        set flag_us [expr {($flag - $enable_s) * 1e6}]
        set settle_us [expr {($settle - $enable_s) * 1e6}]
        set lock_us [coldstart::lock_time $enable_s $flag $settle]
    }
    set release {}
    if {[dict get $driver result] ne "CUTLO_ERR_RANGE"} {
        set release [coldstart::release $columns $level $period]
    }
    set result [dict create \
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
        vtune_end_v [lindex [wave::column $columns v(vtune)] end] \
        amp_error   [expr {([dict get $state status] & 0x8) != 0}] \
        amplitude   [dict get $driver amplitude] \
        tail_first  [coldstart::code_at $columns v(en_div) $level] \
        tail_second [coldstart::code_at $columns v(en_pfd_a) $level] \
        expect_first  [coldstart::calibration $params 16 [dict get $options -amp_scale]] \
        expect_second {} \
        release_us  {} tune_max_v {} tune_min_v {} slips {} first_ps {}]
    if {[string is integer -strict [dict get $state bank]]} {
        dict set result expect_second [coldstart::calibration $params [dict get $state bank] [dict get $options -amp_scale]]
    }
    if {$release ne ""} {
        dict set result release_us [expr {[dict get $release release_s] * 1e6}]
        dict set result tune_max_v [dict get $release tune_max]
        dict set result tune_min_v [dict get $release tune_min]
        dict set result slips      [dict get $release slips]
        dict set result first_ps   [dict get $release first_ps]
    }
    return $result
}

# ------------------------------------------------------------------------
# Cold starts of the model bench
# ------------------------------------------------------------------------
# Hold-level move that lands the search on a code: the search ends on the
# highest code whose count at the hold level reaches the target, so the
# level is set where that code runs a fraction of a count above the target.
# The next code runs less than a count lower, so its count can still round
# up to the target, and the smallest fraction gives it the least chance.
proc coldstart::landing {params code margin} {
    set target [expr {[dict get $params n] * [dict get $params fref]}]
    set count_hz [expr {[dict get $params fref] / 8.0}]
    set level [coldstart::voltage_at $params $code [expr {$target + $margin * $count_hz}]]
    if {$level eq ""} {
        error "coldstart::landing: code $code never runs [format %.1f [expr {$margin * $count_hz / 1e6}]] MHz above the target between 0 V and [dict get $params vdd] V"
    }
    return [expr {$level - [coldstart::hold_level [coldstart::pump_subset [dict get $params pump]]]}]
}

# The search's cold start, the cold start on the band of least bandwidth
# and the search's release from more phases of the divider chain. Each
# phase run stops 2 us after the search's release. Returns a dict of
# figures (name, value, format) and cpu_s. Every cold start must lock, and
# the second on band_least.
proc coldstart::model_bench {params folder args} {
    variable phases
    variable margins
    set cpu 0.0
    set runs {}

    # Search's band
    set search [coldstart::run $params [file join $folder search] {*}$args]
    set cpu [expr {$cpu + [dict get $search cpu_s]}]
    coldstart::expect_lock $search search
    lappend runs search $search

    # Band of least bandwidth
    # A band whose curve tops out near the target skips the larger margins.
    set least_code [dict get $params band_least]
    set least {}
    set attempts 0
    foreach margin $margins {
        if {[catch {coldstart::landing $params $least_code $margin} shift]} {
            set reason $shift
            continue
        }
        set least [coldstart::run $params [file join $folder least] -vshift $shift {*}$args]
        set cpu [expr {$cpu + [dict get $least cpu_s]}]
        incr attempts
        if {[dict get $least bank] == $least_code} {
            break
        }
    }
    if {$least eq ""} {
        error "coldstart::model_bench: $reason"
    }
    if {[dict get $least bank] != $least_code} {
        error "coldstart::model_bench: the cold start meant for band $least_code ended on band [dict get $least bank]"
    }
    coldstart::expect_lock $least least
    lappend runs least $least

    # Release phases
    set stop [expr {([dict get $search release_us] + 2.0) * 1e-6}]
    foreach phase $phases {
        set name phase_[string map {. p} $phase]
        set run [coldstart::run $params [file join $folder $name] -phase $phase -tstop $stop -finish 0 {*}$args]
        set cpu [expr {$cpu + [dict get $run cpu_s]}]
        if {[dict get $run release_us] eq ""} {
            error "coldstart::model_bench: the run $name has no release"
        }
        lappend runs $name $run
    }

    # Calibrated codes on the tail bus against the tables
    foreach name {search least} {
        coldstart::expect_codes [dict get $runs $name] $name
    }

    # Worst release
    set worst [coldstart::worst $runs]
    set vdd [dict get $params vdd]
    set figures [list \
        lock_us_search       [dict get $search lock_us] %.3f \
        lock_band_search     [dict get $search bank]    %d \
        lock_us_least        [dict get $least lock_us]  %.3f \
        lock_band_least      [dict get $least bank]     %d \
        hold_shift_least_mv  [expr {1e3 * $shift}]      %.1f \
        least_attempts       $attempts                  %d \
        lock_us              [dict get $worst lock_us] %.3f \
        release_us           [dict get $search release_us] %.3f \
        release_first_ps     [dict get $search first_ps] %.1f \
        release_vtune_max_v  [dict get $worst high]    %.4f \
        release_vtune_min_v  [dict get $worst low]     %.4f \
        release_vtune_room_v [expr {$vdd - [dict get $worst high]}] %.4f \
        release_slips        [dict get $worst slips]   %d \
        release_runs         [dict size $runs]         %d \
        tail_first           [dict get $search tail_first]  %d \
        tail_second          [dict get $search tail_second] %d \
        tail_second_least    [dict get $least tail_second]  %d \
        amp_error            [dict get $search amp_error]   %d \
        amp_error_least      [dict get $least amp_error]    %d]
    return [dict create figures $figures cpu_s $cpu runs $runs worst $worst]
}

# The logic's two calibrated codes, read on the tail bus, must be those
# that the model's tables give at bank code 16 and at the band the run
# ended on, and amp_error must be set exactly when a table says so
proc coldstart::expect_codes {run name} {
    foreach which {first second} {
        set code [dict get $run tail_$which]
        set expected [dict get $run expect_$which]
        if {$code eq "" || $expected eq ""} {
            error "coldstart::model_bench: the $name cold start has no $which calibration on the tail bus"
        }
        if {$code != [lindex $expected 0]} {
            error "coldstart::model_bench: the $name cold start's $which calibration ended on tail code $code, the tables give [lindex $expected 0]"
        }
    }
    set failed [expr {[lindex [dict get $run expect_first] 1] || [lindex [dict get $run expect_second] 1]}]
    if {[dict get $run amp_error] != $failed} {
        error "coldstart::model_bench: the $name cold start ended with amp_error [dict get $run amp_error], the tables give $failed"
    }
}

# Bring-up with the swing scaled out of the calibration's reach, stopped
# shortly after lock: the driver must end with CUTLO_ERR_AMPLITUDE, with
# amp_error set, both calibrations on the end code the tables give and
# the loop locked. Returns a dict of figures (name, value, format), the
# driver's report and cpu_s.
proc coldstart::amplitude_report {params folder scale args} {
    set run [coldstart::run $params $folder -amp_scale $scale -after 0.5e-6 {*}$args]
    set locked [expr {[dict get $run status] eq "locked" && [dict get $run lock_us] ne ""}]
    set codes [expr {[dict get $run tail_first] ne "" && [dict get $run tail_second] ne ""
                     && [dict get $run tail_first] == [lindex [dict get $run expect_first] 0]
                     && [dict get $run tail_second] == [lindex [dict get $run expect_second] 0]}]
    set good [expr {[dict get $run driver] eq "CUTLO_ERR_AMPLITUDE" && [dict get $run amp_error] && $locked && $codes}]
    set figures [list \
        amp_report           $good                              %d \
        amp_report_scale     $scale                             %.2f \
        amp_report_tail      [coldstart::or_none [dict get $run tail]]        %s \
        amp_report_first     [coldstart::or_none [dict get $run tail_first]]  %s \
        amp_report_second    [coldstart::or_none [dict get $run tail_second]] %s \
        amp_report_amp_error [dict get $run amp_error]          %d \
        amp_report_lock_us   [coldstart::or_none [dict get $run lock_us]]     %s]
    set report "driver [dict get $run driver], status [dict get $run status]"
    if {[dict get $run amplitude] ne ""} {
        append report ", tail [join [dict get $run amplitude] { }] threshold"
    }
    return [dict create figures $figures report $report cpu_s [dict get $run cpu_s] run $run]
}

proc coldstart::or_none {value} {
    if {$value eq ""} {
        return none
    }
    if {[string is integer -strict $value]} {
        return $value
    }
    return [format %.3f $value]
}

# Worst of the runs, a dict of run names to run results: the longer lock
# time of those that ran to lock, the largest and least vtune after the
# release and the most slips, each with the run it came from
proc coldstart::worst {runs} {
    set worst [dict create lock_us {} lock_us_run {} high {} high_run {} low {} low_run {} slips {} slips_run {}]
    dict for {name run} $runs {
        foreach {key field better} {lock_us lock_us > high tune_max_v > low tune_min_v < slips slips >} {
            set value [dict get $run $field]
            if {$value eq ""} {
                if {$key eq "lock_us"} {
                    continue
                }
                error "coldstart::worst: the run $name has no $field"
            }
            set held [dict get $worst $key]
            if {$held eq "" || ($better eq ">" ? $value > $held : $value < $held)} {
                dict set worst $key $value
                dict set worst ${key}_run $name
            }
        }
    }
    if {[dict get $worst high] eq ""} {
        error "coldstart::worst: no runs"
    }
    if {[dict get $worst lock_us] eq ""} {
        error "coldstart::worst: no run locked"
    }
    return $worst
}

proc coldstart::expect_lock {run name} {
    if {[dict get $run status] ne "locked" || [dict get $run lock_us] eq ""} {
        error "coldstart::model_bench: the $name cold start ended [dict get $run status] with driver [dict get $run driver]"
    }
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
# tclsh model/coldstart.tcl PARAMS FOLDER ?-expect locked|out_of_range|amplitude? ?options?
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        puts stderr "usage: tclsh model/coldstart.tcl PARAMS FOLDER ?-expect locked|out_of_range|amplitude? ?option value ...?"
        exit 2
    }
    set options [lrange $argv 2 end]
    set expect locked
    if {[dict exists $options -expect]} {
        set expect [dict get $options -expect]
        dict unset options -expect
    }
    if {$expect ni {locked out_of_range amplitude}} {
        puts stderr "coldstart: -expect is '$expect', not locked, out_of_range or amplitude"
        exit 2
    }
    if {[catch {
        set params [coldstart::load_model [lindex $argv 0]]
        coldstart::run $params [lindex $argv 1] {*}$options
    } result]} {
        puts stderr $result
        exit 1
    }
    puts "params     = [lindex $argv 0]"
    foreach step [dict get $result steps] {
        lassign $step name value polls
        puts [format "driver %-9s %-21s polls %s" $name $value $polls]
    }
    puts "driver     = [dict get $result driver]"
    puts "status     = [dict get $result status]"
    puts "bank       = [dict get $result bank]"
    puts "tail       = [dict get $result tail]"
    puts "count      = [dict get $result count]"
    puts "amp_error  = [dict get $result amp_error]"

    # Calibrated codes on the tail bus against the model's own tables
    set agree 1
    foreach name {first second} bank [list 16 [dict get $result bank]] {
        set code [dict get $result tail_$name]
        set expected [dict get $result expect_$name]
        if {$code eq ""} {
            puts [format "%-10s = none" tail_$name]
            continue
        }
        puts [format "%-10s = %d at bank %s, tables %d%s" tail_$name $code $bank [lindex $expected 0] \
                  [expr {[lindex $expected 1] ? " (amplitude error)" : ""}]]
        if {$code != [lindex $expected 0]} {
            set agree 0
        }
    }
    if {[dict get $result amplitude] ne ""} {
        lassign [dict get $result amplitude] code side
        puts "amplitude  = tail $code $side threshold"
    }
    foreach name {lock_us flag_us settle_us final_ps release_us tune_max_v tune_min_v slips} {
        set value [dict get $result $name]
        if {$value eq ""} {
            set value none
        } elseif {$name ne "slips"} {
            set value [format %.3f $value]
        }
        puts "[format %-10s $name] = $value"
    }
    puts "cpu_s      = [dict get $result cpu_s]"
    puts "points     = [dict get $result points]"
    set driver [dict get $result driver]
    set locked [expr {[dict get $result lock_us] ne ""}]
    switch -- $expect {
        locked       { set good [expr {$driver eq "CUTLO_OK" && $locked}] }
        out_of_range { set good [expr {$driver eq "CUTLO_ERR_RANGE"}] }
        amplitude    { set good [expr {$driver eq "CUTLO_ERR_AMPLITUDE" && $locked && [dict get $result amp_error]}] }
    }
    if {!$good} {
        puts stderr "the cold start did not end $expect"
        exit 1
    }
    if {!$agree} {
        puts stderr "the calibrated tail codes differ from the model's tables"
        exit 1
    }
}
