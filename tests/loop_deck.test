# ------------------------------------------------------------------------
# loop_deck.test   Control sources and runs of the loop decks
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set saved_argv0 [expr {[info exists argv0] ? $argv0 : ""}]
source [file join [file dirname [file normalize [info script]]] .. scripts loop.tcl]

# Setting of a corner, with no file behind the header or netlist
fit::configure [dict create header header.spice netlist cells.spice folder [pwd] corner tt \
    vdd 1.2 vdd_osc 1.5 vdd_cml 2.5 cycles 10 transient 0]
set loop::setting $fit::setting

# ------------------------------------------------------------------------
# Control bits
# ------------------------------------------------------------------------
test bits-1 {code 5 of three bits as level sources} -body {
    fit::bits bank 5 3
} -result "vbank0 bank0 0 {vdd}\nvbank1 bank1 0 0\nvbank2 bank2 0 {vdd}"

test bits-2 {the same code behind 1 kohm} -body {
    fit::bits bank 5 3 1k
} -result [join {
    "vbank0 bank0_source 0 {vdd}" "rbank0 bank0_source bank0 1k"
    "vbank1 bank1_source 0 0"     "rbank1 bank1_source bank1 1k"
    "vbank2 bank2_source 0 {vdd}" "rbank2 bank2_source bank2 1k"} \n]

test bits-3 {a resistance that is not a number fails} -body {
    fit::bits icp 1 2 1kohm
} -returnCodes error -match glob -result {*not a positive number*}

test bits-4 {a zero resistance fails} -body {
    fit::bits icp 1 2 0
} -returnCodes error -match glob -result {*not a positive number*}

# ------------------------------------------------------------------------
# Whole-netlist deck
# ------------------------------------------------------------------------
# A swing of 25 mV a tail code at bank code 16, 0.9 times that at bank
# code 26, against 0.71 V: the second calibration ends on 31 at code 26
# (0.6975 V), against 28 at bank code 16
proc amplitude {} {
    set fit::amplitude [dict create threshold 0.71 tails {0 0.0 63 1.575} \
        steady {} scale 1.0 ratios {0 1.0 16 1.0 26 0.9 63 0.9} ratio_tail 28 references {} first 28 cpu 0.0]
}

proc tail_bits {text} {
    set code 0
    foreach bit {0 1 2 3 4 5} {
        if {![regexp -line "^vtail$bit tail${bit}_source 0 (\\S+)$" $text -> level]} {
            error "no source on tail$bit"
        }
        if {$level eq "{vdd}"} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Every control net of the IP, each with the source that drives it
proc drivers {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([vr]\S+)\s+(\S+)\s+(\S+)} $line -> name plus minus]} {
            dict lappend found $plus $name
            dict lappend found $minus $name
        }
    }
    return $found
}

test top-1 {every control bit is driven through 1 kohm, none by a source alone} -setup amplitude -body {
    set text [loop::top 26 0 0]
    set found [drivers $text]
    set wrong {}
    foreach net {en_bias en_osc en_div en_tspc hold en_pfd bank0 bank1 bank2 bank3 bank4 bank5
                 tail0 tail1 tail2 tail3 tail4 tail5 icp0 icp1} {
        set names [expr {[dict exists $found $net] ? [dict get $found $net] : {}}]
        if {[llength $names] != 1 || ![string match r* [lindex $names 0]]
            || ![regexp "\n[lindex $names 0]\\s+\\S+\\s+$net\\s+1k\n" "\n$text\n"]} {
            lappend wrong $net
        }
    }
    set wrong
} -result {}

test top-2 {hold asserted reaches the hold net's source} -setup amplitude -body {
    regexp -line {^vhold\s+hold_source\s+0\s+\{vdd\}$} [loop::top 26 1 0]
} -result 1

test top-4 {the band's second calibration reaches all six tail bits} -setup amplitude -body {
    list [tail_bits [loop::top 26 0 0]] [fit::tail_first]
} -result {31 28}

test top-5 {a band with no measured ratio fails} -setup amplitude -body {
    loop::top 25 0 0
} -returnCodes error -result {fit::tail: no swing ratio at bank code 25}

test top-3 {the bank code's bits, code 26} -setup amplitude -body {
    set text [loop::top 26 0 0]
    lmap bit {0 1 2 3 4 5} {
        regexp -line -inline "^vbank$bit bank${bit}_source 0 (\\S+)$" $text
    }
} -result {{{vbank0 bank0_source 0 0} 0} {{vbank1 bank1_source 0 {vdd}} {{vdd}}} {{vbank2 bank2_source 0 0} 0} {{vbank3 bank3_source 0 {vdd}} {{vdd}}} {{vbank4 bank4_source 0 {vdd}} {{vdd}}} {{vbank5 bank5_source 0 0} 0}}

# ------------------------------------------------------------------------
# Settling run with no step
# ------------------------------------------------------------------------
test quiet-1 {the run with no step is made at tt} -body {
    loop::quiet_run tt
} -result 1

test quiet-2 {and not at ss or ff} -body {
    list [loop::quiet_run ss] [loop::quiet_run ff]
} -result {0 0}

test quiet-3 {a crossing keeps the run, since --corner judges the row there} -body {
    list [loop::quiet_run slow_cold] [loop::quiet_run fast_hot_low]
} -result {1 1}

test quiet-4 {a missing corner fails} -body {
    loop::quiet_run {}
} -returnCodes error -match glob -result {*no corner*}

cleanupTests
