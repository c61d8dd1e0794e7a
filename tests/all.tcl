package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -file *.test -singleproc 1

# the last call carries the totals of every file, for a plain closing line
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total_passed $numTests(Passed)
    set ::total_failed $numTests(Failed)
    set ::total_skipped $numTests(Skipped)
}
set ::total_passed 0
set ::total_failed 0
set ::total_skipped 0

runAllTests
puts "$::total_passed passed, $::total_failed failed, $::total_skipped skipped"
exit [expr {$::total_failed > 0}]
