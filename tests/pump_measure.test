# ------------------------------------------------------------------------
# pump_measure.test   Pump figures from an ideal stand-in
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

# ------------------------------------------------------------------------
# Running and reading
# ------------------------------------------------------------------------
# ngspice runs in a folder of its own, so its output files never land in
# the project. The deck keeps its place, since its includes are relative.
proc run_deck {deck} {
    set folder [file join [temporaryDirectory] pump_run_[pid]]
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
    return $output
}

proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# A figure that is absent or not a number is an error, never zero.
proc figure {found name} {
    if {![dict exists $found $name]} {
        error "no figure $name"
    }
    set value [dict get $found $name]
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------
# Known currents
# ------------------------------------------------------------------------
# Up 80 uA and down 120 uA, so a swapped pair or a factor of 2 shows.
set known [figures [run_deck [file join $cases pump_known.sp]]]

test pump-known-1 {up and down currents at vmid} -body {
    list [near [figure $known icp_up_ua] 80 1e-6] [near [figure $known icp_dn_ua] 120 1e-6]
} -result {1 1}

test pump-known-2 {currents at the window ends} -body {
    list [near [figure $known icp_up_min_ua] 79.7 1e-6] [near [figure $known icp_up_max_ua] 80.3 1e-6] \
        [near [figure $known icp_dn_min_ua] 119.7 1e-6] [near [figure $known icp_dn_max_ua] 120.3 1e-6]
} -result {1 1 1 1}

test pump-known-3 {mismatch is negative when down is larger} -body {
    near [figure $known icp_mismatch_pct] -40 1e-6
} -result 1

test pump-known-4 {R1 and the mean current times R1} -body {
    list [near [figure $known r1_kohm] 20 1e-6] [near [figure $known icp_r1_v] 2.0 1e-6]
} -result {1 1}

test pump-known-5 {icp codes in order} -body {
    lmap code {00 01 10 11} { near [figure $known icp_code${code}_ua] [expr {40 * (1 + [scan $code %b])}] 1e-6 }
} -result {1 1 1 1}

test pump-known-6 {ripple, offset and hold error} -body {
    set offset [expr {0.1e-6 * 40.73e-9 / 4 / 100e-6 * 1e12}]
    list [near [figure $known ripple_mv] 2.0 1e-3] [near [figure $known spo_ps] $offset 1e-3] \
        [near [figure $known hold_error_mv] 5.0 1e-6]
} -result {1 1 1}

test pump-known-7 {supply currents} -body {
    list [near [figure $known idd_cp_ua] 100 1e-6] [near [figure $known idd_pfd_ua] 50 1e-6] \
        [near [figure $known idd_bias_ua] 25 1e-6]
} -result {1 1 1}

# ------------------------------------------------------------------------
# Swapped currents
# ------------------------------------------------------------------------
set swapped [figures [run_deck [file join $cases pump_swapped.sp]]]

test pump-swapped-1 {up and down follow the sources} -body {
    list [near [figure $swapped icp_up_ua] 120 1e-6] [near [figure $swapped icp_dn_ua] 80 1e-6]
} -result {1 1}

test pump-swapped-2 {mismatch changes sign, icp R1 does not} -body {
    list [near [figure $swapped icp_mismatch_pct] 40 1e-6] [near [figure $swapped icp_r1_v] 2.0 1e-6]
} -result {1 1}

test pump-swapped-3 {codes scale the up current} -body {
    near [figure $swapped icp_code11_ua] 240 1e-6
} -result 1

# ------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------
test pump-fault-1 {missing include fails the run} -body {
    run_deck [file join $cases pump_missing.sp]
} -returnCodes error -match glob -result {ngspice failed on pump_missing.sp*}

test pump-fault-2 {absent figure is an error} -body {
    figure [figures "icp_dn_ua = 1.2000000000e+02"] icp_up_ua
} -returnCodes error -result {no figure icp_up_ua}

test pump-fault-3 {failed measure is an error} -body {
    figure [figures "vt_max              =  failed"] vt_max
} -returnCodes error -result {figure vt_max is not a number: failed}

cleanupTests
