# ------------------------------------------------------------------------
# phase.test   Phase error per reference cycle and settling
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts phase.tcl]
source [file join $here .. scripts settle.tcl]

# The cases hold 1.2 V clocks with 50 ps ramps, a 10.1833 ns period and
# the first reference edge at 2 ns.
proc case {name} {
    return [file join $::here cases phase_$name.txt]
}

proc errors_of {name} {
    return [phase::errors [case $name] v(ref) v(div) 0.6]
}

proc rounded {values} {
    set result {}
    foreach value $values {
        lappend result [format %.3f $value]
    }
    return $result
}

# ------------------------------------------------------------------------
# Known errors
# ------------------------------------------------------------------------
test phase-1 {a constant lag reads 37 ps on every cycle} -body {
    set values [phase::values [errors_of lag]]
    list [llength $values] [lsort -unique [rounded $values]]
} -result {24 37.000}

test phase-2 {a lead reads negative} -body {
    lsort -unique [rounded [phase::values [errors_of lead]]]
} -result {-37.000}

test phase-3 {each error is tied to its reference edge} -body {
    set errors [errors_of lag]
    format "%.4f %.4f" [expr {[lindex $errors 0] * 1e9}] [expr {[lindex $errors end-1] * 1e9}]
} -result {2.0000 236.2159}

test phase-4 {a ramp of 1 ps a cycle} -body {
    rounded [phase::values [errors_of ramp_up]]
} -result {0.000 1.000 2.000 3.000 4.000 5.000 6.000 7.000 8.000 9.000 10.000 11.000 12.000 13.000 14.000 15.000 16.000 17.000 18.000 19.000 20.000 21.000 22.000 23.000 24.000}

# ------------------------------------------------------------------------
# Settling figures
# ------------------------------------------------------------------------
test settle-1 {a settled lag spans nothing} -body {
    format %.4f [phase::settle_ps [errors_of lag]]
} -result 0.0000

test settle-2 {the last twenty cycles of a rising ramp} -body {
    format %.4f [phase::settle_ps [errors_of ramp_up]]
} -result 19.0000

test settle-3 {the last twenty cycles of a falling ramp} -body {
    format %.4f [phase::settle_ps [errors_of ramp_down]]
} -result 19.0000

# 100 ps halving every 4 cycles: the window starting at cycle 23 is the
# first below 2 ps, and it closes on the edge of cycle 42.
test settle-4 {time to settle below 2 ps} -body {
    format %.4f [expr {[phase::settle_time [errors_of decay] 2.0] * 1e9}]
} -result 429.6986

test settle-5 {a limit never met fails} -body {
    phase::settle_time [errors_of ramp_up] 2.0
} -returnCodes error -match glob -result {*not below 2.0 ps*}

# ------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------
test input-1 {fewer than twenty cycles fail} -body {
    phase::settle_ps [errors_of short]
} -returnCodes error -match glob -result {*15 reference cycles, at least 20*}

test input-2 {a missing file fails} -body {
    errors_of absent
} -returnCodes error -match glob -result {*no file*}

test input-3 {a garbled field fails} -body {
    errors_of garbled
} -returnCodes error -match glob -result {*line 60 holds*}

test input-4 {a missing column fails} -body {
    phase::errors [case lag] v(ref) v(divider) 0.6
} -returnCodes error -match glob -result {*no column v(divider)*}

test input-5 {a divider at twice the reference rate fails} -body {
    errors_of double
} -returnCodes error -match glob -result {*one a cycle*}

test input-6 {a level that neither clock crosses fails} -body {
    phase::errors [case lag] v(ref) v(div) 1.5
} -returnCodes error -match glob -result {*fewer than two reference edges*}

# ------------------------------------------------------------------------
# Preset of the settling run
# ------------------------------------------------------------------------
test preset-1 {a straight line meets 3142.4 MHz 0.1 V above v0} -body {
    format %.6f [settle::preset {f0 3132.4e6 k1 100e6 k2 0 v0 0.6}]
} -result 0.700000

test preset-2 {a falling line meets it below v0} -body {
    format %.6f [settle::preset {f0 3132.4e6 k1 -100e6 k2 0 v0 0.6}]
} -result 0.500000

# 10 MHz short with k1 = 100 MHz/V and k2 = -50 MHz/V^2: the root of
# -50 x^2 + 100 x - 10 = 0 nearest zero is x = 1 - sqrt(0.8).
test preset-3 {a curved fit takes the root nearest v0} -body {
    format %.6f [settle::preset {f0 3132.4e6 k1 100e6 k2 -50e6 v0 0.6}]
} -result 0.705573

test preset-4 {a curve that never reaches the target fails} -body {
    settle::preset {f0 3042.4e6 k1 100e6 k2 -50e6 v0 0.6}
} -returnCodes error -match glob -result {*never reaches*}

test preset-5 {a fit without its gain fails} -body {
    settle::preset {f0 3132.4e6 k2 0 v0 0.6}
} -returnCodes error -match glob -result {*no k1*}

test supply-1 {the last vdd of a header is taken} -setup {
    set header [makeFile ".temp 85\n.param vdd=1.2\n.param vdd=1.14\n.param vdd_osc=1.425\n" header_ss.spice]
} -body {
    settle::supply $header
} -cleanup {
    removeFile header_ss.spice
} -result 1.14

test supply-2 {a header without vdd fails} -setup {
    set header [makeFile ".temp 27\n.param vdd_osc=1.5\n" header_bad.spice]
} -body {
    settle::supply $header
} -cleanup {
    removeFile header_bad.spice
} -returnCodes error -match glob -result {*no .param vdd*}

# ------------------------------------------------------------------------
# Settling deck
# ------------------------------------------------------------------------
set oscillator {f0 3132.4e6 k1 100e6 k2 0 v0 0.6 cin 0.2e-12}

proc deck_of {prepared} {
    set stream [open [dict get $prepared deck] r]
    set text [read $stream]
    close $stream
    return $text
}

test deck-1 {the oscillator block gives the divider's edges, so no counter is left} -setup {
    set header [makeFile ".param vdd=1.2\n" header_tt.spice]
    set netlist [makeFile "* cells\n" cells_tt.spice]
} -body {
    set text [deck_of [settle::prepare $header $netlist $oscillator 100e-12 [file join [temporaryDirectory] deck1] 1.2e-6 $settle::max_step]]
    list [regexp -line {^\.model osc_model cutlo_edges .*$} $text] [regexp {d_fdiv} $text] \
        [regexp -line "^pre_osdi [string map {. \\.} $settle::edges]$" $text] \
        [regexp -line {^\.param tmax\s+= 640e-12$} $text] [regexp -line {^\.param tref0\s+= \{cycles0 / fnom \+ 2p \+ step\}$} $text]
} -cleanup {
    removeFile header_tt.spice
    removeFile cells_tt.spice
    file delete -force [file join [temporaryDirectory] deck1]
} -result {1 0 1 1 1}

test deck-2 {the preset is the line's crossing of 3142.4 MHz} -setup {
    set header [makeFile ".param vdd=1.2\n" header_tt.spice]
    set netlist [makeFile "* cells\n" cells_tt.spice]
} -body {
    set prepared [settle::prepare $header $netlist $oscillator 0 [file join [temporaryDirectory] deck2] 0.6e-6 $settle::max_step]
    list [format %.6f [dict get $prepared vpre]] [regexp -line {^\.param vpre\s+= 0\.700000000$} [deck_of $prepared]]
} -cleanup {
    removeFile header_tt.spice
    removeFile cells_tt.spice
    file delete -force [file join [temporaryDirectory] deck2]
} -result {0.700000 1}

test deck-3 {en, hold and the pump code are driven through 1 kohm} -setup {
    set header [makeFile ".param vdd=1.2\n" header_tt.spice]
    set netlist [makeFile "* cells\n" cells_tt.spice]
} -body {
    set text [deck_of [settle::prepare $header $netlist $oscillator 0 [file join [temporaryDirectory] deck3] 0.6e-6 $settle::max_step]]
    lmap net {en hold icp0 icp1} {
        regexp -line "^R\\S+\\s+${net}_src\\s+$net\\s+1k$" $text
    }
} -cleanup {
    removeFile header_tt.spice
    removeFile cells_tt.spice
    file delete -force [file join [temporaryDirectory] deck3]
} -result {1 1 1 1}

test deck-4 {a missing oscillator block fails} -setup {
    set header [makeFile ".param vdd=1.2\n" header_tt.spice]
    set netlist [makeFile "* cells\n" cells_tt.spice]
    set saved $settle::edges
    set settle::edges [file join [temporaryDirectory] no_such.osdi]
} -body {
    settle::prepare $header $netlist $oscillator 0 [file join [temporaryDirectory] deck4] 0.6e-6 $settle::max_step
} -cleanup {
    set settle::edges $saved
    removeFile header_tt.spice
    removeFile cells_tt.spice
} -returnCodes error -match glob -result {*cannot read*no_such.osdi*}

test deck-5 {a step that is not a number fails} -setup {
    set header [makeFile ".param vdd=1.2\n" header_tt.spice]
    set netlist [makeFile "* cells\n" cells_tt.spice]
} -body {
    settle::prepare $header $netlist $oscillator 100ps [file join [temporaryDirectory] deck5] 0.6e-6 $settle::max_step
} -cleanup {
    removeFile header_tt.spice
    removeFile cells_tt.spice
} -returnCodes error -match glob -result {*step is '100ps'*}

cleanupTests
