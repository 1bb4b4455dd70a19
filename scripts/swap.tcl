# ------------------------------------------------------------------------
# swap.tcl   Loop closing with blocks swapped to transistors
# ------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts corner.tcl]
source [file join $root scripts settle.tcl]

namespace eval swap {
    variable corner_name tt
    variable template    [file join $::root model behavioural_loop.sp]
    variable step        100e-12
    variable length      2e-6

    # Nominal oscillator parameters, not a fit of the transistor oscillator.
    # The stages keep the filter cell, so the fitted filter values of the
    # template are filled with the architecture's nominal ones, unused.
    variable oscillator  [dict create f0 3.1424e9 k1 110e6 k2 0 v0 0.6]
}

# ------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------
# Header, start-up file and cell netlist for the corner, in a folder of
# its own
proc swap::setup {} {
    variable corner_name
    variable setting
    global root
    set setting [corner::prepare $root $corner_name [file join $root build swap $corner_name]]
}

# ------------------------------------------------------------------------
# Stage run
# ------------------------------------------------------------------------
# Selects the blocks (1 for the transistor cell) in a copy of the deck
# template, then runs it through settle::run. settle::run reads its
# template from settle::template, so that is pointed at the copy for the
# run and put back after it, even when the run fails.
proc swap::stage {name detector pump bias} {
    variable template
    variable step
    variable length
    variable oscillator
    variable setting
    set folder [file join [dict get $setting folder] $name]
    file mkdir $folder

    # Deck template
    set stream [open $template r]
    set text [read $stream]
    close $stream
    set text [string map [list \
        @DETECTOR_CELL@ $detector \
        @PUMP_CELL@     $pump \
        @BIAS_CELL@     $bias \
        @FILTER_CELL@   1 \
        @ICP_UP@        100u \
        @ICP_DN@        100u \
        @R1@ 22k @C1@ 45p @C2@ 1p @R3@ 6k @C3@ 0.5p] $text]
    set copy [file join $folder behavioural_loop.sp]
    set stream [open $copy w]
    puts -nonewline $stream $text
    close $stream

    # Run
    set saved $settle::template
    set settle::template $copy
    set status [catch {settle::run [dict get $setting header] [dict get $setting netlist] \
                           $oscillator $step $folder $length} result]
    set settle::template $saved
    if {$status} {
        error "stage $name: $result"
    }

    puts [format "stage_%s_settle_ps = %.4f" $name [dict get $result settle_ps]]
    puts [format "stage_%s_cpu_s = %.1f" $name [dict get $result cpu_s]]
    puts [format "stage_%s_vtune_end_v = %.4f" $name [dict get $result vtune_end_v]]
    flush stdout
    return $result
}

# ------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------
proc swap::behavioural {} {
    return [swap::stage behavioural 0 0 0]
}

proc swap::pfd {} {
    return [swap::stage pfd 1 0 0]
}

proc swap::cp {} {
    return [swap::stage cp 1 1 0]
}

# The settling run's own block set
proc swap::bias {} {
    return [swap::stage bias 1 1 1]
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------
proc swap::main {} {
    variable corner_name
    swap::setup
    puts "corner = $corner_name"
    foreach stage {behavioural pfd cp bias} {
        swap::$stage
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {swap::main} message]} {
        puts stderr "swap.tcl: $message"
        exit 1
    }
}
