package require tcltest

# The test files run in this interpreter, so the runner keeps its own names
# in a namespace.
namespace eval runner {
    variable here [file dirname [file normalize [info script]]]
    variable group [lindex $::argv 0]
}
switch -- $runner::group {
    unit { set runner::directory $runner::here }
    table - sim - sizing - run { set runner::directory [file join $runner::here $runner::group] }
    default {
        puts stderr "usage: tclsh tests/all.tcl unit|table|sim|sizing|run"
        exit 2
    }
}

# TOTALS
# The counts run on over all files and are cleared by the last cleanup, so
# they are copied on the way through it.
array set runner::totals {Total 0 Passed 0 Failed 0 Skipped 0}
rename ::tcltest::cleanupTests ::tcltest::cleanupFile
proc ::tcltest::cleanupTests {args} {
    foreach key {Total Passed Failed Skipped} {
        set ::runner::totals($key) $::tcltest::numTests($key)
    }
    uplevel 1 [list ::tcltest::cleanupFile {*}$args]
}

tcltest::configure -testdir $runner::directory -file *.test -singleproc 1
tcltest::runAllTests
namespace eval runner {
    if {$totals(Total) == 0} {
        puts "tests $group: no test ran"
        exit 1
    }
    puts "tests $group: $totals(Passed) passed, $totals(Failed) failed"
    exit [expr {$totals(Failed) > 0 || $totals(Passed) + $totals(Skipped) != $totals(Total)}]
}
