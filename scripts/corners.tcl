# ------------------------------------------------------------------------
# corners.tcl   Every bench at every corner, one results table
# ------------------------------------------------------------------------
namespace eval corners {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable configs  {signoff/cutlo.toml signoff/div2_cml.toml}
    variable corners  {tt ss ff}
    variable output   doc/corners.md
    variable runs     build/corners
}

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
            set current [expr {$line eq {[[bench]]} ? [dict create name "" corners 1] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            dict set current name $name
        } elseif {[regexp {^no_corners\s*=} $line]} {
            dict set current corners 0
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
# One bench at one corner on one core. Returns a dict of the exit code,
# the CPU seconds (user plus system) and the parsed output.
proc corners::run {config bench corner} {
    variable root
    variable runs
    set folder [file join $root $runs ${bench}_$corner]
    file mkdir [file dirname $folder]
    set timing [file join $root $runs ${bench}_$corner.time]
    set command [list /usr/bin/time -f "%U %S" -o $timing \
        signoff sim $config $bench -j 1 --out $folder]
    if {$corner ne "once"} {
        lappend command --corner $corner
    }

    puts "corners: $bench at $corner"
    set code [catch {exec -ignorestderr {*}$command 2>@1} text]
    set log [open [file join $root $runs ${bench}_$corner.log] w]
    puts $log $text
    close $log

    set cpu ""
    if {[file readable $timing]} {
        set stream [open $timing r]
        set last [lindex [split [string trim [read $stream]] "\n"] end]
        close $stream
        if {[regexp {^([0-9.]+) ([0-9.]+)$} $last -> user system]} {
            set cpu [format %.0f [expr {$user + $system}]]
        }
    }
    if {[catch {corners::parse $text $bench $corner} parsed]} {
        set parsed [dict create rows {} figures {}]
        set code 1
    }
    return [dict merge $parsed [dict create code $code cpu $cpu]]
}

# ------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------
proc corners::cell {text} {
    string map {| /} $text
}

# results: dict of bench to corner to the dict of corners::run
proc corners::write {path results corner_list commit} {
    set lines {}
    lappend lines "# Results at every corner" ""
    lappend lines "This file is generated by scripts/corners.tcl (make corners). Do not edit it by hand." ""
    lappend lines "Every bench below was run with `signoff sim CONFIG BENCH --corner CORNER -j 1` in the working\
        tree at commit $commit, on the schematics. A bench with mismatch rows runs its fixed-seed samples.\
        This run covered [join [dict keys $results] {, }]." ""

    # rows
    lappend lines "## 1. Rows" ""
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

    # runs
    lappend lines "## 2. Runs" ""
    lappend lines "The table below gives the exit code and the CPU time (user plus system, seconds) of each run." ""
    lappend lines "| Bench | Corner | Exit | CPU (s) |" "|---|---|---|---|"
    dict for {bench by_corner} $results {
        dict for {corner result} $by_corner {
            lappend lines "| $bench | $corner | [dict get $result code] | [dict get $result cpu] |"
        }
    }
    lappend lines ""

    # figures
    lappend lines "## 3. Figures" ""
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
        lappend lines "### 3.$section $bench" ""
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
# Command line
# ------------------------------------------------------------------------
# tclsh corners.tcl ?BENCH ...?: every bench of the configurations, or
# only those named. Exits 1 when any run failed, after writing the table.
proc corners::main {arguments} {
    variable root
    variable configs
    variable corners
    variable output

    set wanted $arguments
    set plan {}
    foreach config $configs {
        foreach bench [corners::benches [file join $root $config]] {
            set name [dict get $bench name]
            if {[llength $wanted] == 0 || $name in $wanted} {
                lappend plan [list $config $name [dict get $bench corners]]
            }
        }
    }
    foreach name $wanted {
        if {[lsearch -index 1 $plan $name] < 0} {
            error "corners: no bench $name in $configs"
        }
    }

    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set results [dict create]
    set failed 0
    cd $root
    foreach entry $plan {
        lassign $entry config bench with_corners
        set list [expr {$with_corners ? $corners : "once"}]
        foreach corner $list {
            set result [corners::run $config $bench $corner]
            dict set results $bench $corner $result
            if {[dict get $result code] != 0} {
                incr failed
            }
        }
    }

    set columns $corners
    dict for {bench by_corner} $results {
        if {[dict exists $by_corner once] && "once" ni $columns} {
            lappend columns once
        }
    }
    corners::write [file join $root $output] $results $columns $commit
    puts "corners: wrote $output, $failed failed runs"
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {corners::main $::argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit [expr {$failed > 0}]
}
