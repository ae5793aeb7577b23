namespace eval bazis::gating {
    variable row gating_current
    variable header "corner\tcurrent_uA"
    variable tolerance 0.05
}

# MEASURED CURRENT
# The supply current of the gating and its boosters, as the gating_current
# row reads it on the extracted gates, for each corner. The prediction of the
# stage's current adds it to the amplifier, because the model does not count
# the gating's edges and wiring.
proc bazis::gating::from_values {values corners} {
    variable row
    if {![dict exists $values $row]} {
        error "gating: the sign-off run has no $row row"
    }
    set currents {}
    foreach corner $corners {
        if {![dict exists $values $row $corner]} {
            error "gating: the sign-off run has no $row at $corner"
        }
        set entry [dict get $values $row $corner]
        if {[dict get $entry netlist] ne "layout"} {
            error "gating: the sign-off run measured $row at $corner on the [dict get $entry netlist], not on the extracted gates"
        }
        set value [dict get $entry value]
        if {$value <= 0} {
            error "gating: $row at $corner is $value uA"
        }
        dict set currents $corner $value
    }
    return $currents
}

# TABLE FILE
proc bazis::gating::read {path corners} {
    variable header
    set currents {}
    foreach row [bazis::read_rows $path $header gating "gating: no gating current table at $path"] {
        lassign $row number fields
        lassign $fields corner value
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || $value <= 0} {
            error "gating: $path line $number gives $corner '$value', not a positive current"
        }
        if {[dict exists $currents $corner]} {
            error "gating: $path gives $corner twice"
        }
        dict set currents $corner $value
    }
    foreach corner $corners {
        if {![dict exists $currents $corner]} {
            error "gating: $path has no current at $corner"
        }
    }
    return $currents
}

proc bazis::gating::write {path currents source} {
    variable header
    variable row
    set lines [list "# written by bin/bazis gating from $source" \
        "# the $row row of the extracted gates in uA, the average supply current of the gating and its boosters"]
    lappend lines $header
    dict for {corner value} $currents {
        lappend lines "$corner\t[format %.2f $value]"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# COMMITTED AGAINST A RUN
# The largest change of a corner over the committed value. Both must hold the
# same corners.
proc bazis::gating::compare {committed fresh} {
    if {[lsort [dict keys $committed]] ne [lsort [dict keys $fresh]]} {
        error "gating: the committed corners [lsort [dict keys $committed]] differ from the run's [lsort [dict keys $fresh]]"
    }
    set largest 0.0
    set where ""
    dict for {corner value} $fresh {
        set change [expr {double($value - [dict get $committed $corner]) / [dict get $committed $corner]}]
        if {$where eq "" || abs($change) > abs($largest)} {
            set largest $change
            set where $corner
        }
    }
    return [dict create largest $largest corner $where]
}

# COMMAND LINE
proc bazis::gating::command {arguments} {
    variable tolerance
    set root $::bazis::root
    set options [dict create values [file join $root build signoff residue spec values.csv] \
        out [file join $root sizing gating_current.tsv] spec [file join $root signoff residue.limits.toml] check 0]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option eq "--check"} {
            dict set options check 1
            continue
        }
        if {![regexp {^--(values|out|spec)$} $option -> key] || ![llength $arguments]} {
            error "gating: '$option' is not an option (--values FILE, --out FILE, --spec FILE, --check)"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    set corners [bazis::spec::corner_names [bazis::spec::read [dict get $options spec]]]
    set fresh [from_values [bazis::compare::read_values [dict get $options values]] $corners]
    if {[dict get $options check]} {
        set result [compare [read [dict get $options out] $corners] $fresh]
        set message [format "bazis gating: the run lies %+.1f %% from the committed gating current at %s" \
            [expr {100 * [dict get $result largest]}] [dict get $result corner]]
        if {abs([dict get $result largest]) > $tolerance} {
            error "$message, past the [expr {100 * $tolerance}] % allowed; run make gating"
        }
        puts $message
        return
    }
    set source [dict get $options values]
    if {[string first $root/ [file normalize $source]] == 0} {
        set source [string range [file normalize $source] [string length $root/] end]
    }
    write [dict get $options out] $fresh $source
    puts "bazis gating: wrote [dict get $options out]"
}
