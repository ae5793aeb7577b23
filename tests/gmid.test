package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases]
set scratch [file join $root build tests gmid]
file mkdir $scratch

proc table {name} {
    return [bazis::gmid::read [file join $::cases table $name.tsv]]
}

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

# SPECIFICATION
test spec-1 {the five corners of the specification with their temperatures} -body {
    set spec [bazis::spec::read [file join $root signoff residue.limits.toml]]
    list [dict get $spec kit] [lmap corner [dict get $spec corners] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner temp]
    }]
} -result {sky130 {{tt tt 27} {ss_hot ss 85} {ss_cold ss -40} {ff_cold ff -40} {ff_hot ff 85}}}

test spec-2 {a missing specification fails} -body {
    fails {bazis::spec::read [file join $cases spec absent.toml]} "*no specification*"
} -result failed

test spec-3 {a corner without temperature fails} -body {
    fails {bazis::spec::read [file join $cases spec no_temperature.toml]} "*has no temp*"
} -result failed

test spec-4 {a garbled line in a corner fails} -body {
    fails {bazis::spec::read [file join $cases spec garbled.toml]} "*line 7 does not parse*"
} -result failed

test spec-5 {a specification without corners fails} -body {
    fails {bazis::spec::read [file join $cases spec no_corner.toml]} "*names no corner*"
} -result failed

test spec-6 {a corner the specification lacks fails} -body {
    set spec [bazis::spec::read [file join $root signoff residue.limits.toml]]
    fails {bazis::spec::corner $spec ss_warm} "*no corner ss_warm*"
} -result failed

test spec-7 {a row without a name fails} -body {
    fails {bazis::spec::read [file join $cases spec row_no_name.toml]} "*a row of * has no name*"
} -result failed

test spec-8 {a row whose min is text fails} -body {
    fails {bazis::spec::read [file join $cases spec row_text_min.toml]} "*the min of row gain in * is not a number*"
} -result failed

# DEVICES, LENGTHS AND KIT
test gmid-kit-1 {the kit nokit has no models} -body {
    fails {bazis::gmid::models nokit} "*kit nokit has no models*"
} -result failed

test gmid-kit-2 {bazis gmid for the kit nokit fails before any run} -body {
    fails {bazis::main [list gmid --kit nokit --device nfet_01v8_lvt --corner tt --work $scratch/nokit --out $scratch/nokit]} \
        "*kit nokit has no models*"
} -result failed

test gmid-kit-3 {the kit sky130 is served from sky130A} -body {
    file tail [file dirname [file dirname [file dirname [bazis::gmid::models sky130]]]]
} -result sky130A

test gmid-length-1 {nfet_03v3_nvt at L = 0.95 um fails} -body {
    fails {bazis::gmid::check_lengths nfet_03v3_nvt 0.95} "*L = 0.95 um is outside 0.5 to 0.9 um*"
} -result failed

test gmid-length-2 {nfet_03v3_nvt from 0.5 to 0.9 um passes} -body {
    bazis::gmid::check_lengths nfet_03v3_nvt {0.5 0.9}
} -result {}

test gmid-length-3 {nfet_03v3_nvt just below 0.5 um fails} -body {
    fails {bazis::gmid::check_lengths nfet_03v3_nvt 0.49} "*outside 0.5 to 0.9 um*"
} -result failed

test gmid-length-4 {bazis gmid for nfet_03v3_nvt at 0.95 um fails before any run} -body {
    fails {bazis::main [list gmid --device nfet_03v3_nvt --lengths 0.95 --corner tt --work $scratch/nvt --out $scratch/nvt]} \
        "*nfet_03v3_nvt at L = 0.95 um*"
} -result failed

test gmid-length-5 {pfet_01v8_lvt below 0.35 um fails} -body {
    fails {bazis::gmid::check_lengths pfet_01v8_lvt 0.15} "*outside 0.35 to*"
} -result failed

test gmid-length-6 {a length that is not a number fails} -body {
    fails {bazis::gmid::check_lengths nfet_01v8_lvt {0.15 short}} "*'short' is not a positive number*"
} -result failed

test gmid-device-1 {an unknown device fails} -body {
    fails {bazis::gmid::device nfet_05v0_nvt} "*no device nfet_05v0_nvt*"
} -result failed

test gmid-corner-1 {bazis gmid at a corner the specification lacks fails} -body {
    fails {bazis::main [list gmid --device nfet_01v8_lvt --corner ss_warm --work $scratch/x --out $scratch/x]} "*no corner ss_warm*"
} -result failed

# LOOKUP INSIDE A TABLE
# Every column of small.tsv is linear in the bias, ID/W in its logarithm, so
# the lookup must return the formulas.
test gmid-lookup-1 {interpolation by VGS between all eight curves} -body {
    set answer [bazis::gmid::lookup [table small] L 0.3 VDS 0.2 VSB 0.1 VGS 0.45]
    list [near [dict get $answer ID/W] [expr {exp(3.9)}] 1e-9] [near [dict get $answer gm/ID] 12.5 1e-9] \
        [near [dict get $answer gm/gds] 21.5 1e-9] [near [dict get $answer fT] 8.3 1e-9] \
        [near [dict get $answer F] 1.3 1e-9]
} -result {1 1 1 1 1}

test gmid-lookup-2 {interpolation by gm/ID} -body {
    set answer [bazis::gmid::lookup [table small] L 0.3 VDS 0.2 VSB 0.1 gm/ID 12.5]
    list [near [dict get $answer VGS] 0.45 1e-9] [near [dict get $answer ID/W] [expr {exp(3.9)}] 1e-9] \
        [near [dict get $answer fT] 8.3 1e-9]
} -result {1 1 1}

test gmid-lookup-density-1 {interpolation by ID/W finds the VGS of the formula} -body {
    set answer [bazis::gmid::lookup [table small] L 0.3 VDS 0.2 VSB 0.1 ID/W [expr {exp(3.9)}]]
    list [near [dict get $answer VGS] 0.45 1e-9] [near [dict get $answer gm/ID] 12.5 1e-9]
} -result {1 1}

test gmid-lookup-density-2 {ID/W just past the top of a curve fails} -body {
    fails {bazis::gmid::lookup [table small] L 0.2 VDS 0.1 VSB 0 ID/W [expr {exp(4.6) * 1.0001}]} "*ID/W * lies outside*"
} -result failed

test gmid-lookup-density-3 {ID/W just below the bottom of a curve fails} -body {
    fails {bazis::gmid::lookup [table small] L 0.2 VDS 0.1 VSB 0 ID/W [expr {exp(2.6) * 0.9999}]} "*ID/W * lies outside*"
} -result failed

test gmid-lookup-3 {rows in the other order give the same answer} -body {
    set one [bazis::gmid::lookup [table small] L 0.25 VDS 0.15 VSB 0.05 gm/ID 14]
    set two [bazis::gmid::lookup [table reversed] L 0.25 VDS 0.15 VSB 0.05 gm/ID 14]
    expr {$one eq $two}
} -result 1

test gmid-lookup-4 {a request on the table's edges passes} -body {
    set answer [bazis::gmid::lookup [table small] L 0.4 VDS 0.1 VSB 0.2 VGS 0.5]
    near [dict get $answer gm/ID] 10.5 1e-9
} -result 1

set edges {
    L   {L 0.1999 VDS 0.2 VSB 0.1 VGS 0.4}  "*L 0.1999 lies outside*"
    L   {L 0.4001 VDS 0.2 VSB 0.1 VGS 0.4}  "*L 0.4001 lies outside*"
    VDS {L 0.3 VDS 0.0999 VSB 0.1 VGS 0.4}  "*VDS 0.0999 lies outside*"
    VDS {L 0.3 VDS 0.3001 VSB 0.1 VGS 0.4}  "*VDS 0.3001 lies outside*"
    VSB {L 0.3 VDS 0.2 VSB -0.0001 VGS 0.4} "*VSB -0.0001 lies outside*"
    VSB {L 0.3 VDS 0.2 VSB 0.2001 VGS 0.4}  "*VSB 0.2001 lies outside*"
    VGS {L 0.3 VDS 0.2 VSB 0.1 VGS 0.2999}  "*VGS 0.2999 lies outside*"
    VGS {L 0.3 VDS 0.2 VSB 0.1 VGS 0.5001}  "*VGS 0.5001 lies outside*"
    gm/ID {L 0.2 VDS 0.1 VSB 0 gm/ID 16.5001} "*gm/ID 16.5001 lies outside*"
    gm/ID {L 0.2 VDS 0.1 VSB 0 gm/ID 10.4999} "*gm/ID 10.4999 lies outside*"
}
set count 0
foreach {axis request pattern} $edges {
    incr count
    test gmid-edge-$count "a lookup just past the $axis edge fails" -body {
        fails {bazis::gmid::lookup [table small] {*}$request} $pattern
    } -result failed
}

test gmid-peak-1 {gm/ID below the peak is found on the strong-inversion side} -body {
    set answer [bazis::gmid::lookup [table peak] L 0.5 VDS 0.2 VSB 0 gm/ID 21]
    near [dict get $answer VGS] [expr {0.3 + 0.1 / 7}] 1e-9
} -result 1

test gmid-peak-2 {gm/ID between the first row and the peak lies next to the peak} -body {
    set answer [bazis::gmid::lookup [table peak] L 0.5 VDS 0.2 VSB 0 gm/ID 23]
    near [dict get $answer VGS] 0.25 1e-9
} -result 1

test gmid-peak-3 {gm/ID above the peak fails} -body {
    fails {bazis::gmid::lookup [table peak] L 0.5 VDS 0.2 VSB 0 gm/ID 24.001} "*outside*to 24*"
} -result failed

test gmid-request-1 {a lookup without L fails} -body {
    fails {bazis::gmid::lookup [table small] VDS 0.2 VSB 0.1 VGS 0.4} "*needs L*"
} -result failed

test gmid-request-2 {a lookup with both VGS and gm/ID fails} -body {
    fails {bazis::gmid::lookup [table small] L 0.3 VDS 0.2 VSB 0.1 VGS 0.4 gm/ID 12} "*one of VGS, gm/ID and ID/W*"
} -result failed

test gmid-request-3 {a lookup with a value that is not a number fails} -body {
    fails {bazis::gmid::lookup [table small] L 0.3 VDS 0.2 VSB 0.1 VGS high} "*'high' is not a number*"
} -result failed

# EDGES OF A SWEPT TABLE
set swept [file join $cases gmid nfet_01v8_lvt_tt.tsv]
set edges {
    {L 0.1499 VDS 0.3 VSB 0 VGS 0.7}   {L 1.5001 VDS 0.3 VSB 0 VGS 0.7}
    {L 0.35 VDS 0.0499 VSB 0 VGS 0.7}  {L 0.35 VDS 1.2001 VSB 0 VGS 0.7}
    {L 0.35 VDS 0.3 VSB -0.0001 VGS 0.7} {L 0.35 VDS 0.3 VSB 0.7501 VGS 0.7}
    {L 0.35 VDS 0.3 VSB 0 VGS 0.0999} {L 0.35 VDS 0.3 VSB 0 VGS 1.4001}
}
set count 0
foreach request $edges {
    incr count
    test gmid-swept-edge-$count "nfet_01v8_lvt at tt, just past an edge: $request" -body {
        fails {bazis::gmid::lookup [bazis::gmid::read $swept] {*}$request} "*lies outside*"
    } -result failed
}

test gmid-swept-1 {nfet_01v8_lvt at tt, on the table's corners} -body {
    set table [bazis::gmid::read $swept]
    set low [bazis::gmid::lookup $table L 0.15 VDS 0.05 VSB 0 VGS 0.1]
    set high [bazis::gmid::lookup $table L 1.5 VDS 1.2 VSB 0.75 VGS 1.4]
    expr {[dict get $low ID/W] > 0 && [dict get $high ID/W] > [dict get $low ID/W]}
} -result 1

# MODEL BINS
test gmid-bins-kit {the L bins of the three devices at W 5 um from the kit's models} -body {
    set library [bazis::gmid::models sky130]
    lmap name {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {bazis::gmid::bins $name $library}
} -result {{0.15 0.18 0.25 0.5 1 2 4 8 20.2} {0.35 0.5 1 1.5 2 4 8 20.2} {0.5 0.6 0.908}}

test gmid-bins-no-file {bins without the kit's model file fail} -body {
    fails {bazis::gmid::bins nfet_01v8_lvt [file join $scratch nokit sky130.lib.spice]} "*no model file of the kit*"
} -result failed

test gmid-bins-table {a table written by bazis gmid carries the kit's bins} -body {
    dict get [bazis::gmid::read [file join $cases gmid nfet_03v3_nvt_tt.tsv]] bins
} -result {0.5 0.6 0.908}

# binned.tsv has an edge at 0.35 um between its grid lengths 0.3 and 0.4,
# binned_on_grid.tsv one on its grid length 0.3.
test gmid-bins-inside {a lookup inside one bin gives the formula} -body {
    set answer [bazis::gmid::lookup [table binned] L 0.25 VDS 0.2 VSB 0.1 VGS 0.4]
    list [near [dict get $answer gm/gds] [expr {10 + 20 * 0.25 + 30 * 0.2 - 5 * 0.1}] 1e-9] \
        [near [dict get $answer ID/W] [expr {exp(4 - 0.5)}] 1e-6]
} -result {1 1}

foreach {name table length} {
    below binned 0.3499   above binned 0.3501   far binned 0.3001
    grid_below binned_on_grid 0.2999   grid_above binned_on_grid 0.3001
} {
    test gmid-bins-across-$name "a lookup at L $length um of $table across a bin edge fails with the bins named" -body {
        fails {bazis::gmid::lookup [table $table] L $length VDS 0.2 VSB 0.1 VGS 0.4} "*across the edge at * um of the model bins *"
    } -result failed
}

test gmid-bins-named {the failure names both bins of the edge} -body {
    catch {bazis::gmid::lookup [table binned] L 0.3499 VDS 0.2 VSB 0.1 VGS 0.4} message
    string match "*edge at 0.35 um of the model bins 0.1 to 0.35 and 0.35 to 1 um*" $message
} -result 1

foreach {table length} {binned 0.3 binned 0.4 binned_on_grid 0.3 binned_on_grid 0.2} {
    test gmid-bins-grid-$table-$length "a lookup on the grid length $length um of $table passes" -body {
        set answer [bazis::gmid::lookup [table $table] L $length VDS 0.2 VSB 0.1 VGS 0.4]
        near [dict get $answer fT] [expr {5 + 4 - 4 * $length}] 1e-9
    } -result 1
}

test gmid-bins-swept {nfet_01v8_lvt at tt across the edge at 0.5 um fails, inside the bin below passes} -body {
    set table [bazis::gmid::read $swept]
    list [fails {bazis::gmid::lookup $table L 0.5025 VDS 0.3 VSB 0 VGS 0.7} "*edge at 0.5 um of the model bins 0.25 to 0.5 and 0.5 to 1 um*"] \
        [dict exists [bazis::gmid::lookup $table L 0.45 VDS 0.3 VSB 0 VGS 0.7] ID/W]
} -result {failed 1}

# READING A TABLE
set broken {
    absent    "*no table at*"
    garbled   "*line 9 is garbled: 'abc' is not a number*"
    short_row "*line 9 is garbled: 5 fields*"
    no_column "*has no column F*"
    no_curve  "*has no curve at L 0.2, VDS 0.1, VSB 0.0*"
    no_header "*has no column L\\\[um\\\]*"
    no_bins   "*has no line of L bins*"
    bins_garbled "*line 2 has an L bin boundary '0.3x' that is not a positive number*"
    bins_order "*line 2 gives its L bin boundaries out of order at 0.35 and 0.3*"
    bins_twice "*gives its L bins twice*"
}
foreach {name pattern} $broken {
    test gmid-read-$name "the table $name fails with a clear message" -body {
        fails {table $name} $pattern
    } -result failed
}

# NGSPICE LOG
test gmid-log-1 {analyses at the corner's temperature pass} -body {
    bazis::ngspice::check_temperature "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nx\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000" -40
} -result 2

test gmid-log-2 {one analysis at 27 C in a cold run fails} -body {
    fails {bazis::ngspice::check_temperature "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000" -40} \
        "*ran at 27.000000 C where the corner needs -40 C*"
} -result failed

test gmid-log-3 {a log without a temperature line fails} -body {
    fails {bazis::ngspice::check_temperature "Circuit: x\nNo. of Data Rows : 1" 27} "*no temperature line*"
} -result failed

test gmid-log-7 {a cold analysis after one at 27 C fails as well} -body {
    fails {bazis::ngspice::check_temperature "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000" -40} \
        "*ran at 27.000000 C where the corner needs -40 C*"
} -result failed

test gmid-log-8 {an analysis 0.01 C off the corner fails} -body {
    fails {bazis::ngspice::check_temperature "Doing analysis at TEMP = -39.990000 and TNOM = 27.000000" -40} \
        "*ran at -39.990000 C where the corner needs -40 C*"
} -result failed

test gmid-log-9 {a garbled temperature line fails} -body {
    fails {bazis::ngspice::check_temperature "Doing analysis at TEMP = -4O.000000 and TNOM = 27.000000" -40} \
        "*temperature line * does not parse*"
} -result failed

test gmid-log-4 {a missing model names the device and its length} -body {
    set log "m.x1.msky130_fd_pr__nfet_03v3_nvt d g 0 0 xm1:ntvnative_model l=    9.500000000000000e-01     w=    5.0e+00\ncould not find a valid modelname"
    fails {bazis::ngspice::check_errors $log nfet_03v3_nvt} "*no model of nfet_03v3_nvt at L = 0.95 um*"
} -result failed

test gmid-log-5 {the kit's negative Eta0 and Pdibl2 warnings pass} -body {
    bazis::ngspice::check_complaints "\nChecking parameters for BSIM 4.5 model x3:nlowvt_model.22\nWarning: Eta0 = -7.43357e-05 is negative.\nWarning: Pdibl2 = -0.000698486 is negative.\n"
} -result {}

test gmid-log-6 {any other warning fails} -body {
    fails {bazis::ngspice::check_complaints "Warning: Vth0 = -1 is negative."} "*standard error line 1*"
} -result failed

set logs {
    unparsed {bazis point 0.1
bazis op
vdrain1#branch = -1e-06
Reset re-loads circuit
bazis done} "*does not parse: Reset re-loads circuit*"
    cut {bazis point 0.1
bazis op
vdrain1#branch = -1e-06} "*ends before the sweep did*"
    outside {vdrain1#branch = -1e-06
bazis done} "*outside any block*"
    nan {bazis point 0.1
bazis noise
onoise.m.x1.msky130_fd_pr__nfet_01v8_lvt = -nan
bazis done} "*no number for onoise.m.x1*"
    twice {bazis point 0.1
bazis op
vdrain1#branch = -1e-06
vdrain1#branch = -2e-06
bazis done} "*twice in one block*"
}
foreach {name log pattern} $logs {
    test gmid-parse-$name "a log that is $name fails" -body {
        fails {bazis::gmid::parse $log} $pattern
    } -result failed
}

test gmid-parse-1 {values are read by block and bias} -body {
    set points [bazis::gmid::parse "bazis point 0.1\nbazis op\nvdrain1#branch = -1e-06\nbazis gate\nvdrain1#branch = -2.5e-05,1.2e-08\nbazis done\n"]
    lassign [dict get [lindex $points 1] gate vdrain1#branch] real imaginary
    list [lindex $points 0] [dict get [lindex $points 1] op vdrain1#branch] $real [near $imaginary 1.2e-8 1e-20]
} -result {0.1 {-1e-06 0.0} -2.5e-05 1}

# FIGURES OF A ROW
# By hand: gm 1 mS, Cgg 10 fF and Cdg 3 fF at 1 MHz give
# fT = 1 mS / (2 pi sqrt(100 - 9) fF) = 16.684 GHz. A drain noise of 6 pV/rtHz
# with 1 pV/rtHz of flicker at 300.15 K gives F = 35e-24 / (4 k 300.15 1 mS)
# = 2.1115. ID of 10 uA over 5 um is 2 uA/um with gm/ID = 100.
proc synthetic_points {name corner lengths values} {
    set points {}
    foreach gate [bazis::gmid::gate_points $name] {
        set point {}
        set index 0
        foreach device [bazis::gmid::grid $name $lengths] {
            incr index
            foreach {block vector real imaginary} [string map [list @ $index] $values] {
                dict set point $block $vector [list $real $imaginary]
            }
        }
        lappend points $gate $point
    }
    return $points
}
set pi [expr {acos(-1)}]
set one_row [list \
    op vdrain@#branch -1e-05 0.0 \
    gate vdrain@#branch -1e-03 [expr {2 * $pi * 1e6 * 3e-15}] \
    gate vgate@#branch 0.0 [expr {2 * $pi * 1e6 * 10e-15}] \
    drain vdrain@#branch -2e-05 0.0 \
    noise onoise.m.x@.msky130_fd_pr__nfet_01v8_lvt 6e-12 0.0 \
    noise onoise.m.x@.msky130_fd_pr__nfet_01v8_lvt.1overf 1e-12 0.0]

test gmid-row-1 {the figures of a row against the hand calculation} -body {
    set corner {name tt process tt temp 27}
    set rows [bazis::gmid::rows nfet_01v8_lvt $corner 0.15 [synthetic_points nfet_01v8_lvt $corner 0.15 $one_row]]
    lassign [lindex $rows 1] length gate vds vsb density gm_id gain unity factor
    set expected [expr {[llength [bazis::gmid::gate_points nfet_01v8_lvt]] * [llength [bazis::gmid::grid nfet_01v8_lvt 0.15]]}]
    list [expr {[llength $rows] == $expected}] $length $gate $vds $vsb [near $density 2 1e-9] [near $gm_id 100 1e-9] \
        [near $gain 50 1e-9] [near $unity 16.684 0.001] [near $factor 2.1115 0.001]
} -result {1 0.15 0.125 0.05 0 1 1 1 1 1}

test gmid-row-2 {a drain current of the wrong sign fails} -body {
    set corner {name tt process tt temp 27}
    set points [synthetic_points nfet_01v8_lvt $corner 0.15 [lreplace $one_row 2 2 1e-05]]
    fails {bazis::gmid::rows nfet_01v8_lvt $corner 0.15 $points} "*has drain current -1e*"
} -result failed

test gmid-row-3 {a log with a bias point too few fails} -body {
    set corner {name tt process tt temp 27}
    set points [lrange [synthetic_points nfet_01v8_lvt $corner 0.15 $one_row] 0 end-2]
    set count [llength [bazis::gmid::gate_points nfet_01v8_lvt]]
    fails {bazis::gmid::rows nfet_01v8_lvt $corner 0.15 $points} "*[expr {$count - 1}] bias points where the sweep has $count*"
} -result failed

# SECOND OPINION MARGIN
test gmid-agree-1 {a figure inside the tolerance passes} -body {
    near [bazis::ngspice::agree gm/ID 10.099 10 0.01] 0.0099 1e-9
} -result 1

test gmid-agree-2 {just past the tolerance above fails} -body {
    fails {bazis::ngspice::agree gm/ID 10.101 10 0.01} "*+1.01 %*"
} -result failed

test gmid-agree-3 {just past the tolerance below fails} -body {
    fails {bazis::ngspice::agree gm/ID 9.899 10 0.01} "*-1.01 %*"
} -result failed

test gmid-agree-4 {a missing figure fails} -body {
    fails {bazis::ngspice::agree fT "" 10 0.1} "*is not a number*"
} -result failed

test gmid-agree-5 {a zero second opinion fails} -body {
    fails {bazis::ngspice::agree fT 10 0 0.1} "*must both be positive*"
} -result failed

# TABLE COMPARISON
proc copy_with {name change} {
    set source [file join $::cases table small.tsv]
    set channel [open $source]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set lines [{*}$change $lines]
    set path [file join $::scratch $name.tsv]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}
proc scale_fT {factor lines} {
    set first [lsearch -regexp $lines {^[0-9]}]
    set fields [split [lindex $lines $first] "\t"]
    lset fields 7 [expr {[lindex $fields 7] * $factor}]
    return [lreplace $lines $first $first [join $fields "\t"]]
}
set small [file join $cases table small.tsv]

test gmid-compare-1 {a table agrees with itself} -body {
    bazis::gmid::compare_files $small $small
} -result 24

test gmid-compare-2 {fT 0.09 % off passes} -body {
    bazis::gmid::compare_files $small [copy_with inside {scale_fT 1.0009}]
} -result 24

test gmid-compare-3 {fT 0.11 % high fails} -body {
    fails {bazis::gmid::compare_files $small [copy_with high {scale_fT 1.0011}]} "*fT at L, VGS, VDS, VSB = 0.2 0.3 0.1 0 is*"
} -result failed

test gmid-compare-4 {fT 0.11 % low fails} -body {
    fails {bazis::gmid::compare_files $small [copy_with low {scale_fT 0.9989}]} "*fT at L, VGS, VDS, VSB*"
} -result failed

test gmid-compare-5 {a row missing fails} -body {
    fails {bazis::gmid::compare_files $small [copy_with fewer {apply {{lines} {lrange $lines 0 end-1}}}]} "*23 rows where*has 24*"
} -result failed

test gmid-compare-lengths-1 {the rows of one length agree with the committed table} -body {
    set one [copy_with one_length {apply {{lines} {lsearch -all -inline -not -regexp $lines {^0\.4\t}}}}]
    bazis::gmid::compare_files $small $one 1e-3 0.2
} -result 12

test gmid-compare-lengths-2 {the rows of one length against the whole committed table fail} -body {
    set one [copy_with one_length {apply {{lines} {lsearch -all -inline -not -regexp $lines {^0\.4\t}}}}]
    fails {bazis::gmid::compare_files $small $one} "*12 rows where*has 24*"
} -result failed

test gmid-compare-6 {a missing regenerated table fails} -body {
    fails {bazis::gmid::compare_files $small [file join $scratch absent.tsv]} "*no table at*"
} -result failed

cleanupTests
