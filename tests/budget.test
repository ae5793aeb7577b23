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

# FIGURES OF MERIT
test budget-schreier-1 {the reference's Schreier FoM from 77.1 dB, 12.5 MHz and 4.5 mW is 171.5 dB} -body {
    format %.1f [bazis::budget::schreier 77.1 12.5e6 4.5e-3]
} -result 171.5

# By hand: ENOB = 75.34 / 6.02 = 12.515, 2^12.515 = 5853, and
# 4.5 mW / (5853 x 25 MHz) = 30.75 fJ.
test budget-walden-1 {Walden FoM of the reference against the hand value} -body {
    near [expr {[bazis::budget::walden 77.1 12.5e6 4.5e-3] * 1e15}] 30.75 0.05
} -result 1

foreach {name arguments pattern} {
    bandwidth {77.1 0 4.5e-3} "*bandwidth must be positive*"
    power {77.1 12.5e6 -1e-3} "*power must be positive*"
    sndr {high 12.5e6 4.5e-3} "*SNDR 'high' is not a number*"
} {
    test budget-fom-$name "a bad $name fails" -body {
        fails {bazis::budget::schreier {*}$arguments} $pattern
    } -result failed
}

# KT/C
# By hand: sqrt(2 x 1.380649e-23 x 300.15 / 800 fF) = 101.78 uV.
test budget-ktc-1 {kT/C of 16 x 50 fF at 27 C against the hand value} -body {
    near [expr {[bazis::budget::ktc 800e-15 27] * 1e6}] 101.78 0.01
} -result 1

test budget-ktc-2 {a quarter of the capacitance doubles the noise} -body {
    near [expr {[bazis::budget::ktc 200e-15 27] / [bazis::budget::ktc 800e-15 27]}] 2.0 1e-12
} -result 1

foreach {name arguments pattern} {
    zero {0 27} "*capacitance must be positive*"
    negative {-800e-15 27} "*capacitance must be positive*"
    text {800f 27} "*'800f' is not a number*"
    cold {800e-15 -274} "*absolute temperature must be positive*"
    temperature {800e-15 warm} "*temperature 'warm' is not a number*"
} {
    test budget-ktc-$name "kT/C with a $name input fails" -body {
        fails {bazis::budget::ktc {*}$arguments} $pattern
    } -result failed
}

# GAIN
test budget-gain-1 {G = 4 gives 8 and 1/8} -body {
    bazis::budget::gain 4
} -result {G 4 matching 8 attenuation 0.125}

test budget-gain-2 {every divisor of 2^5 passes} -body {
    lmap gain {1 2 4 8 16 32 4.0} {dict get [bazis::budget::gain $gain] matching}
} -result {32 16 8 4 2 1 8}

foreach {name gain pattern} {
    three 3 "*G = 3 does not divide 2^5*"
    beyond 64 "*G = 64 does not divide 2^5*"
    zero 0 "*G must be positive*"
    negative -4 "*G must be positive*"
    fraction 2.5 "*'2.5' is not a whole number*"
    text four "*'four' is not a whole number*"
} {
    test budget-gain-$name "G of $gain fails" -body {
        fails {bazis::budget::gain $gain} $pattern
    } -result failed
}

# BRIDGE
# By hand: 112.1 x 100 / ((112.1 + 8)(100 + 370) + 100 x 370) = 0.119961.
test budget-bridge-1 {a of the bridge against the hand value} -body {
    near [bazis::budget::attenuation 100 112.1 370 8] 0.119961 1e-6
} -result 1

test budget-bridge-2 {with C_Y = 0, a = 1 / (1 + C_X/C_b + C_X/C_d)} -body {
    near [bazis::budget::attenuation 100 112.1 370 0] [expr {1 / (1 + 3.7 + 370 / 112.1)}] 1e-12
} -result 1

# By hand: C_d = 0.125 x 100 x 370 / (100 - 0.125 x 470) = 4625 / 41.25.
test budget-bridge-3 {C_d for a = 1/8 with C_b = 2 x 50 fF and C_X = 370 fF} -body {
    near [bazis::budget::bridge_dac 0.125 2 50 370 0] [expr {4625 / 41.25}] 1e-9
} -result 1

test budget-bridge-4 {the solved C_d gives back the target a} -body {
    set dac [bazis::budget::bridge_dac 0.125 2 50 370 8]
    near [bazis::budget::attenuation 100 $dac 370 8] 0.125 1e-12
} -result 1

# With C_b = 100 fF and a = 1/8 the bound lies at C_X = 700 fF.
test budget-bridge-5 {C_X just inside the bound gives a large positive C_d} -body {
    expr {[bazis::budget::bridge_dac 0.125 2 50 699.9 0] > 10000}
} -result 1

test budget-bridge-6 {C_X on the bound has no positive C_d} -body {
    fails {bazis::budget::bridge_dac 0.125 2 50 700 0} "*has no positive C_d*"
} -result failed

test budget-bridge-7 {C_X just past the bound has no positive C_d} -body {
    fails {bazis::budget::bridge_dac 0.125 2 50 700.1 0} "*C_b must exceed 100*"
} -result failed

test budget-bridge-8 {the least C_b for C_X = 370 fF is two units} -body {
    bazis::budget::bridge_units 0.125 50 370
} -result 2

test budget-bridge-9 {on the bound one unit is not enough} -body {
    list [bazis::budget::bridge_units 0.125 50 350] [bazis::budget::bridge_units 0.125 50 349.9]
} -result {2 1}

foreach {name arguments pattern} {
    units {0.125 0 50 370 0} "*whole number of units, not '0'*"
    fraction {0.125 1.5 50 370 0} "*whole number of units, not '1.5'*"
    target {1 2 50 370 0} "*attenuation of 1 can't be reached*"
    unit {0.125 2 -50 370 0} "*C_u must be positive*"
    x {0.125 2 50 0 0} "*C_X must be positive*"
    y {0.125 2 50 370 -1} "*C_Y must not be negative*"
    text {0.125 2 50 370fF 0} "*C_X '370fF' is not a number*"
} {
    test budget-bridge-$name "the solve with a bad $name fails" -body {
        fails {bazis::budget::bridge_dac {*}$arguments} $pattern
    } -result failed
}

foreach {name arguments pattern} {
    zero {0 112 370 0} "*C_b must be positive*"
    negative {100 -112 370 0} "*C_d must be positive*"
    text {100 112 370 none} "*C_Y 'none' is not a number*"
} {
    test budget-attenuation-$name "a with a $name input fails" -body {
        fails {bazis::budget::attenuation {*}$arguments} $pattern
    } -result failed
}

# NTF
test budget-ntf-1 {|NTF| of k = 1 is 0 at DC and 2 at half the rate} -body {
    list [near [bazis::budget::ntf_magnitude 1 0] 0 1e-12] [near [bazis::budget::ntf_magnitude 1 0.5] 2 1e-12]
} -result {1 1}

test budget-ntf-2 {k = 0 leaves the noise flat, 1/OSR of it in band} -body {
    near [bazis::budget::ntf_inband 0 8] 0.125 1e-12
} -result 1

# The exact integral for k = 1 is 2/OSR - (2/pi) sin(pi/OSR).
test budget-ntf-3 {k = 1 against the exact integral at OSR 1, 8 and 100} -body {
    lmap osr {1 8 100} {
        set exact [expr {2.0 / $osr - 2 / acos(-1) * sin(acos(-1) / $osr)}]
        near [expr {[bazis::budget::ntf_inband 1 $osr] / $exact}] 1 1e-9
    }
} -result {1 1 1}

test budget-ntf-4 {the closed form gives -21.92 dB at OSR 8 and meets the integral at OSR 64} -body {
    list [format %.2f [bazis::budget::decibels [bazis::budget::ntf_inband_closed 8]]] \
        [near [bazis::budget::decibels [bazis::budget::ntf_inband 1 64]] [bazis::budget::decibels [bazis::budget::ntf_inband_closed 64]] 0.001]
} -result {-21.92 1}

foreach {name script pattern} {
    osr {bazis::budget::ntf_inband 1 0.999} "*OSR 0.999 is below 1*"
    closed {bazis::budget::ntf_inband_closed 0.999} "*OSR 0.999 is below 1*"
    zero {bazis::budget::ntf_inband 1 0} "*OSR 0 is below 1*"
    text {bazis::budget::ntf_inband one 8} "*k 'one' is not a number*"
    frequency {bazis::budget::ntf_magnitude 1 0.5001} "*outside 0 to 0.5*"
    decibels {bazis::budget::decibels 0} "*power ratio must be positive*"
} {
    test budget-ntf-$name "the NTF with a bad $name fails" -body {
        fails $script $pattern
    } -result failed
}

# TABLE
test budget-table-1 {the baseline table} -body {
    lmap row [bazis::budget::table {}] {lrange $row 0 2}
} -result {{{kT/C of the first-stage DAC} 101.8 {uV rms}} {{residue gain G} 4 {}} {{reference matching 2^5/G} 8 {}} {{attenuation G/2^5} 0.125 {}} {{least C_b} 2 C_u} {{bridge C_d} 112.1 fF} {{bridge a} 0.12500 {}} {{NTF in-band noise, numerical} -21.95 dB} {{NTF in-band noise, closed form} -21.92 dB} {{Schreier FoM} 171.5 dB} {{Walden FoM} 30.8 fJ/step}}

test budget-table-2 {an unknown input fails} -body {
    fails {bazis::budget::table {capacitance 1}} "*no input capacitance*"
} -result failed

test budget-table-3 {a C_b without a positive C_d fails the table} -body {
    fails {bazis::budget::table {bridge_units 1}} "*C_b of 1 units has no positive C_d*"
} -result failed

# By hand at OSR 16: 2/16 - (2/pi) sin(pi/16) = 8.02e-4, or -30.96 dB.
test budget-command-1 {bazis budget prints the table with its units} -body {
    bazis::main {budget --osr 16}
} -output "*| NTF in-band noise, numerical | -30.96 | dB | NTF = 1 - 1 z^-1 at OSR 16, against flat |*" -match glob

test budget-command-2 {an option without a value fails} -body {
    fails {bazis::main {budget --osr}} "*--osr needs a value*"
} -result failed

cleanupTests
