# Writes figures.md of this folder from the committed tables; run by make plots.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis

proc table {name corner} {
    return [bazis::gmid::read [file join $::root tests cases gmid ${name}_$corner.tsv]]
}

proc figure {table args} {
    if {[catch {bazis::gmid::lookup $table {*}$args} answer]} {
        return ""
    }
    return $answer
}

set lines {}
lappend lines "# gm/ID figures" ""
lappend lines "figures.tcl in this folder wrote this file from the tables in tests/cases/gmid with bazis::gmid::lookup."
lappend lines "A dash marks a request outside the table."

# RANGES
lappend lines "" "## Ranges over the design region" ""
lappend lines "Rows with gm/ID from 8 to 20, VDS of 0.15 V and above and ID/W above 1 nA/um, at all five corners and every L and VSB of the table."
lappend lines "Below 1 nA/um gm/ID turns back where junction leakage takes over, and those rows are left out."
lappend lines "" "| device | gm/gds | F |" "|---|---|---|"
foreach name {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
    set gains {}
    set factors {}
    foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
        dict for {key curve} [dict get [table $name $corner] curves] {
            foreach row $curve {
                lassign $row length gate vds vsb density gm_id gain unity factor
                if {$gm_id >= 8 && $gm_id <= 20 && $vds >= 0.15 && $density > 0.001} {
                    lappend gains $gain
                    lappend factors $factor
                }
            }
        }
    }
    lappend lines [format "| %s | %.3g to %.3g | %.3g to %.3g |" $name \
        [tcl::mathfunc::min {*}$gains] [tcl::mathfunc::max {*}$gains] \
        [tcl::mathfunc::min {*}$factors] [tcl::mathfunc::max {*}$factors]]
}

# GAIN AT THE END OF THE SWING
lappend lines "" "## gm/gds at VDS 0.15 V" ""
lappend lines "VSB 0. nfet_03v3_nvt has no model at 0.35 and 1 um and is shown at 0.5, 0.7 and 0.9 um."
lappend lines "" "| device | corner | L (um) | gm/ID 15 | gm/ID 16 | gm/ID 17 | gm/ID 18 |" "|---|---|---|---|---|---|---|"
foreach name {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
    set lengths [expr {$name eq "nfet_03v3_nvt" ? {0.5 0.7 0.9} : {0.35 0.5 1}}]
    foreach corner {tt ss_cold} {
        set table [table $name $corner]
        foreach length $lengths {
            set cells {}
            foreach gm_id {15 16 17 18} {
                set answer [figure $table L $length VDS 0.15 VSB 0 gm/ID $gm_id]
                lappend cells [expr {$answer eq "" ? "-" : [format %.3g [dict get $answer gm/gds]]}]
            }
            lappend lines "| $name | $corner | $length | [join $cells { | }] |"
        }
    }
}

# INPUT PAIR BIAS
lappend lines "" "## Gate of the input pair" ""
lappend lines "nfet_01v8_lvt with its source at the tail level of 0.18 V (VSB 0.18 V) and VDS 0.15 V."
lappend lines "The gate is VGS plus 0.18 V, to be read against the node table of \"BAZIS residue stage architecture\", section \"Amplifier\"."
lappend lines "" "| corner | L (um) | gate at gm/ID 12 | gate at gm/ID 15 | gate at gm/ID 18 |" "|---|---|---|---|---|"
foreach corner {tt ss_cold ff_hot} {
    set table [table nfet_01v8_lvt $corner]
    foreach length {0.15 0.25 0.35} {
        set cells {}
        foreach gm_id {12 15 18} {
            set answer [figure $table L $length VDS 0.15 VSB 0.18 gm/ID $gm_id]
            lappend cells [expr {$answer eq "" ? "-" : [format "%.3f V" [expr {[dict get $answer VGS] + 0.18}]]}]
        }
        lappend lines "| $corner | $length | [join $cells { | }] |"
    }
}

set channel [open [file join [file dirname [file normalize [info script]]] figures.md] w]
puts $channel [join $lines "\n"]
close $channel
