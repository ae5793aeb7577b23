package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases parasitics]
set fixture [file join $root tests fixtures parasitics alc_bank.spice]

proc figures {path} {
    return [bazis::parasitics::figures [bazis::bank::read_netlist $path]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Sets of the case run with one node or group scaled, as a fresh computation
proc scaled {key factor} {
    set figures [bazis::parasitics::from_run [file join $::cases run]]
    if {[lindex $key 0] eq "node"} {
        dict set figures {*}$key parasitic_fF [expr {[dict get $figures {*}$key parasitic_fF] * $factor}]
    } else {
        dict set figures {*}$key [expr {[dict get $figures {*}$key] * $factor}]
    }
    return $figures
}

# NODE FIGURES
# X of side p in phi2: wiring 30 + 2 + 1.5 fF, the line from xp to itself
# left out. The source of the 4/0.15 NMOS load switch of C_12 adds 2.849 fF
# at 0.82 V. The drain of the 8/0.35 PMOS of C_n1 adds overlap 0.160 fF,
# junction 0.771 x 2.32 x 0.8089 = 1.447 fF and sidewalls
# (0.092 x 8.58 + 0.24 x 8) x 0.8576 = 2.324 fF, together 3.930 fF.
test parasitics-node-1 {X against a hand sum} -body {
    set row [dict get [figures [file join $cases run netlists alc_bank.spice]] node p x]
    list [near [dict get $row wiring_fF] 33.5 1e-9] \
        [near [dict get $row device_fF] [expr {2.849 + 3.930}] 0.002] \
        [near [dict get $row parasitic_fF] [expr {33.5 + 2.849 + 3.930}] 0.002]
} -result {1 1 1}

# P_o of C_12 in phi2: the NMOS load switch adds 2.849 fF. Its PMOS dummy is
# on with load12 low, so it adds its channel 8.163 x 4 x 0.35 = 11.428 fF,
# a drain of 0.080 + 0.723 + 1.185 fF and a source of 0.080 + 0.823 fF.
test parasitics-node-2 {dummy on in phi2 adds its channel} -body {
    set row [dict get [figures [file join $cases run netlists alc_bank.spice]] node p po12]
    list [near [dict get $row wiring_fF] 0.5 1e-9] \
        [near [dict get $row device_fF] [expr {2.849 + 11.428 + 1.988 + 0.903}] 0.002]
} -result {1 1}

# One unit of 4.85 um is 2.0 x 5.0^2 fF, and C_d of 5.2 um is 2.0 x 5.35^2 fF.
test parasitics-node-3 {MIM groups at the nominal corner} -body {
    set groups [dict get [figures [file join $cases run netlists alc_bank.spice]] mim p]
    list [dict get $groups c_in] [dict get $groups c_b] [near [dict get $groups c_d] 57.245 1e-9]
} -result {50.0 50.0 1}

test parasitics-node-4 {missing group fails} -body {
    figures [file join $cases no_group.spice]
} -returnCodes error -match glob -result {*no c_d on side n*}

test parasitics-node-5 {MIM outside every group fails} -body {
    figures [file join $cases flipped.spice]
} -returnCodes error -match glob -result {*MIM X3 from xp to yp belongs to no capacitor group*}

test parasitics-node-6 {missing net fails} -body {
    figures [file join $cases no_net.spice]
} -returnCodes error -match glob -result {*no net voutn*}

# The extracted bank holds 16, 4, 4 and 1 units in its groups and C_d as two
# units of 5.2 um.
test parasitics-node-7 {groups of the extracted bank} -body {
    set values [figures $fixture]
    lmap side {p n} {
        lmap group {c_in c_12 c_n1 c_b c_d} { format %.3f [dict get $values mim $side $group] }
    }
} -result {{800.000 200.000 200.000 50.000 114.490} {800.000 200.000 200.000 50.000 114.490}}

test parasitics-node-8 {every node of the extracted bank carries wiring} -body {
    set values [figures $fixture]
    set empty {}
    dict for {side rows} [dict get $values node] {
        dict for {node row} $rows {
            if {[dict get $row wiring_fF] <= 0.0} { lappend empty $node$side }
        }
    }
    set empty
} -result {}

# RUN INPUT
test parasitics-run-1 {checksum of the layout from the sign-off report} -body {
    dict get [bazis::parasitics::from_run [file join $cases run]] source sha256
} -result 5496dd8eb798b8a8f82a0a7354722428ea6450b09386c5339cc6c26e44111a05

test parasitics-run-2 {missing netlist fails} -body {
    bazis::parasitics::from_run [file join $cases no_netlist]
} -returnCodes error -match glob -result {*no extracted netlist*}

test parasitics-run-3 {missing run folder fails} -body {
    bazis::parasitics::from_run [file join $cases absent]
} -returnCodes error -match glob -result {*no sign-off run*}

test parasitics-run-4 {report without the layout among its inputs fails} -body {
    bazis::parasitics::layout_checksum [file join $cases report_no_gds.json]
} -returnCodes error -match glob -result {*lists no build/gds/alc_bank.gds*}

test parasitics-run-5 {report that is no JSON fails} -body {
    bazis::parasitics::layout_checksum [file join $cases report_garbled.json]
} -returnCodes error -match glob -result {*is not JSON*}

# FILE
test parasitics-file-1 {written figures read back to their rounding} -body {
    set figures [bazis::parasitics::from_run [file join $cases run]]
    dict set figures source commit 18ef13b
    set back [bazis::parasitics::parse [bazis::parasitics::format_table $figures] written]
    list [dict get $back source commit] \
        [expr {abs([dict get [bazis::parasitics::compare $back $figures] largest]) < 1e-4}]
} -result {18ef13b 1}

test parasitics-file-2 {file of the case run reads} -body {
    set values [bazis::parasitics::read [file join $cases bank.tsv]]
    list [dict get $values node p x parasitic_fF] [dict get $values mim n c_d] \
        [dict get $values source netlist]
} -result {40.279 57.245 tests/cases/parasitics/run/netlists/alc_bank.spice}

test parasitics-file-3 {missing file fails} -body {
    bazis::parasitics::read [file join $cases absent.tsv]
} -returnCodes error -match glob -result {*no node capacitances at*}

test parasitics-file-4 {row cut short fails} -body {
    bazis::parasitics::read [file join $cases garbled.tsv]
} -returnCodes error -match glob -result {*line 6 is garbled: 5 fields for 6 columns}

test parasitics-file-5 {missing column fails} -body {
    bazis::parasitics::read [file join $cases no_column.tsv]
} -returnCodes error -match glob -result {*line 4 has no column 'device_fF'}

test parasitics-file-6 {missing node fails} -body {
    bazis::parasitics::read [file join $cases no_node.tsv]
} -returnCodes error -match glob -result {*has no node sum of side n}

test parasitics-file-7 {missing group fails} -body {
    bazis::parasitics::read [file join $cases no_group.tsv]
} -returnCodes error -match glob -result {*has no group c_d of side n}

test parasitics-file-7b {missing bridge fails} -body {
    bazis::parasitics::read [file join $cases no_bridge.tsv]
} -returnCodes error -match glob -result {*has no bridge of side n}

test parasitics-file-7c {bridge that is no number fails} -body {
    set text [string map [list "0.34802" "n/a"] [tcltest::viewFile [file join $cases bank.tsv]]\n]
    bazis::parasitics::parse $text edited
} -returnCodes error -match glob -result {*is garbled: attenuation 'n/a' is not a number}

test parasitics-figures-bridge {the network attenuation of both sides from the run} -body {
    set bridge [dict get [figures [file join $cases run netlists alc_bank.spice]] bridge]
    list [format %.5f [dict get $bridge p]] [format %.5f [dict get $bridge n]]
} -result {0.20201 0.34802}

test parasitics-file-8 {parasitic that is not the sum of its parts fails} -body {
    set text [string map [list "40.279\n" "41.279\n"] [tcltest::viewFile [file join $cases bank.tsv]]\n]
    bazis::parasitics::parse $text edited
} -returnCodes error -match glob -result {*line 5 is garbled: parasitic_fF is not wiring_fF plus device_fF}

test parasitics-file-9 {value that is no number fails} -body {
    set text [string map [list "57.245\n" "57,245\n"] [tcltest::viewFile [file join $cases bank.tsv]]\n]
    bazis::parasitics::parse $text edited
} -returnCodes error -match glob -result {*is garbled: value_fF '57,245' is not a number}

test parasitics-file-10 {file without its source lines fails} -body {
    set text [regsub -line {^# build/gds.*$} [tcltest::viewFile [file join $cases bank.tsv]] ""]
    bazis::parasitics::parse $text edited
} -returnCodes error -match glob -result {*no line with the sha256*}

# COMPARISON
test parasitics-compare-1 {node 5.1 % higher fails} -body {
    set committed [bazis::parasitics::from_run [file join $cases run]]
    bazis::parasitics::compare $committed [scaled {node p x} 1.051]
} -returnCodes error -match glob -result {*node x of side p is 40.279 fF in the committed file and 42.334 fF now (+5.10 %)}

test parasitics-compare-2 {node 5.1 % lower fails} -body {
    set committed [bazis::parasitics::from_run [file join $cases run]]
    bazis::parasitics::compare $committed [scaled {node p x} 0.949]
} -returnCodes error -match glob -result {*node x of side p is 40.279 fF in the committed file and 38.225 fF now (-5.10 %)}

test parasitics-compare-3 {node 4.9 % higher passes} -body {
    set committed [bazis::parasitics::from_run [file join $cases run]]
    set result [bazis::parasitics::compare $committed [scaled {node p x} 1.049]]
    list [format %.4f [dict get $result largest]] [dict get $result where]
} -result {0.0490 {node x of side p}}

test parasitics-compare-4 {node 4.9 % lower passes} -body {
    set committed [bazis::parasitics::from_run [file join $cases run]]
    set result [bazis::parasitics::compare $committed [scaled {node p x} 0.951]]
    list [format %.4f [dict get $result largest]] [dict get $result where]
} -result {-0.0490 {node x of side p}}

test parasitics-compare-5 {MIM group 5.1 % higher fails} -body {
    set committed [bazis::parasitics::from_run [file join $cases run]]
    bazis::parasitics::compare $committed [scaled {mim n c_b} 1.051]
} -returnCodes error -match glob -result {*group c_b of side n is 50.000 fF in the committed file and 52.550 fF now (+5.10 %)}

test parasitics-compare-6 {every moved figure is named} -body {
    set committed [bazis::parasitics::from_run [file join $cases run]]
    set fresh [scaled {node p x} 1.2]
    dict set fresh mim p c_d [expr {[dict get $fresh mim p c_d] * 0.8}]
    bazis::parasitics::compare $committed $fresh
} -returnCodes error -match glob -result {*2 figures moved by more than 5 %:*node x of side p*group c_d of side p*}

# CHECK MODE
test parasitics-check-1 {file of the case run agrees with it} -body {
    bazis::parasitics::command [list --run [file join $cases run] --out [file join $cases bank.tsv] --check]
} -match glob -output {*agrees with*within 5 %*}

test parasitics-check-2 {file with a moved node fails} -body {
    bazis::parasitics::command [list --run [file join $cases run] --out [file join $cases moved.tsv] --check]
} -returnCodes error -match glob -result {*node x of side p is 42.779 fF in the committed file and 40.279 fF now (-5.84 %)}

test parasitics-check-3 {missing run folder fails} -body {
    bazis::parasitics::command [list --run [file join $cases absent] --out [file join $cases bank.tsv] --check]
} -returnCodes error -match glob -result {*no sign-off run*}

test parasitics-check-4 {unknown option fails} -body {
    bazis::parasitics::command {--corner high}
} -returnCodes error -match glob -result {*options are --run DIR, --out FILE and --check, not '--corner high'}

cleanupTests
