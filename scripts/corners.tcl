# ------------------------------------------------------------------------
# corners.tcl   Every bench at every corner, one results table
# ------------------------------------------------------------------------
namespace eval corners {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable configs  {signoff/cutlo.toml signoff/div2_cml.toml}
    variable corners  {tt ss ff}
    variable output   doc/corners.md
    variable runs     build/corners
    variable crossing_config  signoff/crossings.toml
    variable crossing_benches {bias vco vco_start amp pump dividers quad loop}
    variable crossing_output  doc/crossings.md
    variable crossing_runs    build/crossings
    variable crossing_samples 5
    variable peak     0
}
source [file join $corners::root scripts corner.tcl]
source [file join $corners::root model fit.tcl]

# ------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------
# Benches of one configuration file, in file order, as a list of dicts
# with name and corners (0 for a bench with no_corners, which runs once)
proc corners::benches {path} {
    if {![file readable $path]} {
        error "corners: no configuration $path"
    }
    set stream [open $path r]
    set lines [split [read $stream] "\n"]
    close $stream

    set found {}
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                lappend found $current
            }
            set current [expr {$line eq {[[bench]]} ? [dict create name "" corners 1 minutes 0 command ""] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            dict set current name $name
        } elseif {[regexp {^no_corners\s*=} $line]} {
            dict set current corners 0
        } elseif {[regexp {^minutes\s*=\s*([0-9]+)} $line -> minutes]} {
            dict set current minutes $minutes
        } elseif {[regexp {^command\s*=\s*"([^"]*)"} $line -> command]} {
            dict set current command $command
        }
    }
    if {$current ne ""} {
        lappend found $current
    }
    foreach bench $found {
        if {[dict get $bench name] eq ""} {
            error "corners: a bench in $path has no name"
        }
    }
    return $found
}

# Benches of a configuration and of the files it includes, whose paths
# are taken from the project's root
proc corners::all_benches {path} {
    variable root
    if {![file readable $path]} {
        error "corners: no configuration $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set found {}
    if {[regexp -line {^\s*include\s*=\s*(.*)$} $text -> value]} {
        foreach included [regexp -all -inline {"[^"]+"} $value] {
            lappend found {*}[corners::all_benches [file join $root [string trim $included \"]]]
        }
    }
    lappend found {*}[corners::benches $path]
    return $found
}

# Cells whose [[cell]] names an extracted netlist, in a configuration and
# the files it includes
proc corners::extracted {path} {
    variable root
    return [lsort [dict keys [corner::extracted $root $path]]]
}

# ------------------------------------------------------------------------
# Output of signoff sim
# ------------------------------------------------------------------------
# Rows and figures printed by one run. Rows are dicts of name, status and
# value (with its unit); figures are name and value pairs in print order.
proc corners::parse {text bench corner} {
    set rows {}
    set figures {}
    set seen 0
    foreach line [split $text "\n"] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name status rest]} {
            set value ""
            if {[regexp {^(met|missed)} $status]} {
                if {![regexp {^(\S+) (\S+)} $rest -> number unit] || ![string is double -strict $number]} {
                    error "corners: $bench $corner: row $name reads '$rest'"
                }
                set value "$number $unit"
            }
            lappend rows [dict create name $name status $status value $value]
            set seen 1
        } elseif {[regexp "^[string map {. \\.} $bench] (\\S+)(\[^:\]*): (.*)$" $line -> -> qualifier list]} {
            # a row's own crossing (at) prints a line of its own
            set qualifier [string trim [string map {mismatch ""} $qualifier]]
            set suffix [expr {$qualifier eq "" ? "" : " ($qualifier)"}]
            # signoff sim shortens a long list to its first figures
            set more 0
            regexp {^(.*) and ([0-9]+) more$} $list -> list more
            foreach pair [split $list ","] {
                set pair [string trim $pair]
                if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*)=(.+)$} $pair -> name value]} {
                    lappend figures $name$suffix $value
                }
            }
            if {$more > 0} {
                lappend figures "($more more)" "not printed by signoff sim"
            }
            set seen 1
        }
    }
    if {!$seen} {
        error "corners: $bench $corner printed no figure and no row"
    }
    return [dict create rows $rows figures $figures]
}
# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------
# Command of one bench at one corner on one core, with its log and timing
# files. extra holds more options of signoff sim.
proc corners::command {folder config bench corner extra} {
    variable root
    set base [file join $root $folder ${bench}_$corner]
    file mkdir [file dirname $base]
    set command [list /usr/bin/time -f "%U %S" -o $base.time \
        signoff sim $config $bench -j 1 --out $base {*}$extra]
    if {$corner ne "once"} {
        lappend command --corner $corner
    }
    return $command
}

# User plus system seconds from the file that /usr/bin/time -f "%U %S"
# wrote, or an empty string when it cannot be read
proc corners::cpu_seconds {path} {
    if {![file readable $path]} {
        return ""
    }
    set stream [open $path r]
    set last [lindex [split [string trim [read $stream]] "\n"] end]
    close $stream
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $last -> user system]} {
        return ""
    }
    return [expr {$user + $system}]
}

# Result of one ended run: a dict of the exit code, the CPU seconds (user
# plus system) and the parsed output. A run whose output or timing cannot
# be read counts as failed.
proc corners::finish {folder bench corner code text} {
    variable root
    set base [file join $root $folder ${bench}_$corner]
    set log [open $base.log w]
    puts $log $text
    close $log

    set cpu [corners::cpu_seconds $base.time]
    if {$cpu ne ""} {
        set cpu [format %.0f $cpu]
    }
    if {$cpu eq "" && $code == 0} {
        set code 1
    }
    if {[catch {corners::parse $text $bench $corner} parsed]} {
        set parsed [dict create rows {} figures {}]
        if {$code == 0} {
            set code 1
        }
    }
    return [dict merge $parsed [dict create code $code cpu $cpu]]
}

# ------------------------------------------------------------------------
# Scheduling
# ------------------------------------------------------------------------
# tasks is a list of dicts of key, weight (cores it takes) and command.
# Tasks start in list order whenever their weight fits in the free cores
# of jobs; a weight over jobs takes them all. Returns a dict of key to
# {code output}, and keeps the most cores ever taken in corners::peak.
proc corners::schedule {tasks jobs} {
    variable peak
    variable busy
    variable ended
    variable taken
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "corners: JOBS is '$jobs', not a count"
    }
    set pending $tasks
    set busy 0
    set peak 0
    set outcome [dict create]
    array unset ended
    array unset taken
    set running [dict create]
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        set waiting {}
        foreach task $pending {
            set weight [expr {max(1, min([dict get $task weight], $jobs))}]
            if {$busy + $weight > $jobs} {
                lappend waiting $task
                continue
            }
            set key [dict get $task key]
            if {[catch {open |[concat [dict get $task command] [list 2>@1]] r} channel]} {
                dict set outcome $key [list 1 $channel]
                continue
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list corners::collect $channel $key]
            dict set running $key $weight
            set ended($key) ""
            set taken($key) $weight
            incr busy $weight
            set peak [expr {max($peak, $busy)}]
        }
        set pending $waiting
        if {[dict size $running] == 0} {
            continue
        }
        vwait ::corners::busy
        foreach key [dict keys $running] {
            if {[llength $ended($key)] == 2} {
                dict set outcome $key $ended($key)
                dict unset running $key
            }
        }
    }
    return $outcome
}

proc corners::collect {channel key} {
    variable busy
    variable ended
    variable taken
    variable text
    append text($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code 1
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
    }
    set ended($key) [list $code [string trimright $text($key) "\n"]]
    unset text($key)
    incr busy -$taken($key)
}

# ------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------
proc corners::cell {text} {
    string map {| /} $text
}

# results: dict of bench to corner to the dict of corners::finish. about
# is empty for make corners, or a dict of config, samples and entries
# (the crossings' corner dicts) for make crossings.
# extracted names the cells simulated from their extracted netlists.
proc corners::write {path results corner_list commit {about {}} {extracted {}}} {
    switch -- [llength $extracted] {
        0       {set netlists "on the schematics"}
        1       {set netlists "on the schematics, and on the extracted netlist of $extracted in every bench that holds it"}
        default {set netlists "on the schematics, and on the extracted netlists of [join $extracted {, }] in every bench\
                     that holds them"}
    }
    set lines {}
    if {[dict size $about] == 0} {
        lappend lines "# Results at every corner" ""
        lappend lines "This file is generated by scripts/corners.tcl (make corners). Do not edit it by hand." ""
        lappend lines "Every bench below was run with `signoff sim CONFIG BENCH --corner CORNER -j 1` in the working\
            tree at commit $commit, $netlists. A bench with mismatch rows runs its fixed-seed samples.\
            This run covered [join [dict keys $results] {, }]." ""
        set number 1
    } else {
        set config [dict get $about config]
        lappend lines "# Results at the crossings" ""
        lappend lines "This file is generated by scripts/corners.tcl (make crossings). Do not edit it by hand." ""
        lappend lines "Every bench below was run with `signoff sim $config BENCH --corner CORNER -j 1` in the working\
            tree at commit $commit, $netlists. The quad bench runs [dict get $about samples] fixed-seed\
            mismatch samples. This run covered [join [dict keys $results] {, }]. These runs are recorded outside\
            CI, and `signoff run` is not used on $config." ""

        lappend lines "## 1. Crossings" ""
        lappend lines "The table below gives the devices, temperature, supplies and passives of each crossing." ""
        lappend lines "| Crossing | Devices | Temperature (C) | vdd (V) | vdd_osc (V) | vdd_cml (V) | Resistors | Capacitors | HBT |"
        lappend lines "|---|---|---|---|---|---|---|---|---|"
        foreach entry [dict get $about entries] {
            set line "| [dict get $entry name] | [dict get $entry process] | [dict get $entry temp] | [dict get $entry vdd] |"
            foreach key {vdd_osc vdd_cml} {
                append line " [expr {[dict exists $entry params $key] ? [dict get $entry params $key] : {}}] |"
            }
            foreach key {res cap hbt} {
                append line " [dict get $entry $key] |"
            }
            lappend lines $line
        }
        lappend lines ""
        set number 2
    }

    # rows
    lappend lines "## $number. Rows" ""
    lappend lines "The table below gives each row's figure and verdict at each corner." ""
    set header "| Row | Bench |"
    set rule "|---|---|"
    foreach corner $corner_list {
        append header " $corner |"
        append rule "---|"
    }
    lappend lines $header $rule
    dict for {bench by_corner} $results {
        set names {}
        dict for {corner result} $by_corner {
            foreach row [dict get $result rows] {
                if {[dict get $row name] ni $names} {
                    lappend names [dict get $row name]
                }
            }
        }
        foreach name $names {
            set line "| $name | $bench |"
            foreach corner $corner_list {
                set text ""
                if {[dict exists $by_corner $corner]} {
                    foreach row [dict get $by_corner $corner rows] {
                        if {[dict get $row name] eq $name} {
                            set text "[dict get $row value], [dict get $row status]"
                        }
                    }
                }
                append line " [corners::cell $text] |"
            }
            lappend lines $line
        }
    }
    lappend lines ""
    incr number

    # runs
    set total 0
    lappend lines "## $number. Runs" ""
    lappend lines "The table below gives the exit code and the CPU time (user plus system, seconds) of each run." ""
    lappend lines "| Bench | Corner | Exit | CPU (s) |" "|---|---|---|---|"
    dict for {bench by_corner} $results {
        dict for {corner result} $by_corner {
            lappend lines "| $bench | $corner | [dict get $result code] | [dict get $result cpu] |"
            if {[string is double -strict [dict get $result cpu]]} {
                set total [expr {$total + [dict get $result cpu]}]
            }
        }
    }
    lappend lines "" "The runs took [format %.0f $total] s of CPU in all." ""
    incr number

    # figures
    lappend lines "## $number. Figures" ""
    lappend lines "The tables below give every figure that each bench printed." ""
    set section 1
    dict for {bench by_corner} $results {
        set names {}
        dict for {corner result} $by_corner {
            foreach {name value} [dict get $result figures] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
        lappend lines "### $number.$section $bench" ""
        incr section
        if {[llength $names] == 0} {
            lappend lines "No figure was printed." ""
            continue
        }
        set header "| Figure |"
        set rule "|---|"
        foreach corner [dict keys $by_corner] {
            append header " $corner |"
            append rule "---|"
        }
        lappend lines $header $rule
        foreach name $names {
            set line "| $name |"
            foreach corner [dict keys $by_corner] {
                set figures [dict get $by_corner $corner figures]
                set value [expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}]
                append line " [corners::cell $value] |"
            }
            lappend lines $line
        }
        lappend lines ""
    }

    set stream [open $path w]
    puts -nonewline $stream [join $lines "\n"]
    close $stream
}

# ------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------
# Runs of the wanted names, as a list of dicts of config, bench, corner
# and weight. benches is a list of {config bench-dict}; default names the
# benches run when wanted holds none. wanted may name benches and corners
# of corner_list; a name that is neither fails. A bench with no_corners
# runs once. Runs of the loop script take loop_jobs cores.
proc corners::plan {benches default corner_list wanted loop_jobs} {
    set known {}
    foreach pair $benches {
        lappend known [dict get [lindex $pair 1] name]
    }
    set names {}
    set chosen {}
    foreach name $wanted {
        if {$name in $corner_list} {
            lappend chosen $name
        } elseif {$name in $known} {
            lappend names $name
        } else {
            error "corners: no bench or corner $name"
        }
    }
    if {[llength $names] == 0} {
        set names $default
    }
    if {[llength $chosen] == 0} {
        set chosen $corner_list
    }

    set plan {}
    foreach name $names {
        set index [lsearch -exact $known $name]
        if {$index < 0} {
            error "corners: no bench $name"
        }
        lassign [lindex $benches $index] config bench
        set weight [expr {[string match "*scripts/loop.tcl*" [dict get $bench command]] ? $loop_jobs : 1}]
        set list [expr {[dict get $bench corners] ? $chosen : "once"}]
        foreach corner $list {
            lappend plan [dict create config $config bench $name corner $corner \
                weight $weight minutes [dict get $bench minutes]]
        }
    }
    return $plan
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
# tclsh corners.tcl ?-jobs N? ?crossings? ?NAME ...?: every bench of the
# configurations at every corner, or the crossing benches at every
# crossing, or only the benches and corners named. Exits 1 when any run
# failed, after writing the table.
proc corners::main {arguments} {
    variable root
    variable configs
    variable corners
    variable output
    variable runs
    variable crossing_config
    variable crossing_benches
    variable crossing_output
    variable crossing_runs
    variable crossing_samples

    set jobs 1
    if {[lindex $arguments 0] eq "-jobs"} {
        set jobs [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    set crossings [expr {[lindex $arguments 0] eq "crossings"}]
    if {$crossings} {
        set arguments [lrange $arguments 1 end]
    }

    if {$crossings} {
        set entries [dict values [corner::read_all [file join $root $crossing_config]]]
        set corner_list {}
        foreach entry $entries {
            lappend corner_list [dict get $entry name]
        }
        set benches {}
        foreach bench [corners::all_benches [file join $root $crossing_config]] {
            lappend benches [list $crossing_config $bench]
        }
        set default $crossing_benches
        set folder $crossing_runs
        set target $crossing_output
        set about [dict create config $crossing_config samples $crossing_samples entries $entries]
        set extracted [corners::extracted [file join $root $crossing_config]]
    } else {
        set corner_list $corners
        set benches {}
        set default {}
        foreach config $configs {
            foreach bench [corners::benches [file join $root $config]] {
                lappend benches [list $config $bench]
                lappend default [dict get $bench name]
            }
        }
        set folder $runs
        set target $output
        set about {}
        set extracted {}
        foreach config $configs {
            lappend extracted {*}[corners::extracted [file join $root $config]]
        }
        set extracted [lsort -unique $extracted]
    }
    set plan [corners::plan $benches $default $corner_list $arguments [fit::loop_jobs]]

    # longest benches first (lsort is stable), so the short ones fill the cores beside them
    set tasks {}
    set ordered [lsort -integer -decreasing -index 0 [lmap entry $plan {list [dict get $entry minutes] $entry}]]
    foreach pair $ordered {
        set entry [lindex $pair 1]
        set bench [dict get $entry bench]
        set corner [dict get $entry corner]
        set extra {}
        if {$crossings && $bench eq "quad"} {
            set extra [list --samples $crossing_samples]
        }
        lappend tasks [dict create key [list $bench $corner] weight [dict get $entry weight] \
            command [corners::command $folder [dict get $entry config] $bench $corner $extra]]
    }

    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    if {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""} {
        append commit " with local changes"
    }
    cd $root
    puts "corners: [llength $tasks] runs, $jobs at a time"
    set outcome [corners::schedule $tasks $jobs]

    set results [dict create]
    set failed 0
    foreach entry $plan {
        set bench [dict get $entry bench]
        set corner [dict get $entry corner]
        lassign [dict get $outcome [list $bench $corner]] code text
        set result [corners::finish $folder $bench $corner $code $text]
        dict set results $bench $corner $result
        if {[dict get $result code] != 0} {
            puts "corners: $bench at $corner failed"
            incr failed
        }
    }

    set used [lmap entry $plan {dict get $entry corner}]
    set columns {}
    foreach corner $corner_list {
        if {$corner in $used} {
            lappend columns $corner
        }
    }
    dict for {bench by_corner} $results {
        if {[dict exists $by_corner once] && "once" ni $columns} {
            lappend columns once
        }
    }
    corners::write [file join $root $target] $results $columns $commit $about $extracted
    puts "corners: wrote $target, $failed failed runs"
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {corners::main $::argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit [expr {$failed > 0}]
}
