package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases compare]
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

# Predictions equal to the case file's values, with one figure set apart.
proc predictions {{corner ""} {key ""} {value ""}} {
    set result {}
    foreach name $::corners {
        dict set result $name [dict create gain 80.0 noise 100.0 current 350.0]
    }
    if {$corner ne ""} {
        dict set result $corner $key $value
    }
    return $result
}

proc misses {results} {
    set found {}
    foreach result $results {
        if {[dict get $result miss]} {
            lappend found "[dict get $result figure] [dict get $result corner]"
        }
    }
    return $found
}

proc values {} {
    return [bazis::compare::read_values [file join $::cases values.csv]]
}

# VALUES FILE
test compare-values-1 {a values file gives each row at each corner with its netlist} -body {
    set values [values]
    list [dict get $values gain ff_hot value] [dict get $values noise tt netlist] [llength [dict keys [dict get $values current]]]
} -result {80.0 schematic 5}

foreach {name pattern} {
    values_garbled "*line 17 does not parse*"
    values_nan "*holds 'nan', not a number*"
    values_twice "*holds gain at tt twice*"
    values_no_column "*has no column 'value'*"
    values_empty "*is empty*"
    absent "*no sign-off values at*"
} {
    test compare-values-$name "a values file fails on $name" -body {
        fails {bazis::compare::read_values [file join $cases $name.csv]} $pattern
    } -result failed
}

# RATIOS
test compare-ratio-1 {equal figures give a ratio of 1 and no miss} -body {
    misses [bazis::compare::judge [predictions] [values] $corners]
} -result {}

test compare-ratio-2 {noise 20.01 % high is a miss} -body {
    misses [bazis::compare::judge [predictions ss_cold noise 120.01] [values] $corners]
} -result {{noise ss_cold}}

test compare-ratio-3 {noise 20.01 % low is a miss} -body {
    misses [bazis::compare::judge [predictions ss_cold noise 79.99] [values] $corners]
} -result {{noise ss_cold}}

test compare-ratio-4 {noise 19.9 % off either way holds} -body {
    concat [misses [bazis::compare::judge [predictions tt noise 119.9] [values] $corners]] \
        [misses [bazis::compare::judge [predictions tt noise 80.1] [values] $corners]]
} -result {}

# 20 log10(1.2) is 1.5836 dB, and 20 log10(0.8) is -1.9382 dB.
test compare-ratio-5 {gain 1.59 dB high is a miss, 1.58 dB high holds} -body {
    list [misses [bazis::compare::judge [predictions ff_hot gain 81.59] [values] $corners]] \
        [misses [bazis::compare::judge [predictions ff_hot gain 81.58] [values] $corners]]
} -result {{{gain ff_hot}} {}}

test compare-ratio-6 {gain 1.94 dB low is a miss, 1.93 dB low holds} -body {
    list [misses [bazis::compare::judge [predictions ff_hot gain 78.06] [values] $corners]] \
        [misses [bazis::compare::judge [predictions ff_hot gain 78.07] [values] $corners]]
} -result {{{gain ff_hot}} {}}

test compare-ratio-7 {the ratio is predicted over measured} -body {
    set result [lindex [bazis::compare::judge [predictions tt current 175.0] [values] tt] 2]
    list [dict get $result figure] [dict get $result ratio]
} -result {current 0.5}

test compare-ratio-8 {a corner missing from the run fails} -body {
    fails {bazis::compare::judge [predictions] [bazis::compare::read_values [file join $cases values_no_corner.csv]] $corners} \
        "*has no noise at ss_hot*"
} -result failed

test compare-ratio-9 {a figure missing from the predictions fails} -body {
    set predictions [predictions]
    dict unset predictions ff_cold current
    fails {bazis::compare::judge $predictions [values] $corners} "*no prediction of current at ff_cold*"
} -result failed

# PENDING ROWS
test compare-pending-1 {a miss with its pending row passes} -body {
    bazis::compare::check_pending [bazis::compare::judge [predictions tt noise 30.0] [values] $corners] \
        "bazis:predict:noise          predicted 30 uV against 100 uV\n"
} -result {}

test compare-pending-2 {a miss without its pending row fails} -body {
    fails {bazis::compare::check_pending [bazis::compare::judge [predictions tt noise 30.0] [values] $corners] \
        "bazis:predict:gain           other\n"} "*noise is more than 20 % off at tt*no row bazis:predict:noise*"
} -result failed

test compare-pending-3 {a pending row without a miss fails} -body {
    fails {bazis::compare::check_pending [bazis::compare::judge [predictions] [values] $corners] \
        "bazis:predict:current        stale\n"} "*current holds within 20 % at every corner*must leave signoff/pending*"
} -result failed

cleanupTests
