# ------------------------------------------------------------------------
# fit.tcl   Model parameters from short block runs
# ------------------------------------------------------------------------
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts wave.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts vco_post.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] model linear.tcl]

namespace eval fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target    3142.4e6
    variable reference 98.2e6
    variable ratio     32
    variable margin    0.3
    variable max_step  6e-12
    variable jobs      3
    variable cpu       0.0
    variable setting   {}
    variable seconds
}

# setting is a dict with header, netlist, folder, corner, vdd, vdd_osc,
# vdd_cml (what a command bench gets from the sign-off command)
proc fit::configure {setting} {
    variable jobs
    foreach key {header netlist folder corner vdd vdd_osc vdd_cml} {
        if {![dict exists $setting $key]} {
            error "fit::configure: no $key"
        }
    }
    set jobs [fit::loop_jobs]
    set fit::setting $setting
}

# ngspice runs at once: LOOP_JOBS, at most 3, and 3 unless it is set
proc fit::loop_jobs {} {
    if {![info exists ::env(LOOP_JOBS)]} {
        return 3
    }
    set value $::env(LOOP_JOBS)
    if {![string is integer -strict $value] || $value < 1} {
        error "fit::loop_jobs: LOOP_JOBS is '$value', not a count"
    }
    return [expr {min(3, $value)}]
}

proc fit::get {key} {
    variable setting
    return [dict get $setting $key]
}

# ------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------
# runs is a list of {name body} or {name {} folder deck log}. A body is
# written as a deck to the run folder; a run without one has its deck
# written already, in its own folder. Up to $jobs ngspice processes, one
# thread each, run at once. Once all have ended, every run with a body is
# checked here, and any error line, a failed measure or a missing count
# stops the bench, since its figures would be void. The others are
# checked by their own reader.
proc fit::batch {runs} {
    variable jobs
    variable running
    variable outcome
    set pending {}
    foreach run $runs {
        lassign $run name body folder deck log
        if {$body ne ""} {
            fit::write_deck $name $body
            lappend pending [list $name [fit::get folder] $name.sp $name.log]
        } else {
            lappend pending [list $name $folder $deck $log]
        }
    }
    set running 0
    array unset outcome
    set here [pwd]
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            lassign [lindex $pending 0] name folder deck log
            set pending [lrange $pending 1 end]
            cd $folder
            set channel [open |[list sh -c "exec ngspice -b $deck >$log 2>&1"] r]
            cd $here
            fconfigure $channel -blocking 0
            fileevent $channel readable [list fit::finished $channel $name]
            incr running
        }
        vwait fit::running
    }
    foreach run $runs {
        lassign $run name body
        if {$body ne ""} {
            fit::check $name
        } elseif {$outcome($name) ne "ok"} {
            error "ngspice run $name exited with an error; see [lindex $run 2]/[lindex $run 4]"
        }
    }
}

proc fit::finished {channel name} {
    variable running
    variable outcome
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set outcome($name) [expr {[catch {close $channel}] ? "exit" : "ok"}]
    incr running -1
}

proc fit::write_deck {name body} {
    set stream [open [file join [fit::get folder] $name.sp] w]
    puts $stream "* $name"
    puts $stream ".include [fit::get header]"
    puts $stream "* 10 Gohm from every node to ground, so the dynamic nodes of the"
    puts $stream "* TSPC dividers have an operating point"
    puts $stream ".option rshunt=1e10"
    puts $stream $body
    puts $stream ".end"
    close $stream
}

proc fit::check {name} {
    variable cpu
    variable outcome
    set log [file join [fit::get folder] $name.log]
    if {![file readable $log]} {
        error "ngspice run $name left no log"
    }
    set stream [open $log r]
    set text [read $stream]
    close $stream
    foreach pattern {{(?n)^\s*Error\M} {(?n)error:} {Timestep too small} {simulation\(s\) aborted} {(?n)failed!$} {no such vector}} {
        if {[regexp $pattern $text line]} {
            error "ngspice run $name failed ([string trim $line]); see $log"
        }
    }
    if {$outcome($name) ne "ok"} {
        error "ngspice run $name exited with an error; see $log"
    }
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> time]} {
        error "ngspice run $name printed no analysis time; see $log"
    }
    set fit::seconds($name) $time
    set cpu [expr {$cpu + $time}]
}

# Control block that runs the analysis, writes the named vectors and
# counts the time points
proc fit::control {name analysis vectors} {
    return [join [list \
        ".control" \
        "set num_threads=1" \
        $analysis \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set numdgt=12" \
        "wrdata $name.txt $vectors" \
        "rusage all" \
        "quit" \
        ".endc"] \n]
}

proc fit::data {name} {
    return [wave::read [file join [fit::get folder] $name.txt]]
}

# ------------------------------------------------------------------------
# Common deck parts
# ------------------------------------------------------------------------
proc fit::includes {{levels {vco lo_chain cutlo}}} {
    variable root
    set lines [list ".include [fit::get netlist]"]
    foreach level $levels {
        lappend lines ".include $root/spice/$level.spice"
    }
    return [join $lines \n]
}

proc fit::supplies {} {
    return [join [list \
        ".param vdd=[fit::get vdd] vdd_osc=[fit::get vdd_osc] vdd_cml=[fit::get vdd_cml]" \
        "vdd     vdd     0 {vdd}" \
        "vosc    vdd_osc 0 {vdd_osc}" \
        "vcml    vdd_cml 0 {vdd_cml}"] \n]
}

# Static control bits, each a level source, behind a resistance when one
# is given
proc fit::bits {prefix value count {resistance {}}} {
    if {$resistance ne ""
        && !([regexp -nocase {^([0-9.]+(e[-+]?[0-9]+)?)(k|meg|g)?$} $resistance -> mantissa]
             && [string is double -strict $mantissa] && $mantissa > 0)} {
        error "fit::bits: source resistance '$resistance' is not a positive number"
    }
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? "{vdd}" : "0"}]
        if {$resistance eq ""} {
            lappend lines "v$prefix$bit $prefix$bit 0 $level"
        } else {
            lappend lines "v$prefix$bit ${prefix}${bit}_source 0 $level"
            lappend lines "r$prefix$bit ${prefix}${bit}_source $prefix$bit $resistance"
        }
    }
    return [join $lines \n]
}

# The mixer's 200 fF a side and the feedback divider's input
proc fit::loads {} {
    return [join [list \
        "* mixer and divider loads" \
        "xmix_ip lo_ip 0 cap_cmim w=11.5u l=11.5u" \
        "xmix_in lo_in 0 cap_cmim w=11.5u l=11.5u" \
        "xmix_qp lo_qp 0 cap_cmim w=11.5u l=11.5u" \
        "xmix_qn lo_qn 0 cap_cmim w=11.5u l=11.5u" \
        "xclock  div_clk 0 cparasitic C=3f"] \n]
}

# Ports of a subcircuit in the netlist
proc fit::ports {cell} {
    set stream [open [fit::get netlist] r]
    set text [read $stream]
    close $stream
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "fit::ports: no subcircuit $cell in [fit::get netlist]"
    }
    return [string trim $ports]
}

# The detector, checked against the ports the deck expects
proc fit::detector {name ref div enable} {
    set ports [fit::ports pfd]
    if {$ports ne "vdd vss ref div en up upb dn dnb"} {
        error "fit::detector: the pfd's ports are '$ports'"
    }
    return "$name vdd 0 $ref $div $enable ${name}_up ${name}_upb ${name}_dn ${name}_dnb pfd"
}

# ------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------
# The oscillator with its bias and its real load, the LO chain, at one
# code and control voltage, for 6 ns from a start kick. vtune is held
# through the filter's R3 and C3 and the tank carries its wires, as in the
# whole netlist. The tail code is the second calibration's at the code
# unless one is given.
proc fit::oscillator_run {code tune {tail ""}} {
    if {$tail eq ""} {
        set tail [fit::tail $code]
    }
    set name [format "osc_%02d_%04.0f_t%02d" $code [expr {1000 * $tune}] $tail]
    return [list $name [fit::oscillator_deck $name $code $tune \
        "xr3 tune_source vtune 0 rppd w=1e-6 l=23.08e-6 m=1 b=0" 6n $tail]]
}

# Oscillator deck at a bank code and tail code, vtune fed from a source
# through the given network, run for the given length
proc fit::oscillator_deck {name code tune network length tail} {
    variable max_step
    return [join [list \
        [fit::includes {vco lo_chain}] \
        [fit::supplies] \
        "xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp viso bias" \
        "xvco vdd_osc vdd 0 tp tn vtune vvar0 vvar1 vvar2 viso bank0 bank1 bank2 bank3 bank4 bank5 tail0 tail1 tail2 tail3 tail4 tail5 ib_vco vdd clk amp_high vco" \
        "* detector clock held low: its comparator idles between decisions" \
        "vclk clk 0 0" \
        "xwamp amp_high 0 cparasitic C=5f" \
        "xlo vdd_cml vdd 0 tp tn lo_ip lo_in lo_qp lo_qn div_clk ib_div ib_bufi ib_bufq ib_cvi ib_cvq en_div lo_chain" \
        [fit::bits bank $code 6] \
        [fit::bits tail $tail 6] \
        "* dividers enabled after the operating point, as the sequencer does" \
        "ven_div en_div 0 pwl(0 0 1n 0 1.1n {vdd})" \
        "vtune tune_source 0 $tune" \
        $network \
        "xc3 vtune 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1" \
        "xwire_tp tp 0 cparasitic C=15f" \
        "xwire_tn tn 0 cparasitic C=15f" \
        [fit::loads] \
        "xsink_c ib_cp vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1" \
        "* start kick: 4 mA across the tank for 100 ps" \
        "ikick tp tn pulse(0 4m 10p 10p 10p 100p 1)" \
        [fit::control $name "tran 1p $length 0 $max_step" "v(tp) v(tn)"]] \n]
}

# Frequency of an oscillator run from 3 to 6 ns
proc fit::oscillator_frequency {name what} {
    set columns [fit::data $name]
    return [fit::tank_frequency $columns v(tp) v(tn) 3e-9 6e-9 $what]
}

# Frequency of the tank between start and stop, from rising zero
# crossings. A tank below 0.3 V differential peak is refused as not
# running.
proc fit::tank_frequency {columns plus minus start stop what} {
    set times [wave::column $columns time]
    set tank {}
    foreach high [wave::column $columns $plus] low [wave::column $columns $minus] {
        lappend tank [expr {$high - $low}]
    }
    lassign [wave::window $times $tank $start $stop] late_times late_tank
    set edges [wave::crossings $late_times $late_tank 0 rise]
    if {[llength $edges] < 3} {
        error "the oscillator ($what) gave [llength $edges] edges from $start to $stop s"
    }
    set amplitude [expr {[wave::peak_to_peak $late_tank] / 2}]
    if {$amplitude < 0.3} {
        error "the oscillator ($what) swings only [format %.3f $amplitude] V"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Runs the oscillator at a list of {code tune} points side by side, each
# on its code's second calibration, and returns a list of {code tune
# frequency}
proc fit::oscillator_points {points} {
    fit::ensure_ratios [lmap point $points {lindex $point 0}]
    set runs {}
    foreach point $points {
        lappend runs [fit::oscillator_run {*}$point]
    }
    fit::batch $runs
    set rows {}
    foreach point $points run $runs {
        lassign $point code tune
        lappend rows [list $code $tune [fit::oscillator_frequency [lindex $run 0] "code $code at $tune V"]]
    }
    return $rows
}

# ------------------------------------------------------------------------
# Short oscillator runs
# ------------------------------------------------------------------------
# The deck of oscillator_run for 1.55 ns, with vtune driven through 100 ohm
# in place of R3, and the frequency read from 0.55 ns on. Each point starts
# from its own operating point: a vtune step inside a run leaves the
# varactor gates about 8 ns to settle through their 80 um bias resistors,
# and reads a 50 mV step some 18% short. The frequency read early sits
# about 1.5 MHz under its value after 10 ns at every voltage, so a
# band's gain from two such runs is within about 4% of the settled one.
namespace eval fit {
    variable run_time   1.55e-9
    variable read_start 0.55e-9
}

proc fit::short_run {code tune length tail} {
    if {![string is double -strict $tune] || $tune < 0 || $tune > [fit::get vdd]} {
        error "fit::short_run: vtune '$tune' lies outside 0 to vdd"
    }
    set name [format "osc_%02d_%04.0f_t%02d" $code [expr {1000 * $tune}] $tail]
    return [list $name [fit::oscillator_deck $name $code $tune "rtune tune_source vtune 100" $length $tail]]
}

# Frequencies of a list of {code tune ?length? ?tail?} points, in the same
# order. A point with no tail code runs on its code's second calibration.
# Points measured once are kept and not run again.
proc fit::short_points {points} {
    variable measured
    variable run_time
    variable read_start
    set open {}
    foreach point $points {
        if {[lindex $point 3] eq ""} {
            lappend open [lindex $point 0]
        }
    }
    fit::ensure_ratios $open
    set runs {}
    set keys {}
    set lengths {}
    set wanted {}
    foreach point $points {
        lassign $point code tune length tail
        if {$length eq ""} {
            set length $run_time
        }
        if {$tail eq ""} {
            set tail [fit::tail $code]
        }
        set key [format "%d %.4f %d" $code $tune $tail]
        lappend wanted $key
        if {![info exists measured($key)] && [lsearch -exact $keys $key] < 0} {
            lappend runs [fit::short_run $code $tune $length $tail]
            lappend keys $key
            lappend lengths $length
        }
    }
    if {[llength $runs] > 0} {
        fit::batch $runs
    }
    foreach run $runs key $keys length $lengths {
        lassign $key code tune tail
        set measured($key) [fit::tank_frequency [fit::data [lindex $run 0]] v(tp) v(tn) \
            $read_start $length "code $code at $tune V, tail code $tail"]
    }
    return [lmap key $wanted {set measured($key)}]
}

proc fit::forget_points {} {
    variable measured
    array unset measured
}

# ------------------------------------------------------------------------
# Amplitude
# ------------------------------------------------------------------------
# The tank's swing at bank code 16 against the tail code, its ratio
# against the bank code at one tail code, and the detector's threshold,
# in the form the cold start's model comparator takes. The detector's
# input coupling settles for some 20 ns after the tank starts, and lowers
# the swing as it does: from a 10 ns run to a 40 ns one by 0.06% at tt and
# 0.7% at ss (tail code 38). Trap at 7 ps also reads the swing 0.5% low
# (tt, tail code 28, against the value that runs at 2, 3.5 and 5 ps
# extrapolate to). Every code that a calibration ends on, with the codes
# beside it, therefore comes from a 10 ns run at 7 ps, scaled by the
# ratio of one settled run (25 ns at 3.5 ps) to the 10 ns run at the first
# calibration's code. The settling's part of that ratio moved by under
# 0.1% from tail code 38 to 41 and to bank code 9 at ss. The coarse codes,
# which no calibration near the threshold ends on, and the ratio come from
# 4.5 ns runs at 7 ps as on the vco bench. In the ratio both errors cancel
# to within 0.1% at tt and 0.3% at ss.
namespace eval fit {
    variable amplitude        {}
    variable steady_run       {10e-9 7.5e-9 7e-12}
    variable settled_run      {25e-9 22.5e-9 3.5e-12}
    variable ratio_run        {4.5e-9 2e-9 7e-12}
    variable first_bank       16
    variable coarse_tails     {0 16 32 48 63}
    variable ratio_banks      {0 16 32 48 63}
    variable threshold_span   {0.55 0.85}
    variable threshold_trials 7
    variable threshold_step   10e-12
}

# The oscillator as on the vco bench (bias cell, the quadrature divider as
# the tank's load, the filter's cell on vtune) at vtune = vmid, where the
# pump holds it during a calibration
proc fit::swing_deck {name bank tail length step} {
    return [join [list \
        [fit::includes vco] \
        [fit::supplies] \
        [fit::bits bank $bank 6 1k] \
        [fit::bits tail $tail 6 1k] \
        "ven en_source 0 {vdd}" \
        "ren en_source en 1k" \
        "xbias vdd 0 en vmid vvar0 vvar1 vvar2 ib_vco ib_div vdd vdd vdd vdd vdd viso bias" \
        "etune tune_drive 0 vmid 0 1" \
        "xfilter 0 tune_drive vtune loop_filter" \
        "xvco vdd_osc vdd 0 tp tn vtune vvar0 vvar1 vvar2 viso bank0 bank1 bank2 bank3 bank4 bank5" \
        "+ tail0 tail1 tail2 tail3 tail4 tail5 ib_vco en clk amp_high vco" \
        "* detector clock held low: its comparator idles between decisions" \
        "vclk clk 0 0" \
        "xwamp amp_high 0 cparasitic C=5f" \
        "xwire_tp tp 0 cparasitic C=15f" \
        "xwire_tn tn 0 cparasitic C=15f" \
        "xdiv vdd_cml 0 tp tn div_ip div_in div_qp div_qn ib_div en div2_cml" \
        "xwire_ip div_ip 0 cparasitic C=30f" \
        "xwire_in div_in 0 cparasitic C=30f" \
        "xwire_qp div_qp 0 cparasitic C=30f" \
        "xwire_qn div_qn 0 cparasitic C=30f" \
        "* start kick: 4 mA across the tank for 100 ps" \
        "ikick tp tn pulse(0 4m 10p 10p 10p 100p 1)" \
        ".control" \
        "set num_threads=1" \
        "tran 1p $length 0 $step" \
        "let vdiff = v(tp) - v(tn)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set numdgt=12" \
        "wrdata $name.txt vdiff" \
        "rusage all" \
        "quit" \
        ".endc"] \n]
}

# kind is steady or settled (bank code 16 table) or ratio
proc fit::swing_run {kind bank tail} {
    set name [format "%s_%02d_%02d" $kind $bank $tail]
    lassign [fit::swing_timing $kind] length start step
    return [list $name [fit::swing_deck $name $bank $tail $length $step]]
}

proc fit::swing_timing {kind} {
    variable steady_run
    variable settled_run
    variable ratio_run
    switch -- $kind {
        steady  { return $steady_run }
        settled { return $settled_run }
        ratio   { return $ratio_run }
        default { error "fit::swing_timing: no run kind '$kind'" }
    }
}

# Differential peak of a run, the mean of its last two cycles
proc fit::swing_read {kind bank tail} {
    set name [format "%s_%02d_%02d" $kind $bank $tail]
    set columns [fit::data $name]
    set times [wave::column $columns time]
    set start [lindex [fit::swing_timing $kind] 1]
    return [dict get [vco_post::measure $times [wave::column $columns vdiff] $start [lindex $times end]] swing]
}

# Detector alone, driven by a differential sine at 3142.4 MHz about
# vdd_osc through 200 ohm a side, clocked at the reference rate. A
# bisection on the drive reads amp_high after the third decision of each
# trial, and the threshold is the mean of the swings of the last trials
# that read high and low.
proc fit::threshold_run {} {
    variable reference
    variable target
    variable threshold_span
    variable threshold_trials
    variable threshold_step
    set ports [fit::ports amp_detect]
    if {$ports ne "vdd_osc vdd vss tp tn clk en amp_high"} {
        error "fit::threshold_run: the detector's ports are '$ports'"
    }
    set period [expr {1.0 / $reference}]
    lassign $threshold_span low high
    set lines [list \
        [fit::includes {}] \
        [fit::supplies] \
        ".param drive = [expr {0.5 * ($low + $high)}]" \
        ".param start_level = 0.5" \
        "* The hold node and its filter start at the replica's level, as on the" \
        "* amp bench, since from the operating point they take some 100 ns to" \
        "* settle under the drive." \
        ".ic v(xdet.vdet)={start_level} v(xdet.gdet)={start_level}" \
        "ven en_source 0 {vdd}" \
        "ren en_source en 1k" \
        "vclk clk_source 0 pulse(0 {vdd} 8.4n 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
        "rclk clk_source clk 300" \
        "vdp drive_p 0 sin({vdd_osc} {drive/2} $target)" \
        "vdn drive_n 0 sin({vdd_osc} {-drive/2} $target)" \
        "rdp drive_p tp 200" \
        "rdn drive_n tn 200" \
        "xdet vdd_osc vdd 0 tp tn clk en amp_high amp_detect" \
        "* the logic's synchronizer and its route" \
        "xload amp_high 0 cparasitic C=10f" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let replica = v(xdet.vrep)" \
        "let held = v(xdet.vdet) + v(xdet.gdet)" \
        "set start = \"\$&replica\"" \
        "alterparam start_level = \$start" \
        "set low = $low" \
        "set high = $high" \
        "set swing_low = 0" \
        "set swing_high = 0" \
        "set trial = 0" \
        "while \$trial < $threshold_trials" \
        "  let middle = (\$low + \$high) / 2" \
        "  set middle = \"\$&middle\"" \
        "  alterparam drive = \$middle" \
        "  reset" \
        "  tran 10p 34.5n 0 $threshold_step" \
        "  let vdiff = v(tp) - v(tn)" \
        "  meas tran swing max vdiff from=24.5n to=34.5n" \
        "  meas tran decision find v(amp_high) at=34.5n" \
        "  if decision > [expr {0.5 * [fit::get vdd]}]" \
        "    set high = \"\$middle\"" \
        "    set swing_high = \"\$&swing\"" \
        "  else" \
        "    set low = \"\$middle\"" \
        "    set swing_low = \"\$&swing\"" \
        "  end" \
        "  let next = \$trial + 1" \
        "  set trial = \"\$&next\"" \
        "end" \
        "let threshold_low = \$swing_low" \
        "let threshold_high = \$swing_high" \
        "print threshold_low threshold_high" \
        "rusage all" \
        "quit" \
        ".endc"]
    return [list threshold [join $lines \n]]
}

# Threshold from the bisection's last swings, and the run's elapsed time.
# A drive range whose trials all read the same way holds no threshold.
proc fit::threshold_parse {text} {
    variable threshold_span
    set low [fit::printed $text threshold_low]
    set high [fit::printed $text threshold_high]
    if {$low == 0 || $high == 0} {
        error "fit::threshold_parse: every trial of the detector from [join $threshold_span { to }] V read [expr {$low == 0 ? "high" : "low"}]"
    }
    if {![regexp {Total elapsed time \(seconds\) = (\S+)} $text -> elapsed] || ![string is double -strict $elapsed]} {
        error "fit::threshold_parse: the threshold run printed no elapsed time"
    }
    return [dict create threshold [expr {0.5 * ($low + $high)}] elapsed $elapsed]
}

# ngspice's analysis time counts the last of the bisection's transients
# alone, so the run counts its whole elapsed time
proc fit::threshold_read {} {
    variable cpu
    set parsed [fit::threshold_parse [fit::log_text threshold]]
    set cpu [expr {$cpu + [dict get $parsed elapsed] - $fit::seconds(threshold)}]
    set fit::seconds(threshold) [dict get $parsed elapsed]
    return [dict get $parsed threshold]
}

# A dict of code to value as rows of {code value} in ascending code
proc fit::table_rows {table} {
    return [lsort -real -index 0 [lmap code [dict keys $table] {list $code [dict get $table $code]}]]
}

# Swing at a tail code and bank code, linear between the measured codes
proc fit::swing_at {tail bank {scale 1.0}} {
    variable amplitude
    set tails [fit::table_rows [dict get $amplitude tails]]
    set ratios [fit::table_rows [dict get $amplitude ratios]]
    return [expr {$scale * [fit::interpolate $tails $tail] * [fit::interpolate $ratios $bank]}]
}

# The logic's calibration on the fitted swing: from the top bit down each
# trial sets its bit, and a swing above the threshold (amp_high) clears
# it. Code 0, which no trial reads, is an error when it still reads high,
# and so is code 63. Returns {code failed}.
proc fit::calibrate {bank {scale 1.0}} {
    variable amplitude
    set threshold [dict get $amplitude threshold]
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set code [expr {$code | (1 << $bit)}]
        if {[fit::swing_at $code $bank $scale] > $threshold} {
            set code [expr {$code & ~(1 << $bit)}]
        }
    }
    set failed [expr {$code == 63 || ($code == 0 && [fit::swing_at 0 $bank $scale] > $threshold)}]
    return [list $code $failed]
}

# Fractional code at which the swing at bank code 16 first exceeds the
# threshold, linear between the measured codes; 0 or 63 where it never
# crosses
proc fit::crossing {tails threshold} {
    set rows [fit::table_rows $tails]
    if {[lindex $rows 0 1] > $threshold} {
        return 0
    }
    foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
        lassign $left c0 s0
        lassign $right c1 s1
        if {$s1 > $threshold} {
            return [expr {$c0 + ($threshold - $s0) / ($s1 - $s0) * ($c1 - $c0)}]
        }
    }
    return 63
}

# The first calibration: the threshold and the swing at bank code 16 at
# the coarse codes, beside the given runs of the same batch, then the four
# codes about the estimated crossing and the ratio's first bank codes at
# the code below it. The code the calibration ends on and its neighbours
# must all be measured, or more are run.
proc fit::amplitude_runs {others} {
    variable amplitude
    variable first_bank
    variable coarse_tails
    variable ratio_banks
    set amplitude [dict create threshold {} tails {} steady {} scale 1.0 ratios {} ratio_tail {} references {} \
        first {} cpu 0.0]
    set runs [concat $others [list [fit::threshold_run]]]
    set names [list threshold]
    foreach tail $coarse_tails {
        lappend runs [fit::swing_run ratio $first_bank $tail]
        lappend names [lindex $runs end 0]
    }
    fit::batch $runs
    dict set amplitude threshold [fit::threshold_read]
    foreach tail $coarse_tails {
        dict set amplitude tails $tail [fit::swing_read ratio $first_bank $tail]
    }

    # four codes about the crossing, and the ratio at the code below it
    set crossing [fit::crossing [dict get $amplitude tails] [dict get $amplitude threshold]]
    set below [expr {min(63, max(1, int(floor($crossing))))}]
    dict set amplitude ratio_tail $below
    set dense {}
    for {set tail [expr {$below - 1}]} {$tail <= min(63, $below + 2)} {incr tail} {
        lappend dense $tail
    }
    set runs [lmap tail $dense {fit::swing_run steady $first_bank $tail}]
    foreach bank $ratio_banks {
        if {$bank != $first_bank || $below ni $coarse_tails} {
            lappend runs [fit::swing_run ratio $bank $below]
        }
    }
    lappend names {*}[lmap run $runs {lindex $run 0}]
    fit::batch $runs
    fit::steady_store $dense
    fit::ratio_store $ratio_banks
    fit::amplitude_cpu $names
    fit::cover [list $first_bank]

    # settled run at the first calibration's code
    set code [lindex [fit::calibrate $first_bank] 0]
    set run [fit::swing_run settled $first_bank $code]
    fit::batch [list $run]
    fit::amplitude_cpu [list [lindex $run 0]]
    set steady [fit::swing_read steady $first_bank $code]
    if {$steady <= 0} {
        error "fit::amplitude_runs: the tank at bank code $first_bank, tail code $code does not swing"
    }
    dict set amplitude settled [list $code [fit::swing_read settled $first_bank $code] $steady]
    fit::settle_scale [expr {[fit::swing_read settled $first_bank $code] / $steady}]
    fit::cover [list $first_bank]
    dict set amplitude first [lindex [fit::calibrate $first_bank] 0]
}

# Swings of steady runs at bank code 16, scaled to the settled run, in
# place of any quicker reading
proc fit::steady_store {tails} {
    variable amplitude
    variable first_bank
    foreach tail $tails {
        dict set amplitude tails $tail [expr {[dict get $amplitude scale] * [fit::swing_read steady $first_bank $tail]}]
        dict lappend amplitude steady $tail
    }
}

# Scales every steady swing by the settled run's ratio to its steady run
proc fit::settle_scale {scale} {
    variable amplitude
    set old [dict get $amplitude scale]
    foreach tail [dict get $amplitude steady] {
        dict set amplitude tails $tail [expr {[dict get $amplitude tails $tail] * $scale / $old}]
    }
    dict set amplitude scale $scale
}

# Every code that a calibration at one of the bank codes ends on must have
# a steady run at bank code 16, and so must the code above it (and at bank
# code 16 itself the codes beside those), so that the ending lies between
# steady points. Runs what is missing until nothing is.
proc fit::cover {banks} {
    variable amplitude
    variable first_bank
    for {set round 0} {1} {incr round} {
        set missing {}
        foreach bank $banks {
            set code [lindex [fit::calibrate $bank] 0]
            set wanted [list $code [expr {$code + 1}]]
            if {$bank == $first_bank} {
                lappend wanted [expr {$code - 1}] [expr {$code + 2}]
            }
            foreach tail $wanted {
                if {$tail >= 0 && $tail <= 63 && $tail ni [dict get $amplitude steady] && $tail ni $missing} {
                    lappend missing $tail
                }
            }
        }
        if {[llength $missing] == 0} {
            return
        }
        if {$round == 3} {
            error "fit::cover: the calibrations still end beside unmeasured codes [join $missing {, }]"
        }
        set runs [lmap tail $missing {fit::swing_run steady $first_bank $tail}]
        fit::batch $runs
        fit::steady_store $missing
        fit::amplitude_cpu [lmap run $runs {lindex $run 0}]
    }
}

proc fit::amplitude_cpu {names} {
    variable amplitude
    set total [dict get $amplitude cpu]
    foreach name $names {
        set total [expr {$total + $fit::seconds($name)}]
    }
    dict set amplitude cpu $total
}

# Ratios of the ratio runs at the given bank codes to the run at bank
# code 16
proc fit::ratio_store {banks} {
    variable amplitude
    variable first_bank
    set tail [dict get $amplitude ratio_tail]
    if {![dict exists $amplitude references $first_bank]} {
        dict set amplitude references $first_bank [fit::swing_read ratio $first_bank $tail]
    }
    set reference [dict get $amplitude references $first_bank]
    if {$reference <= 0} {
        error "fit::ratio_store: the tank at bank code $first_bank, tail code $tail does not swing"
    }
    foreach bank $banks {
        set swing [fit::swing_read ratio $bank $tail]
        dict set amplitude references $bank $swing
        dict set amplitude ratios $bank [expr {$swing / $reference}]
    }
}

# Measures the ratio at every bank code of the list that has none yet
proc fit::ensure_ratios {banks} {
    variable amplitude
    if {$amplitude eq ""} {
        error "fit::ensure_ratios: no amplitude fit"
    }
    set missing {}
    foreach bank [lsort -integer -unique $banks] {
        if {![dict exists $amplitude ratios $bank]} {
            lappend missing $bank
        }
    }
    if {[llength $missing] == 0} {
        return
    }
    set runs [lmap bank $missing {fit::swing_run ratio $bank [dict get $amplitude ratio_tail]}]
    fit::batch $runs
    fit::ratio_store $missing
    fit::amplitude_cpu [lmap run $runs {lindex $run 0}]
    fit::cover $missing
}

# The first calibration's code, at bank code 16
proc fit::tail_first {} {
    variable amplitude
    if {$amplitude eq "" || [dict get $amplitude first] eq ""} {
        error "fit::tail_first: no amplitude fit"
    }
    return [dict get $amplitude first]
}

# The second calibration's code at a bank code, which must have a
# measured ratio
proc fit::tail {code} {
    variable amplitude
    if {$amplitude eq ""} {
        error "fit::tail: no amplitude fit"
    }
    if {![dict exists $amplitude ratios $code]} {
        error "fit::tail: no swing ratio at bank code $code"
    }
    return [lindex [fit::calibrate $code] 0]
}

# The fit as parameter file fields
proc fit::amplitude_fields {} {
    variable amplitude
    set fields [dict create amp_threshold_v [dict get $amplitude threshold]]
    foreach {table codes values} {tails amp_tail_codes amp_tail_swing_v ratios amp_bank_codes amp_bank_ratio} {
        set rows [fit::table_rows [dict get $amplitude $table]]
        dict set fields $codes [lmap row $rows {lindex $row 0}]
        dict set fields $values [lmap row $rows {lindex $row 1}]
    }
    dict set fields amp_ratio_tail [dict get $amplitude ratio_tail]
    dict set fields amp_settle_scale [dict get $amplitude scale]
    dict set fields tail_first [dict get $amplitude first]
    return $fields
}

# ------------------------------------------------------------------------
# Whole-bank fit
# ------------------------------------------------------------------------


# f(code, v) = fmax / sqrt(1 + a code + b (v - vmid)), so 1/f^2 is linear
# in code and v: least squares of 1/f^2 = c0 + c1 code + c2 (v - vmid).
proc fit::whole_bank {rows vmid} {
    if {[llength $rows] < 3} {
        error "fit::whole_bank: fewer than three points"
    }
    set matrix {}
    set values {}
    foreach row $rows {
        lassign $row code tune frequency
        lappend matrix [list 1.0 $code [expr {$tune - $vmid}]]
        lappend values [expr {1.0 / ($frequency * $frequency)}]
    }
    lassign [fit::least_squares $matrix $values] c0 c1 c2
    if {$c0 <= 0} {
        error "fit::whole_bank: the fit gives no highest frequency"
    }
    return [dict create fmax [expr {1.0 / sqrt($c0)}] a [expr {$c1 / $c0}] b [expr {$c2 / $c0}]]
}

proc fit::bank_frequency {bank code tune vmid} {
    set x [expr {1.0 + [dict get $bank a] * $code + [dict get $bank b] * ($tune - $vmid)}]
    if {$x <= 0} {
        error "fit::bank_frequency: the whole-bank fit fails at code $code and $tune V"
    }
    return [expr {[dict get $bank fmax] / sqrt($x)}]
}

# Codes that the whole-bank fit puts on the target inside the window,
# and the code that the search leaves (the highest code at or above the
# target at vmid, since more capacitance lowers the frequency)
proc fit::predicted_bands {bank vmid low high} {
    variable target
    set bands {}
    set search 0
    for {set code 0} {$code < 64} {incr code} {
        set f_low [fit::bank_frequency $bank $code $low $vmid]
        set f_high [fit::bank_frequency $bank $code $high $vmid]
        if {min($f_low, $f_high) <= $target && max($f_low, $f_high) >= $target} {
            lappend bands $code
        }
        if {[fit::bank_frequency $bank $code $vmid $vmid] >= $target} {
            set search $code
        }
    }
    if {[llength $bands] == 0} {
        error "fit::predicted_bands: no code holds [expr {$target / 1e6}] MHz inside the window"
    }
    return [list $bands $search]
}

# ------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------
# Solves the normal equations of matrix x = values by Gauss-Jordan
proc fit::least_squares {matrix values} {
    set width [llength [lindex $matrix 0]]
    if {[llength $matrix] < $width} {
        error "fit::least_squares: fewer rows than unknowns"
    }
    set system {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach row $matrix {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $matrix value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line $sum
        lappend system $line
    }
    for {set column 0} {$column < $width} {incr column} {
        set pivot [lindex $system $column $column]
        set scale 0.0
        foreach line $system {
            set scale [expr {max($scale, abs([lindex $line $column]))}]
        }
        if {abs($pivot) <= 1e-12 * $scale || $scale == 0} {
            error "fit::least_squares: the fit is singular"
        }
        for {set row 0} {$row < $width} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $system $row $column] / $pivot}]
            for {set k 0} {$k <= $width} {incr k} {
                lset system $row $k [expr {[lindex $system $row $k] - $factor * [lindex $system $column $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $width} {incr row} {
        lappend result [expr {[lindex $system $row $width] / [lindex $system $row $row]}]
    }
    return $result
}

# f = f0 + k1 (v - v0) + k2 (v - v0)^2 through rows of {code tune frequency}
proc fit::band {rows v0} {
    set matrix {}
    set values {}
    foreach row $rows {
        lassign $row code tune frequency
        set x [expr {$tune - $v0}]
        lappend matrix [list 1.0 $x [expr {$x * $x}]]
        lappend values $frequency
    }
    lassign [fit::least_squares $matrix $values] f0 k1 k2
    return [dict create code [lindex $rows 0 0] f0 $f0 k1 $k1 k2 $k2 v0 $v0]
}

proc fit::band_frequency {band tune} {
    set x [expr {$tune - [dict get $band v0]}]
    return [expr {[dict get $band f0] + [dict get $band k1] * $x + [dict get $band k2] * $x * $x}]
}

# Control voltage where a band's curve meets frequency, the root nearest
# v0 in the form that stays exact as k2 goes to zero; empty where the
# curve never reaches it
proc fit::band_voltage {band frequency} {
    dict with band {}
    set c [expr {$f0 - $frequency}]
    set discriminant [expr {$k1 * $k1 - 4.0 * $k2 * $c}]
    if {$discriminant < 0} {
        return {}
    }
    set denominator [expr {-$k1 - ($k1 < 0 ? -1.0 : 1.0) * sqrt($discriminant)}]
    if {$denominator == 0} {
        return {}
    }
    return [expr {$v0 + 2.0 * $c / $denominator}]
}

# Gain (Hz/V) of a band at a control voltage
proc fit::band_gain {band tune} {
    return [expr {[dict get $band k1] + 2.0 * [dict get $band k2] * ($tune - [dict get $band v0])}]
}

# ------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------
namespace eval fit {
    variable half_span 0.025
    variable centred   0.010
}

# Prior of the bank from code 0 at vmid and code 31 at vmid and both ends
# of the window: 1/f^2 at code 31 as a quadratic in v, moved by a constant
# step a code. rows is a list of {code tune frequency}.
proc fit::prior {rows vmid} {
    set middle {}
    set shape {}
    foreach row $rows {
        lassign $row code tune frequency
        set inverse [expr {1.0 / ($frequency * $frequency)}]
        if {$code == 31} {
            lappend shape [list 1.0 [expr {$tune - $vmid}] [expr {($tune - $vmid) ** 2}]] $inverse
        }
        if {abs($tune - $vmid) < 1e-6} {
            dict set middle $code $inverse
        }
    }
    if {[llength $shape] != 6 || ![dict exists $middle 0] || ![dict exists $middle 31]} {
        error "fit::prior: needs code 0 at vmid and code 31 at three voltages"
    }
    set matrix {}
    set values {}
    foreach {line value} $shape {
        lappend matrix $line
        lappend values $value
    }
    lassign [fit::least_squares $matrix $values] q0 q1 q2
    set step [expr {([dict get $middle 31] - [dict get $middle 0]) / 31.0}]
    if {$step <= 0} {
        error "fit::prior: code 31 is not below code 0 in frequency"
    }
    return [dict create q0 $q0 q1 $q1 q2 $q2 step $step vmid $vmid]
}

proc fit::prior_frequency {prior code tune} {
    dict with prior {}
    set x [expr {$tune - $vmid}]
    set inverse [expr {$q0 + $q1 * $x + $q2 * $x * $x + $step * ($code - 31)}]
    if {$inverse <= 0} {
        error "fit::prior_frequency: no frequency at code $code and $tune V"
    }
    return [expr {1.0 / sqrt($inverse)}]
}

# Control voltage where the prior puts a code on the target, by bisection
# between low and high; empty where the target lies outside
proc fit::prior_voltage {prior code low high} {
    variable target
    set f_low [expr {[fit::prior_frequency $prior $code $low] - $target}]
    set f_high [expr {[fit::prior_frequency $prior $code $high] - $target}]
    if {$f_low * $f_high > 0} {
        return {}
    }
    for {set k 0} {$k < 40} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [expr {[fit::prior_frequency $prior $code $middle] - $target}]
        if {$f_middle * $f_low > 0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# A band from the two points at centre minus and plus half_span and one
# more point of the same code: f0 + k1 (v - v0) + k2 (v - v0)^2 with v0 the
# centre, so k1 is the slope between the pair. The lock voltage is where
# the line through the pair meets the target, and the gain is that slope.
proc fit::pair_band {code centre below above third} {
    variable half_span
    variable target
    lassign $third v3 f3
    set k1 [expr {($above - $below) / (2 * $half_span)}]
    set mean [expr {0.5 * ($above + $below)}]
    set d [expr {$v3 - $centre}]
    if {abs($d) <= 1.5 * $half_span} {
        error "fit::pair_band: code $code's third point at $v3 V lies inside its pair"
    }
    set k2 [expr {($f3 - $mean - $k1 * $d) / ($d * $d - $half_span * $half_span)}]
    if {$k1 <= 0} {
        error "fit::pair_band: code $code falls from [format %.4f [expr {$centre - $half_span}]] V to [format %.4f [expr {$centre + $half_span}]] V"
    }
    set band [dict create code $code f0 [expr {$mean - $k2 * $half_span * $half_span}] k1 $k1 k2 $k2 v0 $centre]
    set tune [expr {$centre + ($target - $mean) / $k1}]
    return [dict merge $band [dict create v_lock $tune gain $k1]]
}

# Every band of the bank. measure is a command that takes a list of
# {code tune} points and returns their frequencies. Each code beyond the
# first and last that the prior predicts is tried at the one window end
# that decides it, and the range widens while the codes hold the target.
# Every band is then measured at 0 V, both window ends and vdd, and at
# its lock voltage less and plus half_span, which are moved and measured
# again while the lock voltage lies more than centred from their centre.
# The pairs go in waves from the middle band outwards, so that each
# centre is predicted from its measured neighbours.
# Returns a dict of bands (each a pair_band dict with its curve), search,
# least and most.
proc fit::survey {measure prior} {
    variable target
    variable margin
    variable half_span
    variable centred
    set vdd [fit::get vdd]
    set low $margin
    set high [expr {$vdd - $margin}]
    set vmid [dict get $prior vmid]

    # frequency rises with vtune: a code holds the target when it lies
    # between its frequencies at the window's ends
    set guesses [dict create]
    for {set code 0} {$code < 64} {incr code} {
        set tune [fit::prior_voltage $prior $code $low $high]
        if {$tune ne ""} {
            dict set guesses $code $tune
        }
    }
    if {[dict size $guesses] == 0} {
        error "fit::survey: the prior puts no code on [expr {$target / 1e6}] MHz inside the window"
    }
    set codes [lsort -integer [dict keys $guesses]]
    set first [lindex $codes 0]
    set last [lindex $codes end]

    # window ends, widened outwards
    set ends [dict create]
    set points {}
    for {set code $first} {$code <= $last} {incr code} {
        lappend points [list $code $low] [list $code $high]
    }
    if {$first > 0} {
        lappend points [list [expr {$first - 1}] $low]
    }
    if {$last < 63} {
        lappend points [list [expr {$last + 1}] $high]
    }
    while {[llength $points] > 0} {
        foreach point $points frequency [fit::measured $measure $points] {
            dict set ends [lindex $point 0] [lindex $point 1] $frequency
        }
        set points {}
        set held [fit::held $ends $low $high]
        if {[llength $held] == 0} {
            error "fit::survey: no measured code holds [expr {$target / 1e6}] MHz inside the window"
        }
        set first [lindex $held 0]
        set last [lindex $held end]
        foreach code [list $first $last] {
            foreach tune [list $low $high] {
                if {![dict exists $ends $code $tune]} {
                    lappend points [list $code $tune]
                }
            }
        }
        if {$first > 0 && ![dict exists $ends [expr {$first - 1}]]} {
            lappend points [list [expr {$first - 1}] $low]
        }
        if {$last < 63 && ![dict exists $ends [expr {$last + 1}]]} {
            lappend points [list [expr {$last + 1}] $high]
        }
    }
    for {set code $first} {$code <= $last} {incr code} {
        if {[lsearch -exact -integer $held $code] < 0} {
            error "fit::survey: code $code does not hold the target between bands $first and $last"
        }
    }

    # rails, then the pair about each lock voltage in waves outward from
    # the middle band, each centre predicted from the codes measured before
    set middle [expr {($first + $last) / 2}]
    set results [dict create]
    set open [dict create]
    set rails {}
    for {set code $first} {$code <= $last} {incr code} {
        dict set results $code curve [dict get $ends $code]
        dict set open $code 0
        lappend rails [list $code 0.0] [list $code $vdd]
    }
    set wave [list $middle]
    while {[dict size $open] > 0} {
        set pairs {}
        set centres [dict create]
        foreach code $wave {
            if {[dict exists $results $code band] && [fit::bracketed [dict get $results $code curve] [dict get $results $code band]]} {
                set centre [dict get $results $code band v_lock]
            } elseif {[dict size [dict filter $results script {key value} {dict exists $value band}]] > 0} {
                set centre [fit::shared_lock $code $middle $results $low $high]
            } elseif {[dict exists $guesses $code]} {
                set centre [dict get $guesses $code]
            } else {
                set centre [fit::end_crossing [dict get $ends $code] $low $high]
            }
            set centre [fit::pair_centre $centre $vdd]
            dict set centres $code $centre
            lappend pairs [list $code [expr {$centre - $half_span}]] [list $code [expr {$centre + $half_span}]]
        }
        set values [fit::measured $measure [concat $rails $pairs]]
        foreach point $rails frequency [lrange $values 0 [llength $rails]-1] {
            dict set results [lindex $point 0] curve [lindex $point 1] $frequency
        }
        set index [llength $rails]
        set rails {}
        foreach {below_point above_point} $pairs {
            set code [lindex $below_point 0]
            set below [lindex $values $index]
            set above [lindex $values [expr {$index + 1}]]
            incr index 2
            set centre [dict get $centres $code]
            dict set results $code curve [lindex $below_point 1] $below
            dict set results $code curve [lindex $above_point 1] $above
            set band [fit::pair_band $code $centre $below $above [fit::third_point [dict get $ends $code] $centre]]
            dict set results $code band $band
            if {abs([dict get $band v_lock] - $centre) <= $centred} {
                dict unset open $code
            } elseif {[dict incr open $code] == 4} {
                error "fit::survey: the lock voltage of code $code moved again after four measurements"
            }
        }

        # the open codes already measured or beside a measured one
        set wave {}
        foreach code [dict keys $open] {
            foreach near [list $code [expr {$code - 1}] [expr {$code + 1}]] {
                if {[dict exists $results $near band]} {
                    lappend wave $code
                    break
                }
            }
        }
    }

    # bands in code order with their curves
    set bands {}
    for {set code $first} {$code <= $last} {incr code} {
        set curve [dict merge [dict get $ends $code] [dict get $results $code curve]]
        set pairs [lsort -real -index 0 [lmap tune [dict keys $curve] {list $tune [dict get $curve $tune]}]]
        lappend bands [dict merge [dict get $results $code band] [dict create curve $pairs]]
    }
    set search {}
    foreach band $bands {
        if {[dict get $band v_lock] <= $vmid} {
            set search [dict get $band code]
        }
    }
    if {$search eq ""} {
        error "fit::survey: no band reaches the target at vmid ([format %.4f $vmid] V) or below"
    }
    return [dict create bands $bands search $search first $first last $last]
}

# A measure command's answer, checked
proc fit::measured {measure points} {
    set values [{*}$measure $points]
    if {[llength $values] != [llength $points]} {
        error "fit::measured: [llength $values] frequencies for [llength $points] points"
    }
    foreach value $values point $points {
        if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
            error "fit::measured: code [lindex $point 0] at [lindex $point 1] V gave '$value'"
        }
    }
    return $values
}

# Codes whose window ends bracket the target, from a dict code -> tune ->
# frequency. A code measured at one end only holds when that end alone
# cannot rule it out, so it is measured at the other before it counts.
proc fit::held {ends low high} {
    variable target
    set held {}
    foreach code [lsort -integer [dict keys $ends]] {
        set values [dict get $ends $code]
        if {[dict exists $values $low] && [dict get $values $low] > $target} continue
        if {[dict exists $values $high] && [dict get $values $high] < $target} continue
        lappend held $code
    }
    return $held
}

# Where the line through the window's ends meets the target
proc fit::end_crossing {values low high} {
    variable target
    set f_low [dict get $values $low]
    set f_high [dict get $values $high]
    if {$f_high <= $f_low} {
        error "fit::end_crossing: the frequency does not rise across the window"
    }
    return [expr {$low + ($target - $f_low) * ($high - $low) / ($f_high - $f_low)}]
}

# Whether a band's own pair brackets the target
proc fit::bracketed {curve band} {
    variable target
    variable half_span
    set centre [dict get $band v0]
    set below [dict get $curve [expr {$centre - $half_span}]]
    set above [dict get $curve [expr {$centre + $half_span}]]
    return [expr {($below - $target) * ($above - $target) <= 0}]
}

# Lock voltage of a code predicted from the codes measured so far within
# two of it. The
# bank adds capacitance, so 1/f^2 = A(code) + G(v) with G shared by every
# code; A comes from each code's window ends against the reference code's.
# Every measured point gives a sample of G, and the code's target on G is
# read off the line through the two samples nearest a first estimate.
# results is a dict code -> {curve {tune frequency ...} ?band ...?}.
proc fit::shared_lock {code reference results low high} {
    variable target
    set offsets [dict create]
    dict for {other entry} $results {
        set curve [dict get $entry curve]
        set base [dict get $results $reference curve]
        set offset 0.0
        foreach end [list $low $high] {
            set offset [expr {$offset + 0.5 * (1.0 / [dict get $curve $end] ** 2 - 1.0 / [dict get $base $end] ** 2)}]
        }
        dict set offsets $other $offset
    }
    set samples {}
    dict for {other entry} $results {
        if {$other != $code && (![dict exists $entry band] || abs($other - $code) > 2)} continue
        dict for {tune frequency} [dict get $entry curve] {
            lappend samples [list $tune [expr {1.0 / $frequency ** 2 - [dict get $offsets $other]}]]
        }
    }
    set samples [lsort -real -index 0 $samples]
    set goal [expr {1.0 / $target ** 2 - [dict get $offsets $code]}]

    # first estimate inside the bracket, then the nearest two samples
    set estimate {}
    foreach left [lrange $samples 0 end-1] right [lrange $samples 1 end] {
        lassign $left v0 g0
        lassign $right v1 g1
        if {$v1 - $v0 > 1e-4 && ($g0 - $goal) * ($g1 - $goal) <= 0} {
            set estimate [expr {$v0 + ($goal - $g0) * ($v1 - $v0) / ($g1 - $g0)}]
            break
        }
    }
    if {$estimate eq ""} {
        error "fit::shared_lock: no measured samples bracket code $code's target"
    }
    set nearest [lsort -real -index 2 [lmap sample $samples {list {*}$sample [expr {abs([lindex $sample 0] - $estimate)}]}]]
    lassign [lindex $nearest 0] v0 g0
    foreach sample [lrange $nearest 1 end] {
        lassign $sample v1 g1
        if {abs($v1 - $v0) > 1e-4 && $g1 != $g0} {
            return [expr {$v0 + ($goal - $g0) * ($v1 - $v0) / ($g1 - $g0)}]
        }
    }
    return $estimate
}

# A pair's centre, kept so that both points lie between 0 and vdd
proc fit::pair_centre {tune vdd} {
    variable half_span
    return [expr {min(max($tune, $half_span), $vdd - $half_span)}]
}

# The window end farther from the centre, as {tune frequency}
proc fit::third_point {values centre} {
    set tunes [lsort -real [dict keys $values]]
    set farther [expr {abs([lindex $tunes 0] - $centre) > abs([lindex $tunes end] - $centre) ? [lindex $tunes 0] : [lindex $tunes end]}]
    return [list $farther [dict get $values $farther]]
}

# ------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------
# The filter's elements as written in its schematic netlist, each a list of
# {name kind from to model parameters}. kind is r or c; from and to name
# the filter's nodes (in, zero, vtune, vss), with zero the one inner node.
proc fit::filter_elements {} {
    set stream [open [fit::get netlist] r]
    set text [read $stream]
    close $stream
    set ports {}
    set body {}
    foreach line [split $text \n] {
        if {$ports eq "" && [regexp {^\.subckt\s+loop_filter\s+(.*)$} $line -> ports]} {
            continue
        }
        if {$ports ne ""} {
            if {[regexp {^\.ends} $line]} break
            lappend body $line
        }
    }
    if {$ports eq ""} {
        error "fit::filter_elements: no subcircuit loop_filter in [fit::get netlist]"
    }
    if {[string trim $ports] ne "vss in vtune"} {
        error "fit::filter_elements: the loop filter's ports are '[string trim $ports]'"
    }
    set elements {}
    foreach line $body {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} continue
        set fields [regexp -all -inline {\S+} $line]
        set first [lsearch -glob $fields *=*]
        if {$first < 3} {
            error "fit::filter_elements: cannot read '$line'"
        }
        set model [lindex $fields [expr {$first - 1}]]
        set nodes [lrange $fields 1 [expr {$first - 2}]]
        switch -- $model {
            rppd - rhigh - rsil { set kind r }
            cap_cmim - cparasitic { set kind c }
            default {
                error "fit::filter_elements: no rule for '$model' in '$line'"
            }
        }
        set nodes [lmap node $nodes {expr {$node in {vss in vtune} ? $node : "zero"}}]
        lappend elements [list [string tolower [lindex $fields 0]] $kind [lindex $nodes 0] [lindex $nodes 1] \
            $model [lrange $fields [expr {$first - 1}] end] [lrange $nodes 2 end]]
    }
    return $elements
}

# Deck lines that put each filter element on its own source, vmid on both
# ends of a resistor and an AC volt on one
proc fit::filter_lines {elements} {
    set lines {}
    foreach element $elements {
        lassign $element name kind from to model text extra
        set body [lmap node $extra {expr {0}}]
        if {$kind eq "r"} {
            lappend lines "vf_$name f_${name}_a 0 dc {vdd/2} ac 1"
            lappend lines "vg_$name f_${name}_b 0 dc {vdd/2}"
            lappend lines "xf_$name f_${name}_a f_${name}_b $body [lrange $text 0 end]"
        } else {
            lappend lines "vf_$name f_${name}_a 0 dc {vdd/2} ac 1"
            lappend lines "xf_$name f_${name}_a 0 $body [lrange $text 0 end]"
        }
    }
    return [join $lines \n]
}

# Filter values from the AC currents: each element is sorted by the nodes
# it joins, so wire estimates fold into the capacitor they sit beside.
# values is a dict of element name to ohms or farads.
proc fit::filter_values {elements values} {
    set filter [dict create r1 0.0 c1 0.0 c2 0.0 r3 0.0 c3 0.0]
    foreach element $elements {
        lassign $element name kind from to
        set pair [lsort [list $from $to]]
        set value [dict get $values $name]
        switch -- "$kind $pair" {
            "r in zero"   { set key r1 }
            "r in vtune"  { set key r3 }
            "c vss zero"  { set key c1 }
            "c in vss"    { set key c2 }
            "c vss vtune" { set key c3 }
            default {
                error "fit::filter_values: $name ($kind from $from to $to) has no place in the loop filter"
            }
        }
        if {$kind eq "r" && [dict get $filter $key] != 0} {
            error "fit::filter_values: two resistors in the place of $key"
        }
        dict set filter $key [expr {[dict get $filter $key] + $value}]
    }
    dict for {key value} $filter {
        if {$value <= 0} {
            error "fit::filter_values: the loop filter has no $key"
        }
    }
    return $filter
}

# Wire estimates of the top level on the pump output and vtune
proc fit::top_wires {} {
    variable root
    set stream [open [file join $root spice cutlo.spice] r]
    set text [read $stream]
    close $stream
    set wires [dict create c2 0.0 c3 0.0]
    foreach {node key} {cp_out c2 vtune c3} {
        foreach {-> size unit} [regexp -all -inline -line "^x\\w+\\s+$node\\s+vss\\s+cparasitic\\s+C=(\[0-9.\]+)(\[fp\])" $text] {
            set scale [expr {$unit eq "f" ? 1e-15 : 1e-12}]
            dict set wires $key [expr {[dict get $wires $key] + $size * $scale}]
        }
    }
    return $wires
}

# ------------------------------------------------------------------------
# Pump, varactor load and filter
# ------------------------------------------------------------------------
# Two decks run side by side: a DC sweep of the pump output across the
# window with up or dn held on and an AC run of every filter element, and
# an AC run of the varactors at each band's lock voltage. The varactors
# have a deck of their own because with them beside the pumps the sweep's
# first operating point (0.3 V) failed in a varactor's well diode at tt
# for some lock voltages, while either half alone converged at once. The
# reader returns a dict with up and dn (lists of {volts amps}), cin (list
# of farads, one a voltage) and filter.
proc fit::static_run {voltages} {
    variable elements
    variable margin
    set name static
    set elements [fit::filter_elements]
    set lines [list \
        [fit::includes {}] \
        [fit::supplies] \
        "* one bias cell for each pump, so each pump gets its own reference" \
        "xbias_up vdd 0 vdd vmid_up vvar0 vvar1 vvar2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib_up viso bias" \
        "xbias_dn vdd 0 vdd vmid_dn t0 t1 t2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib_dn viso_dn bias" \
        "* detector outputs from sources behind 1 kohm, icp code 1" \
        "vhigh high 0 {vdd}" \
        "rup_u high up_u 1k" \
        "rup_ub 0 upb_u 1k" \
        "rup_d 0 dn_u 1k" \
        "rup_db high dnb_u 1k" \
        "rdn_u 0 up_d 1k" \
        "rdn_ub high upb_d 1k" \
        "rdn_d high dn_d 1k" \
        "rdn_db 0 dnb_d 1k" \
        "ricp0 high icp0 1k" \
        "ricp1 0 icp1 1k" \
        "xcp_up vdd 0 up_u upb_u dn_u dnb_u out_up vmid_up 0 icp0 icp1 ib_up cp" \
        "xcp_dn vdd 0 up_d upb_d dn_d dnb_d out_dn vmid_dn 0 icp0 icp1 ib_dn cp" \
        "vout out 0 0.6" \
        "vsense_up out out_up 0" \
        "vsense_dn out out_dn 0"]
    lappend lines [fit::filter_lines $elements]
    set low $margin
    set high [expr {[fit::get vdd] - $margin}]
    set prints {}
    foreach element $elements {
        set element_name [lindex $element 0]
        if {[lindex $element 1] eq "r"} {
            lappend prints "let value_$element_name = 1 / abs(real(i(vf_$element_name)))"
        } else {
            lappend prints "let value_$element_name = abs(imag(i(vf_$element_name))) / (2 * pi * 1e5)"
        }
        lappend prints "print value_$element_name"
    }
    lappend lines [join [list \
        ".control" \
        "set num_threads=1" \
        "dc vout $low $high 0.005" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set numdgt=12" \
        "wrdata $name.txt i(vsense_up) i(vsense_dn)" \
        "ac lin 1 1e5 1e5" \
        {*}$prints \
        "rusage all" \
        "quit" \
        ".endc"] \n]

    # varactors with the tank at its DC level
    set loads [list \
        [fit::includes {}] \
        [fit::supplies] \
        "xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml viso bias" \
        "vtank tank 0 {vdd_osc}"]
    set index 0
    foreach voltage $voltages {
        lappend loads "vtk$index tune$index 0 dc $voltage ac 1"
        lappend loads "xvar$index 0 tank tank tune$index vvar0 vvar1 vvar2 viso varactor"
        incr index
    }
    set prints {}
    for {set k 0} {$k < [llength $voltages]} {incr k} {
        lappend prints "let cin$k = abs(imag(i(vtk$k))) / (2 * pi * 1e5)" "print cin$k"
    }
    lappend loads [join [list \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 1e5 1e5" \
        {*}$prints \
        "rusage all" \
        "quit" \
        ".endc"] \n]
    return [list [list $name [join $lines \n]] [list ${name}_var [join $loads \n]]]
}

proc fit::static_read {count} {
    variable elements
    set name static

    # pump currents: up drives current out of the pump into out_up
    set columns [wave::read [file join [fit::get folder] $name.txt] v-sweep]
    set sweep [wave::column $columns v-sweep]
    set up {}
    set dn {}
    foreach volts $sweep into_up [wave::column $columns i(vsense_up)] into_dn [wave::column $columns i(vsense_dn)] {
        lappend up [list $volts [expr {-$into_up}]]
        lappend dn [list $volts $into_dn]
    }

    set cin {}
    set text [fit::log_text ${name}_var]
    for {set k 0} {$k < $count} {incr k} {
        lappend cin [fit::printed $text cin$k]
    }
    set text [fit::log_text $name]
    set values [dict create]
    foreach element $elements {
        dict set values [lindex $element 0] [fit::printed $text value_[lindex $element 0]]
    }
    set filter [fit::filter_values $elements $values]
    set wires [fit::top_wires]
    dict set filter c2 [expr {[dict get $filter c2] + [dict get $wires c2]}]
    dict set filter c3 [expr {[dict get $filter c3] + [dict get $wires c3]}]
    return [dict create up $up dn $dn cin $cin filter $filter]
}

# A value printed by ngspice as "name = value"
proc fit::printed {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
        || ![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
        error "fit::printed: no value of $name in the log"
    }
    return $value
}

# Linear interpolation in a list of {x y}, sorted by x
proc fit::interpolate {rows x} {
    if {[llength $rows] < 2} {
        error "fit::interpolate: fewer than two points"
    }
    if {$x < [lindex $rows 0 0] || $x > [lindex $rows end 0]} {
        error "fit::interpolate: $x lies outside [lindex $rows 0 0] to [lindex $rows end 0]"
    }
    foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
        lassign $left x0 y0
        lassign $right x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# ------------------------------------------------------------------------
# Divider chain
# ------------------------------------------------------------------------
# The two TSPC dividers from a 1571.2 MHz clock with 30 ps edges behind
# 100 ohm (the converter's output), loaded with the detector. Gives the
# delay from the clock's rising edge to div_out's, stage by stage.
proc fit::divider_run {} {
    variable target
    set name divider
    set period [expr {2.0 / $target}]
    set lines [list \
        [fit::includes {}] \
        [fit::supplies] \
        "vclk clk_source 0 pulse(0 {vdd} 0.5n 30p 30p [expr {$period / 2 - 30e-12}] $period)" \
        "rclk clk_source div_clk 100" \
        "xclock div_clk 0 cparasitic C=5f" \
        "* dividers enabled after the operating point, as the sequencer does" \
        "ven_tspc en_tspc 0 pwl(0 0 1n 0 1.1n {vdd})" \
        "xdiv2 vdd 0 div_clk div_half en_tspc tspc_div2" \
        "xdiv8 vdd 0 div_half div_out en_tspc tspc_div8" \
        "xwire_div div_out 0 cparasitic C=10f" \
        "vref ref 0 0" \
        "ven en_pfd 0 0" \
        [fit::detector xpfd ref div_out en_pfd] \
        [fit::control $name "tran 1p 28n 0 5p" "v(div_clk) v(div_half) v(div_out)"]]
    return [list $name [join $lines \n]]
}

# Delay of the chain from the run's data, in seconds
proc fit::divider_delay {columns level} {
    set times [wave::column $columns time]
    set clock [wave::crossings $times [wave::column $columns v(div_clk)] $level rise]
    set half [wave::crossings $times [wave::column $columns v(div_half)] $level rise]
    set out [wave::crossings $times [wave::column $columns v(div_out)] $level rise]
    set out [lmap edge $out {expr {$edge > 12e-9 ? $edge : [continue]}}]
    if {[llength $out] < 1} {
        error "fit::divider_delay: div_out gave no edge after 12 ns"
    }
    set total 0.0
    foreach edge $out {
        set total [expr {$total + [fit::stage_delay $half $edge] + [fit::stage_delay $clock [fit::preceding $half $edge]]}]
    }
    return [expr {$total / [llength $out]}]
}

proc fit::preceding {edges time} {
    set index [lsearch -real -bisect $edges $time]
    if {$index < 0 || [lindex $edges $index] >= $time} {
        incr index -1
    }
    if {$index < 0} {
        error "fit::preceding: no input edge before $time"
    }
    return [lindex $edges $index]
}

# Delay from the input's last rising edge to an output edge. The TSPC
# flip-flops switch on their clock's rising edge, and a stage's delay is
# under its input's period (at ss the second divider's is 743 ps, over
# half the 1.27 ns period of its input).
proc fit::stage_delay {inputs edge} {
    set previous [fit::preceding $inputs $edge]
    set index [lsearch -exact -real $inputs $previous]
    if {$index < 1} {
        error "fit::stage_delay: too few input edges before $edge"
    }
    return [expr {$edge - $previous}]
}

# ------------------------------------------------------------------------
# Ripple at lock
# ------------------------------------------------------------------------
# Detector, pump and filter with ref and div at the same frequency and in
# phase, each through 100 ohm with 50 ps edges, started at the lock
# voltage with the detector held reset until 1 ns before the first edge.
# The varactors load vtune with the tank at its DC level.
proc fit::ripple_run {tune {offset 0.0}} {
    variable reference
    set name ripple
    set period [expr {1.0 / $reference}]
    set first 3e-9
    set cycles 4
    set lines [list \
        [fit::includes {}] \
        [fit::supplies] \
        "xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib_cp viso bias" \
        "vref ref_source 0 pulse(0 {vdd} [expr {$first - 25e-12}] 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
        "rref ref_source ref 100" \
        "vdiv div_source 0 pulse(0 {vdd} [expr {$first - 25e-12 + $offset}] 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
        "rdiv div_source div 100" \
        "xwire_ref ref 0 cparasitic C=10f" \
        "xwire_div div 0 cparasitic C=10f" \
        "ven en_source 0 pwl(0 0 [expr {$first - 1e-9}] 0 [expr {$first - 0.95e-9}] {vdd})" \
        "ren en_source en_pfd 1k" \
        [fit::detector xpfd ref div en_pfd] \
        "xcp vdd 0 xpfd_up xpfd_upb xpfd_dn xpfd_dnb cp_out vmid 0 vdd 0 ib_cp cp" \
        "xlf 0 cp_out vtune loop_filter" \
        "xwire_tune vtune 0 cparasitic C=10f" \
        "xwire_cp cp_out 0 cparasitic C=5f" \
        "vtank tank 0 {vdd_osc}" \
        "xvar 0 tank tank vtune vvar0 vvar1 vvar2 viso varactor" \
        ".ic v(cp_out)=$tune v(xlf.zero)=$tune v(vtune)=$tune" \
        [fit::control $name "tran 1p [expr {$first + $cycles * $period}] 0 20p" "v(vtune) v(ref)"]]
    return [list $name [join $lines \n] $first $cycles]
}

# ------------------------------------------------------------------------
# Static phase offset
# ------------------------------------------------------------------------
# Two detectors and pumps, each with its own bias cell, the pump output
# held at the lock voltage, the divider edge offsets[k] after the
# reference's. The net charge of each pump is read over the cycle around
# the second comparison. An AC run at the operating point, where the
# detectors are reset and both pumps off, gives the pump's output
# capacitance.
namespace eval fit {
    variable balance_offsets {-80e-12 0.0}
}

proc fit::balance_run {tune} {
    variable reference
    variable balance_offsets
    set name balance
    set period [expr {1.0 / $reference}]
    set first 2e-9
    set lines [list \
        [fit::includes {}] \
        [fit::supplies] \
        "vref ref_source 0 pulse(0 {vdd} [expr {$first - 25e-12}] 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
        "ven en_source 0 pwl(0 0 [expr {$first - 1e-9}] 0 [expr {$first - 0.95e-9}] {vdd})"]
    set vectors {}
    foreach offset $balance_offsets k {0 1} {
        lappend lines \
            "xbias$k vdd 0 vdd vmid$k a${k}0 a${k}1 a${k}2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib$k viso$k bias" \
            "rref$k ref_source ref$k 100" \
            "vdiv$k div_source$k 0 pulse(0 {vdd} [expr {$first - 25e-12 + $offset}] 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
            "rdiv$k div_source$k div$k 100" \
            "xwire_ref$k ref$k 0 cparasitic C=10f" \
            "xwire_div$k div$k 0 cparasitic C=10f" \
            "ren$k en_source en$k 1k" \
            [fit::detector xpfd$k ref$k div$k en$k] \
            "xcp$k vdd 0 xpfd${k}_up xpfd${k}_upb xpfd${k}_dn xpfd${k}_dnb out$k vmid$k 0 vdd 0 ib$k cp" \
            "vhold$k out$k 0 dc $tune ac [expr {$k == 0 ? 1 : 0}]"
        lappend vectors i(vhold$k)
    }
    lappend lines [join [list \
        ".control" \
        "set num_threads=1" \
        "tran 1p [expr {$first + 1.6 * $period}] 0 20p" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set numdgt=12" \
        "wrdata $name.txt [join $vectors]" \
        "ac lin 1 1e5 1e5" \
        "let cout = abs(imag(i(vhold0))) / (2 * pi * 1e5)" \
        "print cout" \
        "rusage all" \
        "quit" \
        ".endc"] \n]
    return [list $name [join $lines \n] $first]
}

# Net charge into the held output in the cycle from half a period after
# the first comparison; current out of the pump is positive
proc fit::net_charge {times currents first period} {
    set start [expr {$first + 0.5 * $period}]
    set stop [expr {$start + $period}]
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "fit::net_charge: the run does not cover the cycle from [format %.3g $start] s"
    }
    set charge 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set left [expr {max($t0, $start)}]
        set right [expr {min($t1, $stop)}]
        if {$right <= $left} continue
        set slope [expr {($i1 - $i0) / ($t1 - $t0)}]
        set a [expr {$i0 + $slope * ($left - $t0)}]
        set b [expr {$i0 + $slope * ($right - $t0)}]
        set charge [expr {$charge + 0.5 * ($a + $b) * ($right - $left)}]
    }
    return $charge
}

# Offset of zero net charge, on the line through two offsets' charges.
# The slope must lie within half and twice the pump current.
proc fit::balance_offset {offsets charges icp} {
    lassign $offsets x0 x1
    lassign $charges q0 q1
    foreach value [concat $offsets $charges [list $icp]] {
        if {![string is double -strict $value]} {
            error "fit::balance_offset: '$value' is not a number"
        }
    }
    set slope [expr {($q1 - $q0) / ($x1 - $x0)}]
    if {$slope < 0.5 * $icp || $slope > 2.0 * $icp} {
        error "fit::balance_offset: the charge moves [format %.3g $slope] C/s with the offset, against [format %.3g $icp] A of pump current"
    }
    return [expr {$x0 - $q0 / $slope}]
}

# The balance offset and the pump's output capacitance
proc fit::balance {tune icp} {
    variable reference
    variable balance_offsets
    set run [fit::balance_run $tune]
    fit::batch [list [lrange $run 0 1]]
    set columns [fit::data balance]
    set times [wave::column $columns time]
    set charges {}
    foreach k {0 1} {
        set into [wave::column $columns i(vhold$k)]
        lappend charges [fit::net_charge $times $into [lindex $run 2] [expr {1.0 / $reference}]]
    }
    set cout [fit::printed [fit::log_text balance] cout]
    return [list [fit::balance_offset $balance_offsets $charges $icp] $cout]
}

# Amplitude of the component at fref of a wave over whole cycles from
# start: least squares of a line, the fundamental and the second harmonic
# together, each sample weighted by the time it stands for, since the
# time step crowds around the pump's pulses
proc fit::fundamental {times values start cycles frequency} {
    set stop [expr {$start + $cycles / $frequency}]
    lassign [wave::window $times $values $start $stop] inside_times inside_values
    if {[lindex $inside_times 0] - $start > 0.01 / $frequency || $stop - [lindex $inside_times end] > 0.01 / $frequency} {
        error "fit::fundamental: the samples do not cover $cycles cycles from $start"
    }
    if {[llength $inside_times] < 8 * $cycles} {
        error "fit::fundamental: too few samples for $cycles cycles"
    }
    set pi 3.14159265358979
    set count [llength $inside_times]
    set matrix {}
    set weighted {}
    for {set k 0} {$k < $count} {incr k} {
        set before [lindex $inside_times [expr {max($k - 1, 0)}]]
        set after [lindex $inside_times [expr {min($k + 1, $count - 1)}]]
        set weight [expr {sqrt(0.5 * ($after - $before) * $frequency)}]
        set time [expr {[lindex $inside_times $k] - $start}]
        set angle [expr {2 * $pi * $frequency * $time}]
        lappend matrix [lmap term [list 1.0 [expr {$time * $frequency}] [expr {cos($angle)}] [expr {sin($angle)}] \
            [expr {cos(2 * $angle)}] [expr {sin(2 * $angle)}]] {expr {$weight * $term}}]
        lappend weighted [expr {$weight * [lindex $inside_values $k]}]
    }
    lassign [fit::least_squares $matrix $weighted] offset slope in_phase quadrature
    return [expr {hypot($in_phase, $quadrature)}]
}

proc fit::ripple_read {first cycles} {
    variable reference
    set columns [fit::data ripple]
    set times [wave::column $columns time]
    set start [expr {$first + ($cycles - 3) / $reference}]
    return [fit::fundamental $times [wave::column $columns v(vtune)] $start 3 $reference]
}

# ------------------------------------------------------------------------
# Hold voltage
# ------------------------------------------------------------------------
# The bias cell's vmid, which the pump holds vtune to in hold
proc fit::vmid_run {} {
    set name vmid
    set lines [list \
        [fit::includes {}] \
        [fit::supplies] \
        "xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib_cp viso bias" \
        "xsink_c ib_cp vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let vmid_v = v(vmid)" \
        "print vmid_v" \
        "rusage all" \
        "quit" \
        ".endc"]
    return [list $name [join $lines \n]]
}

proc fit::log_text {name} {
    set stream [open [file join [fit::get folder] $name.log] r]
    set text [read $stream]
    close $stream
    return $text
}

# ------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------
# Hold voltage, the amplitude fit's first calibration, the prior and
# whole-bank runs (codes 0 and 48 at vmid, code 31 at vmid and both window
# ends) and, for the whole fit, the divider chain. The prior and
# whole-bank runs stand for the bank search, so they run on the first
# calibration's tail code.
proc fit::first_runs {with_divider} {
    variable margin
    set vdd [fit::get vdd]
    set runs [list [fit::vmid_run]]
    if {$with_divider} {
        lappend runs [fit::divider_run]
    }
    fit::amplitude_runs $runs
    set vmid [fit::printed [fit::log_text vmid] vmid_v]
    set first [fit::tail_first]
    # Code 48 lies above every band at the corners (7 to 45).
    # Code 56 swung 0.297 V at the slow-cold crossing on the fixed tail
    # table, under the 0.3 V that a running tank must show. Codes 31 and
    # 48 run near 2.9 and 2.8 GHz at ss, so their runs are longer to hold
    # three rising crossings.
    set points [list [list 0 $vmid] [list 48 $vmid 2.1e-9] [list 31 $margin 2.1e-9] [list 31 $vmid 2.1e-9] \
        [list 31 [expr {$vdd - $margin}] 2.1e-9]]
    set points [lmap point $points {list [lindex $point 0] [lindex $point 1] [lindex $point 2] $first}]
    set rows [lmap point $points frequency [fit::short_points $points] {list {*}[lrange $point 0 1] $frequency}]
    set delay [expr {$with_divider ? [fit::divider_delay [fit::data divider] [expr {$vdd / 2}]] : ""}]
    return [dict create vmid $vmid rows $rows prior [fit::prior $rows $vmid] td_div $delay]
}

# Pump currents, varactor load and the filter at each band's lock
# voltage, and the parameter dict
proc fit::assemble {first bands search delay} {
    variable target
    variable reference
    variable ratio
    variable margin
    set vdd [fit::get vdd]
    set vmid [dict get $first vmid]
    set voltages [lmap band $bands {dict get $band v_lock}]
    fit::batch [fit::static_run $voltages]
    set static [fit::static_read [llength $voltages]]

    set measured {}
    set details {}
    foreach band $bands tune $voltages cin [dict get $static cin] {
        set icp_up [fit::interpolate [dict get $static up] $tune]
        set icp_dn [fit::interpolate [dict get $static dn] $tune]
        foreach key {icp_up icp_dn} {
            if {[set $key] <= 0} {
                error "fit::assemble: the pump gives no $key current at [format %.3f $tune] V"
            }
        }
        lappend measured [dict merge $band [dict create icp_up $icp_up icp_dn $icp_dn cin $cin]]
        lappend details [dict create code [dict get $band code] tune $tune kvco [dict get $band gain] \
            icp_up $icp_up icp_dn $icp_dn cin $cin tail [fit::tail [dict get $band code]]]
    }

    # The whole bank comes from the five first points alone. Fitted to the
    # band points as well, its slope in vtune moved by about 6% at ss, and the
    # cold start, which runs on this form, then took over 7 minutes of CPU
    # there against about a minute.
    set bank [fit::whole_bank [dict get $first rows] $vmid]

    set lock [lsearch -inline -index 1 $details $search]
    set filter [dict get $static filter]
    set parameters [dict create \
        corner [fit::get corner] vdd $vdd vmid $vmid window_low $margin window_high [expr {$vdd - $margin}] \
        fref $reference n $ratio \
        bands $measured \
        fmax [dict get $bank fmax] a [dict get $bank a] b [dict get $bank b] \
        icp_up [dict get $lock icp_up] icp_dn [dict get $lock icp_dn] \
        r1 [dict get $filter r1] c1 [dict get $filter c1] c2 [dict get $filter c2] \
        r3 [dict get $filter r3] c3 [dict get $filter c3] cin [dict get $lock cin] \
        td_div $delay lock_code $search tail_code [fit::tail $search] \
        search_band $search]
    set parameters [dict merge $parameters [fit::amplitude_fields]]
    return [dict create parameters $parameters details $details]
}

# The whole fit of the model bench: every band, the divider chain, the
# detector's balance and the ripple there. Returns a dict of parameters,
# search, bands (codes), details, ripple and cpu.
proc fit::parameters {} {
    variable cpu
    set cpu 0.0
    fit::forget_points
    set first [fit::first_runs 1]
    set found [fit::survey fit::short_points [dict get $first prior]]
    set bands [dict get $found bands]
    set search [dict get $found search]
    set search_tune [dict get [lsearch -inline -index 1 $bands $search] v_lock]

    set assembled [fit::assemble $first $bands $search [dict get $first td_div]]
    set parameters [dict get $assembled parameters]
    set details [dict get $assembled details]
    set lock [lsearch -inline -index 1 $details $search]
    lassign [fit::balance $search_tune [expr {0.5 * ([dict get $lock icp_up] + [dict get $lock icp_dn])}]] balance cout
    dict set parameters cout $cout
    set ripple [fit::ripple_run $search_tune $balance]
    fit::batch [list [lrange $ripple 0 1]]
    set amplitude [fit::ripple_read {*}[lrange $ripple 2 3]]

    lassign [fit::extreme_bands $parameters $details] least most
    dict set parameters band_least $least
    dict set parameters band_most $most
    dict set parameters balance_ps [expr {1e12 * $balance}]
    return [dict create parameters $parameters search $search \
        bands [lmap band $bands {dict get $band code}] details $details ripple $amplitude cpu $cpu]
}

# The loop bench's fit: the search's band alone, with its pair, a third
# point and the static run at its lock voltage
proc fit::search_parameters {} {
    variable cpu
    variable half_span
    variable centred
    set cpu 0.0
    fit::forget_points
    set first [fit::first_runs 0]
    set prior [dict get $first prior]
    set vmid [dict get $first vmid]
    set vdd [fit::get vdd]

    # highest code at or above the target at vmid, by the prior, moved
    # down while it measures below on the first calibration's code, as the
    # search counts it
    set code 63
    while {$code > 0 && [fit::prior_frequency $prior $code $vmid] < $fit::target} {
        incr code -1
    }
    for {set tries 0} {1} {incr tries} {
        set searched [lindex [fit::short_points [list [list $code $vmid "" [fit::tail_first]]]] 0]
        if {$searched >= $fit::target || $code == 0} break
        if {$tries == 3} {
            error "fit::search_parameters: code $code stays below the target at vmid"
        }
        incr code -1
    }

    # the band itself on its second calibration's code
    set at_vmid [lindex [fit::short_points [list [list $code $vmid]]] 0]
    # The prior's quadratic can miss the target over the whole range at a
    # crossing (ss at -40 C and low supply), so the pair then starts at
    # vmid and moves to the measured lock voltage below.
    set guess [fit::prior_voltage $prior $code 0.0 $vdd]
    if {$guess eq ""} {
        set guess $vmid
    }
    set centre [fit::pair_centre $guess $vdd]
    for {set tries 0} {1} {incr tries} {
        lassign [fit::short_points [list [list $code [expr {$centre - $half_span}]] [list $code [expr {$centre + $half_span}]]]] below above

        # vmid as the third point, or the farther window end where vmid
        # lies too near the pair
        set third [list $vmid $at_vmid]
        if {abs($vmid - $centre) <= 1.5 * $half_span} {
            set end [expr {$centre < 0.5 * $vdd ? $vdd - $fit::margin : $fit::margin}]
            set third [list $end [lindex [fit::short_points [list [list $code $end]]] 0]]
        }
        set band [fit::pair_band $code $centre $below $above $third]
        if {abs([dict get $band v_lock] - $centre) <= $centred} break
        if {$tries == 2} {
            error "fit::search_parameters: the lock voltage of code $code moved again after two measurements"
        }
        set centre [fit::pair_centre [dict get $band v_lock] $vdd]
    }
    set curve [list [list $vmid $at_vmid] $third [list [expr {$centre - $half_span}] $below] [list [expr {$centre + $half_span}] $above]]
    dict set band curve [lsort -real -unique -index 0 $curve]
    set assembled [fit::assemble $first [list $band] $code ""]
    return [dict create parameters [dict get $assembled parameters] search $code bands [list $code] \
        details [dict get $assembled details] ripple "" cpu $cpu]
}

# Codes of the least and the most bandwidth, from the linear loop at each
# band
proc fit::extreme_bands {parameters details} {
    set widths {}
    foreach band $details {
        lappend widths [list [dict get $band code] [linear::bandwidth [fit::loop_values $parameters $band]]]
    }
    set sorted [lsort -real -index 1 $widths]
    return [list [lindex $sorted 0 0] [lindex $sorted end 0]]
}

# The linear loop's values at one band
proc fit::loop_values {parameters band} {
    set values [dict create \
        icp [expr {0.5 * ([dict get $band icp_up] + [dict get $band icp_dn])}] \
        kvco [dict get $band kvco] n [dict get $parameters n] cin [dict get $band cin]]
    foreach key {r1 c1 c2 r3 c3 cout td_div} {
        dict set values $key [dict get $parameters $key]
    }
    return $values
}

# The parameter dict as JSON, for programs outside Tcl
proc fit::json {parameters} {
    set fields {}
    dict for {key value} $parameters {
        if {$key eq "bands"} {
            set items {}
            foreach band $value {
                set pairs {}
                foreach name {code v_lock gain icp_up icp_dn cin f0 k1 k2 v0} {
                    lappend pairs "\"$name\": [fit::json_value [dict get $band $name]]"
                }
                set points [lmap point [dict get $band curve] {format {[%s, %s]} {*}$point}]
                lappend pairs "\"curve\": \[[join $points {, }]\]"
                lappend items "    {[join $pairs {, }]}"
            }
            lappend fields "  \"bands\": \[\n[join $items ",\n"]\n  \]"
        } elseif {$key in {amp_tail_codes amp_tail_swing_v amp_bank_codes amp_bank_ratio}} {
            lappend fields "  \"$key\": \[[join [lmap item $value {fit::json_value $item}] {, }]\]"
        } else {
            lappend fields "  \"$key\": [fit::json_value $value]"
        }
    }
    return "{\n[join $fields ",\n"]\n}\n"
}

proc fit::json_value {value} {
    if {[string is double -strict $value]} {
        return $value
    }
    if {$value eq ""} {
        return null
    }
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

# Varactor load on vtune at one control voltage
proc fit::static_cin {tune} {
    fit::batch [fit::static_run [list $tune]]
    return [lindex [dict get [fit::static_read 1] cin] 0]
}
