namespace eval bazis::headroom {
    # Devices of the main branch in the openloop bench, and whether a booster
    # holds them
    variable devices {
        xtail {tail unboosted} xp1 {pair unboosted} xn1 {pair unboosted}
        xp4 {psrc unboosted} xn4 {psrc unboosted}
        xp2 {ncasc boosted} xn2 {ncasc boosted} xp3 {pcasc boosted} xn3 {pcasc boosted}
    }
    variable margin 0.010
    variable targets {plus 0.6 minus -0.6}
}

# DECK
# The openloop deck of a sign-off run, with its control block replaced by an
# .op at each differential target and a listing of every device.
proc bazis::headroom::listing_deck {source targets parameters who} {
    set text [bazis::read_text $source "$who: no openloop deck at $source"]
    set lines {}
    dict for {name target} $targets {
        lappend lines "alter vtarget dc=$target" "op" "echo bazis case $name" "show m : [join $parameters]"
    }
    lappend lines "echo bazis done"
    return [bazis::ngspice::with_control $text $lines $source]
}

proc bazis::headroom::deck {source} {
    variable targets
    return [listing_deck $source $targets {vds vdsat} headroom]
}

# LISTING
# Reads ngspice's device listings: a device line names up to three devices,
# and each parameter line gives their values in the same order.
proc bazis::headroom::parse {text {parameters {vds vdsat}}} {
    set result {}
    set case ""
    set names {}
    set done 0
    foreach line [split $text "\n"] {
        if {[regexp {^bazis case (\w+)$} $line -> case]} { continue }
        if {$line eq "bazis done"} { set done 1; continue }
        if {[regexp {^\s+device\s+(.*)$} $line -> rest]} {
            set names [regexp -all -inline {\S+} $rest]
            continue
        }
        if {[regexp {^\s+(\w+)\s+(.*)$} $line -> parameter rest] && $parameter in $parameters} {
            if {$case eq "" || ![llength $names]} {
                error "headroom: a $parameter line outside any case or device"
            }
            set values [regexp -all -inline {\S+} $rest]
            if {[llength $values] != [llength $names]} {
                error "headroom: $parameter has [llength $values] values for [llength $names] devices"
            }
            foreach name $names value $values {
                if {![string is double -strict $value]} {
                    error "headroom: $parameter of $name is '$value'"
                }
                dict set result $case $name $parameter $value
            }
        }
    }
    if {!$done} {
        error "headroom: the listing ends before the last case"
    }
    return $result
}

# Margins of the main devices, VDS - VDSAT in magnitude, for each case.
# Device names are cut by ngspice, so a device is found by the start of its
# name.
proc bazis::headroom::margins {listing} {
    variable devices
    variable targets
    set margins {}
    foreach case [dict keys $targets] {
        if {![dict exists $listing $case]} {
            error "headroom: the listing has no case $case"
        }
        dict for {device role} $devices {
            set found ""
            dict for {name values} [dict get $listing $case] {
                if {[string match "m.xamp.$device.m*" $name]} { set found $values; break }
            }
            if {$found eq "" || ![dict exists $found vds] || ![dict exists $found vdsat]} {
                error "headroom: the listing of case $case has no vds and vdsat of $device"
            }
            dict set margins $case $device [expr {abs([dict get $found vds]) - abs([dict get $found vdsat])}]
        }
    }
    return $margins
}

# The least margin of each device over both ends of the swing, and the
# unboosted devices that keep less than the margin.
proc bazis::headroom::judge {margins} {
    variable devices
    variable margin
    set least {}
    set misses {}
    dict for {case values} $margins {
        dict for {device value} $values {
            if {![dict exists $least $device] || $value < [dict get $least $device]} {
                dict set least $device $value
            }
        }
    }
    dict for {device value} $least {
        lassign [dict get $devices $device] role kind
        if {$kind eq "unboosted" && $value < $margin} {
            lappend misses "$device ($role) keeps [format %.1f [expr {$value * 1000}]] mV"
        }
    }
    return [list $least $misses]
}

proc bazis::headroom::command {arguments} {
    set root $::bazis::root
    set options [dict create run [file join $root build signoff residue spec openloop] work [file join $root build headroom] \
        spec [file join $root signoff residue.limits.toml]]
    foreach {option value} $arguments {
        if {![regexp {^--(run|work|spec)$} $option -> key] || $value eq ""} {
            error "headroom: '$option' is not an option with a value (--run, --work, --spec)"
        }
        dict set options $key $value
    }
    set spec [bazis::spec::read [dict get $options spec]]
    set corners [lsort [glob -nocomplain -type d -directory [dict get $options run] *]]
    if {![llength $corners]} {
        error "headroom: no openloop runs in [dict get $options run]"
    }
    variable devices
    set lines [list "| corner | [join [dict keys $devices] { | }] |" "|---|[string repeat ---| [dict size $devices]]"]
    set failed {}
    foreach folder $corners {
        set corner [file tail $folder]
        set text [bazis::ngspice::repeat $folder [file join [dict get $options work] $corner] headroom \
            [deck [file join $folder run.sp]] [dict get [bazis::spec::corner $spec $corner] temp]]
        lassign [judge [margins [parse $text]]] least misses
        lappend lines "| $corner | [join [lmap device [dict keys $devices] {format %.0f [expr {[dict get $least $device] * 1000}]}] { | }] |"
        foreach miss $misses { lappend failed "$corner: $miss" }
    }
    puts [join $lines "\n"]
    if {[llength $failed]} {
        error "headroom: unboosted devices under 10 mV: [join $failed {; }]"
    }
}
