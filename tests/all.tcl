# ------------------------------------------------------------------------
# all.tcl   Runs every test file of the project
# ------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -file *.test -singleproc 1 -verbose e

# In one process the counts run on over every file, so the last call of
# the hook holds the totals. An error in a file's own code must fail the run.
set total 0
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total  $numTests(Total)
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests

set broken [expr {[info exists tcltest::failFiles] ? [llength $tcltest::failFiles] : 0}]
if {$total == 0} {
    puts "no test was run"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $broken > 0}]
