namespace eval bazis::size {
    # Densities of the roles besides the pair, as gm/ID at tt at the role's
    # level in the middle of the swing: L, VDS, VSB, gm/ID. The cascodes run
    # light, because at each end of the swing one of them has 0.1 V or less
    # and the common-mode loop leaves the gain to that side.
    variable rules {
        ncasc {0.35 0.49 0.33 17}
        pcasc {0.35 0.415 0.15 13}
        psrc {0.5 0.165 0 13}
    }

    # Search ranges: tail units of iref, gm/ID of the pair at tt, and the
    # widths of the plate and output switches over those of the bank.
    variable tails {20 40}
    variable pair_gm_id {13 14 15 16 17 18}
    variable plate_scales {1 1.5 2 3 4}
    variable output_scales {1 1.5 2 3}

    # MIM units of the CMFB in fF, the least of which keeps the common-mode
    # loop at 40 dB or more at every corner
    variable cmfb_units {25 50 75 100}
    variable common_loop 40

    # Lengths tried for the cascodes and the PMOS sources once the currents
    # are found. The smallest gate area that keeps 3 dB over the gain row at
    # every corner wins, because the gain model reads a few dB off and longer
    # devices load the output and the boosted nodes.
    variable lengths {ncasc {0.25 0.35 0.5} pcasc {0.35 0.5} psrc {0.5 0.75}}
    variable length_margin 3.0

    # The gating takes the budget of its own row, gating_current, off the
    # current row, so the amplifier is sized for what the gating leaves.
    variable gating_row gating_current
    variable gating_budget ""
}

proc bazis::size::read_gating_budget {path} {
    variable gating_row
    set spec [bazis::spec::read $path 0]
    foreach row [dict get $spec rows] {
        if {[dict get $row name] ne $gating_row} { continue }
        if {![dict exists $row max]} {
            error "size: the row $gating_row of $path has no max"
        }
        return [dict get $row max]
    }
    error "size: $path has no row $gating_row, the budget of the gating's current"
}

# LIMITS
# The rows of the specification that the amplifier model can predict.
proc bazis::size::limits {spec} {
    set wanted {gain min settling max noise max current max}
    set limits {}
    foreach row [dict get $spec rows] {
        set name [dict get $row name]
        if {![dict exists $wanted $name]} { continue }
        set bound [dict get $wanted $name]
        if {![dict exists $row $bound]} {
            error "size: the row $name has no $bound"
        }
        dict set limits $name [dict get $row $bound]
    }
    foreach name [dict keys $wanted] {
        if {![dict exists $limits $name]} {
            error "size: the specification has no row $name"
        }
    }
    return $limits
}

# SIZES OF A CANDIDATE
proc bazis::size::candidate {tail gm_id plate output {cmfb 50} {lengths {}}} {
    variable rules
    set side [expr {$tail * 5.0}]
    set sizes [dict create tail [dict create m $tail] plate [dict create scale $plate] output [dict create scale $output] \
        cmfb [dict create unit_fF $cmfb]]
    set table [bazis::amplifier::table nfet_01v8_lvt tt]
    set row [bazis::gmid::lookup $table L 0.15 VDS 0.15 VSB 0.18 gm/ID $gm_id]
    dict set sizes pair [dict create m [fingers $side 3 [dict get $row ID/W]] gm_id $gm_id]
    dict for {role rule} $rules {
        lassign $rule length vds vsb target
        if {[dict exists $lengths $role]} { set length [dict get $lengths $role] }
        set device [dict get $bazis::amplifier::roles $role device]
        set width [dict get $bazis::amplifier::roles $role w]
        set row [bazis::gmid::lookup [bazis::amplifier::table $device tt] L $length VDS $vds VSB $vsb gm/ID $target]
        dict set sizes $role [dict create m [fingers $side $width [dict get $row ID/W]] gm_id $target l $length]
    }
    return $sizes
}

proc bazis::size::fingers {current width density} {
    return [expr {max(1, int(round($current / ($width * $density))))}]
}

# CHECK AT EVERY CORNER
proc bazis::size::evaluate {spec sizes parasitics limits} {
    variable gating_budget
    if {![string is double -strict $gating_budget]} {
        error "size: no budget for the gating's current"
    }
    set figures {}
    set failures {}
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        if {[catch {bazis::amplifier::corner $corner $sizes $parasitics $gating_budget} result]} {
            lappend failures [list model $name $result]
            continue
        }
        dict set figures $name $result
    }
    return [list $figures [concat $failures [misses $figures $limits]]]
}

# Rows that the figures of each corner miss, each with its figure and limit,
# and cascode gates beyond the reach of their boosters.
proc bazis::size::misses {figures limits} {
    set misses {}
    set range $bazis::amplifier::booster_range
    dict for {name result} $figures {
        if {[dict exists $result gate_n] && [dict get $result gate_n] > [dict get $range top]} {
            lappend misses [list booster $name [format "NMOS cascode gate %.3f V above the booster's %s V" \
                [dict get $result gate_n] [dict get $range top]]]
        }
        if {[dict exists $result gate_p] && [dict get $result gate_p] < [dict get $range bottom]} {
            lappend misses [list booster $name [format "PMOS cascode gate %.3f V below the booster's %s V" \
                [dict get $result gate_p] [dict get $range bottom]]]
        }
        foreach {row sense unit format} {gain min dB %.2f settling max % %.3f noise max uV %.1f current max uA %.0f} {
            if {![dict exists $result $row] || ![string is double -strict [dict get $result $row]]} {
                error "size: the figures of $name have no $row"
            }
            set value [dict get $result $row]
            set limit [dict get $limits $row]
            if {($sense eq "min" && $value < $limit) || ($sense eq "max" && $value > $limit)} {
                lappend misses [list $row $name "[format $format $value] $unit against $limit $unit"]
            }
        }
    }
    return $misses
}

proc bazis::size::common_met {figures} {
    variable common_loop
    dict for {corner result} $figures {
        if {[dict get $result common_loop] < $common_loop} { return 0 }
    }
    return [dict size $figures]
}

# How far the worst figure of a candidate lies past its limit, for ranking
# the candidates that miss.
proc bazis::size::shortfall {figures limits} {
    set worst 0.0
    dict for {corner result} $figures {
        set gain [expr {([dict get $limits gain] - [dict get $result gain]) / 20.0}]
        set settling [expr {log10(max(1e-12, [dict get $result settling]) / [dict get $limits settling])}]
        set noise [expr {[dict get $result noise] / [dict get $limits noise] - 1}]
        set current [expr {[dict get $result current] / [dict get $limits current] - 1}]
        set worst [expr {max($worst, $gain, $settling, $noise, $current)}]
    }
    return $worst
}

# SEARCH
# For each pair density and switch width the least tail that meets every
# row at every corner. The least current wins, then the narrowest switches.
proc bazis::size::search {spec parasitics} {
    variable tails
    variable pair_gm_id
    variable plate_scales
    variable output_scales
    variable cmfb_units
    set limits [limits $spec]
    set best ""
    set nearest ""
    lassign $tails first last
    foreach gm_id $pair_gm_id {
        foreach plate $plate_scales {
            foreach output $output_scales {
                for {set tail $first} {$tail <= $last} {incr tail} {
                    foreach cmfb $cmfb_units {
                        set sizes [candidate $tail $gm_id $plate $output $cmfb]
                        lassign [evaluate $spec $sizes $parasitics $limits] figures misses
                        if {[common_met $figures]} { break }
                    }
                    if {![llength $misses]} {
                        set current [bazis::amplifier::current $sizes]
                        set width [expr {$plate + $output}]
                        if {$best eq "" || $current < [dict get $best current]
                                || ($current == [dict get $best current] && $width < [dict get $best width])} {
                            set best [dict create sizes $sizes figures $figures current $current width $width]
                        }
                        break
                    }
                    if {[llength [lsearch -all -index 0 $misses model]]} { continue }
                    set score [shortfall $figures $limits]
                    if {$nearest eq "" || $score < [dict get $nearest score]} {
                        set nearest [dict create sizes $sizes figures $figures misses $misses score $score]
                    }
                }
            }
        }
    }
    if {$best ne ""} {
        return [refine $spec $parasitics $limits $best]
    }
    if {$nearest eq ""} {
        error "size: the model could not evaluate any candidate"
    }
    return [dict create met 0 sizes [dict get $nearest sizes] figures [dict get $nearest figures] misses [dict get $nearest misses]]
}

# BRIDGE
# C_b in whole units and C_d for a = G/2^5 on the side with the larger X,
# with the least C_b + C_d, which loads the DAC2 and takes the area. The
# least C_b alone can ask for a C_d of many units near its bound.
# C_X is the effective one that gives the extracted network's attenuation in
# the closed form with the drawn C_b, C_d and C_Y, so it carries the direct
# couplings of X and Y to the DAC2 nets.
proc bazis::size::effective_x {bridge dac y attenuation} {
    foreach {name value} [list C_b $bridge C_d $dac attenuation $attenuation] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || $value <= 0.0} {
            error "size: $name '$value' is not a positive number"
        }
    }
    if {![string is double -strict $y] || [string match -nocase *nan* $y] || $y < 0.0} {
        error "size: C_Y '$y' is not a number of zero or more"
    }
    set x [expr {$bridge * ($dac / $attenuation - $dac - $y) / ($bridge + $dac + $y)}]
    if {$x <= 0.0} {
        error "size: an attenuation of $attenuation leaves no positive C_X"
    }
    return $x
}

proc bazis::size::bridge {parasitics} {
    set target [dict get [bazis::budget::gain [dict get $bazis::amplifier::stage gain]] attenuation]
    set unit [expr {[dict get $parasitics mim p c_n1] / 4.0}]
    set x 0.0
    set y 0.0
    foreach side {p n} {
        set side_y [dict get $parasitics node $side y parasitic_fF]
        set side_x [effective_x [dict get $parasitics mim $side c_b] [dict get $parasitics mim $side c_d] \
            $side_y [dict get $parasitics bridge $side]]
        if {$side_x > $x} {
            set x $side_x
            set y $side_y
        }
    }
    set units ""
    set dac ""
    set most 8
    for {set trial [bazis::budget::bridge_units $target $unit $x]} {$trial <= $most} {incr trial} {
        set trial_dac [bazis::budget::bridge_dac $target $trial $unit $x $y]
        if {$units eq "" || $trial * $unit + $trial_dac < $units * $unit + $dac} {
            set units $trial
            set dac $trial_dac
        }
    }
    if {$units eq ""} {
        error "size: C_X of [format %.1f $x] fF needs more than $most units of C_b"
    }
    return [dict create units $units dac_fF [format %.1f $dac] x_fF [format %.1f $x] y_fF [format %.1f $y]]
}

# LENGTHS
# The found candidate again with every combination of lengths, each role
# resized to its gm/ID at that length.
proc bazis::size::refine {spec parasitics limits best} {
    variable lengths
    variable length_margin
    set sizes [dict get $best sizes]
    set kept [dict create sizes $sizes figures [dict get $best figures] margin [margin [dict get $best figures] $limits] \
        area [gate_area $sizes]]
    set combinations {{}}
    dict for {role options} $lengths {
        set next {}
        foreach combination $combinations {
            foreach length $options { lappend next [dict merge $combination [dict create $role $length]] }
        }
        set combinations $next
    }
    foreach combination $combinations {
        set trial [candidate [dict get $sizes tail m] [dict get $sizes pair gm_id] [dict get $sizes plate scale] \
            [dict get $sizes output scale] [dict get $sizes cmfb unit_fF] $combination]
        lassign [evaluate $spec $trial $parasitics $limits] figures misses
        if {[llength $misses] || ![common_met $figures]} { continue }
        set value [margin $figures $limits]
        set area [gate_area $trial]
        set enough [expr {$value >= $length_margin}]
        set kept_enough [expr {[dict get $kept margin] >= $length_margin}]
        if {($enough && (!$kept_enough || $area < [dict get $kept area]))
                || (!$enough && !$kept_enough && $value > [dict get $kept margin])} {
            set kept [dict create sizes $trial figures $figures margin $value area $area]
        }
    }
    return [dict create met 1 sizes [dict get $kept sizes] figures [dict get $kept figures] misses {}]
}

proc bazis::size::gate_area {sizes} {
    set area 0.0
    foreach role {ncasc pcasc psrc} {
        set width [dict get $bazis::amplifier::roles $role w]
        set length [expr {[dict exists $sizes $role l] ? [dict get $sizes $role l] : [dict get $bazis::amplifier::roles $role l]}]
        set area [expr {$area + $width * $length * [dict get $sizes $role m]}]
    }
    return $area
}

proc bazis::size::margin {figures limits} {
    set least ""
    dict for {corner result} $figures {
        set value [expr {[dict get $result gain] - [dict get $limits gain]}]
        if {$least eq "" || $value < $least} { set least $value }
    }
    return $least
}

# REPORT
proc bazis::size::report {result} {
    set sizes [dict get $result sizes]
    set lines {}
    lappend lines "| role | fingers | L (um) | gm/ID at tt |" "|---|---|---|---|"
    foreach role {tail pair ncasc pcasc psrc} {
        set entry [dict get $sizes $role]
        set length [expr {[dict exists $entry l] ? [dict get $entry l] : [dict get $bazis::amplifier::roles $role l]}]
        lappend lines "| $role | [dict get $entry m] | $length | [expr {[dict exists $entry gm_id] ? [dict get $entry gm_id] : "-"}] |"
    }
    lappend lines "" "Plate switch [dict get $sizes plate scale] and output switch [dict get $sizes output scale] times the bank's widths,\
        and CMFB capacitors of [dict get $sizes cmfb unit_fF] fF."
    lappend lines "The current holds the amplifier and the [format %g $bazis::size::gating_budget] uA that the row\
        $bazis::size::gating_row allows the gating."
    set bridge [dict get $sizes bridge]
    lappend lines "Bridge C_b of [dict get $bridge units] units and C_d of [dict get $bridge dac_fF] fF for a = 1/8,\
        with C_X = [dict get $bridge x_fF] fF and C_Y = [dict get $bridge y_fF] fF from the extracted bank." ""
    lappend lines "| corner | gain (dB) | settling (%) | noise (uV) | current (uA) | current margin (uA) | beta | C_L,eff (fF) | unity (MHz) | switch pole (MHz) | plate switch (ohm) | output switch (ohm) | CM loop (dB) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set pi [expr {acos(-1)}]
    dict for {corner figures} [dict get $result figures] {
        lappend lines [format "| %s | %.1f | %.3f | %.1f | %.0f | %.0f | %.3f | %.0f | %.0f | %.0f | %.0f | %.0f | %.1f |" $corner \
            [dict get $figures gain] [dict get $figures settling] [dict get $figures noise] [dict get $figures current] \
            [expr {[dict get $result current_limit] - [dict get $figures current]}] [dict get $figures beta] [expr {[dict get $figures load] * 1e15}] \
            [expr {[dict get $figures unity] / 2 / $pi / 1e6}] [expr {[dict get $figures pole] / 2 / $pi / 1e6}] \
            [dict get $figures plate] [dict get $figures output] [dict get $figures common_loop]]
    }
    if {![dict get $result met]} {
        lappend lines "" "Not met by any candidate. The nearest one misses"
        foreach miss [dict get $result misses] {
            lassign $miss row corner text
            lappend lines "- $row at $corner, $text"
        }
        set figures [lindex [dict values [dict get $result figures]] 0]
        set parts [lsort -real -decreasing -stride 2 -index 1 [dict get $figures parts]]
        lappend lines "" "The largest parts of the load are [lindex $parts 0] ([format %.0f [expr {[lindex $parts 1] * 1e15}]] fF)\
            and [lindex $parts 2] ([format %.0f [expr {[lindex $parts 3] * 1e15}]] fF)."
    }
    return [join $lines "\n"]
}

proc bazis::size::write {path result} {
    set channel [open $path.part w]
    puts $channel "# written by bin/bazis size from the gm/ID tables and sizing/bank_parasitics.tsv;\
        [expr {[dict get $result met] ? "every row met" : "not met, the nearest candidate"}]"
    puts $channel "set sizes [list [dict get $result sizes]]"
    close $channel
    file rename -force $path.part $path
}

proc bazis::size::command {arguments} {
    variable gating_budget
    set root $::bazis::root
    set options [dict create spec [file join $root signoff residue.limits.toml] project [file join $root signoff residue.toml] \
        parasitics [file join $root sizing bank_parasitics.tsv] out [file join $root sizing residue_stage.tcl] kit ""]
    foreach {option value} $arguments {
        if {![regexp {^--(spec|project|parasitics|out|kit)$} $option -> key] || $value eq ""} {
            error "size: '$option' is not an option with a value (--spec, --project, --parasitics, --out, --kit)"
        }
        dict set options $key $value
    }
    set spec [bazis::spec::read [dict get $options spec]]
    set gating_budget [read_gating_budget [dict get $options project]]
    set kit [expr {[dict get $options kit] eq "" ? [dict get $spec kit] : [dict get $options kit]}]
    bazis::gmid::models $kit
    set parasitics [bazis::parasitics::read [dict get $options parasitics]]
    set result [search $spec $parasitics]
    dict set result sizes bridge [bridge $parasitics]
    dict set result current_limit [dict get [limits $spec] current]
    puts [report $result]
    write [dict get $options out] $result
    if {![dict get $result met]} {
        error "size: no candidate meets every row at every corner"
    }
}
