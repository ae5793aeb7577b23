namespace eval bazis::boosters {
    # The booster of each kind on side p, and the device of each part in
    # its output branch
    variable instances {
        booster_n {instance xbnp input xsense fold xsink_b cascode xcasc_b load xload_b upper xlcasc_b}
        booster_p {instance xbpp input xsense fold xsource_b cascode xcasc_b load xload_b upper xlcasc_b}
    }
    variable parts {input fold cascode load upper}
    # Level of the output that the boosters of side p hold, outn, and the
    # differential target of the openloop deck that puts it there
    variable levels {middle 0 low 0.6 high -0.6}
    variable header "corner\tlevel\tbooster\tpart\tvds_V\tvsb_V\tcurrent_uA"
    variable tolerance {vds 0.005 current 0.03}
    variable points {}
}

# OPERATING POINTS
# The openloop deck of a sign-off run on the schematic, with its control
# block replaced by an .op at each level of outn and a listing of every
# device.
proc bazis::boosters::deck {source} {
    variable levels
    return [bazis::headroom::listing_deck $source $levels {vds id vbs} boosters]
}

# VDS and drain current in magnitude of each part at each level, from a
# device listing.
proc bazis::boosters::from_listing {listing} {
    variable levels
    set result {}
    foreach level [dict keys $levels] {
        if {![dict exists $listing $level]} {
            error "boosters: the listing has no case $level"
        }
        dict set result $level [level_points [dict get $listing $level]]
    }
    return $result
}

proc bazis::boosters::level_points {devices} {
    variable instances
    variable parts
    set result {}
    dict for {kind entry} $instances {
        foreach part $parts {
            # ngspice cuts the names of the listing, at times right after
            # the instance of the part.
            set stem "m.xamp.[dict get $entry instance].[dict get $entry $part]"
            set found ""
            dict for {name values} $devices {
                if {$name eq $stem || [string first $stem. $name] == 0} { set found $values; break }
            }
            foreach parameter {vds id vbs} {
                if {$found eq "" || ![dict exists $found $parameter]} {
                    error "boosters: the listing has no $parameter of $stem"
                }
            }
            dict set result $kind $part [dict create vds [expr {abs([dict get $found vds])}] \
                vsb [expr {abs([dict get $found vbs])}] current [expr {abs([dict get $found id]) * 1e6}]]
        }
    }
    return $result
}

# TABLE FILE
proc bazis::boosters::read {path corners} {
    variable header
    variable instances
    variable parts
    variable levels
    set result {}
    foreach row [bazis::read_rows $path $header boosters "boosters: no booster operating points at $path"] {
        lassign $row number fields
        lassign $fields corner level kind part vds vsb current
        if {![dict exists $levels $level] || ![dict exists $instances $kind] || $part ni $parts} {
            error "boosters: $path line $number names no level and booster part: $level $kind $part"
        }
        foreach {name value} [list vds $vds vsb $vsb current $current] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || $value < 0
                    || ($name ne "vsb" && $value == 0)} {
                error "boosters: $path line $number gives $name '$value', not a positive number"
            }
        }
        if {[dict exists $result $corner $level $kind $part]} {
            error "boosters: $path gives $corner $level $kind $part twice"
        }
        dict set result $corner $level $kind $part [dict create vds $vds vsb $vsb current $current]
    }
    foreach corner $corners {
        foreach level [dict keys $levels] {
            foreach kind [dict keys $instances] {
                foreach part $parts {
                    if {![dict exists $result $corner $level $kind $part]} {
                        error "boosters: $path has no $kind $part at $corner with outn $level"
                    }
                }
            }
        }
    }
    return $result
}

proc bazis::boosters::write {path points source} {
    variable header
    set lines [list "# written by bin/bazis boosters from the openloop runs on the schematic in $source" \
        "# VDS, VSB and drain current in magnitude of the output branch of each booster on side p, with outn at vocm and 0.3 V below and above it"]
    lappend lines $header
    dict for {corner levels} $points {
        dict for {level kinds} $levels {
            dict for {kind parts} $kinds {
                dict for {part values} $parts {
                    lappend lines [join [list $corner $level $kind $part [format %.4f [dict get $values vds]] \
                        [format %.4f [dict get $values vsb]] [format %.4f [dict get $values current]]] "\t"]
                }
            }
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# The points of one corner for the model, read once from the committed table.
proc bazis::boosters::at {corner level kind part} {
    variable points
    if {![dict size $points]} {
        set points [read [file join $::bazis::root sizing booster_points.tsv] {}]
    }
    if {![dict exists $points $corner $level $kind $part]} {
        error "boosters: sizing/booster_points.tsv has no $kind $part at $corner with outn $level"
    }
    return [dict get $points $corner $level $kind $part]
}

# COMMITTED AGAINST A RUN
# The largest change of VDS or VSB in V and the largest current change over
# the committed current, each with its place.
proc bazis::boosters::compare {committed fresh} {
    set result [dict create vds 0.0 vds_at "" current 0.0 current_at ""]
    dict for {corner levels} $fresh {
        dict for {level kinds} $levels {
            dict for {kind parts} $kinds {
                dict for {part values} $parts {
                    set place "$corner $level $kind $part"
                    if {![dict exists $committed $corner $level $kind $part]} {
                        error "boosters: the committed points have no $place"
                    }
                    set old [dict get $committed $corner $level $kind $part]
                    set vds [expr {[dict get $values vds] - [dict get $old vds]}]
                    set vsb [expr {[dict get $values vsb] - [dict get $old vsb]}]
                    if {abs($vsb) > abs($vds)} { set vds $vsb }
                    set current [expr {([dict get $values current] - [dict get $old current]) / double([dict get $old current])}]
                    if {[dict get $result vds_at] eq "" || abs($vds) > abs([dict get $result vds])} {
                        dict set result vds $vds
                        dict set result vds_at $place
                    }
                    if {[dict get $result current_at] eq "" || abs($current) > abs([dict get $result current])} {
                        dict set result current $current
                        dict set result current_at $place
                    }
                }
            }
        }
    }
    return $result
}

# The message of a comparison, which fails past 5 mV of VDS or VSB or 3 %
# of current.
proc bazis::boosters::judge {result} {
    variable tolerance
    set message [format "bazis boosters: VDS or VSB moved by %+.1f mV at %s and the current by %+.1f %% at %s" \
        [expr {1000 * [dict get $result vds]}] [dict get $result vds_at] \
        [expr {100 * [dict get $result current]}] [dict get $result current_at]]
    if {abs([dict get $result vds]) > [dict get $tolerance vds] || abs([dict get $result current]) > [dict get $tolerance current]} {
        error "$message, past [expr {1000 * [dict get $tolerance vds]}] mV or [expr {100 * [dict get $tolerance current]}] %; run make boosters"
    }
    return $message
}

# COMMAND LINE
proc bazis::boosters::command {arguments} {
    set root $::bazis::root
    set options [dict create run [file join $root build signoff residue.sim.openloop spec openloop] \
        work [file join $root build boosters] out [file join $root sizing booster_points.tsv] \
        spec [file join $root signoff residue.limits.toml] check 0]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option eq "--check"} {
            dict set options check 1
            continue
        }
        if {![regexp {^--(run|work|out|spec)$} $option -> key] || ![llength $arguments]} {
            error "boosters: '$option' is not an option (--run DIR, --work DIR, --out FILE, --spec FILE, --check)"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    set spec [bazis::spec::read [dict get $options spec]]
    set fresh {}
    dict for {corner text} [bazis::ngspice::repeat_corners $spec [dict get $options run] [dict get $options work] \
            boosters bazis::boosters::deck boosters openloop] {
        dict set fresh $corner [from_listing [bazis::headroom::parse $text {vds id vbs}]]
    }
    if {[dict get $options check]} {
        puts [judge [compare [read [dict get $options out] [dict keys $fresh]] $fresh]]
        return
    }
    write [dict get $options out] $fresh [string map [list $root/ ""] [file normalize [dict get $options run]]]
    puts "bazis boosters: wrote [dict get $options out]"
}
