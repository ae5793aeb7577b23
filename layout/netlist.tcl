# SPICE READER
# The layouts take their devices from the schematic that bazis netlist
# writes, so a size changes in one place. Subcircuits are flattened, and an
# inner net of instance x1 becomes x1.net.
# Words of a line: the positional ones, and the key=value ones as a dict.
proc split_words {words} {
    set positional {}
    set named [dict create]
    foreach word $words {
        if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
            dict set named $key $value
        } else {
            lappend positional $word
        }
    }
    return [list $positional $named]
}

proc read_subcircuits {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subcircuits [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set current [lindex $words 1]
                lassign [split_words [lrange $words 2 end]] ports defaults
                dict set subcircuits $current [dict create ports $ports defaults $defaults instances {}]
            }
            .ends {
                set current ""
            }
            x* {
                if {$current eq ""} {
                    error "$path: instance outside a subcircuit: $line"
                }
                lassign [split_words [lrange $words 1 end]] nets parameters
                set model [lindex $nets end]
                dict with subcircuits $current {
                    lappend instances [list [lindex $words 0] [lrange $nets 0 end-1] $model $parameters]
                }
            }
            default {
                if {$current ne ""} {
                    error "$path: unread line in $current: $line"
                }
            }
        }
    }
    return $subcircuits
}

proc resolve {value scope} {
    if {[regexp {^\{(\w+)\}$} $value -> name]} {
        if {![dict exists $scope $name]} {
            error "parameter $name has no value"
        }
        return [dict get $scope $name]
    }
    return $value
}

# Flat devices: name kind nets parameters, with kind nfet, nfet_lvt, pfet,
# pfet_lvt, res or mim.
proc flat_devices {subcircuits top {prefix ""} {map {}} {scope {}}} {
    set devices {}
    if {![dict exists $subcircuits $top]} {
        error "no subcircuit $top"
    }
    foreach instance [dict get $subcircuits $top instances] {
        lassign $instance name nets model parameters
        set name $prefix$name
        set mapped {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend mapped [dict get $map $net]
            } elseif {$prefix eq ""} {
                lappend mapped $net
            } else {
                lappend mapped $prefix$net
            }
        }
        set values [dict create]
        dict for {key value} $parameters {
            dict set values $key [resolve $value $scope]
        }
        if {[dict exists $subcircuits $model]} {
            set inner [dict get $subcircuits $model]
            set ports [dict get $inner ports]
            if {[llength $ports] != [llength $mapped]} {
                error "$name joins [llength $mapped] nets to the [llength $ports] ports of $model"
            }
            set inner_map [dict create]
            foreach port $ports net $mapped {
                dict set inner_map $port $net
            }
            lappend devices {*}[flat_devices $subcircuits $model $name. $inner_map \
                [dict merge [dict get $inner defaults] $values]]
            continue
        }
        switch -- $model {
            sky130_fd_pr__nfet_01v8_lvt { set kind nfet_lvt }
            sky130_fd_pr__pfet_01v8_lvt { set kind pfet_lvt }
            sky130_fd_pr__nfet_01v8 { set kind nfet }
            sky130_fd_pr__pfet_01v8 { set kind pfet }
            sky130_fd_pr__res_xhigh_po_0p35 { set kind res }
            sky130_fd_pr__cap_mim_m3_1 { set kind mim }
            default { error "$name: no layout for model $model" }
        }
        lappend devices [list $name $kind $mapped $values]
    }
    return $devices
}

# ITEMS FROM DEVICES
# A MOS device of m fingers becomes parts items of m / parts fingers each.
proc device_items {devices names {parts 1}} {
    set made {}
    foreach name $names {
        set found ""
        foreach device $devices {
            if {[lindex $device 0] eq $name} {
                set found $device
            }
        }
        if {$found eq ""} {
            error "no device $name in the netlist"
        }
        lassign $found name kind nets values
        switch -- $kind {
            res {
                lassign $nets a b
                resistor $name [dict get $values l] $a $b
                lappend made $name
            }
            mim {
                lassign $nets top bottom
                if {[dict get $values w] != [dict get $values l]} {
                    error "$name: only square MIM capacitors are drawn"
                }
                mim $name [dict get $values w] $top $bottom
                lappend made $name
            }
            default {
                lassign $nets d g s b
                set m [expr {[dict exists $values m] ? [dict get $values m] : 1}]
                if {$m % $parts} {
                    error "$name: $m fingers do not split into $parts parts"
                }
                if {$b ne [dict get {n vss p vdd} [string index $kind 0]]} {
                    error "$name: body $b, where the rows tie NMOS to vss and PMOS to vdd"
                }
                set w [dict get $values w]
                set fold 1
                if {[info exists ::fold_width] && $w > $::fold_width} {
                    set fold [expr {int(ceil($w / $::fold_width))}]
                    while {abs(round($w * 100.0 / $fold) - $w * 100.0 / $fold) > 1e-6} {
                        incr fold
                    }
                }
                for {set part 0} {$part < $parts} {incr part} {
                    set item [expr {$parts == 1 ? $name : "$name.$part"}]
                    mos $item $kind [format %g [expr {double($w) / $fold}]] [dict get $values l] [expr {$m / $parts * $fold}] $d $g $s
                    lappend made $item
                }
            }
        }
    }
    return $made
}
