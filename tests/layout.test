# ------------------------------------------------------------------------
# layout.test   Readers and table of layout.tcl, and its Python tools
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts layout.tcl]

proc case {name} {
    set stream [open [file join $::cases $name] r]
    set text [read $stream]
    close $stream
    return $text
}

proc parsed {name bench} {
    corners::parse [case $name] $bench tt
}

# ------------------------------------------------------------------------
# Netlist of a run
# ------------------------------------------------------------------------
test layout-netlist-1 {a run with the divider out of the schematic list is extracted} -body {
    list [layout::netlist [case layout_quad_extracted.txt] div2_cml] \
        [layout::netlist [case layout_quad_schematic.txt] div2_cml]
} -result {extracted schematic}

test layout-netlist-2 {a run on every extracted netlist} -body {
    layout::netlist "row current, met: 241.7 uA (at least 1) at tt\nNot a sign-off. Extracted netlists; runs in x" div2_cml
} -result extracted

test layout-netlist-3 {a cell whose name holds another's is not taken for it} -body {
    layout::netlist "Not a sign-off. Schematic of bias, div2_cml_old; runs in x" div2_cml
} -result extracted

test layout-netlist-4 {a run without its closing line fails} -body {
    layout::netlist [lindex [split [case layout_quad_extracted.txt] "\n"] 0] div2_cml
} -returnCodes error -match glob -result {*no line names the netlists*}

# A run folder with the netlists of the given cells, CELL.spice when
# extracted and CELL.schematic.spice otherwise
proc run_folder {name extracted schematic} {
    set folder [file join [tcltest::temporaryDirectory] layout_test_$name]
    file delete -force $folder
    file mkdir [file join $folder netlists]
    foreach cell $extracted {
        close [open [file join $folder netlists $cell.spice] w]
    }
    foreach cell $schematic {
        close [open [file join $folder netlists $cell.schematic.spice] w]
    }
    return $folder
}

set shortened {Not a sign-off. Schematic of bias, vco_core, coil, cap_bank, varactor and 7 more; runs in x}

test layout-netlist-5 {a shortened list leaves the cell to the run folder} -body {
    list [layout::netlist $shortened div2_cml [run_folder a div2_cml {bias pfd}]] \
        [layout::netlist [case layout_loop_schematic.txt] div2_cml [run_folder b {} {bias div2_cml}]]
} -result {extracted schematic}

test layout-netlist-6 {a shortened list without a folder that decides fails} -body {
    list [catch {layout::netlist $shortened div2_cml} first] $first \
        [catch {layout::netlist $shortened div2_cml [run_folder c {} bias]} second] $second
} -match glob -result {1 {*does not say which netlist of div2_cml*} 1 {*does not say which netlist of div2_cml*}}

test layout-netlist-7 {a folder that contradicts the line fails} -body {
    layout::netlist [case layout_quad_extracted.txt] div2_cml [run_folder d {} div2_cml]
} -returnCodes error -match glob -result {*names the extracted netlist of div2_cml, its folder the schematic one*}

# ------------------------------------------------------------------------
# Figures and rows
# ------------------------------------------------------------------------
test layout-figure-1 {printed figures as numbers} -body {
    set run [parsed layout_quad_extracted.txt quad]
    list [layout::figure $run iq_error_deg] [layout::figure $run i_cml_ma] [layout::figure $run duty_q_pct]
} -result {0.0978 5.6237 49.97}

test layout-figure-2 {a missing figure fails} -body {
    layout::figure [parsed layout_quad_extracted.txt quad] tank_lock_v
} -returnCodes error -match glob -result {*no figure tank_lock_v*}

test layout-figure-3 {a figure cut from a shortened list fails and says so} -body {
    layout::figure [corners::parse {loop tt: settle_ps=0.6274 and 30 more} loop tt] tank_lock_v
} -returnCodes error -match glob -result {*tank_lock_v was cut*}

test layout-figure-4 {a garbled figure fails} -body {
    layout::figure [corners::parse {quad tt: iq_error_deg=0.O978} quad tt] iq_error_deg
} -returnCodes error -match glob -result {*iq_error_deg reads '0.O978'*}

test layout-row-1 {a row's value without its unit} -body {
    list [layout::row [parsed layout_loop_schematic.txt loop] amplitude_lock_loop] \
        [layout::row [parsed layout_loop_extracted.txt loop] amplitude_lock_loop]
} -result {0.7096 0.677}

test layout-row-2 {a row that gave no value fails} -body {
    layout::row [parsed layout_loop_failed.txt loop] amplitude_lock_loop
} -returnCodes error -match glob -result {*row amplitude_lock_loop has no value*}

test layout-row-3 {a missing row fails} -body {
    layout::row [parsed layout_quad_extracted.txt quad] amplitude_lock_loop
} -returnCodes error -match glob -result {*no row amplitude_lock_loop*}

# ------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------
proc results {schematic extracted} {
    dict create \
        schematic [dict create quad [parsed layout_quad_$schematic.txt quad] loop [parsed layout_loop_$schematic.txt loop]] \
        extracted [dict create quad [parsed layout_quad_$extracted.txt quad] loop [parsed layout_loop_$extracted.txt loop]]
}

test layout-compare-1 {schematic and extracted figures side by side, with the change} -body {
    dict get [layout::compare [results schematic extracted]] lines
} -result {{| Figure | Unit | Schematic | Extracted | Change |} |---|---|---|---|---| {| I/Q error, no mismatch | deg | -0.002 | 0.0978 | +0.0998 |} {| Duty cycle of I, no mismatch | % | 49.994 | 49.985 | -0.009 |} {| Duty cycle of Q, no mismatch | % | 49.996 | 49.97 | -0.026 |} {| Current from vdd_cml, LO chain | mA | 5.6273 | 5.6237 | -0.0036 |} {| Least tank swing in lock, tank_lock_v | V | 0.7096 | 0.677 | -0.0326 |}}

test layout-compare-2 {runs in the other order swap the columns and the sign} -body {
    set figures [dict get [layout::compare [results extracted schematic]] figures]
    list [dict get $figures "I/Q error, no mismatch"] [dict get $figures "Least tank swing in lock, tank_lock_v"]
} -result {{0.0978 -0.002 deg} {0.677 0.7096 V}}

test layout-compare-3 {a missing figure in one run fails and names the run} -body {
    set results [results schematic extracted]
    dict set results extracted quad [corners::parse {quad tt: iq_error_deg=0.0978} quad tt]
    layout::compare $results
} -returnCodes error -match glob -result {*no figure duty_i_pct in the extracted run of quad*}

test layout-compare-4 {a missing run fails} -body {
    set results [results schematic extracted]
    dict unset results schematic loop
    layout::compare $results
} -returnCodes error -match glob -result {*no schematic run of loop*}

# ------------------------------------------------------------------------
# The divider's own sign-off run
# ------------------------------------------------------------------------
test layout-values-1 {rows of a values file by corner, with their netlist} -body {
    layout::values [file join $cases layout_values.csv] div2_iq_error
} -result {tt {0.0879 deg layout} ss {0.13 deg layout} ff {0.0593 deg layout}}

test layout-values-2 {a garbled value fails} -body {
    layout::values [file join $cases layout_values_garbled.csv] div2_iq_error
} -returnCodes error -match glob -result {*div2_iq_error at ss as 'O.13'*}

test layout-values-3 {a missing file or row fails} -body {
    list [catch {layout::values [file join $cases layout_no_such.csv] div2_iq_error}] \
        [catch {layout::values [file join $cases layout_values.csv] iq_error} message] $message
} -result {1 1 {layout: no row iq_error in */layout_values.csv}} -match glob

test layout-values-4 {a file of another format fails} -body {
    layout::values [file join $cases quad_known.txt] div2_iq_error
} -returnCodes error -match glob -result {*header of a values file*}

test layout-alone-1 {the divider's row at each corner} -body {
    layout::alone [file join $cases layout_values.csv] div2_iq_error {tt ss ff}
} -result {{| Figure of the extracted layout | Value |} |---|---| {| div2_iq_error at tt (deg) | 0.0879 |} {| div2_iq_error at ss (deg) | 0.13 |} {| div2_iq_error at ff (deg) | 0.0593 |}}

test layout-alone-2 {a row from the schematic fails} -body {
    layout::alone [file join $cases layout_values_schematic.csv] div2_iq_error {tt ss ff}
} -returnCodes error -match glob -result {*at tt * comes from the schematic, not the layout*}

test layout-alone-3 {a missing corner fails} -body {
    layout::alone [file join $cases layout_values.csv] div2_iq_error {tt ss ff sf}
} -returnCodes error -match glob -result {*no value of div2_iq_error at sf*}

test layout-drawn-1 {area and wiring of the drawn cell} -body {
    layout::drawn_figures [file join $cases layout_report.json] div2_cml
} -result {div2_cml.area_um2 15519.1076 div2_cml.wiring_fF 424.6282099999999}

test layout-drawn-2 {a report without the wiring fails} -body {
    layout::drawn_figures [file join $cases layout_report_no_wiring.json] div2_cml
} -returnCodes error -match glob -result {*no figure div2_cml.wiring_fF*}

test layout-drawn-3 {a file that is no report fails} -body {
    layout::drawn_figures [file join $cases layout_values.csv] div2_cml
} -returnCodes error -match glob -result {*is no report of signoff run*}

test layout-verdict-1 {the verdict of the last line} -body {
    list [layout::verdict "FAIL  drc  0 of 9 items passed\nSIGNOFF FAIL div2_cml (not signed off): 2 passed"] \
        [layout::verdict "SIGNOFF OPEN div2_cml: 5 passed; open: spec\n"] \
        [layout::verdict "PASS  lvs  1 of 1\nSIGNOFF PASS div2_cml: 5 passed"]
} -result {FAIL OPEN PASS}

test layout-verdict-2 {a run cut before its verdict fails} -body {
    layout::verdict "PASS  drc  1 of 1 items passed, 19 s\nPASS  lvs  1 of 1 items passed"
} -returnCodes error -match glob -result {*no verdict*}

test layout-magic-1 {an error in the drawing script fails, even with a GDS} -body {
    list [layout::magic_failure [case layout_magic_error.log] 0] [layout::magic_failure [case layout_magic_error.log] 1]
} -result {{Error parsing "layout/div2_cml.tcl": invalid command name "nosuchcommand"} {Error parsing "layout/div2_cml.tcl": invalid command name "nosuchcommand"}}

test layout-magic-2 {a clean run fails only without its GDS} -body {
    set output "Generating output for cell div2_cml\ndiv2_cml: wrote build/layout/div2_cml.gds"
    list [layout::magic_failure $output 1] [layout::magic_failure $output 0]
} -result {{} {Magic wrote no GDS}}

# ------------------------------------------------------------------------
# Python tools
# ------------------------------------------------------------------------
# unittest reports on stderr, and exits non-zero on any failure or error
test layout-python-1 {every case of test_layout_gds.py passes} -body {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set failed [catch {exec $::env(PYTHON_EXE) [file join $here test_layout_gds.py] 2>@1} output]
    list $failed [regexp {\nOK\s*$} $output]
} -result {0 1}

foreach name {a b c d} {
    file delete -force [file join [tcltest::temporaryDirectory] layout_test_$name]
}
cleanupTests
