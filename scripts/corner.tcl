# ------------------------------------------------------------------------
# corner.tcl   Corner headers for runs outside the sign-off command
# ------------------------------------------------------------------------
# The corners are read from the locked limits file, so hand runs and
# make targets use exactly the corners that sign-off uses.
namespace eval corner {}

# Whole text of a file, or an error that names the caller
proc corner::slurp {path caller noun} {
    if {![file readable $path]} {
        error "$caller: no $noun $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc corner::read_all {path} {
    set text [corner::slurp $path corner::read_all file]
    set corners [dict create]
    foreach block [lrange [split [regsub -all {\[\[corner\]\]} $text "\x01"] "\x01"] 1 end] {
        # a block ends at the next table
        set block [lindex [split [regsub {\n\s*\[} $block "\x02"] "\x02"] 0]
        set entry [dict create res typ cap typ hbt typ]
        foreach line [split $block "\n"] {
            set line [string trim [regsub {#.*$} $line ""]]
            if {$line eq ""} continue
            if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
                dict set entry $key $value
            } elseif {[regexp {^params\s*=\s*\{(.*)\}$} $line -> inner]} {
                foreach pair [split $inner ","] {
                    if {![regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $pair -> key value]} {
                        error "corner::read_all: cannot read '$pair' in $path"
                    }
                    dict set entry params $key $value
                }
            } elseif {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
                dict set entry $key $value
            } else {
                error "corner::read_all: cannot read '$line' in $path"
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "corner::read_all: a corner in $path has no $key"
            }
        }
        dict set corners [dict get $entry name] $entry
    }
    if {[dict size $corners] == 0} {
        error "corner::read_all: $path holds no corner"
    }
    return $corners
}

# ------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------
# The same sections, temperature and parameters as the sign-off header
proc corner::header {entry} {
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set process [dict get $entry process]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines [list \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_[dict get $entry res]" \
        ".lib $models/cornerCAP.lib cap_[dict get $entry cap]" \
        ".lib $models/cornerHBT.lib hbt_[dict get $entry hbt]" \
        ".lib $models/cornerDIO.lib dio_$diode" \
        ".option seed=1" \
        ".temp [dict get $entry temp]" \
        ".param vdd=[dict get $entry vdd]"]
    if {[dict exists $entry params]} {
        dict for {name value} [dict get $entry params] {
            lappend lines ".param $name=$value"
        }
    }
    return "[join $lines \n]\n"
}

# Start-up file with the kit's compiled models, one thread a run
proc corner::spiceinit {folder} {
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach path [lsort [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
        lappend lines "osdi $path"
    }
    file mkdir $folder
    set stream [open [file join $folder .spiceinit] w]
    puts $stream [join $lines \n]
    close $stream
}

# ------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------
# Cells whose [[cell]] names an extracted netlist, in a configuration and
# the files it includes, each with that netlist's path under root.
# signoff sim simulates that netlist in place of the schematic.
proc corner::extracted {root path} {
    set text [corner::slurp $path corner::extracted configuration]

    set found [dict create]
    if {[regexp -line {^\s*include\s*=\s*(.*)$} $text -> value]} {
        foreach included [regexp -all -inline {"[^"]+"} $value] {
            set found [dict merge $found \
                [corner::extracted $root [file join $root [string trim $included \"]]]]
        }
    }
    set in_cell 0
    set name ""
    set netlist ""
    foreach line [concat [split $text "\n"] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in_cell && $netlist ne ""} {
                if {$name eq ""} {
                    error "corner::extracted: a cell in $path has no name"
                }
                dict set found $name [file join $root [string map [list "{cell}" $name] $netlist]]
            }
            set in_cell [expr {$line eq {[[cell]]}}]
            set name ""
            set netlist ""
        } elseif {$in_cell && [regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
        } elseif {$in_cell && [regexp {^extracted\s*=\s*"([^"]+)"} $line -> value]} {
            set netlist $value
        }
    }
    return $found
}

# ------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------
# A fresh folder with the start-up file, the corner's header and every
# leaf netlist in one file, as the sign-off command gives a command bench.
# Returns a dict with folder, header, netlist and the corner's entry.
proc corner::prepare {root name folder} {
    set corners [corner::read_all [file join $root signoff cutlo.limits.toml]]
    if {![dict exists $corners $name]} {
        error "no corner $name; there are [dict keys $corners]"
    }
    set entry [dict get $corners $name]
    file delete -force $folder
    file mkdir $folder
    corner::spiceinit $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2

    set header [file join $folder header.spice]
    set stream [open $header w]
    puts -nonewline $stream [corner::header $entry]
    close $stream

    # A cell with an extracted netlist in signoff/cutlo.toml takes it in
    # place of its schematic, as in the sign-off's benches
    set extracted [corner::extracted $root [file join $root signoff cutlo.toml]]
    set netlist [file join $folder cells.spice]
    set stream [open $netlist w]
    foreach path [lsort [glob [file join $root build netlist *.spice]]] {
        set cell [file rootname [file tail $path]]
        if {[dict exists $extracted $cell]} {
            set path [dict get $extracted $cell]
            if {![file readable $path]} {
                close $stream
                error "corner::prepare: no extracted netlist $path of $cell (make extracted)"
            }
        }
        set input [open $path r]
        puts $stream [read $input]
        close $input
    }
    close $stream
    return [dict create folder $folder header $header netlist $netlist entry $entry]
}
