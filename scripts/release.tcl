# ------------------------------------------------------------------------
# release.tcl   Cold start's release on the settling deck
# ------------------------------------------------------------------------
# tclsh scripts/release.tcl CORNER ?MODEL_FOLDER? ?FOLDER?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts corner.tcl]
source [file join $root scripts settle.tcl]
source [file join $root model coldstart.tcl]

namespace eval release {
    variable length    1e-6
    variable tolerance 20.0
    variable start_tune 0.005
}

# ------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------
# vtune from a start time over a length: its value at the start, largest,
# least, and the excursion, the larger departure from the start value
proc release::excursion {times values start length} {
    if {$length <= 0} {
        error "release::excursion: the length $length is not positive"
    }
    if {$start < [lindex $times 0] || $start + $length > [lindex $times end]} {
        error "release::excursion: $start s plus $length s lies outside the samples"
    }
    set first [coldstart::value_at $times $values $start]
    lassign [wave::window $times $values $start [expr {$start + $length}]] -> inside
    set high [tcl::mathfunc::max $first {*}$inside]
    set low [tcl::mathfunc::min $first {*}$inside]
    return [dict create start_v $first max_v $high min_v $low \
        excursion_v [expr {max($high - $first, $first - $low)}]]
}

# Agreement (%) of the settling deck's excursion with the model's
proc release::agreement_pct {model deck} {
    foreach name {model deck} {
        if {![string is double -strict [set $name]]} {
            error "release::agreement_pct: $name is '[set $name]', not a number"
        }
    }
    if {$model <= 0} {
        error "release::agreement_pct: the model's excursion is $model V, not positive"
    }
    return [expr {100.0 * abs($deck - $model) / $model}]
}

# Quadratic f0 + k1 (v - v0) + k2 (v - v0)^2 through a band's curve at its
# lock voltage and 0.1 V beyond the lower and the higher of two voltages
proc release::quadratic {params code low high} {
    set band [coldstart::band_of $params $code]
    set v0 [dict get $band v_lock]
    set left [expr {min($low, $high) - 0.1}]
    set right [expr {max($low, $high) + 0.1}]
    set f0 [coldstart::frequency $params $code $v0]
    set fl [expr {[coldstart::frequency $params $code $left] - $f0}]
    set fr [expr {[coldstart::frequency $params $code $right] - $f0}]
    set dl [expr {$left - $v0}]
    set dr [expr {$right - $v0}]
    set k2 [expr {($fr / $dr - $fl / $dl) / ($dr - $dl)}]
    set k1 [expr {$fl / $dl - $k2 * $dl}]
    return [dict create f0 $f0 k1 $k1 k2 $k2 v0 $v0]
}

# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------
# The settling deck with its preset replaced, since its own preset is the
# curve's lock voltage. The start is checked here against that preset.
proc release::settle_run {prepared oscillator step preset folder length} {
    set fill [list @VPRE@ [format %.9f $preset]]
    return [settle::run [dict get $prepared header] [dict get $prepared netlist] \
        $oscillator $step $folder $length $settle::max_step $fill 0]
}

# The model's search cold start from the model bench's folder gives the
# release: vtune there, the first phase error and the band. The settling
# deck starts from that vtune on every filter node with the same first
# phase error, and both excursions are taken over the same length.
proc release::main {argv} {
    global root
    variable length
    variable tolerance
    variable start_tune
    lassign $argv corner model_folder folder
    if {$corner eq ""} {
        error "usage: release.tcl CORNER ?MODEL_FOLDER? ?FOLDER?"
    }
    if {$model_folder eq ""} {
        set model_folder [file join $root build model $corner]
    }
    if {$folder eq ""} {
        set folder [file join $root build release $corner]
    }

    # Model's release
    set params [coldstart::load_model [file join $model_folder model_parameters.json]]
    coldstart::check_run $params
    set wave [file join $model_folder coldstart search coldstart_wave.txt]
    set columns [wave::read $wave]
    set level [expr {0.5 * [dict get $params vdd]}]
    set period [expr {1.0 / [dict get $params fref]}]
    set released [coldstart::release $columns $level $period]
    set times [wave::column $columns time]
    set tune [wave::column $columns v(vtune)]
    set model [release::excursion $times $tune [dict get $released release_s] $length]
    set first_ps [dict get $released first_ps]
    set stream [open [file join $model_folder coldstart search coldstart.log] r]
    set code [dict get [coldstart::driver [read $stream]] state bank]
    close $stream

    # Settling deck
    set prepared [corner::prepare $root $corner $folder]
    set oscillator [release::quadratic $params $code [dict get $model start_v] [dict get $model min_v]]
    dict set oscillator cin [dict get $params cin]
    set preset [dict get $model start_v]
    # The deck's first divider edge comes 1.35 ns in and its detector is
    # released 0.5 ns before the first reference edge, so a divider that
    # lags by more than 0.8 ns is compared from its second edge.
    set step [expr {-1e-12 * $first_ps}]
    if {$step < -0.8e-9} {
        set step [expr {$step + $period}]
    }
    set run [release::settle_run $prepared $oscillator $step $preset \
        [file join $folder settle] [expr {$length + 20e-9}]]
    if {abs([dict get $run start_tune] - $preset) > $start_tune} {
        error [format "the settling deck starts with vtune at %.4f V, not at %.4f V" [dict get $run start_tune] $preset]
    }
    set start [lindex [dict get $run reference] 0]
    set deck [release::excursion [dict get $run times] [dict get $run tune] $start $length]
    set agreement [release::agreement_pct [dict get $model excursion_v] [dict get $deck excursion_v]]

    puts [format "release_band = %d" $code]
    puts [format "release_vtune_v = %.4f" $preset]
    puts [format "release_first_ps = %.1f" $first_ps]
    puts [format "deck_first_ps = %.1f" [dict get $run start_phase]]
    puts [format "model_excursion_mv = %.2f" [expr {1e3 * [dict get $model excursion_v]}]]
    puts [format "model_vtune_min_v = %.4f" [dict get $model min_v]]
    puts [format "model_vtune_max_v = %.4f" [dict get $model max_v]]
    puts [format "deck_excursion_mv = %.2f" [expr {1e3 * [dict get $deck excursion_v]}]]
    puts [format "deck_vtune_min_v = %.4f" [dict get $deck min_v]]
    puts [format "deck_vtune_max_v = %.4f" [dict get $deck max_v]]
    puts [format "excursion_agreement_pct = %.1f" $agreement]
    puts [format "release_cpu_s = %.1f" [dict get $run cpu_s]]
    if {$agreement > $tolerance} {
        error [format "the excursions differ by %.1f%%, more than %.0f%%" $agreement $tolerance]
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {release::main $argv} message]} {
        puts stderr "release.tcl: $message"
        exit 1
    }
}
