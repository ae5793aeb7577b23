package require tcltest

# The test files run in this interpreter, so the runner keeps its own names
# in a namespace.
namespace eval runner {
    variable here [file dirname [file normalize [info script]]]
    variable group [lindex $::argv 0]
}
switch -- $runner::group {
    unit { set runner::directory $runner::here }
    table - sim - sizing - layout - run - forms - robust { set runner::directory [file join $runner::here $runner::group] }
    default {
        puts stderr "usage: tclsh tests/all.tcl unit|table|sim|sizing|layout|run|forms|robust"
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

# LISTED MISSES
# A test named in tests/misses, with its file and reason, is a known
# failure. It runs in a second pass of its own, which reports it but leaves
# the gate of the group alone.
namespace eval runner {
    variable misses {}
    variable listed_files {}
    set path [file join $here misses]
    if {[file exists $path]} {
        set channel [open $path]
        foreach line [split [read $channel] "\n"] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
            lassign [split $line "\t"] name file reason
            if {$reason eq "" || ![file exists [file join $here $file]]} {
                puts "tests: tests/misses holds a line without test, file and reason: $line"
                exit 1
            }
            lappend misses $name
            if {[file dirname [file join $here $file]] eq $directory} {
                lappend listed_files [file tail $file]
            }
        }
        close $channel
    }
}

# A file that stops with an error outside its tests adds no failed test,
# so runAllTests' own report of it is kept and fails the group.
tcltest::configure -testdir $runner::directory -file *.test -singleproc 1 -skip $runner::misses
set runner::stopped [tcltest::runAllTests]
array set runner::gate [array get runner::totals]

# Only the files of this group that hold a listed miss run again, because
# the files of the run group repeat their sign-off decks at load.
if {[llength $runner::listed_files]} {
    array set runner::totals {Total 0 Passed 0 Failed 0 Skipped 0}
    tcltest::configure -skip {} -match $runner::misses -file [lsort -unique $runner::listed_files]
    tcltest::runAllTests
    puts "tests $runner::group listed misses: $runner::totals(Failed) still failing,\
        $runner::totals(Passed) passing now and to be taken off tests/misses"
}

namespace eval runner {
    if {$gate(Total) == 0} {
        puts "tests $group: no test ran"
        exit 1
    }
    if {$stopped && $gate(Failed) == 0} {
        puts "tests $group: a test file stopped with an error outside its tests"
        incr gate(Failed)
    }
    puts "tests $group: $gate(Passed) passed, $gate(Failed) failed"
    exit [expr {$gate(Failed) > 0 || $gate(Passed) + $gate(Skipped) != $gate(Total)}]
}
