package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set spec [bazis::spec::read [file join $root signoff residue.limits.toml]]
set tt [bazis::spec::corner $spec tt]
set library [bazis::gmid::models sky130]
set work [file join $root build tests sim]

proc row {name length gate vds vsb} {
    return [bazis::gmid::lookup [bazis::amplifier::table $name tt] L $length VDS $vds VSB $vsb VGS $gate]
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

# TABLE POINTS AGAINST SINGLE DEVICES
# One point on the grid of each device near gm/ID 14 to 15, the pfet with the
# body of its cascode.
set points {
    nfet_01v8_lvt {0.15 0.7 0.3 0}
    pfet_01v8_lvt {0.35 0.4 0.15 0.15}
    nfet_03v3_nvt {0.9 0.1 0.3 0}
}
dict for {name point} $points {
    test gmid-op-$name "$name at tt against a separate .op run, within 1 %" -body {
        set table [row $name {*}$point]
        set opinion [bazis::gmid::opinion point $name $tt $library [file join $work $name] {*}$point]
        foreach column {ID/W gm/ID gm/gds} {
            set difference [bazis::ngspice::agree "$name $column" [dict get $table $column] [dict get $opinion $column] 0.01]
            puts [format "gmid %s %s: table %.5g, .op %.5g, %+.3f %%" $name $column \
                [dict get $table $column] [dict get $opinion $column] [expr {100 * $difference}]]
        }
        return agreed
    } -result agreed

    test gmid-ft-$name "$name at tt, fT against the unity gain of an .ac run, within 10 %" -body {
        set table [row $name {*}$point]
        set opinion [bazis::gmid::opinion unity $name $tt $library [file join $work $name] {*}$point]
        set difference [bazis::ngspice::agree "$name fT" [dict get $table fT] [dict get $opinion fT] 0.1]
        puts [format "gmid %s fT: table %.4g GHz, .ac %.4g GHz, %+.2f %%" $name \
            [dict get $table fT] [dict get $opinion fT] [expr {100 * $difference}]]
        return agreed
    } -result agreed
}

# LENGTHS AT THE MODEL BINS
# The kit's parameters jump at a bin edge: nfet_03v3_nvt at tt carries 232.5
# uA at L = 0.600 um and 175.8 uA at 0.606 um. A lookup 1 % to each side of
# an edge, on the table's own lengths, must agree with a single device. The
# nvt point is that of the spot check, off the VGS and VDS grid.
set near_edges {
    nvt_above_edge  {nfet_03v3_nvt 0.606 0.449 0.489 0}
    lvt_below_edge  {nfet_01v8_lvt 0.495 0.7 0.3 0}
    lvt_above_edge  {nfet_01v8_lvt 0.505 0.7 0.3 0}
}
dict for {label point} $near_edges {
    lassign $point name length gate vds vsb
    test gmid-bin-$label "$name at L $length um and tt against a separate .op run, within 2 %" -body {
        set table [row $name $length $gate $vds $vsb]
        set opinion [bazis::gmid::opinion point $name $tt $library [file join $work bin_$label] $length $gate $vds $vsb]
        foreach column {ID/W gm/ID} {
            set difference [bazis::ngspice::agree "$name $column at L $length um" [dict get $table $column] \
                [dict get $opinion $column] 0.02]
            puts [format "gmid %s L %s %s: table %.5g, .op %.5g, %+.3f %%" $name $length $column \
                [dict get $table $column] [dict get $opinion $column] [expr {100 * $difference}]]
        }
        return agreed
    } -result agreed
}

test gmid-bin-nvt-across {nfet_03v3_nvt at L 0.603 um, between 0.6 and 0.606 um, fails with the bins named} -body {
    fails {row nfet_03v3_nvt 0.603 0.449 0.489 0} "*edge at 0.6 um of the model bins 0.5 to 0.6 and 0.6 to 0.908 um*"
} -result failed

# The .op listing leaves the overlap capacitance out of cgg, and its fT of
# the short nfet must fail the same comparison.
test gmid-ft-listing {fT from the .op listing of nfet_01v8_lvt at L 0.15 um fails the .ac comparison} -body {
    set opinion [bazis::gmid::opinion unity nfet_01v8_lvt $tt $library [file join $work listing] 0.15 0.7 0.3 0]
    puts [format "gmid nfet_01v8_lvt fT from the .op listing: %.4g GHz, .ac %.4g GHz" \
        [dict get $opinion listing_fT] [dict get $opinion fT]]
    fails {bazis::ngspice::agree "listing fT" [dict get $opinion listing_fT] [dict get $opinion fT] 0.1} "*listing fT*"
} -result failed

# RUNS THAT MUST FAIL
test gmid-reset {a deck that loses its temperature after reset fails} -body {
    set channel [open [file join $root tests cases ngspice reset_temperature.sp]]
    set text [string map [list "{library}" $library] [read $channel]]
    close $channel
    file mkdir [file join $work reset]
    set deck [file join $work reset deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    lassign [bazis::ngspice::simulate $deck [file join $work reset ngspice.log]] status log
    fails {bazis::ngspice::check_temperature $log -40} "*ran at 27.000000 C where the corner needs -40 C*"
} -result failed

test gmid-nvt-model-gap {nfet_03v3_nvt at L = 0.95 um fails in ngspice with a clear message} -body {
    file mkdir [file join $work gap]
    set deck [file join $work gap deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel [bazis::gmid::deck nfet_03v3_nvt $tt 0.95 $library]
    close $channel
    lassign [bazis::ngspice::simulate $deck [file join $work gap ngspice.log]] status log complaints
    fails {bazis::ngspice::check_errors "$log\n$complaints" nfet_03v3_nvt} "*no model of nfet_03v3_nvt at L = 0.95 um*"
} -result failed

cleanupTests
