package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "passed where it should fail"
    }
    if {![string match $pattern $message]} {
        return "failed with another message: $message"
    }
    return failed
}

# EFFECTIVE C_X
# By hand: 100 (115.8 / 0.1335 - 115.8 - 16.5) / 232.3 = 316.451 fF.
test bridge-x-1 {the effective C_X of a measured attenuation, by hand} -body {
    near [bazis::size::effective_x 100 115.8 16.5 0.1335] 316.451 0.001
} -result 1

test bridge-x-2 {the closed form gives the attenuation back with that C_X} -body {
    set x [bazis::size::effective_x 100 115.8 16.5 0.1335]
    near [bazis::budget::attenuation 100 115.8 $x 16.5] 0.1335 1e-12
} -result 1

test bridge-x-3 {a lower attenuation means a larger C_X} -body {
    expr {[bazis::size::effective_x 100 115.8 16.5 0.125] > [bazis::size::effective_x 100 115.8 16.5 0.1335]}
} -result 1

test bridge-x-4 {an attenuation that leaves no positive C_X fails} -body {
    fails {bazis::size::effective_x 100 115.8 16.5 0.9} "*leaves no positive C_X*"
} -result failed

foreach {name arguments pattern} {
    text {100 115.8 16.5 high} "*attenuation 'high' is not a positive number*"
    zero {100 0 16.5 0.125} "*C_d '0' is not a positive number*"
    nan {nan 115.8 16.5 0.125} "*C_b 'nan' is not a positive number*"
    negative_y {100 115.8 -1 0.125} "*C_Y '-1' is not a number of zero or more*"
} {
    test bridge-x-$name "the effective C_X fails on $name" -body {
        fails [list bazis::size::effective_x {*}$arguments] $pattern
    } -result failed
}

# BRIDGE CHOICE
# The extracted bank of the redrawn layout: C_b of 100 fF, C_d of 96.8 fF
# and the network attenuation of each side.
proc bank {a_p a_n} {
    set parasitics {}
    foreach side {p n} a [list $a_p $a_n] {
        dict set parasitics mim $side c_n1 200.0
        dict set parasitics mim $side c_b 100.0
        dict set parasitics mim $side c_d 96.8
        dict set parasitics node $side y parasitic_fF 15.6
        dict set parasitics bridge $side $a
    }
    return $parasitics
}

test bridge-choice-1 {one unit of C_b would do, but two take less C_b + C_d} -body {
    set x [bazis::size::effective_x 100 96.8 15.6 0.12536]
    list [bazis::budget::bridge_units 0.125 50.0 $x] [dict get [bazis::size::bridge [bank 0.12726 0.12536]] units]
} -result {1 2}

test bridge-choice-2 {the side with the lower attenuation sets the bridge, p first} -body {
    dict get [bazis::size::bridge [bank 0.12536 0.12726]] x_fF
} -result [format %.1f [bazis::size::effective_x 100 96.8 15.6 0.12536]]

test bridge-choice-3 {the side with the lower attenuation sets the bridge, n first} -body {
    dict get [bazis::size::bridge [bank 0.12726 0.12536]] x_fF
} -result [format %.1f [bazis::size::effective_x 100 96.8 15.6 0.12536]]

# With a of 0.015 the effective C_X is 100 (96.8 / 0.015 - 96.8 - 15.6) / 212.4,
# about 2,985 fF, and C_b must pass 0.125 x 2,985 / 0.875 = 426 fF, which is
# 9 units, one more than the choice allows.
test bridge-choice-5 {a C_X that needs more than eight units fails} -body {
    fails {bazis::size::bridge [bank 0.015 0.015]} "*needs more than 8 units of C_b*"
} -result failed

# With a of 0.016 C_X is about 2,795 fF and C_b must pass 399 fF, 8 units.
test bridge-choice-6 {a C_X that needs exactly eight units passes} -body {
    dict get [bazis::size::bridge [bank 0.016 0.016]] units
} -result 8

test bridge-choice-4 {a bank without its attenuation fails} -body {
    set parasitics [bank 0.12726 0.12536]
    dict unset parasitics bridge n
    fails {bazis::size::bridge $parasitics} "*not known*"
} -result failed

cleanupTests
