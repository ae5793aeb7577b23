package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases bank]

proc netlist {name} {
    return [bazis::bank::read_netlist [file join $::cases $name.spice]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ATTENUATION
# C_X = 200 + 30 fF, C_b = 50 fF, C_d = 100 fF and C_Y = 8 fF give
# a = C_d C_b / ((C_d + C_Y)(C_b + C_X) + C_b C_X) = 5000 / 41740.
test bank-attenuation-1 {bridge equation with round values} -body {
    near [bazis::bank::attenuation [netlist bridge] p c12 nom] 0.1197892 1e-6
} -result 1

test bank-attenuation-2 {either capacitor as the load of equal groups} -body {
    near [bazis::bank::k_ratio [netlist bridge] p nom] 1.0 1e-9
} -result 1

# With C_n1 at 180 fF, C_X = 210 fF: a = 5000 / 38580.
test bank-attenuation-3 {smaller C_n1 raises its attenuation} -body {
    set values [netlist small_n1]
    list [near [bazis::bank::attenuation $values p cn1 nom] 0.1296008 1e-6] \
        [near [bazis::bank::k_ratio $values p nom] 0.924296 1e-5]
} -result {1 1}

test bank-attenuation-4 {smaller C_12, the other order} -body {
    near [bazis::bank::k_ratio [netlist small_12] p nom] 1.081905 1e-5
} -result 1

# At the high capacitor corner every unit grows by 2.23 (w + 0.245)^2, so
# a moves although the ratios stay close.
test bank-attenuation-5 {capacitor corner enters the units} -body {
    set values [netlist bridge]
    expr {[bazis::bank::attenuation $values p c12 high] != [bazis::bank::attenuation $values p c12 nom]}
} -result 1

test bank-attenuation-6 {no bridge capacitor fails} -body {
    bazis::bank::attenuation [netlist no_bridge] p c12 nom
} -returnCodes error -match glob -result {*no c12, C_b or C_d*}

test bank-attenuation-7 {unknown side fails} -body {
    bazis::bank::attenuation [netlist bridge] q c12 nom
} -returnCodes error -match glob -result {*side must be p or n*}

test bank-attenuation-9 {unknown load fails} -body {
    bazis::bank::attenuation [netlist bridge] p cin nom
} -returnCodes error -match glob -result {*load must be c12 or cn1*}

test bank-attenuation-8 {unknown capacitor corner fails} -body {
    bazis::bank::attenuation [netlist bridge] p c12 typical
} -returnCodes error -match glob -result {*no capacitor corner*}

# SWITCH CAPACITANCE
# One terminal of the 4/0.15 NMOS at 0.82 V: overlap 0.956 fF, junction
# 1.21 x 1.16 x 0.7317 = 1.027 fF, sidewalls (0.0323 x 4.58 + 0.18 x 4) x
# 0.9978 = 0.866 fF, together 2.849 fF. The channel adds 8.325 x 0.6 fF.
test bank-switch-1 {hold switch on with both ends on the node} -body {
    set values [netlist switch]
    near [bazis::bank::switch_capacitance $values {xp po12p} {load12} 0.82] [expr {2 * 2.849 + 4.995}] 0.002
} -result 1

test bank-switch-2 {hold switch off keeps junctions and overlaps only} -body {
    set values [netlist switch]
    near [bazis::bank::switch_capacitance $values {xp po12p} {loadn1} 0.82] [expr {2 * 2.849}] 0.002
} -result 1

test bank-switch-3 {switch on the node enters the attenuation} -body {
    expr {[bazis::bank::attenuation [netlist switch] p c12 nom] < [bazis::bank::attenuation [netlist bridge] p c12 nom]}
} -result 1

test bank-switch-4 {device without constants fails} -body {
    bazis::bank::attenuation [netlist unknown_device] p c12 nom
} -returnCodes error -match glob -result {*no constants for device nfet_01v8*}

# NETLIST INPUT
test bank-netlist-5 {device outside the subcircuit fails} -body {
    netlist outside
} -returnCodes error -match glob -result {*outside the subcircuit*}

test bank-netlist-1 {missing netlist fails} -body {
    bazis::bank::read_netlist [file join $cases absent.spice]
} -returnCodes error -match glob -result {*no extracted netlist*}

test bank-netlist-2 {resistor fails} -body {
    netlist resistor
} -returnCodes error -match glob -result {*does not know*}

test bank-netlist-3 {value that is no number fails} -body {
    netlist garbled_value
} -returnCodes error -match glob -result {*is not a number*}

test bank-netlist-4 {device line cut short fails} -body {
    netlist garbled_device
} -returnCodes error -match glob -result {*does not parse*}

# COMPARISON
test bank-compare-1 {just inside the tolerance above} -body {
    near [bazis::bank::compare a 1.0199 1.0 0.02] 0.0199 1e-9
} -result 1

test bank-compare-2 {just past the tolerance above fails} -body {
    bazis::bank::compare a 1.0201 1.0 0.02
} -returnCodes error -match glob -result {*limit 2.00 %*}

test bank-compare-3 {just inside the tolerance below} -body {
    near [bazis::bank::compare a 0.9801 1.0 0.02] -0.0199 1e-9
} -result 1

test bank-compare-4 {just past the tolerance below fails} -body {
    bazis::bank::compare a 0.9799 1.0 0.02
} -returnCodes error -match glob -result {*limit 2.00 %*}

test bank-compare-5 {measured value that is no number fails} -body {
    bazis::bank::compare a nan 1.0 0.02
} -returnCodes error -match glob -result {*is not a number*}

test bank-compare-6 {empty measured value fails} -body {
    bazis::bank::compare a "" 1.0 0.02
} -returnCodes error -match glob -result {*is not a number*}

# SIGN-OFF VALUES
test bank-values-1 {value of one row at one corner} -body {
    bazis::bank::run_value [file join $cases values.csv] bank_a12_p ss_hot
} -result 0.0990475

test bank-values-2 {missing values file fails} -body {
    bazis::bank::run_value [file join $cases absent.csv] bank_a12_p tt
} -returnCodes error -match glob -result {*no sign-off values*}

test bank-values-3 {row not in the run fails} -body {
    bazis::bank::run_value [file join $cases values.csv] bank_an1_p tt
} -returnCodes error -match glob -result {*holds no value of bank_an1_p at tt*}

test bank-values-4 {row given twice fails} -body {
    bazis::bank::run_value [file join $cases values_twice.csv] bank_a12_p tt
} -returnCodes error -match glob -result {*holds bank_a12_p at tt twice*}

test bank-values-5 {line with fields missing fails} -body {
    bazis::bank::run_value [file join $cases values_garbled.csv] bank_a12_p tt
} -returnCodes error -match glob -result {*does not parse*}

test bank-values-6 {missing column fails} -body {
    bazis::bank::run_value [file join $cases values_no_column.csv] bank_a12_p tt
} -returnCodes error -match glob -result {*no column 'where'*}

cleanupTests
