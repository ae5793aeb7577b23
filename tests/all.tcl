package require tcltest

set here [file dirname [file normalize [info script]]]
set group [lindex $argv 0]
switch -- $group {
    unit { set directory $here }
    run { set directory [file join $here run] }
    default {
        puts stderr "usage: tclsh tests/all.tcl unit|run"
        exit 2
    }
}

# TOTALS
# The counts run on over all files and are cleared by the last cleanup, so
# they are copied on the way through it.
array set totals {Total 0 Passed 0 Failed 0 Skipped 0}
rename ::tcltest::cleanupTests ::tcltest::cleanupFile
proc ::tcltest::cleanupTests {args} {
    foreach key {Total Passed Failed Skipped} {
        set ::totals($key) $::tcltest::numTests($key)
    }
    uplevel 1 [list ::tcltest::cleanupFile {*}$args]
}

tcltest::configure -testdir $directory -file *.test -singleproc 1
tcltest::runAllTests
if {$totals(Total) == 0} {
    puts "tests $group: no test ran"
    exit 1
}
puts "tests $group: $totals(Passed) passed, $totals(Failed) failed"
exit [expr {$totals(Failed) > 0 || $totals(Passed) + $totals(Skipped) != $totals(Total)}]
