# ------------------------------------------------------------------------
# flow.tcl   OpenROAD flow of the control logic and its figures
# ------------------------------------------------------------------------
# tclsh flow/flow.tcl   runs the flow in build/flow and prints the figures

namespace eval flow {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable design   cutlo_ctrl
    variable platform ihp-sg13g2
    variable corners  {slow fast}
    variable cores    2

    # Data inputs toggle 0.01 times a nanosecond, 10 million transitions a
    # second. Clocks run at their own rates.
    variable input_density 0.01
}

# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------
proc flow::read_report {path} {
    if {![file readable $path]} {
        error "flow: no file $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# Worst setup and hold slack of one report_checks -path_delay min_max
# report, which holds the worst path of each path group
proc flow::path_slacks {text} {
    set type ""
    set paths 0
    set slacks {max {} min {}}
    foreach line [split $text "\n"] {
        if {[regexp {^Path Type: (max|min)\s*$} $line -> type]} {
            incr paths
        } elseif {[regexp {slack} $line]} {
            if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
                error "flow: unparsed slack line '[string trim $line]'"
            }
            if {$type eq ""} {
                error "flow: a slack line before any path type"
            }
            if {($slack < 0) != ($verdict eq "VIOLATED")} {
                error "flow: slack $slack marked $verdict"
            }
            dict lappend slacks $type $slack
            set type ""
        }
    }
    set found [expr {[llength [dict get $slacks max]] + [llength [dict get $slacks min]]}]
    if {$found != $paths} {
        error "flow: $paths paths but $found slack lines"
    }
    foreach type {max min} name {setup hold} {
        if {[llength [dict get $slacks $type]] == 0} {
            error "flow: no $name path in the timing report"
        }
    }
    return [dict create setup [tcl::mathfunc::min {*}[dict get $slacks max]] \
                        hold  [tcl::mathfunc::min {*}[dict get $slacks min]]]
}

# Worst over the corners of a dict of corner and report text
proc flow::worst_slacks {reports} {
    if {[dict size $reports] == 0} {
        error "flow: no corner reports"
    }
    set worst {}
    dict for {corner text} $reports {
        dict for {check slack} [flow::path_slacks $text] {
            if {![dict exists $worst $check] || $slack < [dict get $worst $check]} {
                dict set worst $check $slack
            }
        }
    }
    return $worst
}

# Violations of the detailed router's final report, which must agree with
# the count of its last iteration in the log. A clean route leaves the
# report empty.
proc flow::drc_errors {report log} {
    set count 0
    foreach line [split $report "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|bbox = )} $line]} {
            error "flow: unparsed DRC report line '[string trim $line]'"
        }
    }
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.$} $log]
    if {[llength $counts] == 0} {
        error "flow: the route log has no violation count"
    }
    set last [lindex $counts end]
    if {$last != $count} {
        error "flow: the route log gives $last violations, the report $count"
    }
    return $count
}

# Pins and nets of the last antenna check in the route log
proc flow::antenna_violations {log} {
    set pins [regexp -all -inline -line {\[INFO ANT-0001\] Found (\S+) pin violations\.$} $log]
    set nets [regexp -all -inline -line {\[INFO ANT-0002\] Found (\S+) net violations\.$} $log]
    if {[llength $pins] == 0 || [llength $nets] == 0} {
        error "flow: the route log has no antenna check"
    }
    set pins [lindex $pins end]
    set nets [lindex $nets end]
    if {![string is digit -strict $pins] || ![string is digit -strict $nets]} {
        error "flow: unparsed antenna counts '$pins' and '$nets'"
    }
    if {($pins == 0) != ($nets == 0)} {
        error "flow: $pins pin violations on $nets nets"
    }
    return $pins
}

# Total of report_power, in mW
proc flow::power_mw {text} {
    if {![regexp -line {^Group\s+Internal\s+Switching\s+Leakage\s+Total$} $text]} {
        error "flow: no power table"
    }
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $text -> internal switching leakage total]} {
        error "flow: the power report has no total"
    }
    foreach value [list $internal $switching $leakage $total] {
        if {![string is double -strict $value] || [string tolower $value] in {inf -inf nan -nan}} {
            error "flow: unparsed power '$value'"
        }
    }
    return [expr {1000.0 * $total}]
}

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------
proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "NONE"} {
            error "flow: '[lindex $args 0]' failed, see $log"
        }
    }
}

proc flow::check_tools {} {
    variable platform
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            error "flow: $tool is not installed"
        }
    }
    if {![info exists ::env(FLOW_HOME)]} {
        error "flow: FLOW_HOME is not set"
    }
    if {![file exists [file join $::env(FLOW_HOME) platforms $platform config.mk]]} {
        error "flow: FLOW_HOME holds no $platform platform"
    }
}

proc flow::bench {} {
    variable root
    variable design
    variable platform
    variable corners
    variable cores
    variable input_density

    flow::check_tools
    cd $root
    set work    [file join $root build flow]
    set results [file join $work results $platform $design base]
    set reports [file join $work reports $platform $design base]
    set logs    [file join $work logs $platform $design base]

    # A stale result must not pass, so every run starts empty
    file delete -force $work
    file mkdir $work

    # Flow
    flow::run [file join $work flow.log] make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores finish

    # Power at the typical corner
    set power_report [file join $reports 6_power_typ.rpt]
    set ::env(FLOW_RESULTS)       $results
    set ::env(FLOW_POWER_REPORT)  $power_report
    set ::env(FLOW_INPUT_DENSITY) $input_density
    set ::env(FLOW_TYP_LIB)       [file join $::env(FLOW_HOME) platforms $platform lib \
                                      sg13g2_stdcell_typ_1p20V_25C.lib]
    flow::run [file join $work power.log] openroad -no_init -no_splash -exit [file join $root flow power.tcl]

    # Figures
    set timing {}
    foreach corner $corners {
        dict set timing $corner [flow::read_report [file join $reports 6_timing_$corner.rpt]]
    }
    set worst [flow::worst_slacks $timing]
    set route_log [flow::read_report [file join $logs 5_2_route.log]]
    set drc [flow::drc_errors [flow::read_report [file join $reports 5_route_drc.rpt]] $route_log]
    flow::read_report [file join $reports drt_antennas.log]
    set antenna [flow::antenna_violations $route_log]
    set power [flow::power_mw [flow::read_report $power_report]]

    puts "power activity: data inputs [expr {$input_density * 1e3}] M transitions/s, ref_clk 98.2 MHz,\
          div_clk 118.75 MHz, clk_logic 49.1 MHz, other nets propagated, tie cells static"
    foreach corner $corners {
        set slacks [flow::path_slacks [dict get $timing $corner]]
        puts "setup_slack_${corner}_ns = [format %.3f [dict get $slacks setup]]"
        puts "hold_slack_${corner}_ns = [format %.3f [dict get $slacks hold]]"
    }
    puts "setup_slack_ns = [format %.3f [dict get $worst setup]]"
    puts "hold_slack_ns = [format %.3f [dict get $worst hold]]"
    puts "drc_errors = $drc"
    puts "antenna_violations = $antenna"
    puts "power_mw = [format %.3f $power]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::bench} message]} {
        puts stderr $message
        exit 1
    }
}
