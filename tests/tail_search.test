# ------------------------------------------------------------------------
# tail_search.test   Tail code search against a stand-in detector
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

# ------------------------------------------------------------------------
# Running and reading
# ------------------------------------------------------------------------
# ngspice runs in a folder of its own and the deck keeps its place, since
# its include is relative. Any ngspice error fails the run, as it voids a
# run of the sign-off command.
proc run_deck {deck} {
    set folder [file join [temporaryDirectory] tail_search_[pid]]
    file mkdir $folder
    set home [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $deck 2>@1} output]
    } finally {
        cd $home
        file delete -force $folder
    }
    if {$status} {
        error "ngspice failed on [file tail $deck]: [lindex [split $output \n] end]"
    }
    foreach line [split $output \n] {
        if {[string match -nocase "*error*" $line]} {
            error "ngspice error on [file tail $deck]: $line"
        }
    }
    return $output
}

proc results {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(code|swing)(\d+) = (\S+)$} $line -> name trip value]} {
            dict set found $trip $name $value
        } elseif {[regexp {^readings(\d+) (.*)$} $line -> trip value]} {
            dict set found $trip readings [string trim $value]
        }
    }
    return $found
}

proc result {found trip name} {
    if {![dict exists $found $trip $name]} {
        error "no $name for trip code $trip"
    }
    return [dict get $found $trip $name]
}

# ------------------------------------------------------------------------
# Known trip codes
# ------------------------------------------------------------------------
# The stand-in swings 10 mV per code and reads high above the trip code,
# so the search must end on the trip code itself with its own swing.
set known [results [run_deck [file join $cases tail_search_known.sp]]]

test tail-search-1 {trip at 27: code, swing and the readings in trial order} -body {
    list [result $known 27 code] [expr {abs([result $known 27 swing] - 0.27) < 1e-3}] \
         [result $known 27 readings]
} -result {27 1 {1 0 0 1 0 0}}

test tail-search-2 {trip at 40, an opposite first reading} -body {
    list [result $known 40 code] [expr {abs([result $known 40 swing] - 0.40) < 1e-3}] \
         [result $known 40 readings]
} -result {40 1 {0 1 0 1 1 1}}

test tail-search-3 {every reading high ends at code 0, run once more} -body {
    list [result $known 0 code] [expr {abs([result $known 0 swing]) < 1e-3}]
} -result {0 1}

test tail-search-4 {every reading low ends at code 63} -body {
    list [result $known 63 code] [expr {abs([result $known 63 swing] - 0.63) < 1e-3}]
} -result {63 1}

# ------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------
test tail-search-5 {a deck without amp_high fails} -body {
    run_deck [file join $cases tail_search_missing.sp]
} -returnCodes error -match glob -result {ngspice error on tail_search_missing.sp*}

cleanupTests
