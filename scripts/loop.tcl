# ------------------------------------------------------------------------
# loop.tcl   Closed-loop runs of Cutlo at one corner
# ------------------------------------------------------------------------
# tclsh scripts/loop.tcl signoff          inside the sign-off command
# tclsh scripts/loop.tcl make CORNER      make loop: 40 reference cycles
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop_measure.tcl]
source [file join $root scripts corner.tcl]
source [file join $root scripts vco_post.tcl]
source [file join $root scripts phase.tcl]
source [file join $root scripts settle.tcl]

namespace eval loop {
    variable target      3142.4e6
    variable reference   98.2e6
    variable step        100e-12
    variable max_step    6e-12
    variable settle_length 2e-6
    variable quiet_length  1.2e-6
    variable tails       {}
    variable cpu         0.0
}

# ------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------
proc loop::setup {argv} {
    variable setting
    global root
    lassign $argv mode corner_name
    switch -- $mode {
        signoff {
            foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDD_OSC SIGNOFF_VDD_CML} {
                if {![info exists ::env($name)]} {
                    error "loop.tcl signoff needs $name from the sign-off command"
                }
            }
            set setting [dict create \
                header  $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) \
                folder  $::env(SIGNOFF_DIR)    corner  $::env(SIGNOFF_CORNER) \
                vdd     $::env(SIGNOFF_VDD)    vdd_osc $::env(SIGNOFF_VDD_OSC) \
                vdd_cml $::env(SIGNOFF_VDD_CML) cycles 10]
        }
        make {
            set prepared [corner::prepare $root $corner_name [file join $root build loop $corner_name]]
            set entry [dict get $prepared entry]
            set setting [dict create \
                header [dict get $prepared header] netlist [dict get $prepared netlist] \
                folder [dict get $prepared folder] corner $corner_name \
                vdd [dict get $entry vdd] vdd_osc [dict get $entry params vdd_osc] \
                vdd_cml [dict get $entry params vdd_cml] cycles 40]
        }
        default {
            error "usage: loop.tcl signoff | loop.tcl make CORNER"
        }
    }
    return $setting
}

# Tail code of a bank code, from the table that the vco bench uses
proc loop::tail {code} {
    variable tails
    global root
    if {$tails eq ""} {
        set tails [vco_post::tail_table [file join $root spice tail_codes.spice]]
    }
    return [vco_post::tail_for $tails $code]
}

proc loop::get {key} {
    variable setting
    return [dict get $setting $key]
}

# ------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------
# Runs one deck in the run folder. Any error line, a failed measure or a
# missing data file stops the bench, since its figures would be void.
proc loop::simulate {name body} {
    variable cpu
    set folder [loop::get folder]
    set deck [file join $folder $name.sp]
    set stream [open $deck w]
    puts $stream "* $name"
    puts $stream ".include [loop::get header]"
    puts $stream "* 10 Gohm from every node to ground, so the dynamic nodes of the"
    puts $stream "* TSPC dividers have an operating point"
    puts $stream ".option rshunt=1e10"
    puts $stream $body
    puts $stream ".end"
    close $stream
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set stream [open $log r]
    set text [read $stream]
    close $stream
    foreach pattern {{(?n)^\s*Error\M} {(?n)error:} {Timestep too small} {simulation\(s\) aborted} {(?n)failed!$} {no such vector}} {
        if {[regexp $pattern $text line]} {
            error "ngspice run $name failed ([string trim $line]); see $log"
        }
    }
    if {$failed} {
        error "ngspice run $name exited with an error; see $log"
    }
    if {![regexp {points\s*=\s*([0-9.e+]+)} $text -> count]} {
        error "ngspice run $name printed no point count; see $log"
    }
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        error "ngspice run $name printed no analysis time; see $log"
    }
    set cpu [expr {$cpu + $seconds}]
}

# Control block that writes the named vectors and counts the time points
proc loop::control {name vectors} {
    return [join [list \
        ".control" \
        "set num_threads=1" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.txt $vectors" \
        "let points = length(time)" \
        "print points" \
        "rusage all" \
        "quit" \
        ".endc"] \n]
}

proc loop::data {name} {
    return [wave::read [file join [loop::get folder] $name.txt]]
}

# ------------------------------------------------------------------------
# Common deck parts
# ------------------------------------------------------------------------
proc loop::includes {{levels {vco lo_chain cutlo}}} {
    global root
    set lines [list ".include [loop::get netlist]"]
    foreach level $levels {
        lappend lines ".include $root/spice/$level.spice"
    }
    return [join $lines \n]
}

proc loop::supplies {} {
    return [join [list \
        ".param vdd=[loop::get vdd] vdd_osc=[loop::get vdd_osc] vdd_cml=[loop::get vdd_cml]" \
        "vdd     vdd     0 {vdd}" \
        "vosc    vdd_osc 0 {vdd_osc}" \
        "vcml    vdd_cml 0 {vdd_cml}"] \n]
}

# Static control bits, each a level source (the logic's outputs are static
# during these runs)
proc loop::bits {prefix value count} {
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "v$prefix$bit $prefix$bit 0 $level"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------
# Oscillator block runs
# ------------------------------------------------------------------------
# The oscillator with its bias and its real load, the LO chain, at one
# code and control voltage. Returns the frequency from 6 to 10 ns.
proc loop::oscillator_point {code tune} {
    variable max_step
    set name [format "osc_%02d_%03.0f" $code [expr {1000 * $tune}]]
    set body [join [list \
        [loop::includes {vco lo_chain}] \
        [loop::supplies] \
        "xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp bias" \
        "xvco vdd_osc vdd 0 tp tn vtune vvar0 vvar1 vvar2 bank0 bank1 bank2 bank3 bank4 bank5 tail0 tail1 tail2 tail3 tail4 ib_vco vdd vco" \
        "xlo vdd_cml vdd 0 tp tn lo_ip lo_in lo_qp lo_qn div_clk ib_div ib_bufi ib_bufq ib_cvi ib_cvq en_div lo_chain" \
        [loop::bits bank $code 6] \
        [loop::bits tail [loop::tail $code] 5] \
        "* dividers enabled after the operating point, as the sequencer does" \
        "ven_div en_div 0 pwl(0 0 1n 0 1.1n {vdd})" \
        "* R3 and C3 of the loop filter (sizes of xschem/loop_filter.sch), so" \
        "* vtune sees the filter's impedance as on the chip, and the tank" \
        "* wires of spice/cutlo.spice" \
        "vtune tune_source 0 $tune" \
        "xr3 tune_source vtune 0 rppd w=1e-6 l=23.08e-6 m=1 b=0" \
        "xc3 vtune 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1" \
        "xwire_tp tp 0 cparasitic C=15f" \
        "xwire_tn tn 0 cparasitic C=15f" \
        [loop::loads] \
        "xsink_c ib_cp vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1" \
        "* start kick: 4 mA across the tank for 100 ps" \
        "ikick tp tn pulse(0 4m 10p 10p 10p 100p 1)" \
        ".tran 1p 10n 0 $max_step" \
        [loop::control $name "v(tp) v(tn)"]] \n]
    loop::simulate $name $body
    set columns [loop::data $name]
    return [loop::tank_frequency $columns v(tp) v(tn) 6e-9 10e-9 "code $code at $tune V"]
}

# Differential tank voltage
proc loop::difference {columns plus minus} {
    set result {}
    foreach high [wave::column $columns $plus] low [wave::column $columns $minus] {
        lappend result [expr {$high - $low}]
    }
    return $result
}

# Frequency of the tank between start and stop, from rising zero
# crossings. The vco bench holds the swing to 0.4 V; here a tank below
# 0.3 V differential peak is refused as not running, because the search
# also visits codes far from lock.
proc loop::tank_frequency {columns plus minus start stop what} {
    set times [wave::column $columns time]
    set tank [loop::difference $columns $plus $minus]
    lassign [wave::window $times $tank $start $stop] late_times late_tank
    set edges [wave::crossings $late_times $late_tank 0 rise]
    if {[llength $edges] < 4} {
        error "the oscillator ($what) gave [llength $edges] edges from $start to $stop s"
    }
    set amplitude [expr {[wave::peak_to_peak $late_tank] / 2}]
    if {$amplitude < 0.3} {
        error "the oscillator ($what) swings only [format %.3f $amplitude] V"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Binary search of the bank at mid-supply, as the logic does it: a trial
# bit stays where the frequency is at or above the target, since more
# capacitance lowers it.
proc loop::search {} {
    variable target
    set vmid [expr {[loop::get vdd] / 2}]
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[loop::oscillator_point $trial $vmid] >= $target} {
            set code $trial
        }
    }
    return $code
}

# Quadratic fit of f(vtune) about mid-supply from five block runs
proc loop::fit {code} {
    set vmid [expr {[loop::get vdd] / 2}]
    set offsets {-0.3 -0.15 0 0.15 0.3}
    set rows {}
    foreach offset $offsets {
        lappend rows [list $offset [loop::oscillator_point $code [expr {$vmid + $offset}]]]
    }
    return [loop::least_squares $rows $vmid]
}

# Least squares of f = f0 + k1 x + k2 x^2 by the normal equations
proc loop::least_squares {rows centre} {
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach row $rows {
        lassign $row x f
        for {set power 0} {$power < 5} {incr power} {
            lset sums $power [expr {[lindex $sums $power] + pow($x, $power)}]
        }
        for {set power 0} {$power < 3} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $f * pow($x, $power)}]
        }
    }
    lassign $sums s0 s1 s2 s3 s4
    lassign $moments m0 m1 m2
    set matrix [list [list $s0 $s1 $s2 $m0] [list $s1 $s2 $s3 $m1] [list $s2 $s3 $s4 $m2]]
    for {set column 0} {$column < 3} {incr column} {
        set pivot [lindex $matrix $column $column]
        if {abs($pivot) < 1e-30} {
            error "loop::least_squares: the fit is singular"
        }
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / $pivot}]
            for {set k 0} {$k < 4} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result [dict create v0 $centre]
    foreach key {f0 k1 k2} row {0 1 2} {
        dict set result $key [expr {[lindex $matrix $row 3] / [lindex $matrix $row $row]}]
    }
    return $result
}

# Control voltage where the fitted curve meets a frequency
proc loop::solve {fit frequency} {
    set f0 [dict get $fit f0]
    set k1 [dict get $fit k1]
    set k2 [dict get $fit k2]
    set x 0.0
    for {set k 0} {$k < 20} {incr k} {
        set slope [expr {$k1 + 2 * $k2 * $x}]
        if {$slope == 0} {
            error "loop::solve: the fitted gain is zero"
        }
        set x [expr {$x - ($f0 + $k1 * $x + $k2 * $x * $x - $frequency) / $slope}]
    }
    return [expr {[dict get $fit v0] + $x}]
}

# ------------------------------------------------------------------------
# Transistor loop runs
# ------------------------------------------------------------------------
proc loop::top {code hold} {
    return [join [list \
        [loop::includes] \
        [loop::supplies] \
        "xcutlo vdd vdd_osc vdd_cml 0 ref_in lo_ip lo_in lo_qp lo_qn div_out" \
        "+ en_bias en_osc en_div hold bank0 bank1 bank2 bank3 bank4 bank5" \
        "+ tail0 tail1 tail2 tail3 tail4 icp0 icp1 cutlo" \
        "ven_bias en_bias 0 {vdd}" \
        "ven_osc  en_osc  0 {vdd}" \
        "* dividers enabled after the operating point, as the sequencer does" \
        "ven_div  en_div  0 pwl(0 0 1n 0 1.1n {vdd})" \
        "vhold    hold    0 [expr {$hold ? "{vdd}" : "0"}]" \
        [loop::bits bank $code 6] \
        [loop::bits tail [loop::tail $code] 5] \
        [loop::bits icp 1 2] \
        [loop::loads] \
        "xcount  div_out 0 cparasitic C=8f"] \n]
}

# The mixer's 200 fF a side and the feedback divider's input
proc loop::loads {} {
    return [join [list \
        "* mixer and divider loads" \
        "xmix_ip lo_ip 0 cap_cmim w=11.5u l=11.5u" \
        "xmix_in lo_in 0 cap_cmim w=11.5u l=11.5u" \
        "xmix_qp lo_qp 0 cap_cmim w=11.5u l=11.5u" \
        "xmix_qn lo_qn 0 cap_cmim w=11.5u l=11.5u" \
        "xclock  div_clk 0 cparasitic C=3f"] \n]
}

# Hold-mode run: the pump holds vtune at mid-supply while the oscillator
# starts. Gives the whole netlist's frequency at mid-supply and the first
# divider edge after start-up.
proc loop::hold_run {code} {
    variable max_step
    set name [format "hold_%02d" $code]
    set body [join [list \
        [loop::top $code 1] \
        "vref ref_in 0 0" \
        ".ic v(xcutlo.tp)={vdd_osc+0.05} v(xcutlo.tn)={vdd_osc-0.05}" \
        ".tran 1p 26n 0 $max_step" \
        [loop::control $name "v(xcutlo.tp) v(xcutlo.tn) v(div_out)"]] \n]
    loop::simulate $name $body
    set columns [loop::data $name]
    set frequency [loop::tank_frequency $columns v(xcutlo.tp) v(xcutlo.tn) 12e-9 26e-9 "hold run at code $code"]
    set divider [loop::edges_of $columns v(div_out)]
    set after [lsearch -real -bisect $divider 12e-9]
    if {$after + 1 >= [llength $divider]} {
        error "the divider gave no edge after start-up in the hold run at code $code"
    }
    return [list $frequency [lindex $divider [expr {$after + 1}]]]
}

# Closed loop from the preset, the reference aligned with the divider's
# edges and advanced by lead. Returns the run's data.
proc loop::closed_run {name code preset first_edge lead} {
    variable reference
    variable max_step
    set period [expr {1.0 / $reference}]
    set cycles [loop::get cycles]
    set delay [expr {$first_edge - $lead}]
    set stop [expr {$first_edge + ($cycles + 0.5) * $period}]
    set body [join [list \
        [loop::top $code 0] \
        "* reference: 50 ps edges behind 100 ohm" \
        "vref ref_source 0 pulse(0 {vdd} [expr {$delay - 25e-12}] 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
        "rref ref_source ref_in 100" \
        ".ic v(xcutlo.tp)={vdd_osc+0.05} v(xcutlo.tn)={vdd_osc-0.05} v(xcutlo.vtune)=$preset v(xcutlo.cp_out)=$preset" \
        ".tran 1p $stop 0 $max_step" \
        [loop::control $name "v(xcutlo.tp) v(xcutlo.tn) v(xcutlo.vtune) v(ref_in) v(div_out) i(vdd) i(vosc) i(vcml)"]] \n]
    loop::simulate $name $body
    return [loop::data $name]
}

proc loop::edges_of {columns name} {
    return [wave::crossings [wave::column $columns time] [wave::column $columns $name] [expr {[loop::get vdd] / 2}] rise]
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------
proc loop::main {argv} {
    variable target
    variable step
    variable settle_length
    variable quiet_length
    loop::setup $argv

    # bank search and fit on the oscillator block with its real load
    set code [loop::search]
    set fit [loop::fit $code]

    # the whole netlist in hold mode, moving to a lower code while it runs
    # below the target at mid-supply, as the search on the chip would
    for {set tries 0} {1} {incr tries} {
        lassign [loop::hold_run $code] held first_edge
        if {$held >= $target || $code == 0} break
        if {$tries == 3} {
            error "the whole netlist stays below [expr {$target / 1e6}] MHz at mid-supply down to code $code"
        }
        incr code -1
        set fit [loop::fit $code]
    }

    # the fit recentred on the whole netlist's frequency at mid-supply
    set offset [expr {$held - [loop::solve_frequency $fit [dict get $fit v0]]}]
    set fit [dict replace $fit f0 [expr {[dict get $fit f0] + $offset}]]
    set preset [loop::solve $fit $target]
    puts [format "band_code = %d" $code]
    puts [format "tail_code = %d" [loop::tail $code]]
    puts [format "hold_frequency_mhz = %.3f" [expr {$held / 1e6}]]
    puts [format "kvco_mhz_per_v = %.2f" [expr {[dict get $fit k1] / 1e6}]]
    puts [format "preset_v = %.4f" $preset]

    # settling run on the behavioural oscillator and dividers
    set started [clock milliseconds]
    set settle [settle::run [loop::get header] [loop::get netlist] $fit $step [file join [loop::get folder] settle] $settle_length]
    puts [format "settle_ps = %.4f" [dict get $settle settle_ps]]
    puts [format "settle_cpu_s = %.1f" [dict get $settle cpu_s]]

    # the same run with no step, which must read a settled loop as still
    set quiet [settle::run [loop::get header] [loop::get netlist] $fit 0 [file join [loop::get folder] settle_quiet] $quiet_length]
    puts [format "settle_quiet_ps = %.4f" [dict get $quiet settle_ps]]

    # two all-transistor runs from the same preset, the reference aligned
    # with the divider's first edge, one advanced by the step
    set first_edge [expr {$first_edge * $held / $target}]
    set before $loop::cpu
    set plain [loop::closed_run plain $code $preset $first_edge 0]
    set stepped [loop::closed_run stepped $code $preset $first_edge $step]
    set seconds [expr {$loop::cpu - $before}]

    loop::report $plain $stepped $fit $first_edge
    puts [format "transistor_cpu_s = %.1f" $seconds]
    puts [format "loop_cpu_s = %.1f" [expr {$loop::cpu + [dict get $settle cpu_s] + [dict get $quiet cpu_s]}]]
}

# Figures of the two transistor runs
proc loop::report {plain stepped fit first_edge} {
    set times [wave::column $plain time]
    set tank [loop::difference $plain v(xcutlo.tp) v(xcutlo.tn)]
    set divider [loop::edges_of $plain v(div_out)]
    # edges from the aligned one on, leaving out the one at enable
    set divider [lrange $divider [expr {[lsearch -real -bisect $divider [expr {$first_edge - 1e-9}]] + 1}] end]
    set ratio [loop_measure::ratio [wave::crossings $times $tank 0 rise] $divider]

    set changes {}
    foreach columns [list $plain $stepped] {
        set edges [loop::edges_of $columns v(ref_in)]
        lappend changes [loop_measure::tune_change [wave::column $columns time] [wave::column $columns v(xcutlo.vtune)] $edges]
    }
    set correction [loop_measure::correction_mv [lindex $changes 1] [lindex $changes 0] [dict get $fit k1]]
    set reference_edges [loop::edges_of $plain v(ref_in)]
    set power [loop_measure::power_mw $plain [list \
        [list [loop::get vdd] i(vdd)] [list [loop::get vdd_osc] i(vosc)] [list [loop::get vdd_cml] i(vcml)]] \
        [lindex $reference_edges 0] [lindex $reference_edges end]]
    set errors [phase::pair $reference_edges $divider]
    set swing [loop_measure::least_swing $times $tank $reference_edges]

    puts [format "ratio = %.4f" $ratio]
    puts [format "correction_mv = %.4f" $correction]
    puts [format "tune_change_plain_mv = %.4f" [expr {1000 * [lindex $changes 0]}]]
    puts [format "tune_change_step_mv = %.4f" [expr {1000 * [lindex $changes 1]}]]
    puts [format "phase_start_ps = %.2f" [lindex $errors 1]]
    puts [format "phase_end_ps = %.2f" [lindex $errors end]]
    puts [format "power_mw = %.3f" $power]
    puts [format "tank_lock_v = %.4f" $swing]
    puts [format "transistor_points = %d" [llength $times]]
}

proc loop::solve_frequency {fit tune} {
    set x [expr {$tune - [dict get $fit v0]}]
    return [expr {[dict get $fit f0] + [dict get $fit k1] * $x + [dict get $fit k2] * $x * $x}]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {loop::main $argv} message]} {
        puts stderr "loop.tcl: $message"
        exit 1
    }
}
