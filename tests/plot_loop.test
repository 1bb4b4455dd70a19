# ------------------------------------------------------------------------
# plot_loop.test   make loop's transient table through its Python tests
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]

# unittest reports on stderr, and exits non-zero on any failure or error
test plot-loop-1.0 {every case of test_plot_loop.py passes} -body {
    set failed [catch {exec /usr/bin/python3 [file join $here test_plot_loop.py] 2>@1} output]
    list $failed [regexp {\nOK\s*$} $output]
} -result {0 1}

cleanupTests
