package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set corner_name ss_hot
set source [file join $root build signoff residue spec noise $corner_name]
set work [file join $root build tests noise_hand]

# FINGERS
# The extracted stage names its devices X0, X1 and so on, so the fingers of
# the pair and of the PMOS sources are found by their nets: a pair finger
# has its gate on a summing node and a terminal on d1p or d1n, a source
# finger its gate on cmfb and a terminal on pp or pn. The first finger of
# each kind whose drain is that terminal gives the operating point.
proc fingers {netlist} {
    set found {pair {} source {} pair_line {} source_line {}}
    foreach line [split [bazis::read_text $netlist "no netlist at $netlist"] "\n"] {
        if {![regexp -nocase {^(x\w+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8_lvt)(.*)$} $line -> name d g s b model rest]} { continue }
        set name [string tolower $name]
        foreach {kind gates drains} {pair {sump sumn} {xamp_d1p xamp_d1n} source {cmfb} {xamp_pp xamp_pn}} {
            if {$g ni $gates || ($d ni $drains && $s ni $drains)} { continue }
            dict lappend found $kind [list $name $model]
            if {$d in $drains && [dict get $found ${kind}_line] eq ""} {
                dict set found ${kind}_line [list $name $model $rest]
            }
        }
    }
    return $found
}

proc insert_control {path lines} {
    set text [bazis::read_text $path "no deck at $path"]
    set end [string last "\n.endc" $text]
    if {$end < 0} { error "the deck $path has no .endc" }
    set channel [open $path w]
    puts -nonewline $channel "[string range $text 0 $end]$lines[string range $text [expr {$end + 1}] end]"
    close $channel
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "the run printed no $name"
    }
    return $value
}

# CLOSED LOOP
# The differential load voltage per volt of residue gives two time
# constants: that of a single pole with the same -3 dB point, and that of a
# single pole with the same noise bandwidth, 1 / (4 tau). The extracted loop
# falls faster than one pole, so the two differ, and the noise takes the
# second.
proc closed_loop {path} {
    set rows {}
    foreach line [split [bazis::read_text $path "the AC run wrote no table"] "\n"] {
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]]} {
            error "the AC table has a line that does not parse: $line"
        }
        lappend rows [list [lindex $fields 0] [expr {hypot([lindex $fields 1], [lindex $fields 2])}]]
    }
    if {[llength $rows] < 10} { error "the AC table has [llength $rows] lines" }
    set low [lindex $rows 0 1]
    set edge ""
    set bandwidth 0.0
    set previous ""
    foreach row $rows {
        lassign $row frequency gain
        if {$previous ne ""} {
            lassign $previous f0 g0
            set bandwidth [expr {$bandwidth + 0.5 * ($frequency - $f0) * ($g0 * $g0 + $gain * $gain) / ($low * $low)}]
            if {$edge eq "" && $gain <= $low / sqrt(2)} {
                set fraction [expr {($g0 - $low / sqrt(2)) / ($g0 - $gain)}]
                set edge [expr {exp(log($f0) + $fraction * (log($frequency) - log($f0)))}]
            }
        }
        set previous $row
    }
    if {$edge eq ""} { error "the load voltage never falls 3 dB" }
    if {[lindex $previous 1] > 0.01 * $low} { error "the load voltage has not fallen to 1 % at the end of the AC run" }
    return [list [expr {1.0 / (4 * $bandwidth)}] [expr {1.0 / (2 * acos(-1) * $edge)}]]
}

# EXCESS NOISE FACTOR
# One finger of each kind at the operating point that the stage gives it,
# its drain current sensed into a noiseless transresistance: the thermal
# drain noise over 4 kT gm.
proc excess {work header found bias temperature} {
    set deck "* one finger of the pair and of the sources\n$header"
    set control ".control\nset num_threads=1\nop\n"
    foreach kind {pair source} {
        lassign [dict get $found ${kind}_line] name model rest
        lassign [dict get $bias $kind] vgs vds vbs
        # The operating point lists a PMOS device's voltages with the sign
        # of an NMOS, so they are turned round here.
        if {[string match *pfet* $model]} {
            lassign [list [expr {-$vgs}] [expr {-$vds}] [expr {-$vbs}]] vgs vds vbs
        }
        append deck "v${kind}_d ${kind}_d 0 $vds\nv${kind}_g ${kind}_g 0 $vgs ac 1\nv${kind}_b ${kind}_b 0 $vbs\n"
        append deck "v${kind}_sense ${kind}_d ${kind}_dd 0\nx${kind} ${kind}_dd ${kind}_g 0 ${kind}_b $model$rest\n"
        append deck "h${kind} ${kind}_out 0 v${kind}_sense 1\nr${kind} ${kind}_out 0 1e12\n"
        append control "let gm_$kind = @m.x${kind}.m${model}\[gm\]\n"
    }
    append control "noise v(pair_out, source_out) vpair_g lin 1 1e6 1e6 1\nsetplot noise1\n"
    foreach kind {pair source} {
        lassign [dict get $found ${kind}_line] name model
        append control "let density = onoise.m.x${kind}.m$model.id\necho density_$kind = \$&density\n"
    }
    append control "setplot op1\necho gm_pair = \$&gm_pair\necho gm_source = \$&gm_source\n"
    append deck "$control.endc\n.end\n"
    set channel [open [file join $work excess.sp] w]
    puts -nonewline $channel $deck
    close $channel
    catch {exec env -C $work ngspice -b excess.sp > [file join $work excess.log] 2>@1}
    set log [bazis::read_text [file join $work excess.log] "the finger run left no log"]
    bazis::ngspice::check_temperature $log $temperature
    set kt [expr {1.380649e-23 * ($temperature + 273.15)}]
    set result {}
    foreach kind {pair source} {
        set density [figure $log density_$kind]
        set gm [figure $log gm_$kind]
        dict set result $kind [expr {$density * $density / (4 * $kt * $gm)}]
        dict set result ${kind}_density [expr {$density * $density}]
    }
    return $result
}

# The thermal noise of the pair and the PMOS sources across the load
# capacitor, from the noise bench, against 2 kT F / (G^2 beta^2 gm tau) of a
# single-pole loop at its settling limit. gm is the pair's per side, and F
# adds the sources' excess factor in the ratio of their gm, each from one
# finger of its kind at the stage's own operating point. beta is the noise
# gain of one pair finger at 100 kHz, and tau comes from an AC run of the
# same deck.
test noise-hand-load {the thermal noise of the pair and its sources across the load against the hand formula} -body {
    if {![file readable [file join $source run.sp]]} { error "no noise run at $corner_name in $source" }
    file delete -force $work
    file mkdir [file dirname $work]
    file copy $source $work
    set found [fingers [file join $work cells.spice]]
    if {[llength [dict get $found pair]] != 18 || [llength [dict get $found source]] != 116} {
        error "found [llength [dict get $found pair]] pair and [llength [dict get $found source]] source fingers, where 18 and 116 are drawn"
    }
    foreach kind {pair source} {
        if {[dict get $found ${kind}_line] eq ""} { error "no $kind finger has its drain on the signal node" }
    }

    set lines "let thermal_sq = 0\n"
    foreach kind {pair source} {
        set sum "let gm_$kind = 0\n"
        foreach entry [dict get $found $kind] {
            lassign $entry name model
            append lines "let thermal_sq = thermal_sq + onoise_total.m.xstage.$name.m$model.id^2\n"
            append sum "let gm_$kind = gm_$kind + @m.xstage.$name.m$model\[gm\]\n"
        }
        append lines $sum "echo gm_$kind = \$&gm_$kind\n"
        lassign [dict get $found ${kind}_line] name model
        foreach quantity {vgs vds vbs} {
            append lines "let bias = @m.xstage.$name.m$model\[$quantity\]\necho ${kind}_$quantity = \$&bias\n"
        }
    }
    append lines "let thermal_uv = 1e6 * sqrt(thermal_sq) / 4\necho thermal_uv = \$&thermal_uv\n"
    lassign [dict get $found pair_line] name model
    append lines "setplot noise3\nlet low = frequency\[100\]\necho low_hz = \$&low\n"
    append lines "let transfer = onoise.m.xstage.$name.m$model.id\[100\]\necho pair_transfer = \$&transfer\n"
    append lines "ac dec 40 1e5 1e10\n"
    append lines "let load_d = v(load_p) - v(load_n)\nwrdata closed_loop.txt load_d\n"
    insert_control [file join $work run.sp] $lines
    catch {exec env -C $work ngspice -b run.sp > [file join $work run.log] 2> [file join $work run.err]}
    set log [bazis::read_text [file join $work run.log] "the repeated noise run left no log"]

    set spec [bazis::spec::read [file join $root signoff residue.limits.toml]]
    set temperature [dict get [bazis::spec::corner $spec $corner_name] temp]
    bazis::ngspice::check_temperature $log $temperature
    set bench [figure $log thermal_uv]
    set bias {}
    foreach kind {pair source} {
        dict set bias $kind [list [figure $log ${kind}_vgs] [figure $log ${kind}_vds] [figure $log ${kind}_vbs]]
    }
    set gm [expr {[figure $log gm_pair] / 2}]
    set gm_source [expr {abs([figure $log gm_source]) / 2}]
    lassign [closed_loop [file join $work closed_loop.txt]] tau tau_edge
    if {abs([figure $log low_hz] - 1e5) > 1} { error "the noise sweep does not pass 100 kHz at its 101st point" }

    set text [bazis::read_text [file join $work run.sp] "no deck in $work"]
    set header [string range $text [string first "\n" $text] [string first ".include cells.spice" $text]-1]
    set factors [excess $work $header $found $bias $temperature]
    set factor [expr {[dict get $factors pair] + [dict get $factors source] * $gm_source / $gm}]
    set beta [expr {sqrt([dict get $factors pair_density]) / ([figure $log pair_transfer] * $gm)}]

    set kt [expr {1.380649e-23 * ($temperature + 273.15)}]
    set hand [expr {1e6 * sqrt(2 * $kt * $factor / (16 * $beta * $beta * $gm * $tau))}]
    set ratio [expr {$bench / $hand}]
    puts [format "noise %s: pair and PMOS sources %.1f uV thermal across the load, %.1f uV by hand (F %.2f, pair %.2f, sources %.2f, beta %.4f, gm %.3f mS, tau %.3f ns, or %.3f ns from the -3 dB point), ratio %.3f" \
        $corner_name $bench $hand $factor [dict get $factors pair] [dict get $factors source] $beta [expr {1e3 * $gm}] [expr {1e9 * $tau}] [expr {1e9 * $tau_edge}] $ratio]
    expr {abs($ratio - 1) <= 0.1}
} -result 1

cleanupTests
