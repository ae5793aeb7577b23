package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set run [file join $root build signoff residue]
set netlist_path [file join $run netlists alc_bank.spice]
set values_path [file join $run spec values.csv]

# On the first bank the hand value of a stood within 0.35 % of the bench,
# and leaving out the switch channels would move it by 11 %. k_ratio agreed
# to 0.005 %, and the two loads exchanged move it by 0.05 %. On the redrawn
# bank a reads 2.1 to 2.2 % high and k_ratio 0.04 % low, and those cases
# stand in tests/misses.
set a_tolerance 0.02
set k_tolerance 0.0003

foreach side {p n} {
    foreach load {c12 cn1} row [list bank_a12_$side bank_an1_$side] {
        test bank-hand-$row "$row at tt against the hand calculation" -body {
            set netlist [bazis::bank::read_netlist $netlist_path]
            set hand [bazis::bank::attenuation $netlist $side $load nom]
            set measured [bazis::bank::run_value $values_path $row tt]
            expr {abs([bazis::bank::compare $row $measured $hand $a_tolerance]) <= $a_tolerance}
        } -result 1
    }
    test bank-hand-k_ratio_$side "k_ratio_$side at tt against the hand calculation" -body {
        set netlist [bazis::bank::read_netlist $netlist_path]
        set hand [bazis::bank::k_ratio $netlist $side nom]
        set measured [bazis::bank::run_value $values_path bank_k_ratio_$side tt]
        expr {abs([bazis::bank::compare k_ratio_$side $measured $hand $k_tolerance]) <= $k_tolerance}
    } -result 1
}

cleanupTests
