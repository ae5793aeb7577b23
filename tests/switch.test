package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
source [file join $root layout switch.tcl]

# FRAME
test switch-frame-1 {widest devices of the frame fit} -body {
    check_switch output tg 8 8
} -result {}

test switch-frame-2 {narrowest devices of the frame fit} -body {
    check_switch output tg 1.84 1.84
} -result {}

test switch-frame-3 {nfet just past the widest fails} -body {
    check_switch output tg 8.01 8
} -returnCodes error -match glob -result {*width 8.01 um lies outside*}

test switch-frame-4 {pfet just past the widest fails} -body {
    check_switch output tg 8 8.01
} -returnCodes error -match glob -result {*width 8.01 um lies outside*}

test switch-frame-5 {pfet just under the narrowest fails} -body {
    check_switch plate p 0 1.83
} -returnCodes error -match glob -result {*width 1.83 um lies outside*}

test switch-frame-6 {PMOS-only switch ignores the nfet width} -body {
    check_switch plate p 0 4
} -result {}

test switch-frame-7 {unknown kind fails} -body {
    check_switch plate n 4 4
} -returnCodes error -match glob -result {*kind must be tg or p*}

test switch-frame-8 {width that is no number fails} -body {
    check_switch plate p 0 wide
} -returnCodes error -match glob -result {*width wide um lies outside*}

cleanupTests
