# ------------------------------------------------------------------------
# corners.test   Bench list, output parsing and table of corners.tcl
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts corners.tcl]
set cases [file join $here cases]
source $script

# ------------------------------------------------------------------------
# Bench list
# ------------------------------------------------------------------------
test corners-benches-1 {benches in file order, a spec name is not a bench} -body {
    corners::benches [file join $cases corners_config.toml]
} -result {{name first corners 1 minutes 10 command {}} {name second corners 0 minutes 0 command {tclsh scripts/second.tcl}}}

test corners-benches-2 {missing configuration} -body {
    corners::benches [file join $cases corners_no_such.toml]
} -returnCodes error -match glob -result {*no configuration*}

# ------------------------------------------------------------------------
# Extracted cells
# ------------------------------------------------------------------------
test corners-extracted-1 {only cells that name an extracted netlist, in either key order} -body {
    corners::extracted [file join $cases corners_cells.toml]
} -result {three two}

test corners-extracted-2 {an included file's cells count once} -body {
    corners::extracted [file join $cases corners_cells_include.toml]
} -result {four three two}

test corners-extracted-3 {missing configuration} -body {
    corners::extracted [file join $cases corners_no_such.toml]
} -returnCodes error -match glob -result {*no configuration*}

test corners-extracted-4 {an extracted netlist with no cell name fails} -body {
    corners::extracted [file join $cases corners_cell_unnamed.toml]
} -returnCodes error -match glob -result {*has no name*}

# ------------------------------------------------------------------------
# Output of signoff sim
# ------------------------------------------------------------------------
set printed {quad tt mismatch: iq_error_deg=-0.5872..0.4154(sigma 0.288), duty_i_pct=49.714..50.288(sigma 0.123)
row iq_error, met on the schematic: -0.9423184 deg (at least -2, at most 2) at tt, 3sigma of 30 samples
row iq_error_stretch, missed on the schematic: 1.559773 deg (at least -1, at most 1) at tt
Not a sign-off.}

test corners-parse-1 {rows keep their value, unit and verdict} -body {
    dict get [corners::parse $printed quad tt] rows
} -result {{name iq_error status {met on the schematic} value {-0.9423184 deg}} {name iq_error_stretch status {missed on the schematic} value {1.559773 deg}}}

test corners-parse-2 {mismatch figures keep their range} -body {
    dict get [corners::parse $printed quad tt] figures
} -result {iq_error_deg {-0.5872..0.4154(sigma 0.288)} duty_i_pct {49.714..50.288(sigma 0.123)}}

test corners-parse-3 {a crossing's figures and a run that gave no value} -body {
    set text {dividers ss temp=-40.0: low_first=1.5631e-08, ratio_low=32
row divide_high, not measured: 1 of 1 runs gave no value: at ss temp=-40.0}
    set parsed [corners::parse $text dividers ss]
    list [dict get $parsed figures] [dict get [lindex [dict get $parsed rows] 0] value]
} -result {{{low_first (temp=-40.0)} 1.5631e-08 {ratio_low (temp=-40.0)} 32} {}}

test corners-parse-7 {a shortened list says how many figures it left out} -body {
    dict get [corners::parse {bias tt: vmid=0.59568, idd_bias_ua=526.99 and 2 more} bias tt] figures
} -result {vmid 0.59568 idd_bias_ua 526.99 {(2 more)} {not printed by signoff sim}}

test corners-parse-8 {figures of a row's own crossing keep their condition} -body {
    set text {dividers ss: ratio_high=32
dividers ss temp=-40: ratio_high=31
row divide_slow_cold, missed on the schematic: 31 cycles (at least 31.99, at most 32.01) at ss temp=-40}
    dict get [corners::parse $text dividers ss] figures
} -result {ratio_high 32 {ratio_high (temp=-40)} 31}

test corners-parse-4 {a met row with a garbled value fails} -body {
    corners::parse {row divide_low, met on the schematic: 3l.99 cycles (at least 31.99) at tt} dividers tt
} -returnCodes error -match glob -result {*row divide_low reads*}

test corners-parse-5 {a run that printed nothing fails} -body {
    corners::parse "ngspice: Error: Transient op failed\n" quad ss
} -returnCodes error -match glob -result {*printed no figure and no row*}

test corners-parse-6 {another bench's line is not taken} -body {
    corners::parse {quadx tt: iq_error_deg=1.0} quad tt
} -returnCodes error -match glob -result {*printed no figure and no row*}

# ------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------
test corners-write-1 {values stay in their corner's column} -body {
    set results [dict create quad [dict create \
        tt [dict create code 0 cpu 9 rows {{name iq_error status met value {0.5 deg}}} figures {swing 850}] \
        ss [dict create code 1 cpu 12 rows {{name iq_error status missed value {2.5 deg}}} figures {swing 780}]]]
    set path [file join [temporaryDirectory] corners_table.md]
    corners::write $path $results {tt ss} abc1234
    set stream [open $path r]
    set text [read $stream]
    close $stream
    file delete $path
    list [string match "# Results*generated by scripts/corners.tcl*" $text] \
         [string match "*| iq_error | quad | 0.5 deg, met | 2.5 deg, missed |*" $text] \
         [string match "*| quad | ss | 1 | 12 |*" $text] \
         [string match "*| swing | 850 | 780 |*" $text]
} -result {1 1 1 1}

# ------------------------------------------------------------------------
# Crossings list
# ------------------------------------------------------------------------
set crossing_benches [lmap bench [corners::all_benches [file join $cases corners_crossings.toml]] {
    list tests/cases/corners_crossings.toml $bench
}]

test corners-include-1 {an included file's benches come first} -body {
    lmap pair $crossing_benches {dict get [lindex $pair 1] name}
} -result {short loop logic}

test corners-include-2 {a missing included file fails} -body {
    corners::all_benches [file join $cases corners_lost_include.toml]
} -returnCodes error -match glob -result {*no configuration*corners_no_such.toml}

test corners-crossings-1 {crossing names in file order} -body {
    dict keys [corner::read_all [file join $cases corners_crossings.toml]]
} -result {cold hot}

proc runs {plan} {
    lmap entry $plan {list [dict get $entry bench] [dict get $entry corner] [dict get $entry weight]}
}

test corners-plan-1 {default benches at every crossing, the loop bench on its own cores} -body {
    runs [corners::plan $crossing_benches {short loop} {cold hot} {} 3]
} -result {{short cold 1} {short hot 1} {loop cold 3} {loop hot 3}}

test corners-plan-2 {a named crossing and bench in either order} -body {
    list [runs [corners::plan $crossing_benches {short loop} {cold hot} {hot loop} 1]] \
         [runs [corners::plan $crossing_benches {short loop} {cold hot} {loop hot} 1]]
} -result {{{loop hot 1}} {{loop hot 1}}}

test corners-plan-3 {a bench with no corners runs once} -body {
    runs [corners::plan $crossing_benches {short loop} {cold hot} {logic} 2]
} -result {{logic once 1}}

test corners-plan-4 {a bench that does not exist fails} -body {
    corners::plan $crossing_benches {short loop} {cold hot} {short vco} 1
} -returnCodes error -result {corners: no bench or corner vco}

test corners-plan-5 {a crossing that does not exist fails} -body {
    corners::plan $crossing_benches {short loop} {cold hot} {warm} 1
} -returnCodes error -result {corners: no bench or corner warm}

test corners-plan-6 {a default bench missing from the configuration fails} -body {
    corners::plan $crossing_benches {short quad} {cold hot} {} 1
} -returnCodes error -result {corners: no bench quad}

test corners-loop-jobs-1 {a loop bench takes the LOOP_JOBS cores that model/fit.tcl reads} -setup {
    set saved [array get ::env LOOP_JOBS]
} -body {
    set counts {}
    foreach value {{} 1 2 5} {
        if {$value eq ""} {
            unset -nocomplain ::env(LOOP_JOBS)
        } else {
            set ::env(LOOP_JOBS) $value
        }
        lappend counts [fit::loop_jobs]
    }
    set ::env(LOOP_JOBS) x
    lappend counts [catch {fit::loop_jobs}]
} -cleanup {
    unset -nocomplain ::env(LOOP_JOBS)
    array set ::env $saved
} -result {3 1 2 3 1}

# ------------------------------------------------------------------------
# Scheduling
# ------------------------------------------------------------------------
# Each task sleeps, then prints its name; its exit code is its last part
proc task {key weight {code 0} {milliseconds 300}} {
    dict create key $key weight $weight command [list [info nameofexecutable] << \
        "after $milliseconds; puts $key; exit $code"]
}

test corners-schedule-1 {never more cores than jobs, every task ends} -body {
    set outcome [corners::schedule [list [task a 1] [task b 1] [task c 1] [task d 1] [task e 1]] 2]
    list $corners::peak [lsort [dict keys $outcome]] [dict get $outcome c]
} -result {2 {a b c d e} {0 c}}

test corners-schedule-2 {tasks run side by side} -body {
    set start [clock milliseconds]
    corners::schedule [list [task a 1 0 600] [task b 1 0 600] [task c 1 0 600]] 3
    set elapsed [expr {[clock milliseconds] - $start}]
    list $corners::peak [expr {$elapsed < 1500}]
} -result {3 1}

test corners-schedule-3 {a heavy task waits for its cores, a lighter one goes past it} -body {
    set outcome [corners::schedule [list [task a 2] [task b 2] [task c 1]] 3]
    list $corners::peak [dict size $outcome]
} -result {3 3}

test corners-schedule-4 {a task heavier than jobs takes them all, alone} -body {
    set outcome [corners::schedule [list [task a 5] [task b 1]] 2]
    list $corners::peak [dict size $outcome]
} -result {2 2}

test corners-schedule-5 {exit codes and output in both orders} -body {
    set first [corners::schedule [list [task good 1 0 100] [task bad 1 3 300]] 2]
    set second [corners::schedule [list [task bad 1 3 100] [task good 1 0 300]] 2]
    list [dict get $first bad] [dict get $first good] [dict get $second bad] [dict get $second good]
} -result {{3 bad} {0 good} {3 bad} {0 good}}

test corners-schedule-6 {a command that cannot start fails} -body {
    set outcome [corners::schedule [list [dict create key lost weight 1 command {/no/such/program}]] 1]
    lindex [dict get $outcome lost] 0
} -result 1

test corners-schedule-7 {jobs must be a count} -body {
    list [catch {corners::schedule {} 0}] [catch {corners::schedule {} x}]
} -result {1 1}

# ------------------------------------------------------------------------
# Ended runs
# ------------------------------------------------------------------------
proc ended {code text timing} {
    set folder [file join [temporaryDirectory] corners_runs]
    file mkdir $folder
    set path [file join $folder bias_cold.time]
    file delete $path
    if {$timing ne ""} {
        set stream [open $path w]
        puts $stream $timing
        close $stream
    }
    set result [corners::finish $folder bias cold $code $text]
    file delete -force $folder
    list [dict get $result code] [dict get $result cpu]
}

set printed_bias "bias cold: vmid=0.56\nrow bias_start, met on the schematic: 1 flag (at least 1) at cold"

test corners-finish-1 {a good run keeps its code and CPU} -body {
    ended 0 $printed_bias "12.25 0.75"
} -result {0 13}

test corners-finish-2 {a failed run keeps its own code} -body {
    ended 2 $printed_bias "Command exited with non-zero status 2\n12.25 0.75"
} -result {2 13}

test corners-finish-3 {a run with no timing fails} -body {
    ended 0 $printed_bias ""
} -result {1 {}}

test corners-finish-4 {a run that printed nothing fails} -body {
    ended 0 "ngspice: Error: Transient op failed" "4.0 0.75"
} -result {1 5}

test corners-write-2 {the crossings table names its corners and its generator} -body {
    set results [dict create bias [dict create cold [dict create code 0 cpu 4 \
        rows {{name bias_start status met value {1 flag}}} figures {vmid 0.56}]]]
    set entries [dict values [corner::read_all [file join $cases corners_crossings.toml]]]
    set path [file join [temporaryDirectory] crossings_table.md]
    corners::write $path $results {cold} abc1234 [dict create config signoff/crossings.toml samples 5 entries $entries]
    set stream [open $path r]
    set text [read $stream]
    close $stream
    file delete $path
    list [string match "# Results at the crossings*generated by scripts/corners.tcl (make crossings)*abc1234*" $text] \
         [string match "*| cold | ss | -40 | 1.14 | 1.425 | 2.375 | wcs | wcs | wcs |*" $text] \
         [string match "*| bias_start | bias | 1 flag, met |*" $text] \
         [string match "*4 s of CPU in all*" $text]
} -result {1 1 1 1}

test corners-write-3 {the table names the cells run on their extracted netlists} -body {
    set results [dict create quad [dict create tt [dict create code 0 cpu 9 \
        rows {{name iq_error status met value {0.5 deg}}} figures {swing 850}]]]
    set texts {}
    foreach extracted {{} div2_cml {div2_cml lo_buffer}} {
        set path [file join [temporaryDirectory] corners_extracted.md]
        corners::write $path $results {tt} abc1234 {} $extracted
        set stream [open $path r]
        lappend texts [read $stream]
        close $stream
        file delete $path
    }
    lassign $texts none one two
    list [string match "*commit abc1234, on the schematics. A bench*" $none] \
         [string match "*on the schematics, and on the extracted netlist of div2_cml in every bench that holds it.*" $one] \
         [string match "*extracted netlists of div2_cml, lo_buffer in every bench that holds them.*" $two]
} -result {1 1 1}

cleanupTests
