namespace eval bazis::netlist {}

# SIZES
# sizing/residue_stage.tcl is read in a safe interpreter, where it may only
# set the variable sizes.
proc bazis::netlist::read_sizes {path} {
    set text [bazis::read_text $path "netlist: no sizes at $path"]
    set safe [interp create -safe]
    set status [catch {$safe eval $text} message]
    if {!$status && ![$safe eval {info exists sizes}]} {
        set status 1
        set message "it sets no sizes"
    }
    if {!$status} { set sizes [$safe eval {set sizes}] }
    interp delete $safe
    if {$status} {
        error "netlist: $path does not read: $message"
    }
    foreach role {tail pair ncasc pcasc psrc} {
        if {![dict exists $sizes $role m] || ![string is integer -strict [dict get $sizes $role m]]
                || [dict get $sizes $role m] < 1} {
            error "netlist: $path has no whole finger count for $role"
        }
    }
    return $sizes
}

# The replica is one input device at the pair's current density carrying
# iref, so its width is the pair's width times iref over the current of one
# side, which is half the tail.
proc bazis::netlist::values {sizes} {
    set values {}
    foreach role {tail pair ncasc pcasc psrc} {
        dict set values $role.m [dict get $sizes $role m]
    }
    foreach role {ncasc pcasc psrc} {
        if {![dict exists $sizes $role l] || ![string is double -strict [dict get $sizes $role l]]} {
            error "netlist: the sizes give no length of $role"
        }
        dict set values $role.l [dict get $sizes $role l]
    }
    set pair_width [expr {3.0 * [dict get $sizes pair m]}]
    dict set values replica.w [format %.2f [expr {$pair_width * 2.0 / [dict get $sizes tail m]}]]

    # The CMFB reference carries one tail finger's current in four fingers
    # of its PMOS source and cascode, at the density of the main ones.
    foreach {name role} {cmref.w psrc cmcasc.w pcasc} {
        dict set values $name [format %.2f [expr {5.0 * [dict get $sizes $role m] * 2.0 / [dict get $sizes tail m] / 4.0}]]
    }

    # A square MIM of the kit holds 2 fF/um2 over (w + 0.15)^2.
    if {![dict exists $sizes cmfb unit_fF] || ![string is double -strict [dict get $sizes cmfb unit_fF]]
            || [dict get $sizes cmfb unit_fF] <= 0} {
        error "netlist: the sizes give no CMFB capacitor"
    }
    dict set values cmfb.w [format %.2f [expr {sqrt([dict get $sizes cmfb unit_fF] / 2.0) - 0.15}]]
    return $values
}

# EMIT
proc bazis::netlist::emit {template sizes_path out} {
    set text [bazis::read_text $template "netlist: no template at $template"]
    set values [values [read_sizes $sizes_path]]
    set used {}
    foreach token [regexp -all -inline {@[A-Za-z_.]+@} $text] {
        set name [string trim $token @]
        if {![dict exists $values $name]} {
            error "netlist: the template asks for $name, which the sizes do not give"
        }
        dict set used $name 1
    }
    dict for {name value} $values {
        if {![dict exists $used $name]} {
            error "netlist: the template has no place for $name"
        }
        set text [string map [list @$name@ $value] $text]
    }
    set channel [open $out.part w]
    puts $channel "* written by bin/bazis netlist from [file tail $template] and [file tail $sizes_path]"
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.part $out
}

proc bazis::netlist::command {arguments} {
    set root $::bazis::root
    set options [dict create template [file join $root cells residue_amp.template] \
        sizes [file join $root sizing residue_stage.tcl] out [file join $root cells residue_amp.spice]]
    foreach {option value} $arguments {
        if {![regexp {^--(template|sizes|out)$} $option -> key] || $value eq ""} {
            error "netlist: '$option' is not an option with a value (--template, --sizes, --out)"
        }
        dict set options $key $value
    }
    emit [dict get $options template] [dict get $options sizes] [dict get $options out]
    puts "bazis netlist: wrote [dict get $options out]"
}
