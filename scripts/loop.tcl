# ------------------------------------------------------------------------
# loop.tcl   Model fit and closed-loop runs of Cutlo at one corner
# ------------------------------------------------------------------------
# tclsh scripts/loop.tcl model            model bench, inside the sign-off command
# tclsh scripts/loop.tcl signoff          loop bench, inside the sign-off command
# tclsh scripts/loop.tcl start            first reference edge of the whole netlist
# tclsh scripts/loop.tcl settle_start     first cycles of the settling deck
# tclsh scripts/loop.tcl make CORNER ?FOLDER?         make loop: 40 reference cycles
# tclsh scripts/loop.tcl make_model CORNER ?FOLDER?   make model
# tclsh scripts/loop.tcl review CORNER ?FOLDER?       design review runs (step size, preset, sign)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop_measure.tcl]
source [file join $root scripts corner.tcl]
source [file join $root scripts phase.tcl]
source [file join $root scripts settle.tcl]
source [file join $root model fit.tcl]
source [file join $root model linear.tcl]

namespace eval loop {
    variable target        3142.4e6
    variable reference     98.2e6
    variable step          100e-12
    variable max_step      6e-12
    variable settle_length 1.6e-6
    variable quiet_length  0.6e-6
    variable start_tune    0.010
    variable start_phase   20.0
    variable trial_cycles  3
    variable trial_reach   0.015
    variable tail          1e-9
    variable settle_band   5.0
    variable settle_cycles 5
    variable model_template [file join $::root model behavioural_loop.sp]
    variable amp_scale     0.3
}

# ------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------
proc loop::setup {argv} {
    variable setting
    global root
    lassign $argv mode corner_name
    switch -- $mode {
        model - signoff - start - settle_start {
            foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDD_OSC SIGNOFF_VDD_CML} {
                if {![info exists ::env($name)]} {
                    error "loop.tcl $mode needs $name from the sign-off command"
                }
            }
            set setting [dict create \
                header  $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) \
                folder  $::env(SIGNOFF_DIR)    corner  $::env(SIGNOFF_CORNER) \
                vdd     $::env(SIGNOFF_VDD)    vdd_osc $::env(SIGNOFF_VDD_OSC) \
                vdd_cml $::env(SIGNOFF_VDD_CML) cycles 10 transient 0]
        }
        make - make_model - review {
            if {$corner_name eq ""} {
                error "usage: loop.tcl $mode CORNER"
            }
            set folder [file join $root build [dict get {make loop make_model model review review} $mode] $corner_name]
            if {[llength $argv] == 3} {
                set folder [file normalize [lindex $argv 2]]
            }
            set prepared [corner::prepare $root $corner_name $folder]
            set entry [dict get $prepared entry]
            set setting [dict create \
                header [dict get $prepared header] netlist [dict get $prepared netlist] \
                folder [dict get $prepared folder] corner $corner_name \
                vdd [dict get $entry vdd] vdd_osc [dict get $entry params vdd_osc] \
                vdd_cml [dict get $entry params vdd_cml] cycles [expr {$mode eq "make" ? 40 : 10}] \
                transient [expr {$mode eq "make"}]]
        }
        default {
            error "usage: loop.tcl model | signoff | start | settle_start | make CORNER ?FOLDER? | make_model CORNER ?FOLDER? | review CORNER ?FOLDER?"
        }
    }
    fit::configure $setting
    return $mode
}

proc loop::get {key} {
    variable setting
    return [dict get $setting $key]
}

# ------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------
# Linear loop at every band, with the mean of the up and down currents
# there, the pump's output capacitance and the divider's delay, and the
# spur of each band from the ripple at the detector's balance
proc loop::model_figures {fitted} {
    set parameters [dict get $fitted parameters]
    set bands [dict get $fitted bands]
    set ripple [dict get $fitted ripple]
    puts "band_count = [llength $bands]"
    puts "band_first = [lindex $bands 0]"
    puts "band_last = [lindex $bands end]"
    puts "search_band = [dict get $fitted search]"
    set rows {}
    foreach band [dict get $fitted details] {
        set code [dict get $band code]
        set values [fit::loop_values $parameters $band]
        set width [linear::bandwidth $values]
        set margin [linear::phase_margin $values]
        set spur [linear::spur_dbc [dict get $band kvco] $ripple [dict get $parameters fref]]
        lappend rows [list $code $width $margin $spur]
        puts [format "band_%02d_code = %d" $code $code]
        puts [format "band_%02d_v_lock_v = %.4f" $code [dict get $band tune]]
        puts [format "band_%02d_kvco_mhz_per_v = %.2f" $code [expr {[dict get $band kvco] / 1e6}]]
        puts [format "band_%02d_icp_up_ua = %.2f" $code [expr {1e6 * [dict get $band icp_up]}]]
        puts [format "band_%02d_icp_dn_ua = %.2f" $code [expr {1e6 * [dict get $band icp_dn]}]]
        puts [format "band_%02d_cin_pf = %.4f" $code [expr {1e12 * [dict get $band cin]}]]
        puts [format "band_%02d_bw_mhz = %.4f" $code [expr {$width / 1e6}]]
        puts [format "band_%02d_pm_deg = %.2f" $code $margin]
    }
    puts [format "fmax_mhz = %.2f" [expr {[dict get $parameters fmax] / 1e6}]]
    puts [format "bank_a = %.6f" [dict get $parameters a]]
    puts [format "bank_b = %.5f" [dict get $parameters b]]
    puts [format "vmid_v = %.4f" [dict get $parameters vmid]]
    foreach {key scale unit} {r1 1e-3 kohm c1 1e12 pf c2 1e12 pf r3 1e-3 kohm c3 1e12 pf} {
        puts [format "%s_%s = %.4f" $key $unit [expr {[dict get $parameters $key] * $scale}]]
    }
    puts [format "cout_ff = %.1f" [expr {1e15 * [dict get $parameters cout]}]]
    puts [format "td_div_ps = %.1f" [expr {1e12 * [dict get $parameters td_div]}]]
    puts [format "balance_ps = %.2f" [dict get $parameters balance_ps]]
    puts [format "ripple_uv = %.3f" [expr {1e6 * $ripple}]]

    # worst of every band, each with its band
    set least_margin [lindex [lsort -real -index 2 $rows] 0]
    set least_width [lindex [lsort -real -index 1 $rows] 0]
    set most_width [lindex [lsort -real -index 1 $rows] end]
    set worst_spur [lindex [lsort -real -index 3 $rows] end]
    puts [format "pm_deg = %.2f" [lindex $least_margin 2]]
    puts [format "pm_band = %d" [lindex $least_margin 0]]
    puts [format "bw_min_mhz = %.4f" [expr {[lindex $least_width 1] / 1e6}]]
    puts [format "bw_min_band = %d" [lindex $least_width 0]]
    puts [format "bw_max_mhz = %.4f" [expr {[lindex $most_width 1] / 1e6}]]
    puts [format "bw_max_band = %d" [lindex $most_width 0]]
    puts [format "spur_dbc = %.2f" [lindex $worst_spur 3]]
    puts [format "spur_band = %d" [lindex $worst_spur 0]]
    loop::amplitude_figures $fitted
    flush stdout
}

# The amplitude fit's tables and the calibrated codes it predicts: the
# first calibration's at bank code 16 and the second's at each band
proc loop::amplitude_figures {fitted} {
    set parameters [dict get $fitted parameters]
    puts [format "amp_threshold_v = %.4f" [dict get $parameters amp_threshold_v]]
    foreach code [dict get $parameters amp_tail_codes] swing [dict get $parameters amp_tail_swing_v] {
        puts [format "amp_swing16_t%02d_v = %.4f" $code $swing]
    }
    puts [format "amp_settle_scale = %.4f" [dict get $parameters amp_settle_scale]]
    puts [format "amp_ratio_tail = %d" [dict get $parameters amp_ratio_tail]]
    foreach code [dict get $parameters amp_bank_codes] ratio [dict get $parameters amp_bank_ratio] {
        puts [format "amp_ratio_b%02d = %.4f" $code $ratio]
    }
    lassign [fit::calibrate 16] first first_failed
    puts [format "tail_first_fit = %d" $first]
    puts [format "tail_first_fit_swing_v = %.4f" [fit::swing_at $first 16]]
    foreach band [dict get $fitted details] {
        set code [dict get $band code]
        lassign [fit::calibrate $code] tail failed
        puts [format "band_%02d_tail_fit = %d" $code $tail]
        puts [format "band_%02d_tail_fit_swing_v = %.4f" $code [fit::swing_at $tail $code]]
    }
    set search [dict get $fitted search]
    lassign [fit::calibrate $search] second second_failed
    puts [format "tail_second_fit = %d" $second]
    puts [format "tail_second_fit_band = %d" $search]
    puts [format "amp_error_fit = %d" [expr {$first_failed || $second_failed}]]
    puts [format "amp_fit_cpu_s = %.1f" [dict get $fit::amplitude cpu]]
}

# Model bench: the fit, the linear loop, the cold start and the noise
# budget where they are built
proc loop::model {} {
    global root
    set fitted [fit::parameters]
    loop::model_figures $fitted
    set cpu [dict get $fitted cpu]
    set parameters [dict get $fitted parameters]
    set json [file join [loop::get folder] model_parameters.json]
    set stream [open $json w]
    puts -nonewline $stream [fit::json $parameters]
    close $stream

    set coldstart [file join $root model coldstart.tcl]
    if {[file exists $coldstart]} {
        namespace eval :: [list source $coldstart]
        set before $fit::cpu
        fit::batch [list [coldstart::pump_deck]]
        set cpu [expr {$cpu + $fit::cpu - $before}]
        set pump [coldstart::pump_rows [wave::read [file join [loop::get folder] pump_output.txt] v-sweep]]
        coldstart::pump_write $pump [file join [loop::get folder] $coldstart::pump_file]
        set params [coldstart::load_model $json]
        set started [coldstart::model_bench $params [file join [loop::get folder] coldstart]]
        loop::print_figures [dict get $started figures]
        set cpu [expr {$cpu + [dict get $started cpu_s]}]

        # bring-up with the swing out of the calibration's reach, held by a
        # row at tt alone
        if {[loop::get corner] eq "tt"} {
            set reported [coldstart::amplitude_report $params [file join [loop::get folder] amp_report] $loop::amp_scale]
            puts "amp_report: [dict get $reported report]"
            loop::print_figures [dict get $reported figures]
            puts [format "amp_report_cpu_s = %.1f" [dict get $reported cpu_s]]
            set cpu [expr {$cpu + [dict get $reported cpu_s]}]
        }
    }

    set budget [file join $root model budget.py]
    if {[file exists $budget]} {
        set out [file join [loop::get folder] budget]
        file mkdir $out
        set text [exec /usr/bin/python3 $budget --header [loop::get header] --netlist [loop::get netlist] \
            --params $json --out $out 2>@1]
        if {![regexp -line {^jitter_ps\s*=\s*([0-9.eE+-]+)\s*$} $text -> jitter]} {
            error "the noise budget printed no jitter_ps"
        }
        puts "jitter: estimate from .noise and the oscillator's impulse sensitivity, not a noise transient"
        puts "jitter_ps = $jitter"
        puts "jitter_band = [dict get $parameters lock_code]"
        if {![regexp -line {^budget_cpu_s\s*=\s*([0-9.eE+-]+)\s*$} $text -> seconds]} {
            error "the noise budget printed no budget_cpu_s"
        }
        set cpu [expr {$cpu + $seconds}]
    }
    puts [format "model_cpu_s = %.1f" $cpu]
    return $fitted
}

# Lines "name = value" of a list of name, value and format; a value that
# is not a number is printed as "name: value"
proc loop::print_figures {figures} {
    foreach {name value form} $figures {
        if {[string is double -strict $value]} {
            puts "$name = [format $form $value]"
        } else {
            puts "$name: $value"
        }
    }
    flush stdout
}

# ------------------------------------------------------------------------
# Transistor loop runs
# ------------------------------------------------------------------------
proc loop::top {code hold enable} {
    return [join [list \
        [fit::includes] \
        [fit::supplies] \
        "xcutlo vdd vdd_osc vdd_cml 0 ref_in lo_ip lo_in lo_qp lo_qn div_out" \
        "+ en_bias en_osc en_div en_tspc hold en_pfd bank0 bank1 bank2 bank3 bank4 bank5" \
        "+ tail0 tail1 tail2 tail3 tail4 tail5 icp0 icp1 amp_high cutlo" \
        "xwamp amp_high 0 cparasitic C=5f" \
        "* control bits behind 1 kohm, as on the vco bench" \
        "ven_bias en_bias_source 0 {vdd}" \
        "ren_bias en_bias_source en_bias 1k" \
        "ven_osc  en_osc_source  0 {vdd}" \
        "ren_osc  en_osc_source  en_osc  1k" \
        "* dividers enabled after the operating point, as the sequencer does" \
        "ven_div  en_div_source  0 pwl(0 0 1n 0 1.1n {vdd})" \
        "ren_div  en_div_source  en_div  1k" \
        "ven_tspc en_tspc_source 0 pwl(0 0 1n 0 1.1n {vdd})" \
        "ren_tspc en_tspc_source en_tspc 1k" \
        "vhold    hold_source    0 [expr {$hold ? "{vdd}" : "0"}]" \
        "rhold    hold_source    hold    1k" \
        "* detector held reset until it is released" \
        "ven_pfd  en_pfd_source  0 $enable" \
        "ren_pfd  en_pfd_source  en_pfd  1k" \
        [fit::bits bank $code 6 1k] \
        [fit::bits tail [fit::tail $code] 6 1k] \
        [fit::bits icp 1 2 1k] \
        [fit::loads] \
        "xcount  div_out 0 cparasitic C=8f"] \n]
}

# Free-running start: the whole netlist from a control voltage, the pump
# idle (hold low, detector reset). Gives the frequency and the mean vtune
# from 12 to 20 ns, vtune at each time, and the first divider edge after
# start-up. The reference is held low behind the closed runs' 100 ohm, so
# up to the detector's release this is the deck of a closed run from the
# same start, and it aligns that run as loop::align_run would.
proc loop::free_run {code tune} {
    variable max_step
    set name [format "free_%02d" $code]
    set body [join [list \
        [loop::top $code 0 0] \
        "vref ref_source 0 0" \
        "rref ref_source ref_in 100" \
        [loop::start_ic $tune 0] \
        [loop::solver] \
        [fit::control $name "tran 1p 20n 0 $max_step" "v(xcutlo.tp) v(xcutlo.tn) v(div_out) v(xcutlo.vtune)"]] \n]
    return [list $name $body]
}

proc loop::free_read {code} {
    set name [format "free_%02d" $code]
    set columns [fit::data $name]
    set times [wave::column $columns time]
    set tune [wave::column $columns v(xcutlo.vtune)]
    set frequency [fit::tank_frequency $columns v(xcutlo.tp) v(xcutlo.tn) 12e-9 20e-9 "free run at code $code"]
    set mean [wave::average $times $tune 12e-9 20e-9]
    set divider [loop::edges_of $columns v(div_out)]
    set after [lsearch -real -bisect $divider 12e-9]
    if {$after + 1 >= [llength $divider]} {
        error "the divider gave no edge after start-up in the free run at code $code"
    }
    return [list $frequency $mean [lindex $divider [expr {$after + 1}]] $times $tune]
}

# Closed loop from the preset, the reference aligned with the divider's
# edges and advanced by lead, the detector released 0.5 ns before the
# first reference edge. The run stops one tail after the last divider
# edge is due.
proc loop::closed_run {name code preset shift first_edge lead {cycles {}}} {
    variable reference
    variable max_step
    variable tail
    set period [expr {1.0 / $reference}]
    if {$cycles eq ""} {
        set cycles [loop::get cycles]
    }
    set delay [expr {$first_edge - $lead}]
    set stop [expr {$first_edge + $cycles * $period + $tail}]
    set release [expr {$delay - 0.5e-9}]
    set body [join [list \
        [loop::top $code 0 "pwl(0 0 $release 0 [expr {$release + 50e-12}] {vdd})"] \
        "* reference: 50 ps edges behind 100 ohm" \
        "vref ref_source 0 pulse(0 {vdd} [expr {$delay - 25e-12}] 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
        "rref ref_source ref_in 100" \
        [loop::start_ic $preset $shift] \
        [loop::solver] \
        [fit::control $name "tran 1p $stop 0 $max_step" "v(xcutlo.tp) v(xcutlo.tn) v(xcutlo.vtune) v(ref_in) v(div_out) i(vdd) i(vosc) i(vcml) v(xcutlo.xlf.zero) v(xcutlo.cp_out)"]] \n]
    return [list $name $body]
}

# Initial condition of a whole-netlist run: the tank kicked, vtune and the
# pump output shift below the preset, the filter's C1 at the preset
proc loop::start_ic {preset shift} {
    set tune [expr {$preset - $shift}]
    return ".ic v(xcutlo.tp)={vdd_osc+0.05} v(xcutlo.tn)={vdd_osc-0.05} v(xcutlo.vtune)=$tune v(xcutlo.cp_out)=$tune v(xcutlo.xlf.zero)=$preset"
}

# Matrix solver and integration of the whole-netlist runs. KLU gives the
# same waveforms as the default solver in less time. Every run that aligns
# another must use the same options, because the divider's start depends on
# round-off. Gear, because with trap the alignment run at tt stopped at
# 0.33 ps with the time step too small in an isolation well's edge diode.
proc loop::solver {} {
    return ".option klu method=gear"
}

# The divider edge that a closed run from this preset will align to. The
# divider leaves its balanced start within its first clock cycles, and
# which cycle that is can change with a millivolt of vtune, moving every
# later edge by a whole LO period. This run has the closed run's netlist
# and start with the reference held low and the detector reset, so it
# follows the closed run exactly up to the detector's release.
proc loop::align_run {name code preset shift} {
    variable max_step
    set body [join [list \
        [loop::top $code 0 0] \
        "vref ref_source 0 0" \
        "rref ref_source ref_in 100" \
        [loop::start_ic $preset $shift] \
        [loop::solver] \
        [fit::control $name "tran 1p 20n 0 $max_step" "v(div_out)"]] \n]
    return [list $name $body]
}

proc loop::aligned_edge {name code preset shift} {
    fit::batch [list [loop::align_run $name $code $preset $shift]]
    set divider [loop::edges_of [fit::data $name] v(div_out)]
    set after [lsearch -real -bisect $divider 12e-9]
    if {$after + 1 >= [llength $divider]} {
        error "the divider gave no edge after start-up in the run $name"
    }
    return [lindex $divider [expr {$after + 1}]]
}

proc loop::edges_of {columns name} {
    return [wave::crossings [wave::column $columns time] [wave::column $columns $name] [expr {[loop::get vdd] / 2}] rise]
}

# A closed run's vtune, reference edges and phase errors, from the divider
# edge aligned at first_edge on, after the check that the run starts from
# its preset and its own start phase (ps)
proc loop::closed_read {columns first_edge preset phase name} {
    variable start_tune
    variable start_phase
    set times [wave::column $columns time]
    set tune [wave::column $columns v(xcutlo.vtune)]
    set edges [loop::edges_of $columns v(ref_in)]
    set divider [loop::edges_of $columns v(div_out)]
    set divider [lrange $divider [expr {[lsearch -real -bisect $divider [expr {$first_edge - 1e-9}]] + 1}] end]
    set errors [phase::pair $edges $divider]
    loop_measure::check_pairs $errors $edges "transistor run $name"
    set first [lindex $edges 0]
    loop_measure::check_start [wave::average $times $tune [expr {$first - 1e-9}] $first] $preset $start_tune \
        [lindex $errors 1] $phase $start_phase "transistor run $name"
    return [dict create times $times tune $tune edges $edges errors $errors]
}

# ------------------------------------------------------------------------
# Preset
# ------------------------------------------------------------------------
# The search's band from the fit, checked on the whole netlist started
# from the preset that the block fit gives, with the pump idle. While the
# netlist runs below the target at the hold voltage (the bias cell's vmid)
# the code steps down, as the search on the chip would. The band's curve
# is moved onto the netlist's frequency at its mean vtune, and the preset
# is where it meets the target.
#
# The varactors' mean charge changes as the tank's swing builds up, which
# moves vtune by some millivolts in the first nanoseconds. The closed runs
# therefore start vtune and the pump output that much away from the
# preset, and the filter's C1 at the preset, so vtune is at the preset at
# the first reference edge. vtune also carries the tank's common-mode
# ripple, some tens of millivolts, so it is always taken as a mean over
# the nanosecond before an edge.
proc loop::preset {fitted} {
    variable target
    set code [dict get $fitted search]
    set vmid [dict get $fitted parameters vmid]
    set band [lsearch -inline -index 1 [dict get $fitted parameters bands] $code]
    set vdd [loop::get vdd]
    for {set tries 0} {1} {incr tries} {
        set start [fit::band_voltage $band $target]
        if {$start eq "" || $start < $fit::margin || $start > $vdd - $fit::margin} {
            set start $vmid
        }
        fit::batch [list [loop::free_run $code $start]]
        lassign [loop::free_read $code] held mean first_edge times tune
        set offset [expr {$held - [fit::band_frequency $band $mean]}]
        set band [dict replace $band f0 [expr {[dict get $band f0] + $offset}]]
        if {[fit::band_frequency $band $vmid] >= $target || $code == 0} break
        if {$tries == 3} {
            error "the whole netlist stays below [expr {$target / 1e6}] MHz at vmid down to code $code"
        }
        incr code -1
        set rows [fit::oscillator_points [list [list $code $fit::margin] [list $code [expr {$vdd / 2}]] [list $code [expr {$vdd - $fit::margin}]]]]
        set band [fit::band $rows $vmid]
    }
    set preset [fit::band_voltage $band $target]
    if {$preset eq ""} {
        error "the band at code $code never reaches the target"
    }
    set start_tune [wave::average $times $tune [expr {$first_edge - 1e-9}] $first_edge]
    set start_edge $first_edge
    set first_edge [expr {$first_edge * $held / $target}]
    set shift [expr {[wave::average $times $tune [expr {$first_edge - 1e-9}] $first_edge] - $start}]
    puts [format "band_code = %d" $code]
    puts [format "tail_first_fit = %d" [fit::tail_first]]
    puts [format "tail_second_fit = %d" [fit::tail $code]]
    puts [format "amp_threshold_v = %.4f" [dict get $fit::amplitude threshold]]
    puts [format "amp_fit_cpu_s = %.1f" [dict get $fit::amplitude cpu]]
    puts [format "free_frequency_mhz = %.3f" [expr {$held / 1e6}]]
    puts [format "free_tune_v = %.4f" $mean]
    puts [format "vmid_frequency_mhz = %.3f" [expr {[fit::band_frequency $band $vmid] / 1e6}]]
    puts [format "start_shift_mv = %.3f" [expr {1000 * $shift}]]
    puts [format "kvco_mhz_per_v = %.2f" [expr {[fit::band_gain $band $preset] / 1e6}]]
    puts [format "preset_v = %.4f" $preset]
    flush stdout
    return [dict create code $code band $band preset $preset shift $shift first_edge $first_edge \
        start $start start_edge $start_edge start_tune $start_tune]
}

# Start in lock, from a closed run of a few cycles near the preset with
# the reference on the divider's edge. Its drift in phase gives the
# oscillator's offset at the run's mean vtune, and the preset moves to
# where that offset is zero. The filter also takes a steady charge of a
# few femtocoulombs a cycle that the phase error does not account for, so
# the loop holds the phase error at which the pump takes it back, and the
# closed runs start at that error. A run from zero error would move vtune
# until it got there.
#
# The trial run starts from the free run's own start where that lies
# within trial_reach of the preset, so the free run aligns it. Otherwise
# it starts from the preset after an alignment run of its own.
proc loop::trial {chosen fitted} {
    variable target
    variable trial_cycles
    variable trial_reach
    set parameters [dict get $fitted parameters]
    set code [dict get $chosen code]
    set preset [dict get $chosen preset]
    if {abs([dict get $chosen start_tune] - $preset) <= $trial_reach} {
        set first_edge [dict get $chosen start_edge]
        set expected [dict get $chosen start_tune]
        set trial [loop::closed_run trial $code [dict get $chosen start] 0 $first_edge 0 $trial_cycles]
    } else {
        set first_edge [loop::aligned_edge align_trial $code $preset [dict get $chosen shift]]
        set expected $preset
        set trial [loop::closed_run trial $code $preset [dict get $chosen shift] $first_edge 0 $trial_cycles]
    }
    fit::batch [list $trial]
    set columns [fit::data trial]
    set run [loop::closed_read $columns $first_edge $expected 0.0 trial]
    dict with run {}

    # preset where the oscillator meets the target
    set mean [wave::average $times $tune [lindex $errors 0] [lindex $errors end-1]]
    set trimmed [expr {$mean + [loop_measure::tune_correction $errors $target [fit::band_gain [dict get $chosen band] $preset]]}]

    # phase error of zero net charge
    set lock [lsearch -inline -index 1 [dict get $fitted details] [dict get $fitted search]]
    set icp [expr {0.5 * ([dict get $lock icp_up] + [dict get $lock icp_dn])}]
    set nodes [list \
        [list [dict get $parameters c1] [wave::column $columns v(xcutlo.xlf.zero)]] \
        [list [dict get $parameters c2] [wave::column $columns v(xcutlo.cp_out)]] \
        [list [expr {[dict get $parameters c3] + [dict get $parameters cin]}] $tune]]
    set balance [loop_measure::balance_phase $times $nodes $edges $errors $icp]

    puts [format "trial_start_v = %.4f" [wave::average $times $tune [expr {[lindex $edges 0] - 1e-9}] [lindex $edges 0]]]
    puts [format "trial_drift_ps = %.2f" [loop_measure::phase_drift $errors]]
    puts [format "trial_tune_v = %.4f" $mean]
    puts [format "trim_mv = %.3f" [expr {1000 * ($trimmed - $preset)}]]
    puts [format "trimmed_preset_v = %.4f" $trimmed]
    puts [format "balance_ps = %.2f" $balance]
    flush stdout
    return [dict replace $chosen preset $trimmed lead [expr {1e-12 * $balance}]]
}

# ------------------------------------------------------------------------
# Behavioural runs
# ------------------------------------------------------------------------
# Settling deck (behavioural oscillator and divider, transistor detector,
# pump and bias) or the model's own loop (fitted pump and filter,
# behavioural detector), written for a batch
proc loop::behavioural {name band step length {model {}} {maxstep {}}} {
    variable model_template
    if {$maxstep eq ""} {
        set maxstep $settle::max_step
    }
    set folder [file join [loop::get folder] $name]
    if {$model eq ""} {
        set prepared [settle::prepare [loop::get header] [loop::get netlist] $band $step $folder $length $maxstep]
    } else {
        set saved $settle::template
        set settle::template $model_template
        set fill [list @DETECTOR_CELL@ 0 @PUMP_CELL@ 0 @BIAS_CELL@ 0 @FILTER_CELL@ 0 \
            @ICP_UP@ [dict get $model icp_up] @ICP_DN@ [dict get $model icp_dn]]
        foreach key {r1 c1 c2 r3 c3} {
            lappend fill @[string toupper $key]@ [dict get $model $key]
        }
        set status [catch {settle::prepare [loop::get header] [loop::get netlist] $band $step $folder $length 20e-12 $fill} prepared]
        set settle::template $saved
        if {$status} {
            error $prepared
        }
    }
    return $prepared
}

# ------------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------------
# Fit, preset and start in lock of the closed runs, with the model's
# loop and the band with the varactors' load on vtune for the
# behavioural runs
proc loop::prepare {} {
    variable reference
    set fitted [fit::search_parameters]
    set parameters [dict get $fitted parameters]
    set chosen [loop::preset $fitted]
    set chosen [loop::trial $chosen $fitted]
    dict with chosen {
        set first_edge [loop::aligned_edge align_lock $code $preset $shift]
    }
    set lock [lsearch -inline -index 1 [dict get $fitted details] [dict get $fitted search]]
    set period [expr {1.0 / $reference}]
    return [dict merge $chosen [dict create \
        loaded_band  [dict merge [dict get $chosen band] [dict create cin [dict get $parameters cin]]] \
        model        [dict merge $parameters [dict create icp_up [dict get $lock icp_up] icp_dn [dict get $lock icp_dn]]] \
        model_length [expr {4.25 / (32 * $reference) + 2e-12 + ([loop::get cycles] + 0.6) * $period}]]]
}

proc loop::bench {} {
    variable step
    variable settle_length
    variable quiet_length
    set chosen [loop::prepare]
    dict with chosen {}

    # every later run side by side
    set behavioural [dict create \
        settle       [loop::behavioural settle $loaded_band $step $settle_length] \
        model_step   [loop::behavioural model_step $loaded_band [expr {-$step}] $model_length $model] \
        model_plain  [loop::behavioural model_plain $loaded_band 0 $model_length $model]]
    if {[loop::quiet_run [loop::get corner]]} {
        dict set behavioural settle_quiet [loop::behavioural settle_quiet $loaded_band 0 $quiet_length]
    }
    set runs [list \
        [loop::closed_run plain $code $preset $shift $first_edge $lead] \
        [loop::closed_run stepped $code $preset $shift $first_edge [expr {$lead + $step}]]]
    dict for {name prepared} $behavioural {
        lappend runs [list $name {} [dict get $prepared folder] settle.sp settle.log]
    }
    set before $fit::cpu
    fit::batch $runs
    set transistor_cpu [expr {$fit::cpu - $before}]
    set results [dict create]
    set behavioural_cpu 0.0
    dict for {name prepared} $behavioural {
        dict set results $name [settle::collect $prepared]
        set behavioural_cpu [expr {$behavioural_cpu + [dict get $results $name cpu_s]}]
    }

    puts [format "settle_ps = %.4f" [dict get $results settle settle_ps]]
    puts [format "settle_cpu_s = %.1f" [dict get $results settle cpu_s]]
    if {[dict exists $results settle_quiet]} {
        puts [format "settle_quiet_ps = %.4f" [dict get $results settle_quiet settle_ps]]
        puts [format "settle_quiet_cpu_s = %.1f" [dict get $results settle_quiet cpu_s]]
    } else {
        puts "settle_quiet: not run at [loop::get corner], where no row holds it"
    }

    # model's change of vtune after the step, over the same ten cycles
    set changes {}
    foreach name {model_step model_plain} {
        set result [dict get $results $name]
        set edges [lrange [dict get $result reference] 0 [loop::get cycles]]
        lappend changes [loop_measure::tune_change [dict get $result times] [dict get $result tune] $edges]
    }
    lassign $changes model_step model_plain

    set plain [fit::data plain]
    set stepped [fit::data stepped]
    loop::report $plain $stepped $band $first_edge $preset $lead $model_step $model_plain
    puts [format "transistor_cpu_s = %.1f" $transistor_cpu]
    puts [format "loop_cpu_s = %.1f" [expr {$fit::cpu + $behavioural_cpu}]]
}

# The settling run with no step checks the behavioural edges' time step.
# Its row holds the typical corner alone, so the run is left out at ss
# and ff. A crossing run of make crossings judges the row at its own
# corner, so it keeps the run.
proc loop::quiet_run {corner} {
    if {$corner eq ""} {
        error "loop::quiet_run: no corner name"
    }
    return [expr {$corner ni {ss ff}}]
}

# Figures of the two transistor runs, after each is checked to start from
# its preset and its own phase error
proc loop::report {plain stepped band first_edge preset lead model_step model_plain} {
    variable step
    set times [wave::column $plain time]
    set tank [loop::difference $plain v(xcutlo.tp) v(xcutlo.tn)]
    set divider [loop::edges_of $plain v(div_out)]
    # edges from the aligned one on, leaving out the one at enable
    set divider [lrange $divider [expr {[lsearch -real -bisect $divider [expr {$first_edge - 1e-9}]] + 1}] end]
    set ratio [loop_measure::ratio [wave::crossings $times $tank 0 rise] $divider]

    set changes {}
    set drifts {}
    set runs [dict create]
    foreach columns [list $plain $stepped] name {plain stepped} start [list $lead [expr {$lead + $step}]] {
        set run [loop::closed_read $columns $first_edge $preset [expr {1e12 * $start}] $name]
        dict set runs $name $run
        lappend changes [loop_measure::tune_change [dict get $run times] [dict get $run tune] [dict get $run edges]]
        lappend drifts [loop_measure::phase_drift [dict get $run errors]]
    }
    lassign $changes plain_change stepped_change
    set correction [loop_measure::correction_mv $stepped_change $plain_change [dict get $band k1]]
    set agreement [loop_measure::agreement_pct $model_step $model_plain $stepped_change $plain_change]
    set reference_edges [loop::edges_of $plain v(ref_in)]
    set power [loop_measure::power_mw $plain [list \
        [list [loop::get vdd] i(vdd)] [list [loop::get vdd_osc] i(vosc)] [list [loop::get vdd_cml] i(vcml)]] \
        [lindex $reference_edges 0] [lindex $reference_edges end]]
    set swing [loop_measure::least_swing $times $tank $reference_edges]

    puts [format "ratio = %.4f" $ratio]
    puts [format "correction_mv = %.4f" $correction]
    puts [format "tune_change_plain_mv = %.4f" [expr {1000 * $plain_change}]]
    puts [format "tune_change_step_mv = %.4f" [expr {1000 * $stepped_change}]]
    puts [format "model_change_plain_mv = %.4f" [expr {1000 * $model_plain}]]
    puts [format "model_change_step_mv = %.4f" [expr {1000 * $model_step}]]
    puts [format "agreement_pct = %.2f" $agreement]
    puts [format "drift_ps = %.2f" [lindex $drifts 0]]
    puts [format "drift_mv = %.4f" [expr {1000 * $plain_change}]]
    puts [format "power_mw = %.3f" $power]
    puts [format "tank_lock_v = %.4f" $swing]
    foreach name {plain stepped} {
        set errors [dict get $runs $name errors]
        puts [format "%s_phase_first_ps = %.2f" $name [lindex $errors 1]]
        puts [format "%s_phase_last_ps = %.2f" $name [lindex $errors end]]
    }
    if {[loop::get transient]} {
        loop::transient $runs
    }
    puts [format "transistor_points = %d" [llength $times]]
}

# make loop: the stepped run's settling and the lock transient as a table
# for model/plot_loop.py, one row a reference cycle
proc loop::transient {runs} {
    variable settle_band
    variable settle_cycles
    set columns {}
    foreach name {plain stepped} {
        set run [dict get $runs $name]
        set phases {}
        set tunes {}
        foreach {edge error} [dict get $run errors] {
            lappend phases $error
            lappend tunes [expr {1000 * [wave::average [dict get $run times] [dict get $run tune] [expr {$edge - 1e-9}] $edge]}]
        }
        lappend columns $phases $tunes
    }
    lassign $columns plain_phases plain_tunes stepped_phases stepped_tunes
    set first [lindex [dict get $runs plain errors] 0]
    set path [file join [loop::get folder] lock_transient.tsv]
    set stream [open $path w]
    puts $stream "# corner [loop::get corner]"
    puts $stream "# make loop, all transistors; vtune is its mean over the nanosecond before each reference edge"
    puts $stream [join {cycle time_ns plain_phase_ps stepped_phase_ps plain_tune_mv stepped_tune_mv} \t]
    set cycle 0
    foreach {edge error} [dict get $runs plain errors] plain_phase $plain_phases stepped_phase $stepped_phases \
        plain_tune $plain_tunes stepped_tune $stepped_tunes {
        puts $stream [join [list $cycle [format %.3f [expr {1e9 * ($edge - $first)}]] \
            [format %.2f $plain_phase] [format %.2f $stepped_phase] \
            [format %.3f $plain_tune] [format %.3f $stepped_tune]] \t]
        incr cycle
    }
    close $stream
    puts "lock_transient = $path"

    lassign [loop_measure::settling [dict get $runs stepped errors] $settle_band $settle_cycles] settled level
    puts [format "stepped_settle_ns = %.1f" [expr {1e9 * $settled}]]
    puts [format "stepped_settled_ps = %.2f" $level]
}

# Differential tank voltage
proc loop::difference {columns plus minus} {
    set result {}
    foreach high [wave::column $columns $plus] low [wave::column $columns $minus] {
        lappend result [expr {$high - $low}]
    }
    return $result
}

# ------------------------------------------------------------------------
# Short crossing benches
# ------------------------------------------------------------------------
# Preset of a short bench: the loop bench's own fit of the search's band
proc loop::short_preset {} {
    variable target
    set fitted [fit::search_parameters]
    set code [dict get $fitted search]
    set parameters [dict get $fitted parameters]
    set band [lsearch -inline -index 1 [dict get $parameters bands] $code]
    set preset [fit::band_voltage $band $target]
    if {$preset eq ""} {
        error "the band at code $code never reaches the target"
    }
    puts [format "band_code = %d" $code]
    puts [format "tail_first_fit = %d" [fit::tail_first]]
    puts [format "tail_second_fit = %d" [fit::tail $code]]
    puts [format "preset_v = %.4f" $preset]
    return [list $code $band $preset [dict get $parameters vmid]]
}

# The whole netlist from its preset, the detector released 0.5 ns before
# the first reference edge at 14 ns, up to 1 ns after it. The mean of
# vtune over each nanosecond before that edge shows whether the pump
# drained the filter before the loop was closed.
proc loop::start {} {
    variable reference
    variable max_step
    lassign [loop::short_preset] code band preset
    set period [expr {1.0 / $reference}]
    set first 14e-9
    set body [join [list \
        [loop::top $code 0 "pwl(0 0 [expr {$first - 0.5e-9}] 0 [expr {$first - 0.45e-9}] {vdd})"] \
        "vref ref_source 0 pulse(0 {vdd} [expr {$first - 25e-12}] 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
        "rref ref_source ref_in 100" \
        [loop::start_ic $preset 0] \
        [loop::solver] \
        [fit::control start "tran 1p [expr {$first + 1e-9}] 0 $max_step" "v(xcutlo.vtune) v(ref_in)"]] \n]
    fit::batch [list [list start $body]]
    set columns [fit::data start]
    set times [wave::column $columns time]
    set tune [wave::column $columns v(xcutlo.vtune)]
    set edges [loop::edges_of $columns v(ref_in)]
    if {[llength $edges] != 1} {
        error "the start run shows [llength $edges] reference edges, not one"
    }
    set edge [lindex $edges 0]
    set at_edge [wave::average $times $tune [expr {$edge - 1e-9}] $edge]
    set worst 0.0
    for {set stop 2e-9} {$stop <= $edge} {set stop [expr {$stop + 1e-9}]} {
        set mean [wave::average $times $tune [expr {$stop - 1e-9}] $stop]
        set worst [expr {max($worst, abs($mean - $preset))}]
    }
    puts [format "start_tune_v = %.4f" $at_edge]
    puts [format "start_error_mv = %.3f" [expr {1000 * abs($at_edge - $preset)}]]
    puts [format "start_worst_mv = %.3f" [expr {1000 * $worst}]]
    puts [format "start_cpu_s = %.1f" $fit::cpu]
}

# The settling deck from its preset for five reference cycles
proc loop::settle_start {} {
    variable reference
    lassign [loop::short_preset] code band preset vmid
    set cin [fit::static_cin $preset]
    set band [dict merge $band [dict create cin $cin]]
    set prepared [loop::behavioural settle_start $band 0 [expr {1.4e-9 + 5.5 / $reference}]]
    fit::batch [list [list settle_start {} [dict get $prepared folder] settle.sp settle.log]]
    set result [settle::collect $prepared 0]
    puts [format "start_tune_v = %.4f" [dict get $result start_tune]]
    puts [format "start_error_mv = %.3f" [expr {1000 * abs([dict get $result start_tune] - [dict get $result vpre_v])}]]
    puts [format "start_phase_ps = %.2f" [dict get $result start_phase]]
    puts [format "start_cpu_s = %.1f" [expr {$fit::cpu + [dict get $result cpu_s]}]]
}

# ------------------------------------------------------------------------
# Design review runs
# ------------------------------------------------------------------------
# The settling run at half the largest step, the transistor runs from a
# preset 10 mV higher, and a step of the other sign, beside the runs of
# the loop bench itself
proc loop::review {} {
    variable step
    variable settle_length
    set chosen [loop::prepare]
    dict with chosen {}
    set moved [expr {$preset + 0.010}]
    set moved_edge [loop::aligned_edge align_moved $code $moved $shift]

    set behavioural [dict create \
        settle      [loop::behavioural settle $loaded_band $step $settle_length] \
        settle_half [loop::behavioural settle_half $loaded_band $step $settle_length {} [expr {$settle::max_step / 2}]] \
        model_step  [loop::behavioural model_step $loaded_band [expr {-$step}] $model_length $model] \
        model_plain [loop::behavioural model_plain $loaded_band 0 $model_length $model] \
        model_back  [loop::behavioural model_back $loaded_band $step $model_length $model]]
    set runs [list \
        [loop::closed_run plain $code $preset $shift $first_edge $lead] \
        [loop::closed_run stepped $code $preset $shift $first_edge [expr {$lead + $step}]] \
        [loop::closed_run plain_moved $code $moved $shift $moved_edge $lead] \
        [loop::closed_run stepped_moved $code $moved $shift $moved_edge [expr {$lead + $step}]] \
        [loop::closed_run stepped_back $code $preset $shift $first_edge [expr {$lead - $step}]]]
    dict for {name prepared} $behavioural {
        lappend runs [list $name {} [dict get $prepared folder] settle.sp settle.log]
    }
    fit::batch $runs
    set results [dict create]
    dict for {name prepared} $behavioural {
        dict set results $name [settle::collect $prepared]
    }
    foreach name {settle settle_half} {
        puts [format "%s_ps = %.4f" $name [dict get $results $name settle_ps]]
        puts [format "%s_cpu_s = %.1f" $name [dict get $results $name cpu_s]]
        puts [format "%s_points = %d" $name [dict get $results $name points]]
    }
    set model_changes [dict create]
    foreach name {model_step model_plain model_back} {
        set result [dict get $results $name]
        set edges [lrange [dict get $result reference] 0 [loop::get cycles]]
        dict set model_changes $name [loop_measure::tune_change [dict get $result times] [dict get $result tune] $edges]
    }
    set changes [dict create]
    foreach name {plain stepped plain_moved stepped_moved stepped_back} {
        set columns [fit::data $name]
        dict set changes $name [loop_measure::tune_change [wave::column $columns time] \
            [wave::column $columns v(xcutlo.vtune)] [loop::edges_of $columns v(ref_in)]]
        puts [format "%s_change_mv = %.4f" $name [expr {1000 * [dict get $changes $name]}]]
    }
    set gain [dict get $band k1]
    foreach {label stepped plain model_step} {
        base stepped plain model_step
        moved stepped_moved plain_moved model_step
    } {
        puts [format "correction_%s_mv = %.4f" $label \
            [loop_measure::correction_mv [dict get $changes $stepped] [dict get $changes $plain] $gain]]
        puts [format "agreement_%s_pct = %.2f" $label [loop_measure::agreement_pct \
            [dict get $model_changes $model_step] [dict get $model_changes model_plain] \
            [dict get $changes $stepped] [dict get $changes $plain]]]
    }
    puts [format "correction_back_mv = %.4f" \
        [loop_measure::correction_mv [dict get $changes stepped_back] [dict get $changes plain] $gain]]
    puts [format "model_correction_back_mv = %.4f" \
        [expr {1000 * ([dict get $model_changes model_back] - [dict get $model_changes model_plain])}]]
    puts [format "review_cpu_s = %.1f" $fit::cpu]
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------
proc loop::main {argv} {
    set mode [loop::setup $argv]
    switch -- $mode {
        model - make_model { loop::model }
        signoff - make     { loop::bench }
        start              { loop::start }
        review             { loop::review }
        settle_start       { loop::settle_start }
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {loop::main $argv} message]} {
        puts stderr "loop.tcl: $message"
        exit 1
    }
}
