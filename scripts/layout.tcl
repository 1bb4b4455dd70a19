# ------------------------------------------------------------------------
# layout.tcl   Divider layout: draw, check, compare with its schematic
# ------------------------------------------------------------------------
namespace eval layout {
    variable root        [file dirname [file dirname [file normalize [info script]]]]
    variable cell        div2_cml
    variable draw_script layout/div2_cml.tcl
    variable drawn       build/layout/div2_cml.gds
    variable gds         build/gds/div2_cml.gds
    variable picture     doc/div2_cml_layout.png
    variable cell_config signoff/div2_cml.toml
    variable config      signoff/cutlo.toml
    variable folder      build/layout
    variable corner      tt
    variable steps       {draw extblock extract picture signoff compare}

    # figures side by side: bench, kind (figure or row), name, label, unit
    variable compared {
        {quad figure iq_error_deg        "I/Q error, no mismatch"               deg}
        {quad figure duty_i_pct          "Duty cycle of I, no mismatch"         %}
        {quad figure duty_q_pct          "Duty cycle of Q, no mismatch"         %}
        {quad figure i_cml_ma            "Current from vdd_cml, LO chain"       mA}
        {loop row    amplitude_lock_loop "Least tank swing in lock, tank_lock_v" V}
    }
}
source [file join $layout::root scripts corners.tcl]
package require csv
package require json

# ------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------
# Netlist that a signoff sim run used for cell: schematic or extracted.
# Its closing line names the cells simulated from their schematics
# ("Schematic of a, b and 8 more; runs in ...", or "Extracted netlists;
# runs in ..."). A shortened list that does not name the cell leaves it
# to the run folder's netlists, CELL.schematic.spice or CELL.spice.
proc layout::netlist {text cell {folder ""}} {
    set from_line ""
    foreach line [split $text "\n"] {
        if {[regexp {^Not a sign-off\. Extracted netlists;} $line]} {
            set from_line extracted
        } elseif {[regexp {^Not a sign-off\. Schematic of ([^;]+);} $line -> list]} {
            set more [regexp {^(.*) and [0-9]+ more$} $list -> list]
            set cells [lmap name [split $list ","] {string trim $name}]
            if {$cell in $cells} {
                set from_line schematic
            } elseif {!$more} {
                set from_line extracted
            } else {
                set from_line unnamed
            }
        }
    }
    if {$from_line eq ""} {
        error "layout: no line names the netlists of the run"
    }

    set from_folder ""
    if {$folder ne ""} {
        set schematic [file exists [file join $folder netlists $cell.schematic.spice]]
        set extracted [file exists [file join $folder netlists $cell.spice]]
        if {$schematic != $extracted} {
            set from_folder [expr {$schematic ? "schematic" : "extracted"}]
        }
    }
    if {$from_line eq "unnamed"} {
        if {$from_folder eq ""} {
            error "layout: the run does not say which netlist of $cell it used"
        }
        return $from_folder
    }
    if {$from_folder ne "" && $from_folder ne $from_line} {
        error "layout: the run names the $from_line netlist of $cell, its folder the $from_folder one"
    }
    return $from_line
}

# A figure printed by signoff sim, as a number
proc layout::figure {parsed name} {
    set figures [dict get $parsed figures]
    if {![dict exists $figures $name]} {
        if {[llength [lsearch -all -glob [dict keys $figures] "(* more)"]] > 0} {
            error "layout: figure $name was cut from the printed list"
        }
        error "layout: no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "layout: figure $name reads '$value'"
    }
    return $value
}

# A row's figure printed by signoff sim, as a number
proc layout::row {parsed name} {
    foreach row [dict get $parsed rows] {
        if {[dict get $row name] ne $name} {
            continue
        }
        set value [lindex [dict get $row value] 0]
        if {![string is double -strict $value]} {
            error "layout: row $name has no value ([dict get $row status])"
        }
        return $value
    }
    error "layout: no row $name"
}

# Values of one row in a run's spec/values.csv, as a dict of corner to
# {value unit netlist}
proc layout::values {path name} {
    if {![file readable $path]} {
        error "layout: no $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "layout: $path does not start with the header of a values file"
    }
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "layout: $path has a line of [llength $fields] fields: $line"
        }
        lassign $fields row where value unit netlist
        if {$row ne $name} {
            continue
        }
        if {![string is double -strict $value]} {
            error "layout: $path gives row $name at $where as '$value'"
        }
        dict set found [lindex [split $where ","] 0] [list $value $unit $netlist]
    }
    if {[dict size $found] == 0} {
        error "layout: no row $name in $path"
    }
    return $found
}

# Area and wiring capacitance of the drawn cell, from signoff run's
# report.json
proc layout::drawn_figures {path cell} {
    if {![file readable $path]} {
        error "layout: no $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    if {[catch {json::json2dict $text} report] || ![dict exists $report figures]} {
        error "layout: $path is no report of signoff run"
    }
    set found [dict create]
    foreach name [list $cell.area_um2 $cell.wiring_fF] {
        if {![dict exists $report figures $name]} {
            error "layout: no figure $name in $path"
        }
        set value [dict get $report figures $name]
        if {![string is double -strict $value]} {
            error "layout: figure $name in $path reads '$value'"
        }
        dict set found $name $value
    }
    return $found
}

# Why a Magic run that exited 0 failed, or nothing: an error in its
# script, or no GDS written
proc layout::magic_failure {output written} {
    if {[regexp -line {^Error parsing .*$} $output message]} {
        return $message
    }
    if {!$written} {
        return "Magic wrote no GDS"
    }
    return ""
}

# Verdict of signoff run, from its last line
proc layout::verdict {text} {
    foreach line [lreverse [split [string trim $text] "\n"]] {
        if {[regexp {^SIGNOFF (PASS|OPEN|FAIL)\M} $line -> verdict]} {
            return $verdict
        }
    }
    error "layout: signoff run gave no verdict"
}

# ------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------
# results: dict of netlist (schematic, extracted) to bench to the dict of
# corners::finish. Returns a dict of lines (the table) and the figures,
# label to {schematic extracted unit}. A missing figure is an error.
proc layout::compare {results} {
    variable compared
    set lines {}
    lappend lines "| Figure | Unit | Schematic | Extracted | Change |" "|---|---|---|---|---|"
    set figures [dict create]
    foreach entry $compared {
        lassign $entry bench kind name label unit
        set pair {}
        foreach netlist {schematic extracted} {
            if {![dict exists $results $netlist $bench]} {
                error "layout: no $netlist run of $bench"
            }
            set parsed [dict get $results $netlist $bench]
            if {[catch {layout::$kind $parsed $name} value]} {
                error "$value in the $netlist run of $bench"
            }
            lappend pair $value
        }
        lassign $pair schematic extracted
        dict set figures $label [list $schematic $extracted $unit]
        lappend lines [format "| %s | %s | %s | %s | %+.4g |" $label $unit $schematic $extracted \
            [expr {$extracted - $schematic}]]
    }
    return [dict create lines $lines figures $figures]
}

# Lines of the divider's own row at each corner, from the extracted layout
proc layout::alone {path row corners} {
    set values [layout::values $path $row]
    set lines [list "| Figure of the extracted layout | Value |" "|---|---|"]
    foreach corner $corners {
        if {![dict exists $values $corner]} {
            error "layout: no value of $row at $corner in $path"
        }
        lassign [dict get $values $corner] value unit netlist
        if {$netlist ne "layout"} {
            error "layout: $row at $corner in $path comes from the $netlist, not the layout"
        }
        lappend lines "| $row at $corner ($unit) | $value |"
    }
    return $lines
}

# ------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------
# Runs a command in the project's root with its CPU time, and its output
# in folder/name.log. Returns {code cpu output}.
proc layout::run {name command} {
    variable root
    variable folder
    set base [file join $root $folder $name]
    file mkdir [file dirname $base]
    set timed [list /usr/bin/time -f "%U %S" -o $base.time {*}$command]
    set null [open /dev/null r]
    set code [catch {exec {*}$timed <@ $null 2>@1} output options]
    close $null
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 1}]
    }
    set log [open $base.log w]
    puts $log $output
    close $log
    set cpu [corners::cpu_seconds $base.time]
    if {$cpu ne ""} {
        set cpu [format %.1f $cpu]
    }
    if {$cpu eq ""} {
        set code [expr {$code ? $code : 1}]
    }
    return [list $code $cpu $output]
}

proc layout::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "layout: PYTHON_EXE is not set (the Python with the klayout module)"
    }
    return $::env(PYTHON_EXE)
}

# Magic exits 0 after an error in the script, so the old GDS is removed
# first, the new one must exist and the log must hold no "Error parsing".
# Its console reads /dev/null, so it quits there instead of waiting.
proc layout::draw {} {
    variable root
    variable draw_script
    variable drawn
    if {![info exists ::env(PDK_ROOT)]} {
        error "layout: PDK_ROOT is not set"
    }
    if {![file readable [file join $root $draw_script]]} {
        error "layout: no $draw_script"
    }
    file delete [file join $root $drawn]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set result [layout::run draw [list magic -dnull -noconsole -rcfile $rc $draw_script]]
    lassign $result code cpu output
    set failure [layout::magic_failure $output [file exists [file join $root $drawn]]]
    if {$code == 0 && $failure ne ""} {
        return [list 1 $cpu "$output\n$failure"]
    }
    return $result
}

proc layout::extblock {} {
    variable drawn
    variable gds
    layout::run extblock [list [layout::python] scripts/gds_extblock.py $drawn $gds]
}

# Magic's netlist of the new GDS and the merged one that the benches use
proc layout::extract {} {
    layout::run extract [list make --no-print-directory extracted]
}

proc layout::picture {} {
    variable gds
    variable picture
    layout::run picture [list [layout::python] scripts/layout_png.py $gds $picture]
}

# signoff run of the divider's own configuration. Its verdict must be
# PASS or OPEN, and the divider's row must come from the layout.
proc layout::signoff {jobs} {
    variable root
    variable folder
    variable cell_config
    variable cell
    set out [file join $folder signoff]
    set result [layout::run signoff [list signoff run $cell_config -j $jobs --out $out]]
    lassign $result code cpu output
    if {[catch {layout::verdict $output} verdict]} {
        return [list [expr {$code ? $code : 1}] $cpu $output {} $verdict]
    }
    if {$verdict eq "FAIL" && $code == 0} {
        set code 1
    }
    set checks [lsearch -all -inline -regexp [split $output "\n"] {^((PASS|FAIL|OPEN|ERROR|N/A)\s|SIGNOFF )}]
    if {[catch {
        set lines [layout::alone [file join $root $out spec values.csv] div2_iq_error {tt ss ff}]
        dict for {name value} [layout::drawn_figures [file join $root $out report.json] $cell] {
            lappend lines [format "| %s | %.1f |" $name $value]
        }
    } message]} {
        return [list [expr {$code ? $code : 1}] $cpu $output $checks [list $message]]
    }
    return [list $code $cpu $output $checks $lines]
}

# quad and loop at one corner, on the extracted divider and on its
# schematic. The two loop runs go side by side when jobs allow, each with
# at most half of them.
proc layout::benches {jobs} {
    variable root
    variable folder
    variable config
    variable corner
    variable cell
    set loop_jobs [expr {min([fit::loop_jobs], max(1, $jobs / 2))}]
    set ::env(LOOP_JOBS) $loop_jobs
    set tasks {}
    foreach bench {quad loop} {
        foreach netlist {extracted schematic} {
            set extra [expr {$bench eq "quad" ? {--samples 0} : {}}]
            if {$netlist eq "schematic"} {
                lappend extra --schematic
            }
            lappend tasks [dict create key [list $netlist $bench] \
                weight [expr {$bench eq "loop" ? $loop_jobs : 1}] \
                command [corners::command [file join $folder $netlist] $config $bench $corner $extra]]
        }
    }
    cd $root
    set outcome [corners::schedule $tasks $jobs]

    set results [dict create]
    set runs {}
    set failed {}
    foreach task $tasks {
        lassign [dict get $task key] netlist bench
        lassign [dict get $outcome [list $netlist $bench]] code text
        set result [corners::finish [file join $folder $netlist] $bench $corner $code $text]
        set base [file join $root $folder $netlist ${bench}_$corner]
        if {[catch {layout::netlist $text $cell $base} used]} {
            lappend failed "$bench on the $netlist divider: $used"
            set used $netlist
        }
        if {$used ne $netlist} {
            lappend failed "$bench on the $netlist divider simulated the $used netlist of $cell"
        }
        if {[dict get $result code] != 0} {
            lappend failed "$bench on the $netlist divider exited with [dict get $result code]"
        }
        dict set results $netlist $bench $result
        lappend runs [list "$bench, $netlist" [dict get $result code] [dict get $result cpu]]
    }
    return [list $results $runs $failed]
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
# tclsh layout.tcl ?-jobs N? ?-from STEP?: every step from STEP on.
# Exits 1 when a step or a run fails or a figure is missing.
proc layout::main {arguments} {
    variable root
    variable steps
    variable folder
    variable corner
    set jobs 1
    set from [lindex $steps 0]
    foreach {option value} $arguments {
        switch -- $option {
            -jobs   {set jobs $value}
            -from   {set from $value}
            default {error "usage: tclsh layout.tcl ?-jobs N? ?-from [join $steps |]?"}
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "layout: JOBS is '$jobs', not a count"
    }
    set first [lsearch -exact $steps $from]
    if {$first < 0} {
        error "layout: no step $from, only [join $steps {, }]"
    }
    cd $root
    file mkdir $folder

    set times {}
    set failed {}
    set tables {}
    foreach step [lrange $steps $first end] {
        puts "layout: $step"
        switch -- $step {
            signoff {
                lassign [layout::signoff $jobs] code cpu output checks lines
                puts [join $checks "\n"]
                lappend times [list $step $code $cpu]
                lappend tables "The divider's own configuration (signoff run $layout::cell_config):" "" {*}$lines ""
                if {$code != 0} {
                    lappend failed "signoff run exited with $code"
                    if {[llength $lines] == 1} {
                        lappend failed [lindex $lines 0]
                    }
                }
            }
            compare {
                lassign [layout::benches $jobs] results runs bench_failures
                foreach run $runs {
                    lappend times $run
                }
                lappend failed {*}$bench_failures
                if {[catch {layout::compare $results} compared]} {
                    lappend failed $compared
                } else {
                    lappend tables "The quad and loop benches at $corner, schematic and extracted divider:" "" \
                        {*}[dict get $compared lines] ""
                }
            }
            default {
                lassign [layout::$step] code cpu output
                lappend times [list $step $code $cpu]
                if {$code != 0} {
                    puts $output
                    lappend failed "$step exited with $code"
                    break
                }
                puts [lindex [split [string trim $output] "\n"] end]
            }
        }
        # the benches need the checked GDS
        if {$step eq "signoff" && [llength $failed] > 0} {
            break
        }
    }

    set summary [list "| Step | Exit | CPU (s) |" "|---|---|---|"]
    set total 0.0
    foreach entry $times {
        lassign $entry name code cpu
        lappend summary "| $name | $code | $cpu |"
        if {[string is double -strict $cpu]} {
            set total [expr {$total + $cpu}]
        }
    }
    lappend summary "" "CPU in all: [format %.0f $total] s"
    set text [join [concat $tables [list "Steps and CPU time (user plus system):" ""] $summary] "\n"]
    set stream [open [file join $folder table.md] w]
    puts $stream $text
    close $stream
    puts ""
    puts $text
    foreach failure $failed {
        puts "layout: $failure"
    }
    return [llength $failed]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {layout::main $::argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit [expr {$failed > 0}]
}
