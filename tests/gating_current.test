package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases gating_current]
set scratch [file join $root build tests gating_current]
file mkdir $scratch
set corners {tt ss_hot ss_cold ff_cold ff_hot}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "passed where it should fail"
    }
    if {![string match $pattern $message]} {
        return "failed with another message: $message"
    }
    return failed
}

proc currents {values} {
    set result {}
    foreach corner $::corners value $values { dict set result $corner $value }
    return $result
}

# READING THE TABLE
test gating-read-1 {the committed form reads every corner} -body {
    dict get [bazis::gating::read [file join $cases good.tsv] $corners] ff_hot
} -result 229.99

foreach {name pattern} {
    missing_corner "*has no current at ff_hot*"
    garbled "*line 3 gives ss_hot 'lots', not a positive current*"
    twice "*gives tt twice*"
    no_header "*line 1 is not the header*"
    extra_field "*line 2 is garbled: 3 fields*"
    zero "*line 2 gives tt '0', not a positive current*"
    absent "*no gating current table at*"
} {
    test gating-read-$name "a table with $name fails" -body {
        fails {bazis::gating::read [file join $cases $name.tsv] $corners} $pattern
    } -result failed
}

# FROM A SIGN-OFF RUN
test gating-values-1 {the gating_current row of the extracted gates at every corner} -body {
    set currents [bazis::gating::from_values [bazis::compare::read_values [file join $cases values.csv]] $corners]
    list [dict keys $currents] [dict get $currents tt]
} -result {{tt ss_hot ss_cold ff_cold ff_hot} 160.69}

foreach {name pattern} {
    values_schematic "*measured gating_current at tt on the schematic*"
    values_no_row "*has no gating_current row*"
    values_two_corners "*has no gating_current at ss_cold*"
} {
    test gating-$name "a run with $name fails" -body {
        fails {bazis::gating::from_values [bazis::compare::read_values [file join $cases $name.csv]] $corners} $pattern
    } -result failed
}

test gating-write-read {a written table reads back the run's figures} -body {
    set currents [bazis::gating::from_values [bazis::compare::read_values [file join $cases values.csv]] $corners]
    set path [file join $scratch written.tsv]
    bazis::gating::write $path $currents values.csv
    expr {[bazis::gating::read $path $corners] eq $currents}
} -result 1

# COMMITTED AGAINST A RUN
# The largest change is picked in either order of the corners, with the sign
# of the change kept.
test gating-compare-1 {the largest change in magnitude, a fall at the last corner} -body {
    set result [bazis::gating::compare [currents {100 100 100 100 100}] [currents {102 101 100 100 94}]]
    list [format %.3f [dict get $result largest]] [dict get $result corner]
} -result {-0.060 ff_hot}

test gating-compare-2 {the largest change in magnitude, a rise at the first corner} -body {
    set result [bazis::gating::compare [currents {100 100 100 100 100}] [currents {106 101 100 100 98}]]
    list [format %.3f [dict get $result largest]] [dict get $result corner]
} -result {0.060 tt}

test gating-compare-3 {other corners in the run fail} -body {
    fails {bazis::gating::compare [currents {100 100 100 100 100}] [dict create tt 100 ss_hot 100]} "*committed corners * differ*"
} -result failed

# The check of the command passes at 5 % and fails just past it.
proc check_against {factor} {
    set path [file join $::scratch check.tsv]
    set currents [bazis::gating::read [file join $::cases good.tsv] $::corners]
    dict set currents ss_cold [expr {[dict get $currents ss_cold] * $factor}]
    bazis::gating::write $path $currents test
    bazis::main [list gating --check --out $path --values [file join $::cases values.csv]]
}

test gating-check-1 {a committed table 4.9 % off passes the check} -body {
    check_against [expr {1 / 1.049}]
} -result {} -output "*+4.9 % from the committed gating current at ss_cold*" -match glob

test gating-check-2 {a committed table 5.1 % off fails the check} -body {
    fails {check_against [expr {1 / 1.051}]} "*+5.1 % from the committed gating current at ss_cold, past the 5.0 % allowed*"
} -result failed

test gating-check-3 {a committed table 5.1 % off the other way fails the check} -body {
    fails {check_against [expr {1 / 0.949}]} "*-5.1 % from the committed gating current at ss_cold*"
} -result failed

# SIZING BUDGET
test gating-budget-1 {bazis size takes the gating's budget from its row in the project} -body {
    bazis::size::read_gating_budget [file join $root signoff residue.toml]
} -result 40

test gating-budget-2 {a project without the gating row fails} -body {
    fails {bazis::size::read_gating_budget [file join $root tests cases spec no_corner.toml]} "*has no row gating_current*"
} -result failed

cleanupTests
