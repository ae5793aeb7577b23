namespace eval bazis::breakdown {
    # Groups of the stage's devices, by the first pattern that a device
    # name matches after m.xstage.
    variable groups {
        {xamp.xp1 xamp.xn1} "input pair"
        {xamp.xtail} "tail"
        {xamp.xp2 xamp.xn2} "NMOS cascodes"
        {xamp.xp3 xamp.xn3} "PMOS cascodes"
        {xamp.xp4 xamp.xn4} "PMOS sources"
        {xamp.xbn?.xsense xamp.xbn?.xref} "NMOS-cascode boosters, input pair"
        {xamp.xbn?.xtail} "NMOS-cascode boosters, tail"
        {xamp.xbn?.xsink_?} "NMOS-cascode boosters, folding sinks"
        {xamp.xbn?.xcasc_?} "NMOS-cascode boosters, cascodes"
        {xamp.xbn?.xload_? xamp.xbn?.xlcasc_?} "NMOS-cascode boosters, PMOS loads"
        {xamp.xbp?.xsense xamp.xbp?.xref} "PMOS-cascode boosters, input pair"
        {xamp.xbp?.xtail} "PMOS-cascode boosters, tail"
        {xamp.xbp?.xsource_?} "PMOS-cascode boosters, folding sources"
        {xamp.xbp?.xcasc_?} "PMOS-cascode boosters, cascodes"
        {xamp.xbp?.xload_? xamp.xbp?.xlcasc_?} "PMOS-cascode boosters, NMOS loads"
        {xamp.xclamp_*} "booster clamps"
        {xamp.xs? xamp.xs?.*} "CMFB switches"
        {xamp.xcm_*} "CMFB reference"
        {xamp.*} "bias, replica and references"
        {xbank.*} "bank switches"
        {xgates.*} "gating"
    }
    # Parts of one device's noise that ngspice lists under its name
    variable parts {1overf id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs}
    variable gain 4
}

# DECK
# The noise deck of a run on the schematic, with its control block replaced
# by the operating point and the noise analysis across the load capacitor,
# and a listing of every generator's share of the integrated output noise.
proc bazis::breakdown::deck {source} {
    set text [bazis::read_text $source "breakdown: no noise deck at $source"]
    set start [string first "\n.control" $text]
    if {$start < 0} {
        error "breakdown: $source has no control block"
    }
    set end [string first "\n.endc" $text $start]
    if {$end < 0} {
        error "breakdown: the control block of $source has no end"
    }
    set control [string range $text $start $end]
    if {![regexp {\nnoise v\(load_p, load_n\) (\S+) (.*?)\n} $control -> source_name sweep]} {
        error "breakdown: $source runs no noise analysis across the load capacitor"
    }
    return [bazis::ngspice::with_control $text [list "op" "noise v(load_p, load_n) $source_name $sweep" "setplot noise2" \
        "echo bazis listing" "print all" "echo bazis done"] $source]
}

# LISTING
# The integrated output noise in V and each device's share, without the
# parts that ngspice lists under the device as well.
proc bazis::breakdown::parse {text} {
    variable parts
    set total ""
    set devices {}
    set inside 0
    set done 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "bazis listing"} { set inside 1; continue }
        if {$line eq "bazis done"} { set done 1; break }
        if {!$inside} { continue }
        if {![regexp {^onoise_total(\.(\S+))?\s*=\s*(\S+)$} $line -> suffix name value]} { continue }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || $value < 0} {
            error "breakdown: onoise_total$suffix is '$value'"
        }
        if {$name eq ""} {
            set total $value
            continue
        }
        if {[lindex [split $name .] end] in $parts} { continue }
        dict set devices $name $value
    }
    if {!$done} {
        error "breakdown: the listing ends before its last line"
    }
    if {$total eq ""} {
        error "breakdown: the listing has no onoise_total"
    }
    if {![dict size $devices]} {
        error "breakdown: the listing names no device"
    }
    return [dict create total $total devices $devices]
}

# GROUPS
# Power of each group in V^2 at the output. A device that no group takes
# fails, and the groups must add up to the total within 0.1 %.
proc bazis::breakdown::group {listing} {
    variable groups
    set powers {}
    foreach {patterns name} $groups { dict set powers $name 0.0 }
    dict for {device value} [dict get $listing devices] {
        if {![regexp {^m\.xstage\.(.*?)\.msky130_fd_pr__} $device -> instance]} {
            error "breakdown: the device $device is no transistor of the stage"
        }
        set found ""
        foreach {patterns name} $groups {
            foreach pattern $patterns {
                if {[string match $pattern $instance]} { set found $name; break }
            }
            if {$found ne ""} { break }
        }
        if {$found eq ""} {
            error "breakdown: no group takes $instance"
        }
        dict set powers $found [expr {[dict get $powers $found] + $value * $value}]
    }
    set sum 0.0
    dict for {name power} $powers { set sum [expr {$sum + $power}] }
    set total [expr {[dict get $listing total] ** 2}]
    if {$total <= 0 || abs($sum - $total) > 1e-3 * $total} {
        error [format "breakdown: the devices add up to %.4g V^2 where the total is %.4g V^2" $sum $total]
    }
    return $powers
}

# Each group as an input-referred rms voltage in uV and its share of the
# power, largest first.
proc bazis::breakdown::table {powers total} {
    variable gain
    set rows {}
    dict for {name power} $powers {
        lappend rows [list $name [expr {1e6 * sqrt($power) / $gain}] [expr {100.0 * $power / ($total ** 2)}]]
    }
    return [lsort -real -decreasing -index 1 $rows]
}

# COMMAND LINE
proc bazis::breakdown::command {arguments} {
    variable gain
    set root $::bazis::root
    set options [dict create run [file join $root build signoff residue.sim.noise spec noise] \
        work [file join $root build breakdown] spec [file join $root signoff residue.limits.toml]]
    foreach {option value} $arguments {
        if {![regexp {^--(run|work|spec)$} $option -> key] || $value eq ""} {
            error "breakdown: '$option' is not an option with a value (--run, --work, --spec)"
        }
        dict set options $key $value
    }
    set spec [bazis::spec::read [dict get $options spec]]
    set results {}
    dict for {corner text} [bazis::ngspice::repeat_corners $spec [dict get $options run] [dict get $options work] \
            breakdown bazis::breakdown::deck breakdown noise] {
        set listing [parse $text]
        dict set results $corner [dict create total [dict get $listing total] powers [group $listing]]
    }
    set names [lmap row [table [dict get $results [lindex [dict keys $results] 0] powers] \
        [dict get $results [lindex [dict keys $results] 0] total]] {lindex $row 0}]
    set lines [list "| group | [join [dict keys $results] { | }] |" "|---|[string repeat ---| [dict size $results]]"]
    foreach name $names {
        set cells {}
        dict for {corner result} $results {
            set power [dict get $result powers $name]
            lappend cells [format "%.1f (%.0f %%)" [expr {1e6 * sqrt($power) / $gain}] \
                [expr {100.0 * $power / ([dict get $result total] ** 2)}]]
        }
        lappend lines "| $name | [join $cells { | }] |"
    }
    lappend lines "| total | [join [lmap corner [dict keys $results] {format %.1f [expr {1e6 * [dict get $results $corner total] / $gain}]}] { | }] |"
    puts [join $lines "\n"]
    return $results
}
