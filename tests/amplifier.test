package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases]
set scratch [file join $root build tests amplifier]
file mkdir $scratch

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

# GAIN
# By hand: r_upper = 100 k, r_lower = 10 k, so 110 k + (1 + a) 1 mS 100 k 10 k.
test amplifier-cascode-1 {output resistance of an unboosted and a boosted cascode} -body {
    list [near [bazis::amplifier::cascode 1e-3 1e-5 1e-4 0] 1.11e6 1] [near [bazis::amplifier::cascode 1e-3 1e-5 1e-4 99] 1.0011e8 1]
} -result {1 1}

test amplifier-cascode-2 {a cascode without output conductance fails} -body {
    fails {bazis::amplifier::cascode 1e-3 0 1e-4 0} "*upper gds of a cascode must be positive*"
} -result failed

# By hand: 2 mS into 2 MOhm in parallel with 2 MOhm is 2000, or 66.02 dB.
test amplifier-gain-1 {half-circuit gain against the hand value} -body {
    set gain [expr {2e-3 * [bazis::amplifier::parallel 2e6 2e6]}]
    list [near $gain 2000 1e-9] [format %.2f [bazis::amplifier::decibels $gain]]
} -result {1 66.02}

# SETTLING
test amplifier-settling-1 {a far second pole leaves a single-pole error} -body {
    set unity [expr {2 * acos(-1) * 75e6}]
    near [expr {[bazis::amplifier::step_error $unity [expr {1e4 * $unity}] 15e-9] / exp(-$unity * 15e-9)}] 1 2e-3
} -result 1

# With the second pole far away the loop leaves 0.085 % after 15 ns; with
# the switch pole just past the crossover it rings and misses 0.1 %.
test amplifier-settling-2 {a switch pole just past the crossover misses 0.1 %} -body {
    set unity [expr {2 * acos(-1) * 75e6}]
    set far [bazis::amplifier::step_error $unity [expr {1e4 * $unity}] 15e-9]
    set near [bazis::amplifier::step_error $unity [expr {1.1 * $unity}] 15e-9]
    list [expr {$far < 1e-3}] [expr {$near > 1e-3}]
} -result {1 1}

test amplifier-settling-3 {critical damping against its closed form} -body {
    near [bazis::amplifier::step_error 1e9 4e9 2e-9] [expr {(1 + 2e9 * 2e-9) * exp(-2e9 * 2e-9)}] 1e-12
} -result 1

test amplifier-settling-4 {a loop without bandwidth fails} -body {
    fails {bazis::amplifier::step_error 0 1e9 15e-9} "*unity-gain frequency of the loop must be positive*"
} -result failed

# NOISE
# By hand at 85 C: 2 kT 2.6 / 115 fF = 2.2357e-7 V2 and 2 kT / 657.1 fF
# = 1.5050e-8 V2, so sqrt(2.3862e-7) / 4 = 122.1 uV.
test amplifier-noise-1 {sampled noise against the hand value} -body {
    near [expr {[bazis::amplifier::noise 85 2.6 0.175 [expr {115e-15 / 0.175}] 4] * 1e6}] 122.1 0.1
} -result 1

test amplifier-noise-2 {noise with a zero load fails} -body {
    fails {bazis::amplifier::noise 27 2.6 0.175 0 4} "*load of the noise must be positive*"
} -result failed

# SWITCH TABLE
proc switches {name} {
    set channel [open [file join $::cases amplifier $name.txt]]
    set text [read $channel]
    close $channel
    return [bazis::amplifier::switch_parse $text]
}

test amplifier-switch-1 {a complete switch run gives every level} -body {
    set table [switches switches]
    list [dict get $table plate 0.9] [dict get $table output 1.12] [dict size [dict get $table plate]] [dict size [dict get $table output]]
} -result {3624.52 892.006 5 4}

foreach {name case pattern} {
    2 switches_missing "*no plate switch at 0.9 V*"
    3 switches_nan "*output switch at 0.82 V gives 'nan'*"
    4 switches_early "*ended early*"
    5 switches_negative "*plate switch at 1.0 V gives '-2754.74'*"
    6 switches_empty "*ended early*"
} {
    test amplifier-switch-$name "a switch run of $case fails" -body {
        fails [list switches $case] $pattern
    } -result failed
}

# By hand at 0.854 V: 0.46 x 5196.39 + 0.54 x 3624.52 = 4347.58 ohm.
test amplifier-plate-1 {the plate switch between two levels against the hand value} -body {
    near [bazis::amplifier::plate_resistance [switches switches] 0.854] 4347.58 0.01
} -result 1

test amplifier-plate-2 {the plate switch at both ends of its levels} -body {
    set table [switches switches]
    list [bazis::amplifier::plate_resistance $table 0.7] [bazis::amplifier::plate_resistance $table 1.1]
} -result {8642.92 2214.17}

test amplifier-plate-3 {levels in either order give the same resistance} -body {
    set table [switches switches]
    set backward {}
    foreach level [lreverse [dict keys [dict get $table plate]]] {
        dict set backward plate $level [dict get $table plate $level]
    }
    list [expr {[dict keys [dict get $backward plate]] ne [dict keys [dict get $table plate]]}] \
        [expr {[bazis::amplifier::plate_resistance $table 0.954] == [bazis::amplifier::plate_resistance $backward 0.954]}]
} -result {1 1}

foreach {name level} {4 0.699 5 1.101} {
    test amplifier-plate-$name "vcm of $level V, just outside the levels, fails" -body {
        fails [list bazis::amplifier::plate_resistance [switches switches] $level] "*lies outside the plate switch levels 0.7 to 1.1 V*"
    } -result failed
}

# CURRENT
# By hand: 24 tail units, four boosters of one unit, 4.75 units of bias,
# iref itself and the tail finger of the CMFB reference make 34.75 x 10 uA.
test amplifier-current-1 {supply current against the hand value} -body {
    near [expr {[bazis::amplifier::current {tail {m 24}}] * 1e6}] 347.5 1e-9
} -result 1

# ROWS OF A CANDIDATE
set limits {gain 66 settling 0.1 noise 120 current 400}
proc figures {args} {
    return [dict create tt [dict merge {gain 70 settling 0.05 noise 100 current 350} $args]]
}
foreach {name change expected} {
    gain_short {gain 65.99} gain
    gain_met {gain 66.0} {}
    settling {settling 0.1001} settling
    noise {noise 120.1} noise
    current {current 400.1} current
} {
    test size-misses-$name "rows missed with $change" -body {
        lmap miss [bazis::size::misses [figures {*}$change] $limits] {lindex $miss 0}
    } -result $expected
}

test size-misses-missing {figures without a noise fail} -body {
    fails {bazis::size::misses [dict create tt {gain 70 settling 0.05 current 350}] $limits} "*have no noise*"
} -result failed

# SIZE
test size-3 {the kit nokit fails} -body {
    fails {bazis::main [list size --kit nokit --out [file join $scratch nokit.tcl]]} "*kit nokit has no models*"
} -result failed

test size-4 {a missing parasitics file fails} -body {
    fails {bazis::main [list size --parasitics [file join $cases size absent.tsv] --out [file join $scratch x.tcl]]} \
        "*no node capacitances at*"
} -result failed

test size-5 {a garbled parasitics file fails} -body {
    fails {bazis::main [list size --parasitics [file join $cases size garbled.tsv] --out [file join $scratch x.tcl]]} "*parasitics*"
} -result failed

test size-6 {a truncated parasitics file fails} -body {
    fails {bazis::main [list size --parasitics [file join $cases size truncated.tsv] --out [file join $scratch x.tcl]]} "*parasitics*"
} -result failed

# HEADROOM
# Margins in V of two cases, the least of each device picked over both.
test headroom-judge-1 {an unboosted device at 9.9 mV fails and at 10.1 mV passes} -body {
    set margins {plus {xtail 0.0099 xp4 0.05} minus {xtail 0.02 xp4 0.0101}}
    lassign [bazis::headroom::judge $margins] least misses
    list [dict get $least xtail] [dict get $least xp4] $misses
} -result {0.0099 0.0101 {{xtail (tail) keeps 9.9 mV}}}

test headroom-judge-2 {the least margin is picked whichever case holds it} -body {
    set one [lindex [bazis::headroom::judge {plus {xp1 0.03} minus {xp1 0.02}}] 0]
    set two [lindex [bazis::headroom::judge {plus {xp1 0.02} minus {xp1 0.03}}] 0]
    list $one $two
} -result {{xp1 0.02} {xp1 0.02}}

test headroom-judge-3 {a boosted cascode in triode is judged by the gain, not here} -body {
    lindex [bazis::headroom::judge {plus {xp3 -0.15} minus {xp3 0.05}}] 1
} -result {}

test headroom-listing-1 {the listing of a sign-off deck at tt} -body {
    set channel [open [file join $root tests fixtures headroom tt_listing.txt]]
    set margins [bazis::headroom::margins [bazis::headroom::parse [read $channel]]]
    close $channel
    lassign [bazis::headroom::judge $margins] least misses
    list [expr {[dict get $least xp3] < 0}] [expr {[dict get $least xp1] > 0.01}] $misses
} -result {1 1 {}}

foreach {name pattern} {cut "*ends before the last case*" garbled "*vds of * is 'bad'*"} {
    test headroom-listing-$name "a listing that is $name fails" -body {
        set channel [open [file join $cases headroom $name.txt]]
        set text [read $channel]
        close $channel
        fails {bazis::headroom::margins [bazis::headroom::parse $text]} $pattern
    } -result failed
}

test headroom-listing-device {a listing without the tail fails} -body {
    fails {bazis::headroom::margins {plus {m.xamp.xp1.msky130 {vds 0.15 vdsat 0.1}} minus {}}} "*has no vds and vdsat of xtail*"
} -result failed

# NETLIST
test netlist-1 {the replica width follows the pair's density} -body {
    dict get [bazis::netlist::values [bazis::netlist::read_sizes [file join $cases size sizes_good.tcl]]] replica.w
} -result 2.25

test netlist-2 {the emitted netlist carries the sizes} -body {
    set out [file join $scratch residue_amp.spice]
    bazis::netlist::emit [file join $root cells residue_amp.template] [file join $cases size sizes_good.tcl] $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    list [regexp {xtail tail iref vss vss \S+ w=3 l=0.5 m=24} $text] [regexp {xp1 d1p inp tail vss \S+ w=3 l=0.15 m=9} $text] \
        [regexp {@} $text]
} -result {1 1 0}

test netlist-3 {the committed netlist is what the committed sizes give} -body {
    set out [file join $scratch committed.spice]
    bazis::netlist::emit [file join $root cells residue_amp.template] [file join $root sizing residue_stage.tcl] $out
    set texts {}
    foreach path [list $out [file join $root cells residue_amp.spice]] {
        set channel [open $path]
        lappend texts [read $channel]
        close $channel
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -result 1

foreach {name pattern} {
    absent "*no sizes at*"
    garbled "*no whole finger count for pair*"
    command "*does not read*"
    none "*it sets no sizes*"
} {
    test netlist-sizes-$name "sizes that are $name fail" -body {
        fails {bazis::netlist::read_sizes [file join $cases size sizes_$name.tcl]} $pattern
    } -result failed
}

test netlist-template {a template that asks for a size nobody gives fails} -body {
    fails {bazis::netlist::emit [file join $cases size template_unknown.txt] [file join $cases size sizes_good.tcl] \
        [file join $scratch unknown.spice]} "*asks for booster.m*"
} -result failed

# AREA
# By hand: (3 + 1)(0.15 + 0.6) 2 = 6, (4.85 + 2)^2 = 46.9225 and
# 1.35 (10 + 1) = 14.85 um2, tripled for wiring: 203.3175 um2.
test predict-area-1 {amplifier area of a small netlist against the hand value} -body {
    near [bazis::predict::amplifier_area [file join $cases predict small.spice]] 203.3175 1e-9
} -result 1

test predict-area-2 {a total just under the area row passes and just over fails} -body {
    set report [file join $cases predict report.json]
    set netlist [file join $cases predict small.spice]
    list [dict get [bazis::predict::area {rows {{name area max 253.4}}} $report $netlist] met] \
        [dict get [bazis::predict::area {rows {{name area max 253.3}}} $report $netlist] met]
} -result {1 0}

foreach {name script pattern} {
    report {bazis::predict::bank_area [file join $cases predict absent.json]} "*no sign-off report*"
    figure {bazis::predict::bank_area [file join $cases predict report_no_area.json]} "*gives no alc_bank.area_um2*"
    empty {bazis::predict::amplifier_area [file join $cases predict empty.spice]} "*holds no device*"
    length {bazis::predict::amplifier_area [file join $cases predict no_length.spice]} "*has no size*"
    row {bazis::predict::area {rows {}} [file join $cases predict report.json] [file join $cases predict small.spice]} "*no area row*"
} {
    test predict-area-$name "the area with a broken $name fails" -body {
        fails $script $pattern
    } -result failed
}

# BANK SWITCH WIDTHS
test amplifier-widths-1 {the plate and output switch widths of a bank schematic} -body {
    bazis::amplifier::bank_widths [file join $root tests cases amplifier bank_widths.spice]
} -result {plate_p 6 output_n 4 output_p 8}

test amplifier-widths-2 {a bank without the plate switch fails} -body {
    bazis::amplifier::bank_widths [file join $root tests cases amplifier bank_no_plate.spice]
} -returnCodes error -match glob -result {*has no subcircuit switch_plate}

test amplifier-widths-3 {a width that is no number fails} -body {
    bazis::amplifier::bank_widths [file join $root tests cases amplifier bank_garbled_width.spice]
} -returnCodes error -match glob -result {*switch_plate of the bank schematic has no width for XMP}

test amplifier-widths-4 {a missing bank schematic fails} -body {
    bazis::amplifier::bank_widths [file join $root tests cases amplifier absent.spice]
} -returnCodes error -match glob -result {*no bank schematic at*}

cleanupTests
