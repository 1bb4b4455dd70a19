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
# Up 80 uA and down 120 uA, so a swapped pair or a factor of 2 shows. Up
# droops 2% at the top of the window and down 1% at the bottom, on top of
# 0.3 uA from the 1 Mohm output resistance.
set tref 10.18330e-9
set known [figures [run_deck [file join $cases pump_known.sp]]]

test pump-known-1 {up and down currents at vmid} -body {
    list [near [figure $known icp_up_ua] 80 1e-6] [near [figure $known icp_dn_ua] 120 1e-6]
} -result {1 1}

test pump-known-2 {currents at the window ends} -body {
    list [near [figure $known icp_up_low_ua] 80.3 1e-6] [near [figure $known icp_up_high_ua] 78.1 1e-6] \
        [near [figure $known icp_dn_low_ua] 118.5 1e-6] [near [figure $known icp_dn_high_ua] 120.3 1e-6] \
        [near [figure $known icp_up_min_ua] 78.1 1e-6] [near [figure $known icp_dn_max_ua] 120.3 1e-6]
} -result {1 1 1 1 1 1}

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
    set offset [expr {0.1e-6 * $tref / 100e-6 * 1e12}]
    list [near [figure $known ripple_mv] 2.0 1e-3] [near [figure $known spo_ps] $offset 1e-3] \
        [near [figure $known hold_error_mv] 5.0 1e-6]
} -result {1 1 1}

test pump-known-7 {supply currents} -body {
    list [near [figure $known idd_cp_ua] 100 1e-6] [near [figure $known idd_pfd_ua] 50 1e-6] \
        [near [figure $known idd_bias_ua] 25 1e-6]
} -result {1 1 1}

# The worst end of up is the top and of down the bottom; the worst of the
# up-down split is at the top.
test pump-known-8 {worst deviation over the window, sign kept} -body {
    set split_high [expr {200 * (78.1 - 120.3) / (78.1 + 120.3)}]
    list [near [figure $known up_window_pct] -2.375 1e-6] [near [figure $known dn_window_pct] -1.25 1e-6] \
        [near [figure $known updn_window_pct] $split_high 1e-4]
} -result {1 1 1}

# A resting level r lengthens a pulse with 20 ps edges by 20 r / (vdd - r)
# at half swing.
proc width {set rest} {
    expr {$set + 20.0 * $rest / (1.2 - $rest)}
}

test pump-known-9 {pulse widths, the up pulse the shorter} -body {
    list [near [figure $known pulse_up_ps] [width 300 0.02] 0.02] \
        [near [figure $known pulse_dn_ps] [width 350 0.05] 0.02] \
        [near [figure $known min_pulse_ps] [width 300 0.02] 0.02]
} -result {1 1 1}

test pump-known-10 {reset level is the higher resting output, here dn} -body {
    near [figure $known reset_level_mv] 50 1e-3
} -result 1

# Each window also holds 0.1 uA over a cycle and 0.3 fC returned by the
# 150 fF output as out ramps.
test pump-known-11 {charge per cycle against phase error} -body {
    set base [expr {0.1e-6 * $tref * 1e15 + 0.3}]
    list [near [figure $known c_out_ff] 150 1e-3] [near [figure $known q_p0_fc] $base 0.01] \
        [near [figure $known q_p50_fc] [expr {$base + 4.5}] 0.01] \
        [near [figure $known q_m50_fc] [expr {$base - 4.5}] 0.01] \
        [near [figure $known q_m5_fc] [expr {$base - 0.45}] 0.01]
} -result {1 1 1 1 1}

test pump-known-12 {pump gain and no dead zone} -body {
    list [near [figure $known pump_gain_pct] 90 0.2] [near [figure $known gain_up_pct] 90 0.2] \
        [near [figure $known gain_dn_pct] 90 0.2] [near [figure $known zero_slope_ratio] 1 0.01]
} -result {1 1 1 1}

test pump-known-13 {hold settles at the 10 mV band} -body {
    list [near [figure $known hold_settle_us] [expr {2 * 0.595 / 0.6}] 1e-3] \
        [near [figure $known hold_end_mv] -5 1e-3]
} -result {1 1}

# ------------------------------------------------------------------------
# Swapped currents
# ------------------------------------------------------------------------
# Up droops most at the bottom and down rises most at the top, so each
# worst end comes from the other side. The split is worst at vmid.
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

test pump-swapped-4 {worst deviation over the window, other ends} -body {
    list [near [figure $swapped up_window_pct] -1.75 1e-6] [near [figure $swapped dn_window_pct] 1.375 1e-6] \
        [near [figure $swapped updn_window_pct] 40 1e-6]
} -result {1 1 1}

test pump-swapped-5 {pulse widths, the dn pulse the shorter} -body {
    list [near [figure $swapped pulse_up_ps] [width 350 0.05] 0.02] \
        [near [figure $swapped min_pulse_ps] [width 300 0.02] 0.02]
} -result {1 1}

test pump-swapped-6 {reset level is the higher resting output, here up} -body {
    near [figure $swapped reset_level_mv] 50 1e-3
} -result 1

# 5 ps of dead zone each side, 100 uA of gain above it and 80 uA below.
test pump-swapped-7 {dead zone and unequal gains} -body {
    list [near [figure $swapped pump_gain_pct] 81 0.2] [near [figure $swapped gain_up_pct] 90 0.2] \
        [near [figure $swapped gain_dn_pct] 72 0.2] [near [figure $swapped zero_slope_ratio] [expr {0.036 / 0.081}] 0.01]
} -result {1 1 1 1}

test pump-swapped-8 {hold ending above the held level} -body {
    list [near [figure $swapped hold_settle_us] [expr {2 * 0.595 / 0.61}] 1e-3] \
        [near [figure $swapped hold_end_mv] 5 1e-3]
} -result {1 1}

# ------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------
test pump-fault-1 {missing include fails the run} -body {
    run_deck [file join $cases pump_missing.sp]
} -returnCodes error -match glob -result {ngspice failed on pump_missing.sp*}

test pump-fault-2 {hold that ends outside its band gives no settling time} -body {
    figure [figures [run_deck [file join $cases pump_unsettled.sp]]] hold_settle_us
} -returnCodes error -result {no figure hold_settle_us}

test pump-fault-3 {absent figure is an error} -body {
    figure [figures "icp_dn_ua = 1.2000000000e+02"] icp_up_ua
} -returnCodes error -result {no figure icp_up_ua}

test pump-fault-4 {failed measure is an error} -body {
    figure [figures "vt_max              =  failed"] vt_max
} -returnCodes error -result {figure vt_max is not a number: failed}

cleanupTests
