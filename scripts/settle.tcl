# ------------------------------------------------------------------------
# settle.tcl   Settling run of the loop with behavioural blocks
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] phase.tcl]
source [file join [file dirname [info script]] loop_measure.tcl]

namespace eval settle {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template [file join $root model settle.sp]
    variable osdi [file join $root build osdi cutlo_osc.osdi]
    variable edges [file join $root build osdi cutlo_edges.osdi]
    variable fnom [expr {32 * 98.2e6}]
    variable start_tune  0.005
    variable start_phase 20.0

    # Largest step of the settling deck. The oscillator block lands a point
    # on every divider edge, so the transistor blocks set the steps between.
    variable max_step    640e-12
}

# ------------------------------------------------------------------------
# Preset
# ------------------------------------------------------------------------
# vtune where f0 + k1 (v - v0) + k2 (v - v0)^2 equals fnom. The root
# nearest v0 is taken in the form that stays exact as k2 goes to zero.
proc settle::preset {oscillator} {
    variable fnom
    foreach key {f0 k1 k2 v0} {
        if {![dict exists $oscillator $key]} {
            error "settle::preset: no $key among the oscillator parameters"
        }
        set $key [dict get $oscillator $key]
    }
    set c [expr {$f0 - $fnom}]
    set discriminant [expr {$k1 * $k1 - 4.0 * $k2 * $c}]
    if {$discriminant < 0} {
        error "settle::preset: the fitted curve never reaches $fnom Hz"
    }
    set denominator [expr {-$k1 - ($k1 < 0 ? -1.0 : 1.0) * sqrt($discriminant)}]
    if {$denominator == 0} {
        error "settle::preset: the fitted curve has no slope"
    }
    return [expr {$v0 + 2.0 * $c / $denominator}]
}

# Supply of the 1.2 V domain from the corner's header
proc settle::supply {header} {
    set stream [open $header r]
    set text [read $stream]
    close $stream
    set value {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$} $line -> found]} {
            set value $found
        }
    }
    if {$value eq "" || ![string is double -strict $value]} {
        error "settle::supply: no .param vdd in $header"
    }
    return $value
}

# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------
# oscillator is a dict with f0, k1, k2, v0 (Hz, Hz/V, Hz/V^2, V) and
# optionally cin (F, the varactors' load on vtune). step is the reference
# delay (s), so a positive step makes the divider lead. length and maxstep
# are the run's stop time and largest time step (s). fill holds more
# template keys and their values, for another template. Returns a dict
# with settle_ps (empty for a run shorter than its window), cpu_s, points
# (accepted time points), vpre_v, vtune_end_v, wave (the wrdata file),
# errors (edge time and phase error pairs), times, tune and reference.
proc settle::run {header netlist oscillator step folder {length 3e-6} {maxstep 160e-12} {fill {}} {check 1}} {
    set prepared [settle::prepare $header $netlist $oscillator $step $folder $length $maxstep $fill]
    set here [pwd]
    cd [dict get $prepared folder]
    set status [catch {exec ngspice -b [dict get $prepared deck] >[dict get $prepared log] 2>@1} message]
    cd $here
    if {$status} {
        error "settle::run: ngspice failed ($message), see [dict get $prepared log]"
    }
    return [settle::collect $prepared $check]
}

# Writes the deck. Returns a dict with folder, deck, log, wave, vpre and
# level, for settle::collect once ngspice has run the deck in the folder.
proc settle::prepare {header netlist oscillator step folder length maxstep {fill {}}} {
    variable template
    variable osdi
    variable edges
    foreach path [list $header $netlist $template $osdi $edges] {
        if {![file readable $path]} {
            error "settle::run: cannot read $path"
        }
    }
    foreach {name value} [list step $step length $length maxstep $maxstep] {
        if {![string is double -strict $value]} {
            error "settle::run: $name is '$value', not a number"
        }
    }
    set cin [expr {[dict exists $oscillator cin] ? [dict get $oscillator cin] : 0.5e-12}]
    set vpre [settle::preset $oscillator]
    set level [expr {0.5 * [settle::supply $header]}]

    # Deck
    file mkdir $folder
    set folder [file normalize $folder]
    set wave [file join $folder settle_wave.txt]
    set deck [file join $folder settle.sp]
    set log [file join $folder settle.log]
    file delete -force $wave $log
    set stream [open $template r]
    set text [read $stream]
    close $stream
    set text [string map [concat $fill [list \
        @HEADER@  [file normalize $header] \
        @NETLIST@ [file normalize $netlist] \
        @OSDI@       $osdi \
        @OSDI_EDGES@ $edges \
        @WAVE@       $wave \
        @F0@         [dict get $oscillator f0] \
        @K1@         [dict get $oscillator k1] \
        @K2@         [dict get $oscillator k2] \
        @V0@         [dict get $oscillator v0] \
        @CIN@        $cin \
        @VPRE@       [format %.9f $vpre] \
        @STEP@       $step \
        @TSTOP@      $length \
        @TMAX@       $maxstep]] $text]
    if {[regexp {@[A-Z0-9_]+@} $text missing]} {
        error "settle::run: $missing left unfilled in the deck"
    }
    set stream [open $deck w]
    puts -nonewline $stream $text
    close $stream
    return [dict create folder $folder deck $deck log $log wave $wave vpre $vpre level $level step $step]
}

# Reads a run that settle::prepare wrote and ngspice ran. Besides the
# figures, the run must start from its preset: vtune at the first
# reference edge within start_tune (V) of the preset, and the first
# phase error within start_phase (ps) of the step, unless check is 0.
proc settle::collect {prepared {check 1}} {
    dict with prepared {}
    if {![file readable $log]} {
        error "settle::run: no log $log"
    }
    set stream [open $log r]
    set output [read $stream]
    close $stream
    foreach line [split $output "\n"] {
        # Failed gmin or source stepping is a warning when the next method
        # succeeds, so only lines that are not warnings count.
        if {[regexp {(?i)\merror\M|aborted|too small} $line]
            || ([regexp {(?i)failed} $line] && ![regexp {(?i)^\s*warning} $line])} {
            error "settle::run: ngspice reported '[string trim $line]' in $log"
        }
    }
    if {![regexp {vtune_end\s*=\s*(\S+)} $output -> vtune_end]
        || ![string is double -strict $vtune_end]} {
        error "settle::run: no vtune_end in $log"
    }
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $output -> cpu]} {
        error "settle::run: no analysis time in $log"
    }
    if {![regexp {Accepted timepoints = (\d+)} $output -> points]} {
        error "settle::run: no count of time points in $log"
    }

    # Phase error and start
    set errors [phase::errors $wave v(ref) v(div) $level]
    set columns [wave::read $wave]
    set times [wave::column $columns time]
    set reference_edges [wave::crossings $times [wave::column $columns v(ref)] $level rise]
    set first_tune [settle::value_at $times [wave::column $columns v(vtune)] [lindex $reference_edges 0]]
    if {$check} {
        loop_measure::check_start $first_tune $vpre $settle::start_tune [lindex $errors 1] [expr {-1e12 * $step}] $settle::start_phase $log
    }
    set cycles [expr {[llength $errors] / 2}]
    return [dict create \
        settle_ps   [expr {$cycles >= $phase::window ? [phase::settle_ps $errors] : ""}] \
        cpu_s       $cpu \
        points      $points \
        vpre_v      $vpre \
        vtune_end_v $vtune_end \
        wave        $wave \
        errors      $errors \
        times       $times \
        tune        [wave::column $columns v(vtune)] \
        reference   $reference_edges \
        start_tune  $first_tune \
        start_phase [lindex $errors 1]]
}

# Value of a sampled wave at a time, interpolated
proc settle::value_at {times values time} {
    set index [lsearch -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "settle::value_at: $time lies outside the samples"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
# tclsh scripts/settle.tcl HEADER NETLIST FOLDER STEP LENGTH MAXSTEP F0 K1 K2 V0 CIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 11} {
        puts stderr "usage: tclsh scripts/settle.tcl HEADER NETLIST FOLDER STEP LENGTH MAXSTEP F0 K1 K2 V0 CIN"
        exit 2
    }
    lassign $argv header netlist folder step length maxstep f0 k1 k2 v0 cin
    set oscillator [dict create f0 $f0 k1 $k1 k2 $k2 v0 $v0 cin $cin]
    if {[catch {settle::run $header $netlist $oscillator $step $folder $length $maxstep} result]} {
        puts stderr $result
        exit 1
    }
    puts "settle_ps = [format %.4f [dict get $result settle_ps]]"
    puts "cpu_s = [dict get $result cpu_s]"
    puts "points = [dict get $result points]"
    puts "vpre_v = [format %.6f [dict get $result vpre_v]]"
    puts "vtune_end_v = [dict get $result vtune_end_v]"
    foreach limit {2.0 0.5} {
        if {[catch {phase::settle_time [dict get $result errors] $limit} time]} {
            puts stderr $time
        } else {
            puts "settle_[string map {. p} $limit]_us = [format %.4f [expr {$time * 1e6}]]"
        }
    }
}
