# ------------------------------------------------------------------------
# datasheet.test   Sign-off record and datasheet tables
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts datasheet.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc text_of {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# Lines of a record whose row and place match
proc lines_of {record row where} {
    set result {}
    foreach line [dict get $record lines] {
        if {[dict get $line row] eq $row && [dict get $line where] eq $where} {
            lappend result $line
        }
    }
    return $result
}

proc field {record row where name} {
    set lines [lines_of $record $row $where]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines for $row at $where"
    }
    return [dict get [lindex $lines 0] $name]
}

set folder [makeDirectory datasheet_out]
set record_path [file join $folder results.tsv]

# ------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------
test record-corners {each corner's own figure, limits of both signs and the verdicts} -body {
    datasheet::record $record_path "test run" [list [case datasheet_run/report.json]]
    set record [datasheet::read_record $record_path]
    set spread {}
    foreach line [lines_of $record iq_error "tt, 3sigma of 30 samples"] {
        lappend spread [dict get $line value] [dict get $line min] [dict get $line max]
    }
    set stretch [dict get [lindex [lines_of $record iq_error_stretch "tt, 3sigma of 30 samples"] 0] verdict]
    list [field $record vco_low tt value] [field $record vco_low ss value] [field $record vco_low ff value] \
        [field $record vco_low tt min] [field $record vco_low tt max] [field $record vco_low tt verdict] \
        [field $record bandwidth_high ss value] [field $record bandwidth_high worst verdict] \
        $spread $stretch
} -result {2.8166 2.6686 2.9671 {} 3.07 pass 1.564 fail/pending {-0.76 -2 2 0.94 -2 2} stretch}

test record-no-figure {a row the run names with no figure keeps its verdict and an empty figure} -body {
    datasheet::record $record_path "test run" [list [case datasheet_run/report.json]]
    set record [datasheet::read_record $record_path]
    list [field $record flow_setup worst value] [field $record flow_setup worst min] \
        [field $record flow_setup worst verdict] [lines_of $record flow_setup tt]
} -result {{} 0 fail/pending {}}

test record-goal-check {goals, check items, runs not made and the header} -body {
    datasheet::record $record_path "test run" [list [case datasheet_run/report.json]]
    set record [datasheet::read_record $record_path]
    list [field $record goals:total_power_mw worst value] [field $record goals:total_power_mw worst max] \
        [field $record goals:total_power_mw worst verdict] [field $record check:lock files verdict] \
        [field $record check:spec corners verdict] [field $record check:rebuilt all verdict] \
        [dict get $record header run] \
        [string match "*datasheet_run/report.json (signoff 1.6c, cutlo, SIGNOFF OPEN)" [dict get $record header reports]]
} -result {20.5 30 error/pending pass pass {not run} {test run} 1}

test record-missing {a missing report fails} -body {
    datasheet::record $record_path "test run" [list [case datasheet_none/report.json]]
} -returnCodes error -match glob -result {datasheet: cannot read *datasheet_none/report.json}

test record-garbled {a cut report fails} -body {
    datasheet::record $record_path "test run" [list [case datasheet_garbled/report.json]]
} -returnCodes error -match glob -result {datasheet: *datasheet_garbled/report.json is not JSON}

test record-no-values {a report with spec figures and no spec/values.csv fails} -body {
    datasheet::record $record_path "test run" [list [case datasheet_no_values/report.json]]
} -returnCodes error -match glob -result {datasheet: cannot read *datasheet_no_values/spec/values.csv}

test record-no-run {a record must say which run it holds} -body {
    datasheet::record $record_path "  " [list [case datasheet_run/report.json]]
} -returnCodes error -result {datasheet: the run needs a description (RUN)}

test values-garbled {a figure that is not a number fails} -body {
    datasheet::values [case datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {datasheet: *line 3 reads 'vco_low,ss,about three,GHz,schematic'}

test read-record-garbled {a record line of the wrong length fails} -body {
    datasheet::read_record [case datasheet_record_garbled.tsv]
} -returnCodes error -match glob -result {datasheet: *line 6 has 9 fields, not 10}

# ------------------------------------------------------------------------
# Configuration rows and the pending list
# ------------------------------------------------------------------------
test rows-owner {the specification's rows, the project's and the goal} -body {
    set owners {}
    foreach row [datasheet::rows signoff/cutlo.toml] {
        if {[dict get $row name] in {vco_low icp_r1 flow_setup goals:total_power_mw}} {
            lappend owners [dict get $row name] [dict get $row owner]
        }
    }
    set owners
} -result {vco_low specification flow_setup specification goals:total_power_mw specification icp_r1 project}

test rows-garbled {a file that is not TOML fails} -body {
    datasheet::toml [case datasheet_pending.txt]
} -returnCodes error -match glob -result {datasheet: *datasheet_pending.txt is not TOML*}

test pending-known {keys and reasons in file order} -body {
    datasheet::pending [case datasheet_pending.txt]
} -result {cutlo:spec:bandwidth_high {gain too high at the lowest band} flow {flow not built yet}}

test pending-garbled {a key with no reason fails} -body {
    datasheet::pending [case datasheet_pending_garbled.txt]
} -returnCodes error -match glob -result {datasheet: *line 2 has a key and no reason}

# ------------------------------------------------------------------------
# Pages
# ------------------------------------------------------------------------
test number-format {figures as recorded up to seven digits, else six} -body {
    lmap value {31.99999 2.2240415452 -0.5816241409939716 22.0 15983.4854 0.00721} {datasheet::number $value}
} -result {31.99999 2.22404 -0.581624 22 15983 0.00721}

test troff-escape {minus signs, backslashes and a leading control character} -body {
    list [datasheet::troff "-0.5 to 2, (-40 C) a-b"] [datasheet::troff {a\b}] [datasheet::troff ".x"]
} -result {{\-0.5 to 2, (\-40 C) a-b} {a\eb} {\&.x}}

test corner-value {a mismatch spread as a range, in the record's order} -body {
    set lines [list [dict create where "tt, 3sigma of 30 samples" value 0.94] \
        [dict create where "tt, 3sigma of 30 samples" value -0.76] \
        [dict create where ttx value 5] [dict create where ss value 1]]
    list [datasheet::corner_value $lines tt] [datasheet::corner_value $lines ss] [datasheet::corner_value $lines ff]
} -result {{0.94 to \-0.76} 1 {}}

test pages-known {recorded rows, a row not in the run and every pending entry} -body {
    datasheet::record $record_path "test run" [list [case datasheet_run/report.json]]
    datasheet::pages $folder $record_path [case datasheet_pending.txt]
    set text [text_of [file join $folder characteristics.ms]]
    set pending [text_of [file join $folder pending.ms]]
    list [regexp {Lowest frequency over codes and window\nT\}\|\\\(<= 3.07\|GHz\|spec\|[^|]*\|2.8166\|2.6686\|2.9671\|met\n} $text] \
        [regexp {Greatest loop bandwidth over every band\nT\}[^\n]*\|1.647\|1.564\|1.714\|not met, pending\n} $text] \
        [regexp {Worst setup slack\nT\}[^\n]*\|\|\|\|not met, pending\n} $text] \
        [regexp {Pump current times R1 \(Icp R1\)\nT\}[^\n]*\|not in the recorded run\n} $text] \
        [regexp {I/Q phase error, 30 samples, mean and 3 sigma\nT\}[^\n]*\|\\-0.76 to 0.94\|\|\|met\n} $text] \
        [regexp {cutlo:spec:bandwidth_high\|T\{\ngain too high} $pending] [regexp {flow\|T\{\nflow not built yet} $pending] \
        [expr {[string trim [text_of [file join $folder epoch]]] == [clock scan \
            [dict get [datasheet::read_record $record_path] header recorded] -format {%Y-%m-%d %H:%M UTC} -gmt 1]}]
} -result {1 1 1 1 1 1 1 1}

# ------------------------------------------------------------------------
# Tuning table and lock transient
# ------------------------------------------------------------------------
# A tank run in the wrdata layout of the vco bench
proc write_tank {path frequency control} {
    set stream [open $path w]
    puts $stream " time            vdiff           control         supply          oxide           vbc             "
    for {set index 0} {$index <= 900} {incr index} {
        set time [expr {$index * 5e-12}]
        set value [expr {0.6 * sin(6.283185307179586 * $frequency * $time + 0.3)}]
        puts $stream [format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e " $time $value $control 2.5e-3 1.0 -0.4]
    }
    close $stream
}

test tuning-known {two codes at both ends of the window} -setup {
    set saved $vco_post::codes
    set vco_post::codes 2
    set runs [makeDirectory tuning_runs]
    write_tank [file join $runs vco_c0_v0.txt] 3.30e9 0.3
    write_tank [file join $runs vco_c0_v1.txt] 3.40e9 0.9
    write_tank [file join $runs vco_c1_v0.txt] 3.20e9 0.3
    write_tank [file join $runs vco_c1_v1.txt] 3.25e9 0.9
} -body {
    set output [file join $folder tuning_tt.tsv]
    datasheet::tuning $runs tt "test run" $output
    lrange [split [string trim [text_of $output]] \n] 2 end
} -cleanup {
    set vco_post::codes $saved
} -result [list "# corner    tt" "code\tvtune_low_v\tf_low_mhz\tvtune_high_v\tf_high_mhz" \
    "0\t0.3000\t3300.00\t0.9000\t3400.00" "1\t0.3000\t3200.00\t0.9000\t3250.00"]

test tuning-missing {a missing run file fails} -setup {
    set saved $vco_post::codes
    set vco_post::codes 2
    set runs [makeDirectory tuning_short]
    write_tank [file join $runs vco_c0_v0.txt] 3.30e9 0.3
} -body {
    datasheet::tuning $runs tt "test run" [file join $folder tuning_short.tsv]
} -cleanup {
    set vco_post::codes $saved
} -returnCodes error -match glob -result {wave::read: no file *vco_c0_v1.txt}

# Reference edges every 10 ns (2000 samples of 5 ps) and divider edges
# the given number of samples later, with vtune rising 1 mV a nanosecond
# and lock high from 25 ns
proc write_trace {path offset} {
    set stream [open $path w]
    puts $stream " time            v(ref)          v(div)          v(lock)         v(vtune)        "
    for {set index 0} {$index <= 8400} {incr index} {
        set time [expr {$index * 5e-12}]
        set reference [expr {$index % 2000 < 1000 ? 1.2 : 0.0}]
        set divider [expr {($index - $offset + 2000) % 2000 < 1000 ? 1.2 : 0.0}]
        set lock [expr {$index >= 5000 ? 1.2 : 0.0}]
        puts $stream [format " %.8e  %.8e  %.8e  %.8e  %.8e " $time $reference $divider $lock [expr {$time * 1e6}]]
    }
    close $stream
}

test trace-sign {a late divider is a positive error, an early one negative} -body {
    set result {}
    foreach offset {10 -16} {
        set wave [file join $folder trace.txt]
        write_trace $wave $offset
        set output [file join $folder lock.tsv]
        datasheet::trace $wave [case coldstart_nominal_tt.tcl] "test run" $output
        set lines [lrange [split [string trim [text_of $output]] \n] 3 end]
        lappend result [lindex $lines 1] [lindex $lines 3]
    }
    set result
} -result [list "0.0200\t0.0200\t0\t0.0500" "0.0400\t0.0400\t1\t0.0500" \
    "0.0200\t0.0200\t0\t-0.0800" "0.0400\t0.0400\t1\t-0.0800"]

test trace-garbled {a waveform without the divider fails} -body {
    set wave [file join $folder trace_cut.txt]
    set stream [open $wave w]
    puts $stream " time            v(ref)          v(lock)         v(vtune)        "
    puts $stream " 0.0 0.0 0.0 0.0"
    puts $stream " 1e-9 1.2 0.0 0.0"
    close $stream
    datasheet::trace $wave [case coldstart_nominal_tt.tcl] "test run" [file join $folder lock_cut.tsv]
} -returnCodes error -match glob -result {wave::column: no column v(div)*}

cleanupTests
