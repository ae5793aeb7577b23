package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases bench]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "passed where it should fail"
    }
    if {![string match $pattern $message]} {
        return "failed with another message: $message"
    }
    return failed
}

test bench-common-1 {a common mode 8 mV below vocm passes} -body {
    bazis::bench::check_common [file join $cases inside.txt]
} -result -7.99

test bench-common-2 {9.9 mV either side passes} -body {
    bazis::bench::check_common [file join $cases both_inside.txt]
} -result {9.9 -9.9}

foreach {name pattern} {
    below "*-10.10 mV from vocm (common_mv)*"
    above "*10.10 mV from vocm (common_mv_minus)*"
    none "*printed no common_mv*"
    nan "*'nan', not a number*"
    absent "*no run log at*"
} {
    test bench-common-$name "a run log that is $name fails" -body {
        fails {bazis::bench::check_common [file join $cases $name.txt]} $pattern
    } -result failed
}

cleanupTests
