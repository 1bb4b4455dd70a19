# ------------------------------------------------------------------------
# fit.tcl   Model parameters from short block runs
# ------------------------------------------------------------------------
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts wave.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts vco_post.tcl]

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
    variable tails     {}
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
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        error "ngspice run $name printed no analysis time; see $log"
    }
    set cpu [expr {$cpu + $seconds}]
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

# Static control bits, each a level source
proc fit::bits {prefix value count} {
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "v$prefix$bit $prefix$bit 0 $level"
    }
    return [join $lines \n]
}

# Tail code of a bank code, from the table that the vco bench uses
proc fit::tail {code} {
    variable tails
    variable root
    if {$tails eq ""} {
        set tails [vco_post::tail_table [file join $root spice tail_codes.spice]]
    }
    return [vco_post::tail_for $tails $code]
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
# whole netlist.
proc fit::oscillator_run {code tune} {
    variable max_step
    set name [format "osc_%02d_%04.0f" $code [expr {1000 * $tune}]]
    set body [join [list \
        [fit::includes {vco lo_chain}] \
        [fit::supplies] \
        "xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp bias" \
        "xvco vdd_osc vdd 0 tp tn vtune vvar0 vvar1 vvar2 bank0 bank1 bank2 bank3 bank4 bank5 tail0 tail1 tail2 tail3 tail4 ib_vco vdd vco" \
        "xlo vdd_cml vdd 0 tp tn lo_ip lo_in lo_qp lo_qn div_clk ib_div ib_bufi ib_bufq ib_cvi ib_cvq en_div lo_chain" \
        [fit::bits bank $code 6] \
        [fit::bits tail [fit::tail $code] 5] \
        "* dividers enabled after the operating point, as the sequencer does" \
        "ven_div en_div 0 pwl(0 0 1n 0 1.1n {vdd})" \
        "vtune tune_source 0 $tune" \
        "xr3 tune_source vtune 0 rppd w=1e-6 l=23.08e-6 m=1 b=0" \
        "xc3 vtune 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1" \
        "xwire_tp tp 0 cparasitic C=15f" \
        "xwire_tn tn 0 cparasitic C=15f" \
        [fit::loads] \
        "xsink_c ib_cp vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1" \
        "* start kick: 4 mA across the tank for 100 ps" \
        "ikick tp tn pulse(0 4m 10p 10p 10p 100p 1)" \
        [fit::control $name "tran 1p 6n 0 $max_step" "v(tp) v(tn)"]] \n]
    return [list $name $body]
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
    if {[llength $edges] < 4} {
        error "the oscillator ($what) gave [llength $edges] edges from $start to $stop s"
    }
    set amplitude [expr {[wave::peak_to_peak $late_tank] / 2}]
    if {$amplitude < 0.3} {
        error "the oscillator ($what) swings only [format %.3f $amplitude] V"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Runs the oscillator at a list of {code tune} points side by side and
# returns a list of {code tune frequency}
proc fit::oscillator_points {points} {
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
# Whole-bank fit
# ------------------------------------------------------------------------
# Codes 0, 31 and 56 at mid-supply and code 31 at both ends of the window.
# Code 63 is left out, because its tank swings under 0.3 V at ss and
# -40 C within the run.
proc fit::bank_points {} {
    variable margin
    set vdd [fit::get vdd]
    set middle [expr {$vdd / 2}]
    return [list [list 0 $middle] [list 31 $middle] [list 56 $middle] \
        [list 31 $margin] [list 31 [expr {$vdd - $margin}]]]
}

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
# Whole-bank fit from the runs given, then three-point fits of the
# extreme bands and the search's band. A predicted extreme band that does not
# hold the target inside the window when measured gives way to its
# neighbour inside, up to twice.
proc fit::bands {vmid rows} {
    variable target
    variable margin
    set vdd [fit::get vdd]
    set low $margin
    set high [expr {$vdd - $margin}]
    set middle [expr {$vdd / 2}]
    set bank [fit::whole_bank $rows $vmid]
    lassign [fit::predicted_bands $bank $vmid $low $high] predicted search

    set fits [dict create]
    set first [lindex $predicted 0]
    set last [lindex $predicted end]
    for {set tries 0} {$tries < 3} {incr tries} {
        set points {}
        foreach code [lsort -unique -integer [list $first $last $search]] {
            if {![dict exists $fits $code]} {
                foreach tune [list $low $middle $high] {
                    lappend points [list $code $tune]
                }
            }
        }
        if {[llength $points] > 0} {
            set measured [fit::oscillator_points $points]
            foreach code [lsort -unique -integer [lmap point $points {lindex $point 0}]] {
                dict set fits $code [fit::band [lsearch -all -inline -index 0 $measured $code] $vmid]
            }
        }
        set moved 0
        if {![fit::holds [dict get $fits $first] $low $high]} {
            incr first
            set moved 1
        }
        if {![fit::holds [dict get $fits $last] $low $high]} {
            incr last -1
            set moved 1
        }
        if {[fit::band_frequency [dict get $fits $search] $vmid] < $target && $search > 0} {
            incr search -1
            set moved 1
        }
        if {!$moved} break
        if {$first > $last} {
            error "fit::bands: no measured code holds [expr {$target / 1e6}] MHz inside the window"
        }
    }
    if {$moved} {
        error "fit::bands: the measured bands did not agree with the whole-bank fit after three tries"
    }
    set bands {}
    for {set code $first} {$code <= $last} {incr code} {
        lappend bands $code
    }
    return [dict create bank $bank bands $bands search $search \
        measured [lmap code [lsort -unique -integer [list $first $search $last]] {dict get $fits $code}] \
        whole_rows $rows]
}

proc fit::holds {band low high} {
    variable target
    set tune [fit::band_voltage $band $target]
    return [expr {$tune ne "" && $tune >= $low && $tune <= $high}]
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
# One deck: a DC sweep of the pump output across the window with up or dn
# held on, and an AC run of the varactors at each band's lock voltage and
# of every filter element. The reader returns a dict with up and dn (lists
# of {volts amps}), cin (list of farads, one a voltage) and filter.
proc fit::static_run {voltages} {
    variable elements
    variable margin
    set name static
    set elements [fit::filter_elements]
    set lines [list \
        [fit::includes {}] \
        [fit::supplies] \
        "* one bias cell for each pump, so each pump gets its own reference" \
        "xbias_up vdd 0 vdd vmid_up vvar0 vvar1 vvar2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib_up bias" \
        "xbias_dn vdd 0 vdd vmid_dn t0 t1 t2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib_dn bias" \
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
        "vsense_dn out out_dn 0" \
        "* varactors with the tank at its DC level" \
        "vtank tank 0 {vdd_osc}"]
    set index 0
    foreach voltage $voltages {
        lappend lines "vtk$index tune$index 0 dc $voltage ac 1"
        lappend lines "xvar$index 0 tank tank tune$index vvar0 vvar1 vvar2 varactor"
        incr index
    }
    lappend lines [fit::filter_lines $elements]
    set low $margin
    set high [expr {[fit::get vdd] - $margin}]
    set prints {}
    for {set k 0} {$k < [llength $voltages]} {incr k} {
        lappend prints "let cin$k = abs(imag(i(vtk$k))) / (2 * pi * 1e5)" "print cin$k"
    }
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
    return [list $name [join $lines \n]]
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

    set stream [open [file join [fit::get folder] $name.log] r]
    set text [read $stream]
    close $stream
    set cin {}
    for {set k 0} {$k < $count} {incr k} {
        lappend cin [fit::printed $text cin$k]
    }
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
proc fit::ripple_run {tune} {
    variable reference
    set name ripple
    set period [expr {1.0 / $reference}]
    set first 3e-9
    set cycles 8
    set lines [list \
        [fit::includes {}] \
        [fit::supplies] \
        "xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib_cp bias" \
        "vref ref_source 0 pulse(0 {vdd} [expr {$first - 25e-12}] 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
        "rref ref_source ref 100" \
        "vdiv div_source 0 pulse(0 {vdd} [expr {$first - 25e-12}] 50p 50p [expr {$period / 2 - 50e-12}] $period)" \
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
        "xvar 0 tank tank vtune vvar0 vvar1 vvar2 varactor" \
        ".ic v(cp_out)=$tune v(xlf.zero)=$tune v(vtune)=$tune" \
        [fit::control $name "tran 1p [expr {$first + $cycles * $period}] 0 10p" "v(vtune) v(ref)"]]
    return [list $name [join $lines \n] $first $cycles]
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
        "xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 vdd_osc vdd_cml vdd_cml vdd_cml vdd_cml vdd_cml ib_cp bias" \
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
# Every block run at the corner, side by side where they do not depend on
# each other. Returns the model parameter dict, with the search's band,
# the measured bands' lock voltages, gains and pump currents, and the
# ripple beside it (empty when with_ripple is 0).
proc fit::parameters {{with_ripple 1}} {
    variable target
    variable reference
    variable ratio
    variable margin
    variable cpu
    set cpu 0.0
    set vdd [fit::get vdd]
    set middle [expr {$vdd / 2}]
    set low $margin
    set high [expr {$vdd - $margin}]

    # whole bank, hold voltage and divider chain
    set points [fit::bank_points]
    set runs [lmap point $points {fit::oscillator_run {*}$point}]
    lappend runs [fit::vmid_run] [fit::divider_run]
    fit::batch $runs
    set rows {}
    foreach point $points run [lrange $runs 0 end-2] {
        lassign $point code tune
        lappend rows [list $code $tune [fit::oscillator_frequency [lindex $run 0] "code $code at $tune V"]]
    }
    set vmid [fit::printed [fit::log_text vmid] vmid_v]
    set delay [fit::divider_delay [fit::data divider] [expr {$vdd / 2}]]

    # bands
    set found [fit::bands $vmid $rows]
    set measured [dict get $found measured]
    set search [dict get $found search]
    set voltages {}
    foreach band $measured {
        lappend voltages [fit::band_voltage $band $target]
    }
    set search_band [lsearch -inline -index 1 $measured $search]
    set search_tune [fit::band_voltage $search_band $target]

    # pump, varactors, filter and ripple at lock
    set runs [list [fit::static_run $voltages]]
    if {$with_ripple} {
        set ripple [fit::ripple_run $search_tune]
        lappend runs [lrange $ripple 0 1]
    }
    fit::batch $runs
    set static [fit::static_read [llength $voltages]]
    set amplitude [expr {$with_ripple ? [fit::ripple_read {*}[lrange $ripple 2 3]] : ""}]

    set details {}
    foreach band $measured tune $voltages cin [dict get $static cin] {
        lappend details [dict create code [dict get $band code] tune $tune \
            kvco [fit::band_gain $band $tune] \
            icp_up [fit::interpolate [dict get $static up] $tune] \
            icp_dn [fit::interpolate [dict get $static dn] $tune] cin $cin]
        foreach key {icp_up icp_dn} {
            if {[dict get [lindex $details end] $key] <= 0} {
                error "fit::parameters: the pump gives no $key current at [format %.3f $tune] V"
            }
        }
    }
    set lock [lsearch -inline -index 1 $details $search]
    set filter [dict get $static filter]
    set bank [dict get $found bank]
    set parameters [dict create \
        corner [fit::get corner] vdd $vdd vmid $vmid window_low $low window_high $high \
        fref $reference n $ratio \
        bands $measured \
        fmax [dict get $bank fmax] a [dict get $bank a] b [dict get $bank b] \
        icp_up [dict get $lock icp_up] icp_dn [dict get $lock icp_dn] \
        r1 [dict get $filter r1] c1 [dict get $filter c1] c2 [dict get $filter c2] \
        r3 [dict get $filter r3] c3 [dict get $filter c3] cin [dict get $lock cin] \
        td_div $delay lock_code $search tail_code [fit::tail $search]]
    return [dict create parameters $parameters search $search bands [dict get $found bands] \
        details $details ripple $amplitude cpu $cpu]
}

# The parameter dict as JSON, for programs outside Tcl
proc fit::json {parameters} {
    set fields {}
    dict for {key value} $parameters {
        if {$key eq "bands"} {
            set items {}
            foreach band $value {
                set pairs {}
                foreach name {code f0 k1 k2 v0} {
                    lappend pairs "\"$name\": [fit::json_value [dict get $band $name]]"
                }
                lappend items "{[join $pairs {, }]}"
            }
            lappend fields "  \"bands\": \[[join $items {, }]\]"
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
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

# Varactor load on vtune at one control voltage
proc fit::static_cin {tune} {
    fit::batch [list [fit::static_run [list $tune]]]
    return [lindex [dict get [fit::static_read 1] cin] 0]
}
