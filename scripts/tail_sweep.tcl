# ------------------------------------------------------------------------
# tail_sweep.tcl   Tail DAC current and tank swing against tail code
# ------------------------------------------------------------------------
# tclsh scripts/tail_sweep.tcl                 bench tail of signoff/tail.toml
# tclsh scripts/tail_sweep.tcl held CAL OTHER  held-code swings of two runs' tables
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]

namespace eval tail_sweep {
    variable codes       64
    variable threshold   0.70
    variable target      3142.4e6
    variable length      8e-9
    variable read_start  5.5e-9
    variable first_bank  16
    variable coarse      {0 8 16 24 32 40 48 56 63}
    variable chunk       16
    variable columns     {bank code swing_v frequency_mhz supply_ma vbc_v em_min_v}
}

# ------------------------------------------------------------------------
# Figures of a sweep
# ------------------------------------------------------------------------
# The logic's calibration on a table of swings (a dict code -> swing): from
# the top bit down, each trial sets its bit, and a swing above the
# threshold (the comparator reading high) clears it again
proc tail_sweep::calibrate {swings threshold} {
    variable codes
    set code 0
    for {set bit [expr {$codes / 2}]} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set trial [expr {$code | $bit}]
        if {![dict exists $swings $trial]} {
            error "tail_sweep::calibrate: no swing at code $trial"
        }
        if {[dict get $swings $trial] <= $threshold} {
            set code $trial
        }
    }
    return $code
}

# Fractional code at which the swing first reaches the threshold, by
# linear interpolation between neighbouring codes; empty when it never does
proc tail_sweep::reach {swings threshold} {
    set previous {}
    foreach code [lsort -integer [dict keys $swings]] {
        set swing [dict get $swings $code]
        if {$swing >= $threshold} {
            if {$previous eq ""} {
                return $code
            }
            lassign $previous low_code low_swing
            return [expr {$low_code + ($threshold - $low_swing) / ($swing - $low_swing) * ($code - $low_code)}]
        }
        set previous [list $code $swing]
    }
    return ""
}

# DAC figures from a dict code -> tail current (A): the least step, its
# code, the first and last codes' currents and whether every step adds
# current
proc tail_sweep::dac_figures {currents} {
    variable codes
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $currents $code]} {
            error "tail_sweep::dac_figures: no current at code $code"
        }
    }
    set least Inf
    set where {}
    for {set code 1} {$code < $codes} {incr code} {
        set step [expr {[dict get $currents $code] - [dict get $currents [expr {$code - 1}]]}]
        if {$step < $least} {
            set least $step
            set where $code
        }
    }
    return [dict create lsb [expr {[dict get $currents 1] - [dict get $currents 0]}] \
        top [dict get $currents [expr {$codes - 1}]] least_step $least least_step_code $where \
        monotonic [expr {$least > 0}]]
}

# Bank code, among rows of {bank frequency}, whose frequency lies nearest
# the target
proc tail_sweep::nearest_bank {rows target} {
    if {[llength $rows] == 0} {
        error "tail_sweep::nearest_bank: no rows"
    }
    set best {}
    set distance Inf
    foreach row $rows {
        lassign $row bank frequency
        if {abs($frequency - $target) < $distance} {
            set distance [expr {abs($frequency - $target)}]
            set best $bank
        }
    }
    return $best
}

# Bank code, interpolated between the coarse rows, at which the frequency
# meets the target. More capacitance lowers the frequency, so the rows
# fall with the bank code.
proc tail_sweep::bank_estimate {rows target} {
    set rows [lsort -integer -index 0 $rows]
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        lassign $lower bank_low f_low
        lassign $upper bank_high f_high
        if {$f_low >= $target && $f_high <= $target && $f_low > $f_high} {
            return [expr {$bank_low + ($f_low - $target) / ($f_low - $f_high) * ($bank_high - $bank_low)}]
        }
    }
    error "tail_sweep::bank_estimate: no pair of bank codes brackets [format %.1f [expr {$target / 1e6}]] MHz"
}

# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------
# A table holds one row a point, bank and tail code first, under a line
# naming the columns
proc tail_sweep::write_table {path rows} {
    variable columns
    set stream [open $path w]
    puts $stream [join $columns \t]
    foreach row $rows {
        puts $stream [join $row \t]
    }
    close $stream
}

# Returns a dict bank -> dict code -> dict of the other columns
proc tail_sweep::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "tail_sweep::read_table: no file $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {[lindex $lines 0] ne [join $columns \t]} {
        error "tail_sweep::read_table: $path does not begin with the column names"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        set good [expr {[llength $fields] == [llength $columns]}]
        foreach field $fields {
            set good [expr {$good && [string is double -strict $field]}]
        }
        if {!$good} {
            error "tail_sweep::read_table: cannot read '$line' in $path"
        }
        lappend rows $fields
    }
    return [tail_sweep::read_table_rows $rows]
}

proc tail_sweep::read_table_rows {rows} {
    variable columns
    set table [dict create]
    foreach fields $rows {
        set values [dict create]
        foreach name [lrange $columns 2 end] field [lrange $fields 2 end] {
            dict set values $name $field
        }
        dict set table [expr {int([lindex $fields 0])}] [expr {int([lindex $fields 1])}] $values
    }
    if {[dict size $table] == 0} {
        error "tail_sweep::read_table: no row"
    }
    return $table
}

proc tail_sweep::swings {table bank} {
    if {![dict exists $table $bank]} {
        error "tail_sweep::swings: no bank code $bank in the table"
    }
    set swings [dict create]
    dict for {code values} [dict get $table $bank] {
        dict set swings $code [dict get $values swing_v]
    }
    return $swings
}

# The code calibrated on one table, held at another table's temperature:
# a list of bank, code, its swing where calibrated and its swing in the
# other table, for each bank code the two tables share
proc tail_sweep::held {calibrated other} {
    variable threshold
    set rows {}
    foreach bank [lsort -integer [dict keys $calibrated]] {
        if {![dict exists $other $bank]} {
            continue
        }
        set code [tail_sweep::calibrate [tail_sweep::swings $calibrated $bank] $threshold]
        set there [tail_sweep::swings $other $bank]
        if {![dict exists $there $code]} {
            error "tail_sweep::held: no swing at bank code $bank, tail code $code in the other table"
        }
        lappend rows [list $bank $code [dict get [tail_sweep::swings $calibrated $bank] $code] [dict get $there $code]]
    }
    if {[llength $rows] == 0} {
        error "tail_sweep::held: the two tables share no bank code"
    }
    return $rows
}

# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------
proc tail_sweep::code_params {prefix count} {
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        set low [expr {1 << $bit}]
        set high [expr {2 << $bit}]
        lappend lines ".param ${prefix}_bit$bit = {floor(${prefix}_code/$low) - 2*floor(${prefix}_code/$high)}"
        lappend lines "v$prefix$bit ${prefix}${bit}_source 0 {vdd*${prefix}_bit$bit}"
        lappend lines "r$prefix$bit ${prefix}${bit}_source $prefix$bit 1k"
    }
    return [join $lines \n]
}

# DC operating point of the core at every tail code, its collectors held
# at vdd_osc as the coil holds them, fed by the bias cell
proc tail_sweep::dac_deck {} {
    variable codes
    set lines [list [fit::includes {}] [fit::supplies] \
        ".param tail_code = 0" [tail_sweep::code_params tail 6] \
        "ven en_source 0 {vdd}" "ren en_source en 1k" \
        "xbias vdd 0 en vmid vvar0 vvar1 vvar2 ib_vco vdd vdd vdd vdd vdd vdd viso bias" \
        "vref ib_vco iref 0" \
        "vcoll collector 0 {vdd_osc}" \
        "xcore vdd_osc 0 collector collector tail0 tail1 tail2 tail3 tail4 tail5 iref en vco_core" \
        ".control" "set num_threads=1"]
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines "alterparam tail_code = $code" "reset" "op" \
            "echo dac $code \$&i(vcoll) \$&v(xcore.em) \$&i(vref) >> tail_dac.txt" "destroy all"
    }
    lappend lines "rusage all" "quit" ".endc"
    return [join $lines \n]
}

# Reads the DAC deck's points into a dict code -> {current em reference}.
# The points go to a file of their own, since ngspice's notes on stderr
# can land inside a line of its log.
proc tail_sweep::dac_read {path} {
    if {![file readable $path]} {
        error "tail_sweep::dac_read: no file $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set points [dict create]
    foreach line [split $text \n] {
        if {![string match "dac *" $line]} {
            continue
        }
        if {![regexp {^dac (\d+) (\S+) (\S+) (\S+)\s*$} $line -> code current em reference]
            || ![string is double -strict $current] || ![string is double -strict $em]
            || ![string is double -strict $reference]} {
            error "tail_sweep::dac_read: cannot read '$line' in $path"
        }
        dict set points $code [list [expr {-$current}] $em [expr {abs($reference)}]]
    }
    return $points
}

# Oscillator at one bank code and vtune = vmid, as on the vco bench, run
# from the start kick at each tail code of the list
proc tail_sweep::oscillator_deck {name bank tails} {
    variable length
    set lines [list [fit::includes vco] [fit::supplies] \
        ".param tail_code = 0" [tail_sweep::code_params tail 6] \
        [fit::bits bank $bank 6 1k] \
        "ven en_source 0 {vdd}" "ren en_source en 1k" \
        "xbias vdd 0 en vmid vvar0 vvar1 vvar2 ib_vco ib_div vdd vdd vdd vdd vdd viso bias" \
        "vtune_source tune_drive 0 {vdd/2}" \
        "xfilter 0 tune_drive vtune loop_filter" \
        "xdut vdd_osc vdd 0 tp tn vtune vvar0 vvar1 vvar2 viso bank0 bank1 bank2 bank3 bank4 bank5" \
        "+ tail0 tail1 tail2 tail3 tail4 tail5 ib_vco en clk amp_high vco" \
        "* detector clock held low: its comparator idles between decisions" \
        "vclk clk 0 0" "xwamp amp_high 0 cparasitic C=5f" \
        "* tank load as on the vco bench" \
        "xwtp tp 0 cparasitic C=15f" "xwtn tn 0 cparasitic C=15f" \
        "xdiv vdd_cml 0 tp tn div_ip div_in div_qp div_qn ib_div en div2_cml" \
        "xwip div_ip 0 cparasitic C=30f" "xwin div_in 0 cparasitic C=30f" \
        "xwqp div_qp 0 cparasitic C=30f" "xwqn div_qn 0 cparasitic C=30f" \
        "ikick tp tn pulse(0 4m 10p 10p 10p 100p 1)" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save tp tn vtune vosc#branch xdut.xcore.bp xdut.xcore.bn xdut.xcore.em"]
    foreach code $tails {
        lappend lines "alterparam tail_code = $code" "reset" "tran 7p $length 0 7p" \
            "let vdiff = v(tp) - v(tn)" "let control = v(vtune)" "let supply = -i(vosc)" \
            "let forward_p = v(xdut.xcore.bp) - v(tp)" "let forward_n = v(xdut.xcore.bn) - v(tn)" \
            "let vbc = 0.5*(forward_p + forward_n + abs(forward_p - forward_n))" \
            "let em = v(xdut.xcore.em)" \
            "wrdata [tail_sweep::point_file $name $code] vdiff control supply vbc em" "destroy all"
    }
    lappend lines "rusage all" "quit" ".endc"
    return [join $lines \n]
}

proc tail_sweep::point_file {name code} {
    return [format "%s_t%02d.txt" $name $code]
}

# Row of one point: swing over the last cycles, frequency, mean supply
# current, largest forward base-collector voltage and least emitter node
# voltage from read_start on
proc tail_sweep::point_row {path bank code} {
    variable read_start
    set result [vco_post::point $path $read_start {vbc}]
    set columns [wave::read $path]
    set times [wave::column $columns time]
    set stop [lindex $times end]
    set em [lindex [wave::window $times [wave::column $columns em] $read_start $stop] 1]
    set frequency [expr {[dict exists $result frequency] ? [dict get $result frequency] / 1e6 : 0.0}]
    return [list $bank $code [format %.4f [dict get $result swing]] [format %.2f $frequency] \
        [format %.4f [expr {1e3 * [dict get $result supply]}]] [format %.4f [dict get $result vbc]] \
        [format %.4f [tcl::mathfunc::min {*}$em]]]
}

# Runs every tail code at each bank code; returns the rows
proc tail_sweep::sweep {banks} {
    variable codes
    variable chunk
    set runs {}
    set names {}
    foreach bank $banks {
        for {set first 0} {$first < $codes} {incr first $chunk} {
            set name [format "tail_b%02d_%02d" $bank $first]
            set tails {}
            for {set code $first} {$code < min($codes, $first + $chunk)} {incr code} {
                lappend tails $code
            }
            lappend runs [list $name [tail_sweep::oscillator_deck $name $bank $tails]]
            lappend names [list $name $bank $tails]
        }
    }
    fit::batch $runs
    set rows {}
    foreach entry $names {
        lassign $entry name bank tails
        foreach code $tails {
            lappend rows [tail_sweep::point_row [file join [fit::get folder] [tail_sweep::point_file $name $code]] $bank $code]
        }
    }
    return $rows
}

# Frequencies at vmid of a list of {bank tail} points; returns {bank frequency}
proc tail_sweep::bank_points {points} {
    set runs {}
    foreach point $points {
        lassign $point bank tail
        set name [format "bank_b%02d" $bank]
        lappend runs [list $name [tail_sweep::oscillator_deck $name $bank [list $tail]]]
    }
    fit::batch $runs
    set rows {}
    foreach point $points run $runs {
        lassign $point bank tail
        set path [file join [fit::get folder] [tail_sweep::point_file [lindex $run 0] $tail]]
        set row [tail_sweep::point_row $path $bank $tail]
        if {[lindex $row 3] <= 0} {
            error "tail_sweep: the tank at bank code $bank, tail code $tail does not oscillate"
        }
        lappend rows [list $bank [expr {1e6 * [lindex $row 3]}]]
    }
    return $rows
}

# ------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------
proc tail_sweep::print_bank {label rows bank} {
    variable threshold
    set swings [dict create]
    set other [dict create]
    foreach row $rows {
        lassign $row row_bank code swing frequency supply vbc em
        if {$row_bank == $bank} {
            dict set swings $code $swing
            dict set other $code [list $supply $vbc $em]
        }
    }
    set code [tail_sweep::calibrate $swings $threshold]
    set reach [tail_sweep::reach $swings $threshold]
    puts "${label}_bank = $bank"
    puts "${label}_tail_code = $code"
    puts "${label}_tail_swing_v = [dict get $swings $code]"
    puts "${label}_tail_supply_ma = [lindex [dict get $other $code] 0]"
    puts "${label}_reach_code = [expr {$reach eq "" ? "none" : [format %.2f $reach]}]"
    puts "${label}_swing_code63_v = [dict get $swings 63]"
    puts "${label}_vbc_code63_v = [lindex [dict get $other 63] 1]"
    puts "${label}_em_min_code63_v = [lindex [dict get $other 63] 2]"
    return $code
}

proc tail_sweep::bench {banks} {
    variable first_bank
    variable coarse
    variable target
    variable threshold
    set folder [fit::get folder]

    if {[llength $banks] == 0} {
        # DAC at DC
        file delete [file join $folder tail_dac.txt]
        fit::batch [list [list tail_dac [tail_sweep::dac_deck]]]
        set points [tail_sweep::dac_read [file join $folder tail_dac.txt]]
        set currents [dict create]
        set lines {}
        dict for {code point} $points {
            dict set currents $code [lindex $point 0]
            lappend lines [format "%d\t%.3f\t%.4f" $code [expr {1e6 * [lindex $point 0]}] [lindex $point 1]]
        }
        set dac [tail_sweep::dac_figures $currents]
        set stream [open [file join $folder tail_dac.tsv] w]
        puts $stream "code\tcurrent_ua\tem_v"
        puts $stream [join $lines \n]
        close $stream
        puts [format "reference_ua = %.2f" [expr {1e6 * [lindex [dict get $points 0] 2]}]]
        puts [format "dac_lsb_ua = %.2f" [expr {1e6 * [dict get $dac lsb]}]]
        puts [format "dac_top_ma = %.4f" [expr {1e3 * [dict get $dac top]}]]
        puts [format "dac_least_step_ua = %.2f" [expr {1e6 * [dict get $dac least_step]}]]
        puts "dac_least_step_code = [dict get $dac least_step_code]"
        puts "dac_monotonic = [dict get $dac monotonic]"
        puts [format "dac_em_code63_v = %.4f" [lindex [dict get $points 63] 1]]

        # bank code 16, then the lock code found on its calibrated code
        set rows [tail_sweep::sweep [list $first_bank]]
        set code [tail_sweep::print_bank bank16 $rows $first_bank]
        set estimate [tail_sweep::bank_estimate [tail_sweep::bank_points [lmap bank $coarse {list $bank $code}]] $target]
        set centre [expr {min(63, max(0, int(round($estimate))))}]
        set near {}
        foreach bank [list [expr {$centre - 1}] $centre [expr {$centre + 1}]] {
            if {$bank >= 0 && $bank <= 63} {
                lappend near [list $bank $code]
            }
        }
        set lock [tail_sweep::nearest_bank [tail_sweep::bank_points $near] $target]
        lappend rows {*}[tail_sweep::sweep [list $lock]]
        tail_sweep::print_bank lock $rows $lock
    } else {
        set rows [tail_sweep::sweep $banks]
        foreach bank $banks {
            tail_sweep::print_bank [format "bank%02d" $bank] $rows $bank
        }
    }
    tail_sweep::write_table [file join $folder tail_sweep.tsv] $rows
}

# TAIL_BANKS, when set, names the bank codes to sweep in place of bank
# code 16 and the lock code
proc tail_sweep::main {arguments} {
    if {[lindex $arguments 0] eq "held"} {
        if {[llength $arguments] != 3} {
            error "usage: tail_sweep.tcl held CALIBRATED_TABLE OTHER_TABLE"
        }
        set rows [tail_sweep::held [tail_sweep::read_table [lindex $arguments 1]] \
            [tail_sweep::read_table [lindex $arguments 2]]]
        foreach row $rows {
            lassign $row bank code here there
            puts [format "bank %2d: code %2d, %.4f V where calibrated, %.4f V held" $bank $code $here $there]
        }
        return
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDD_OSC SIGNOFF_VDD_CML} {
        if {![info exists ::env($name)]} {
            error "tail_sweep.tcl needs $name from the sign-off command"
        }
    }
    fit::configure [dict create \
        header  $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) \
        folder  $::env(SIGNOFF_DIR)    corner  $::env(SIGNOFF_CORNER) \
        vdd     $::env(SIGNOFF_VDD)    vdd_osc $::env(SIGNOFF_VDD_OSC) \
        vdd_cml $::env(SIGNOFF_VDD_CML)]
    set banks {}
    if {[info exists ::env(TAIL_BANKS)]} {
        foreach bank [split $::env(TAIL_BANKS) ", "] {
            if {$bank eq ""} {
                continue
            }
            if {![string is integer -strict $bank] || $bank < 0 || $bank > 63} {
                error "tail_sweep.tcl: TAIL_BANKS holds '$bank', not a bank code"
            }
            lappend banks $bank
        }
    }
    tail_sweep::bench $banks
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tail_sweep::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
