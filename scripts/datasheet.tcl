# ------------------------------------------------------------------------
# datasheet.tcl   Record of the sign-off run and datasheet tables
# ------------------------------------------------------------------------
package require json
package require csv

set datasheet_scripts [file dirname [file normalize [info script]]]
source [file join $datasheet_scripts vco_post.tcl]
source [file join [file dirname $datasheet_scripts] model coldstart.tcl]

namespace eval datasheet {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable columns {config row where value unit min max netlist verdict text}
    variable corners {tt ss ff}
}

# ------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------
proc datasheet::slurp {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# Tcl has no TOML reader, so Python's tomllib turns the file into JSON
proc datasheet::toml {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    set program {import json, sys, tomllib
print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec /usr/bin/python3 -c $program $path 2>@1} text]} {
        error "datasheet: $path is not TOML: [lindex [split $text \n] end]"
    }
    return [json::json2dict $text]
}

proc datasheet::report {path} {
    set text [datasheet::slurp $path]
    if {[catch {json::json2dict $text} report]} {
        error "datasheet: $path is not JSON"
    }
    foreach key {name verdict checks} {
        if {[catch {dict exists $report $key} present] || !$present} {
            error "datasheet: $path has no $key"
        }
    }
    return $report
}

# spec/values.csv of a run: row, where, value, unit, netlist
proc datasheet::values {path} {
    set lines [split [string trim [datasheet::slurp $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the header of spec/values.csv"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "datasheet: $path line $number reads '$line'"
        }
        lappend result $fields
    }
    return $result
}

# ------------------------------------------------------------------------
# Rows of a configuration
# ------------------------------------------------------------------------
# Every [[spec]] row and [[goal]] of the included limits (the
# specification's) and then of the configuration (the project's), in file
# order. A goal is named goals:FIGURE, as signoff names it.
proc datasheet::rows {config} {
    variable root
    set path [file join $root $config]
    set top [datasheet::toml $path]
    set files {}
    if {[dict exists $top include]} {
        foreach include [dict get $top include] {
            lappend files [file join $root $include] specification
        }
    }
    lappend files $path project
    set rows {}
    foreach {file owner} $files {
        set table [expr {$file eq $path ? $top : [datasheet::toml $file]}]
        foreach key {spec goal} {
            if {![dict exists $table $key]} {
                continue
            }
            foreach entry [dict get $table $key] {
                set row [dict create owner $owner min {} max {} unit {} about {} corners {} \
                    stretch false samples {} statistic {}]
                set row [dict merge $row $entry]
                if {$key eq "goal"} {
                    dict set row name goals:[dict get $entry figure]
                    dict set row about "goal on [dict get $entry value]"
                    dict set row unit {}
                }
                lappend rows $row
            }
        }
    }
    return $rows
}

# ------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------
proc datasheet::clean {text} {
    return [string map [list \t " " \n " " \r " "] $text]
}

# Lines of the record for one report.json: a line for each corner of each
# row in spec/values.csv beside it, a worst line with the row's verdict,
# a line for each goal, check and top-level figure. The verdict is copied
# from the report.
proc datasheet::record_lines {path} {
    variable root
    set report [datasheet::report $path]
    set name [dict get $report name]
    set limits [dict create]
    foreach row [datasheet::rows signoff/$name.toml] {
        dict set limits [dict get $row name] $row
    }
    set checks [dict get $report checks]
    set lines {}

    # spec rows
    if {[dict exists $checks spec] && [dict get $checks spec status] ne "n/a"} {
        set verdicts [dict create]
        foreach item [dict get $checks spec items] {
            dict set verdicts [dict get $item name] [list [datasheet::status $item] [dict get $item text]]
        }
        foreach entry [datasheet::values [file join [file dirname $path] spec values.csv]] {
            lassign $entry row where value unit netlist
            if {[dict exists $verdicts $row]} {
                set status [lindex [dict get $verdicts $row] 0]
            } elseif {[dict exists $limits $row] && [dict get $limits $row stretch]} {
                set status stretch
            } else {
                error "datasheet: $path has no verdict for row $row of spec/values.csv"
            }
            lassign [datasheet::limit $limits $row] min max
            lappend lines [list $name $row $where $value $unit $min $max $netlist $status {}]
        }
        dict for {row verdict} $verdicts {
            lassign $verdict status text
            if {![dict exists $limits $row]} {
                lappend lines [list $name check:spec [datasheet::clean $row] {} {} {} {} {} $status \
                    [datasheet::clean $text]]
                continue
            }
            set value {}
            if {[dict exists $report figures spec.$row]} {
                set value [dict get $report figures spec.$row]
            }
            set unit [dict get $limits $row unit]
            lassign [datasheet::limit $limits $row] min max
            lappend lines [list $name $row worst $value $unit $min $max {} $status [datasheet::clean $text]]
        }
    }

    # goals
    if {[dict exists $checks goals]} {
        foreach item [dict get $checks goals items] {
            set row goals:[dict get $item name]
            set value {}
            if {[dict exists $report figures [dict get $item name]]} {
                set value [dict get $report figures [dict get $item name]]
            }
            lassign [datasheet::limit $limits $row] min max
            lappend lines [list $name $row worst $value {} $min $max {} [datasheet::status $item] \
                [datasheet::clean [dict get $item text]]]
        }
    }

    # checks, their items and top-level figures
    dict for {check body} $checks {
        set notes [join [dict get $body notes] ". "]
        lappend lines [list $name check:$check all {} {} {} {} {} [dict get $body status] [datasheet::clean $notes]]
        if {$check in {spec goals}} {
            continue
        }
        foreach item [dict get $body items] {
            lappend lines [list $name check:$check [datasheet::clean [dict get $item name]] {} {} {} {} {} \
                [dict get $item status] [datasheet::clean [dict get $item text]]]
        }
    }
    if {[dict exists $report not_run]} {
        foreach check [dict get $report not_run] {
            lappend lines [list $name check:$check all {} {} {} {} {} {not run} {}]
        }
    }
    dict for {figure value} [dict get $report figures] {
        if {![string match spec.* $figure]} {
            lappend lines [list $name figure:$figure all $value {} {} {} {} {} {}]
        }
    }
    return [list $name [dict get $report verdict] [dict get $report version] $lines]
}

# An item's status, with pending added where the report lists the item
# on the pending list
proc datasheet::status {item} {
    set status [dict get $item status]
    if {[dict exists $item pending]} {
        append status "/pending"
    }
    return $status
}

proc datasheet::limit {limits row} {
    if {![dict exists $limits $row]} {
        return {{} {}}
    }
    return [list [dict get $limits $row min] [dict get $limits $row max]]
}

proc datasheet::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        error "datasheet: no git commit in $root"
    }
    set state ""
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        set state " with uncommitted changes"
    }
    return "$hash$state"
}

# Writes the record. run describes the run in words (what ran, where,
# on which commit); the commit of the working tree is added.
proc datasheet::record {output run reports {command {}}} {
    variable columns
    if {[string trim $run] eq ""} {
        error "datasheet: the run needs a description (RUN)"
    }
    if {[llength $reports] == 0} {
        error "datasheet: no report.json given"
    }
    set body {}
    set sources {}
    foreach path $reports {
        lassign [datasheet::record_lines $path] name verdict version lines
        lappend sources "$path (signoff $version, $name, SIGNOFF $verdict)"
        lappend body {*}$lines
    }
    set header [list \
        "results.tsv   Record of the last sign-off run, generated by scripts/datasheet.tcl record" \
        "run       [datasheet::clean $run]" \
        "commit    [datasheet::commit]" \
        "recorded  [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]" \
        "command   [expr {$command eq "" ? "tclsh scripts/datasheet.tcl record" : [datasheet::clean $command]}]" \
        "reports   [join $sources {; }]"]
    set text ""
    foreach line $header {
        append text "# $line\n"
    }
    append text [join $columns \t] "\n"
    foreach line $body {
        append text [join $line \t] "\n"
    }
    file mkdir [file dirname $output]
    set stream [open $output w]
    puts -nonewline $stream $text
    close $stream
}

# Reads a record back: a dict with header (name to text) and lines (dicts
# of the columns)
# Tab-separated table: the "# key text" lines of its header, its column
# names and one dict per line, each with its line number
proc datasheet::tsv {path} {
    set header [dict create]
    set names {}
    set entries {}
    set number 0
    foreach line [split [datasheet::slurp $path] "\n"] {
        incr number
        if {[string match "#*" $line]} {
            if {[regexp {^#\s+(\w+)\s+(.*)$} $line -> key text]} {
                dict set header $key $text
            }
            continue
        }
        if {$line eq ""} {
            continue
        }
        set fields [split $line \t]
        if {$names eq ""} {
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "datasheet: $path line $number has [llength $fields] fields, not [llength $names]"
        }
        set entry [dict create]
        foreach name $names field $fields {
            dict set entry $name $field
        }
        lappend entries [list $number $entry]
    }
    return [dict create header $header names $names entries $entries]
}

proc datasheet::read_record {path} {
    variable columns
    set table [datasheet::tsv $path]
    if {[dict get $table names] eq ""} {
        error "datasheet: $path holds no record"
    }
    if {[dict get $table names] ne $columns} {
        error "datasheet: $path does not begin with the header of a record"
    }
    set lines {}
    foreach item [dict get $table entries] {
        lassign $item number entry
        set value [dict get $entry value]
        if {$value ne "" && ![string is double -strict $value]} {
            error "datasheet: $path line $number holds the figure '$value'"
        }
        lappend lines $entry
    }
    set header [dict get $table header]
    foreach key {run commit recorded} {
        if {![dict exists $header $key]} {
            error "datasheet: $path does not name its $key"
        }
    }
    return [dict create header $header lines $lines]
}

# ------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------
# Pairs of key and reason, in file order
proc datasheet::pending {path} {
    set result {}
    set number 0
    foreach line [split [datasheet::slurp $path] "\n"] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "datasheet: $path line $number has a key and no reason"
        }
        lappend result $key [string trim $reason]
    }
    return $result
}

# ------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------
# The vco bench runs each bank code at the two ends of the control window
# only, so each code is a pair of points.
proc datasheet::tuning {folder corner run output} {
    set lines [list \
        "# tuning_$corner.tsv   Oscillator frequency at both ends of the control window, generated by scripts/datasheet.tcl tuning" \
        "# run       [datasheet::clean $run]" \
        "# corner    $corner" \
        [join {code vtune_low_v f_low_mhz vtune_high_v f_high_mhz} \t]]
    for {set code 0} {$code < $vco_post::codes} {incr code} {
        set row [list $code]
        foreach point {0 1} {
            set path [file join $folder vco_c${code}_v${point}.txt]
            set result [vco_post::point $path $vco_post::count_start {}]
            set reason [vco_post::rejection $result]
            if {$reason ne ""} {
                error "datasheet: code $code, window end $point in $folder: $reason"
            }
            lappend row [format %.4f [dict get $result control]] \
                [format %.2f [expr {[dict get $result frequency] / 1e6}]]
        }
        lappend lines [join $row \t]
    }
    set stream [open $output w]
    puts $stream [join $lines \n]
    close $stream
}

# ------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------
# One line a reference rising edge of the cold start's waveform: vtune and
# the lock flag at that edge and the phase error (divider edge less
# reference edge, empty where no divider edge lies within half a period).
proc datasheet::trace {wave params run output} {
    set params [coldstart::load $params]
    coldstart::check $params
    set level [expr {0.5 * [dict get $params vdd]}]
    set columns [wave::read $wave]
    set times [wave::column $columns time]
    set tune [wave::column $columns v(vtune)]
    set flag [wave::column $columns v(lock)]
    set references [wave::crossings $times [wave::column $columns v(ref)] $level rise]
    set dividers [wave::crossings $times [wave::column $columns v(div)] $level rise]
    if {[llength $references] < 2} {
        error "datasheet: $wave holds fewer than two reference edges"
    }
    set errors [coldstart::errors $references $dividers [expr {1.0 / [dict get $params fref]}]]
    set lines [list \
        "# lock_tt.tsv   Cold start at each reference edge, generated by scripts/datasheet.tcl trace" \
        "# run       [datasheet::clean $run]" \
        [join {time_us vtune_v lock phase_ns} \t]]
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach {edge error} $errors {
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $edge} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set share [expr {$t1 > $t0 ? ($edge - $t0) / ($t1 - $t0) : 0.0}]
        set value [expr {[lindex $tune $index] + $share * ([lindex $tune [expr {$index + 1}]] - [lindex $tune $index])}]
        set locked [expr {[lindex $flag $index] > $level}]
        set phase ""
        if {$error ne ""} {
            set phase [format %.4f [expr {$error / 1e3}]]
        }
        lappend lines [format "%.4f\t%.4f\t%d\t%s" [expr {$edge * 1e6}] $value $locked $phase]
    }
    set stream [open $output w]
    puts $stream [join $lines \n]
    close $stream
}

# ------------------------------------------------------------------------
# Pages
# ------------------------------------------------------------------------
# Text for troff: backslashes escaped, a minus sign for a leading minus,
# and no line may start with a control character
proc datasheet::troff {text} {
    set text [string map [list \\ \\e] $text]
    regsub -all {(^|[ (])-(?=[0-9.])} $text {\1\\-} text
    if {[regexp {^[.']} $text]} {
        set text "\\&$text"
    }
    return $text
}

# Text block of a table cell
proc datasheet::cell {text} {
    return "T{\n[datasheet::troff $text]\nT}"
}

proc datasheet::table_rows {path} {
    set result [dict create]
    foreach item [dict get [datasheet::tsv $path] entries] {
        set entry [lindex $item 1]
        dict set result [dict get $entry row] $entry
    }
    return $result
}

# The run line of a generated table's header
proc datasheet::run_of {path} {
    foreach line [split [datasheet::slurp $path] "\n"] {
        if {[regexp {^#\s+run\s+(.*)$} $line -> run]} {
            return $run
        }
    }
    error "datasheet: $path does not name its run"
}

proc datasheet::limit_text {min max} {
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    }
    if {$min ne ""} {
        return "\\(>= $min"
    }
    if {$max ne ""} {
        return "\\(<= $max"
    }
    return ""
}

proc datasheet::verdict_text {status} {
    set pending [regsub {/pending$} $status {} status]
    set words [dict create pass met fail {not met} n/a {not applicable} stretch {stretch goal}]
    set text $status
    if {[dict exists $words $status]} {
        set text [dict get $words $status]
    }
    if {$pending} {
        append text ", pending"
    }
    return $text
}

# Groups of section 5, in order: key, title and the sentence before the table
proc datasheet::groups {} {
    return {
        oscillator "Oscillator"
        "The table below gives the oscillator's rows, from the vco bench (every bank code at both ends of the control window, with the extracted divider as the tank's load and the bias cell feeding the oscillator) and the start-up bench (codes 0 and 63 from rest on the least tail code)."
        quadrature "LO chain and quadrature"
        "The table below gives the quad bench's rows, each of 30 fixed-seed mismatch samples of the divider, buffers and converters at every corner, with no trim."
        pump "Detector, pump, dividers and bias"
        "The table below gives the rows of the pump, dividers and bias benches."
        loop "Loop dynamics, noise and lock time"
        "The table below gives the rows of the behavioural model, which is fitted at each corner to short runs of the blocks (oscillator frequency and gain at each band, pump currents at the lock voltage, divider delay and the filter's devices), and of the settling runs, where the behavioural oscillator and divider run with the detector, pump, filter and bias as transistors. The table's figures hold for the bank and tail codes that a calibration at that corner finds."
        lock "Lock on transistors"
        "The table below gives the loop bench's rows from all-transistor runs of ten reference cycles started in lock, and the start of the whole netlist at the fast-hot corner at low supply."
        power "Power"
        "The table below gives the power rows and the total of the analog blocks and the logic."
        logic "Control logic"
        "The table below gives the logic's testbench and reset test and the rows of its OpenROAD flow."
        divider "Quadrature divider alone"
        "The divider's own configuration holds its drawn layout to the kit's DRC and LVS decks, extracts it and simulates its quadrature with no mismatch at 3142.4 MHz. The table below gives its row."
        other "Other rows"
        "The table below gives the rows that have no group of their own."
    }
}

proc datasheet::basis_text {basis} {
    return [dict get {
        model             model
        schematic         schematic
        schematic+divider {sch., ext. div.}
        extracted         extracted
        mixed             mixed
        rtl               RTL
        flow              flow
        sum               sum
    } $basis]
}

# A figure as recorded where it has at most seven significant digits,
# else to six; large figures keep every digit of their integer part
proc datasheet::number {value} {
    if {$value eq "" || ![string is double -strict $value]} {
        return $value
    }
    if {$value == round($value) && abs($value) < 1e9} {
        return [format %.0f $value]
    }
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    set digits [string trimleft [string map {. "" - "" + ""} [regsub {[eE].*$} $value {}]] 0]
    if {[string length $digits] <= 7 && ![regexp {[eE]} $value]} {
        return $value
    }
    return [format %.6g $value]
}

# The figures of a row at one corner, from the record's lines of that
# row. Two figures of one place (the ends of a mismatch spread) are given
# as a range.
proc datasheet::corner_value {lines corner} {
    set places [dict create]
    foreach line $lines {
        set where [dict get $line where]
        if {$where eq $corner || [regexp "^$corner\\M" $where]} {
            dict lappend places $where [dict get $line value]
        }
    }
    # A spread of mismatch samples keeps four digits a figure, to fit the page
    set cells {}
    dict for {where values} $places {
        if {[llength $values] > 1} {
            set values [lmap value $values {
                expr {[string is double -strict $value] ? [format %.4g $value] : $value}
            }]
        } else {
            set values [lmap value $values {datasheet::number $value}]
        }
        lappend cells [join [lmap value $values {datasheet::troff $value}] " to "]
    }
    return [join $cells ", "]
}

# Writes record.ms, characteristics.ms, pending.ms and the record's time
# (epoch) into folder
proc datasheet::pages {folder record_path {pending_path {}}} {
    variable root
    variable corners
    if {$pending_path eq ""} {
        set pending_path [file join $root signoff pending]
    }
    set record [datasheet::read_record $record_path]
    set header [dict get $record header]
    set names [datasheet::table_rows [file join $root doc datasheet rows.tsv]]
    set pending [datasheet::pending $pending_path]
    file mkdir $folder

    # record strings
    set run [datasheet::troff [dict get $header run]]
    set commit [datasheet::troff [dict get $header commit]]
    set text ".ds record-run $run (commit $commit, recorded [dict get $header recorded])\n"
    append text ".ds record-commit Record of commit $commit\n"
    datasheet::write [file join $folder record.ms] $text
    set epoch [clock scan [dict get $header recorded] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
    datasheet::write [file join $folder epoch] "$epoch\n"

    # record lines by configuration and row
    set by_row [dict create]
    foreach line [dict get $record lines] {
        dict lappend by_row [dict get $line config]/[dict get $line row] $line
    }

    # rows of every configuration in the record and of the two analog
    # ones, grouped
    set configs {cutlo div2_cml}
    foreach line [dict get $record lines] {
        set config [dict get $line config]
        if {$config ni $configs} {
            lappend configs $config
        }
    }
    set grouped [dict create]
    foreach config $configs {
        foreach row [datasheet::rows signoff/$config.toml] {
            dict set row config $config
            set name [dict get $row name]
            set group other
            if {[dict exists $names $name]} {
                set group [dict get $names $name group]
            }
            dict lappend grouped $group $row
        }
    }

    # section 5
    set text [datasheet::characteristics_intro $header]
    set number 0
    foreach {group title sentence} [datasheet::groups] {
        if {![dict exists $grouped $group]} {
            continue
        }
        incr number
        append text ".NH 2\n$title\n.PP\n[datasheet::troff $sentence]\n"
        append text [datasheet::rows_table [dict get $grouped $group] $names $by_row]
        append text [datasheet::group_extra $group $folder $by_row]
    }
    append text [datasheet::checks_table $by_row]
    datasheet::write [file join $folder characteristics.ms] $text

    # section 8
    datasheet::write [file join $folder pending.ms] [datasheet::pending_page $pending]
}

proc datasheet::write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc datasheet::characteristics_intro {header} {
    variable root
    set text ".PP\nEvery figure of this section is copied, with its verdict, from the record doc/datasheet/results.tsv. "
    append text "scripts/datasheet.tcl writes that record from the report.json of a sign-off run and the spec/values.csv beside it, and the datasheet judges no figure itself. "
    append text "The record holds [datasheet::troff [dict get $header run]] (commit [datasheet::troff [dict get $header commit]], recorded [dict get $header recorded]). "
    append text "A row that the recorded run did not measure is marked as not in the recorded run.\n"
    append text ".PP\nEach row is held at the corners given in the table below, unless the row names fewer or adds a crossing of its own.\n"
    append text ".TABLE-START\n.TS\ncenter box tab(|);\nlb lb lb lb lb lb lb\nl l n n n n l.\n"
    append text "Corner|Process|vdd (V)|vdd_osc (V)|vdd_cml (V)|Temperature (C)|Passives and HBT\n_\n"
    set limits [datasheet::toml [file join $root signoff cutlo.limits.toml]]
    foreach corner [dict get $limits corner] {
        set passives typical
        if {[dict exists $corner res]} {
            set passives [dict get $corner res]
        }
        append text [join [list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
            [dict get $corner params vdd_osc] [dict get $corner params vdd_cml] \
            [datasheet::troff [dict get $corner temp]] $passives] |] "\n"
    }
    append text ".TE\n.TABLE-END\n"
    append text ".PP\nA limit is the specification's where the table reads spec, and the project's own where it reads project. "
    append text "The basis names the netlist behind each figure: model (the behavioural loop fitted to the blocks), schematic (xschem netlists with junction areas and wire estimates), "
    append text "sch., ext. div. (the schematic with the quadrature divider's extracted layout), extracted (the extracted layout alone), "
    append text "mixed (the behavioural oscillator and divider with the detector, pump, filter and bias as transistors), RTL (simulation of the logic), flow (the logic's OpenROAD flow) and sum (a total of other rows). "
    append text "The verdict is the row's at every corner where it is held, and pending means the row is on the list of section 8. A stretch goal is printed and gates nothing.\n"
    return $text
}

proc datasheet::rows_table {rows names by_row} {
    variable corners
    set text ".TABLE-START\n.TS H\ncenter box tab(|);\n"
    append text "lb lb lb lb lb lb lb lb lb\nlx l l l l n n n l.\n"
    append text "Parameter|Limit|Unit|Set by|Basis|tt|ss|ff|Verdict\n_\n.TH\n"
    foreach row $rows {
        set config [dict get $row config]
        set name [dict get $row name]
        if {[dict exists $names $name]} {
            set label [dict get $names $name parameter]
            set basis [datasheet::basis_text [dict get $names $name basis]]
        } else {
            set label [dict get $row about]
            set basis {}
        }
        set owner [dict get {specification spec project project} [dict get $row owner]]
        set limit [datasheet::limit_text [datasheet::troff [dict get $row min]] [datasheet::troff [dict get $row max]]]
        set unit [datasheet::troff [dict get $row unit]]
        set lines {}
        if {[dict exists $by_row $config/$name]} {
            set lines [dict get $by_row $config/$name]
        }
        set cells {}
        set verdict "not in the recorded run"
        set worst {}
        foreach line $lines {
            if {[dict get $line where] eq "worst"} {
                set worst $line
            }
        }
        if {$worst ne ""} {
            set verdict [datasheet::verdict_text [dict get $worst verdict]]
        } elseif {[llength $lines] > 0} {
            set verdict [datasheet::verdict_text [dict get [lindex $lines 0] verdict]]
        }
        foreach corner $corners {
            set value [datasheet::corner_value $lines $corner]
            if {$value eq "" && $worst ne "" && [dict get $worst value] ne ""
                    && ![datasheet::has_corners $lines] && $corner eq "tt"} {
                set value "[datasheet::troff [dict get $worst value]]"
            }
            lappend cells $value
        }
        append text [datasheet::cell $label]|$limit|$unit|$owner|$basis|[join $cells |]|$verdict\n
    }
    append text ".TE\n.TABLE-END\n"
    return $text
}

proc datasheet::has_corners {lines} {
    foreach line $lines {
        if {[dict get $line where] ne "worst"} {
            return 1
        }
    }
    return 0
}

# Plots and tables placed after a group's rows
proc datasheet::group_extra {group folder by_row} {
    variable root
    variable corners
    set text ""
    switch -- $group {
        oscillator {
            set runs {}
            foreach corner $corners {
                set path [file join $root doc datasheet tuning_$corner.tsv]
                if {[file exists $path]} {
                    lappend runs "$corner from [datasheet::troff [datasheet::run_of $path]]"
                }
            }
            if {$runs eq ""} {
                error "datasheet: no doc/datasheet/tuning_CORNER.tsv"
            }
            append text ".PP\nThe tuning curves of every bank code are shown below. "
            append text "The vco bench measures each code at the two ends of the control window only, so each line joins those two points.\n"
            append text ".PDFPIC $folder/tuning_curves.pdf 6.2i\n"
            append text ".CAPTION Oscillator frequency against vtune for every bank code, schematic with the extracted divider ([join $runs {, }])\n"
        }
        loop {
            set path [file join $root doc datasheet lock_tt.tsv]
            append text ".PP\nThe cold start of the behavioural loop at tt, with the logic and the C driver in the loop, is shown below. "
            append text "The control voltage is held at vmid through the bank search, and the phase error is the divider's edge less the reference's at each reference edge.\n"
            append text ".PDFPIC $folder/lock_transient.pdf 5.6i\n"
            append text ".CAPTION Lock transient from power-up at tt, model fitted to the schematic blocks with the extracted divider ([datasheet::troff [datasheet::run_of $path]])\n"
        }
        divider {
            set area {}
            set wiring {}
            foreach {name figure} {area div2_cml.area_um2 wiring div2_cml.wiring_fF} {
                if {[dict exists $by_row div2_cml/figure:$figure]} {
                    set $name [format %.0f [dict get [lindex [dict get $by_row div2_cml/figure:$figure] 0] value]]
                }
            }
            if {$area ne "" && $wiring ne ""} {
                append text ".PP\nThe recorded run gives the divider's layout an area of $area um\\u2\\d and $wiring fF of wiring capacitance (extracted).\n"
            }
        }
    }
    return $text
}

# Verdict of every check of each configuration
proc datasheet::checks_table {by_row} {
    set text ".NH 2\nSign-off checks\n.PP\nThe table below gives the verdict of every check of the recorded run, with the sign-off command's own notes and the result of each drawn check and planted fault.\n"
    append text ".TABLE-START\n.TS H\ncenter box tab(|);\nlb lb lb lbx\nl l l lx.\nConfiguration|Check|Verdict|Notes and items\n_\n.TH\n"
    set found 0
    dict for {key lines} $by_row {
        lassign [split $key /] config row
        if {![string match check:* $row]} {
            continue
        }
        set found 1
        set check [string range $row 6 end]
        set notes {}
        set status {}
        foreach line $lines {
            set where [dict get $line where]
            set words [dict get $line text]
            if {$where eq "all"} {
                set status [datasheet::verdict_text [dict get $line verdict]]
                if {$words ne ""} {
                    lappend notes $words
                }
            } elseif {$check ne "faults" && $check ne "spec"} {
                lappend notes "$where: [dict get $line verdict], $words"
            } else {
                lappend notes "$where: [datasheet::verdict_text [dict get $line verdict]]"
            }
        }
        append text "$config|$check|$status|[datasheet::cell [join $notes {. }]]\n"
    }
    if {!$found} {
        append text "\\^|\\^|\\^|The recorded run gives no check\n"
    }
    append text ".TE\n.TABLE-END\n"
    return $text
}

# Section 8 from signoff/pending
proc datasheet::pending_page {pending} {
    set text ".PP\nEvery row that is not met or not built yet stands on the sign-off's pending list with its reason and best figure. "
    append text "This section is generated from that list (signoff/pending) each time the datasheet is built. "
    append text "A key of the form cutlo:spec:ROW names a row of section 5, and a key without a colon names a part of the specification that is not built yet or a finding still open. "
    append text "The table below gives every entry.\n"
    append text ".TABLE-START\n.TS H\ncenter box tab(|);\nlb lbx\nl lx.\nEntry|Reason and best figure\n_\n.TH\n"
    foreach {key reason} $pending {
        append text "[datasheet::troff $key]|[datasheet::cell $reason]\n"
    }
    append text ".TE\n.TABLE-END\n"
    return $text
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
proc datasheet::main {arguments} {
    set usage "usage: datasheet.tcl record OUTPUT RUN REPORT... | pages FOLDER RECORD | tuning FOLDER CORNER RUN OUTPUT | trace WAVE PARAMS RUN OUTPUT"
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $command {
        record {
            if {[llength $rest] < 3} {
                error $usage
            }
            datasheet::record [lindex $rest 0] [lindex $rest 1] [lrange $rest 2 end] \
                "tclsh scripts/datasheet.tcl record [lindex $rest 0] RUN [join [lrange $rest 2 end]]"
        }
        pages {
            if {[llength $rest] != 2} {
                error $usage
            }
            datasheet::pages {*}$rest
        }
        tuning {
            if {[llength $rest] != 4} {
                error $usage
            }
            datasheet::tuning {*}$rest
        }
        trace {
            if {[llength $rest] != 4} {
                error $usage
            }
            datasheet::trace {*}$rest
        }
        default {
            error $usage
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
