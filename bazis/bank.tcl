namespace eval bazis::bank {
    namespace export read_netlist attenuation k_ratio compare

    # KIT CONSTANTS
    # MIM: C = ca (w + dw)(l + dw), ca in fF/um2 and dw in um, for each
    # capacitor corner of sky130A.
    variable mim {
        nom {2.0 0.15}
        high {2.23 0.245}
        low {1.78 0.055}
    }

    # Switch devices at tt, from the first bin of the lvt model cards: gate
    # oxide in fF/um2, overlap in fF/um, junction area in fF/um2 with its
    # grading, sidewall and gate-edge sidewall in fF/um.
    variable mos {
        nfet_01v8_lvt {oxide 8.325 overlap 0.239 area 1.21 grading 0.422 built_in 0.748
            sidewall 0.0323 gate_edge 0.180 side_grading 0.001 side_built_in 0.1 body 0.0}
        pfet_01v8_lvt {oxide 8.163 overlap 0.020 area 0.771 grading 0.336 built_in 0.659
            sidewall 0.0920 gate_edge 0.240 side_grading 0.266 side_built_in 0.742 body 1.4}
    }

    # Levels of the switch controls in the phi1 hold of the bank bench
    variable phi1_high {
        c12 {load12 output12_b outputn1_b loadn1_b feed12_b feedn1_b phi1 reset}
        cn1 {loadn1 output12_b outputn1_b load12_b feed12_b feedn1_b phi1 reset}
    }
}

# NETLIST
# Reads the flat netlist that signoff extracts: X lines for devices, C lines
# for wiring. Any other element, or a line that does not parse, is an error.
proc bazis::bank::read_netlist {path} {
    set text [bazis::read_text $path "bank: no extracted netlist at $path"]
    set text [string map {"\n+" " "} $text]

    set devices {}
    set wires {}
    set inside 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt { set inside 1 }
            .ends { set inside 0 }
            x* {
                if {!$inside} { error "bank: $path line $number lies outside the subcircuit" }
                set nodes {}
                set parameters {}
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                        dict set parameters $key [number $value "$path line $number"]
                    } elseif {$model eq "" && [dict size $parameters] == 0} {
                        lappend nodes $word
                    } else {
                        error "bank: $path line $number does not parse: $line"
                    }
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {[llength $nodes] < 2} { error "bank: $path line $number does not parse: $line" }
                lappend devices [dict create name [lindex $words 0] model $model nodes $nodes parameters $parameters]
            }
            c* {
                if {[llength $words] != 4} { error "bank: $path line $number does not parse: $line" }
                lassign $words name a b value
                lappend wires [list $a $b [expr {[number $value "$path line $number"] * 1e15}]]
            }
            default {
                error "bank: $path line $number holds an element the hand calculation does not know: $line"
            }
        }
    }
    if {[llength $devices] == 0} {
        error "bank: $path holds no devices"
    }
    return [dict create devices $devices wires $wires]
}

proc bazis::bank::number {text where} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        if {$suffix eq ""} { return [expr {double($mantissa)}] }
        return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
    }
    error "bank: $where: '$text' is not a number"
}

# CAPACITANCES
proc bazis::bank::mim_value {device corner} {
    variable mim
    if {![dict exists $mim $corner]} { error "bank: no capacitor corner '$corner'" }
    lassign [dict get $mim $corner] area edge
    set w [dict get $device parameters w]
    set l [dict get $device parameters l]
    return [expr {$area * ($w + $edge) * ($l + $edge)}]
}

proc bazis::bank::is_mim {device} {
    return [string match *cap_mim_m3_1 [dict get $device model]]
}

# Device capacitance that the switches hang on the node set: junctions and
# overlaps of every source or drain there, and the whole channel of a device
# that is on with both ends there. The junctions are graded to a node at
# level volts.
proc bazis::bank::switch_capacitance {netlist node_set high level} {
    variable mos
    set total 0.0
    foreach device [dict get $netlist devices] {
        if {[is_mim $device]} { continue }
        set kind [regsub {^sky130_fd_pr__} [dict get $device model] ""]
        if {![dict exists $mos $kind]} { error "bank: no constants for device $kind" }
        set constants [dict get $mos $kind]
        lassign [dict get $device nodes] drain gate source
        set parameters [dict get $device parameters]
        set w [dict get $parameters w]
        set l [dict get $parameters l]
        set reverse [expr {abs($level - [dict get $constants body])}]
        set area_factor [expr {(1.0 + $reverse / [dict get $constants built_in]) ** -[dict get $constants grading]}]
        set side_factor [expr {(1.0 + $reverse / [dict get $constants side_built_in]) ** -[dict get $constants side_grading]}]
        foreach terminal [list $drain $source] which {d s} {
            if {$terminal ni $node_set} { continue }
            set junction_area [dict get $parameters a$which]
            set perimeter [dict get $parameters p$which]
            set total [expr {$total + [dict get $constants overlap] * $w
                + [dict get $constants area] * $junction_area * $area_factor
                + ([dict get $constants sidewall] * max($perimeter - $w, 0.0)
                    + [dict get $constants gate_edge] * $w) * $side_factor}]
        }
        set on [expr {$kind eq "nfet_01v8_lvt" ? $gate in $high : $gate ni $high}]
        if {$on && $drain in $node_set && $source in $node_set} {
            set total [expr {$total + [dict get $constants oxide] * $w * $l}]
        }
    }
    return $total
}

# ATTENUATION
# Charge balance on X (with the plate of the load capacitor) and Y, with the
# DAC2 plates of both sides stepped in opposite senses and every other net
# held. Nets of the idle capacitor count as held, which overstates C_X by
# a fraction of a femtofarad.
proc bazis::bank::attenuation {netlist side load corner {level 0.82}} {
    variable phi1_high
    if {$side ni {p n}} { error "bank: side must be p or n, not '$side'" }
    if {$load ni {c12 cn1}} { error "bank: load must be c12 or cn1, not '$load'" }
    set other [expr {$side eq "p" ? "n" : "p"}]
    set plate [expr {$load eq "c12" ? "po12$side" : "pon1$side"}]
    set x_nodes [list x$side $plate]
    set y_node y$side
    set drive [dict create dac$side 1.0 dac$other -1.0]

    set xx 0.0
    set yy 0.0
    set xy 0.0
    set x_drive 0.0
    set y_drive 0.0
    set elements {}
    foreach wire [dict get $netlist wires] {
        lappend elements $wire
    }
    foreach device [dict get $netlist devices] {
        if {[is_mim $device]} {
            lassign [dict get $device nodes] top bottom
            lappend elements [list $top $bottom [mim_value $device $corner]]
        }
    }
    set found_load 0
    foreach element $elements {
        lassign $element a b value
        foreach {here there} [list $a $b $b $a] {
            if {$here in $x_nodes && $there ni $x_nodes} {
                set xx [expr {$xx + $value}]
                if {$there eq $y_node} { set xy [expr {$xy + $value}] }
                if {[dict exists $drive $there]} {
                    set x_drive [expr {$x_drive + $value * [dict get $drive $there]}]
                }
                if {$here eq $plate && $value > 10.0} { set found_load 1 }
            } elseif {$here eq $y_node && $there ne $y_node} {
                set yy [expr {$yy + $value}]
                if {[dict exists $drive $there]} {
                    set y_drive [expr {$y_drive + $value * [dict get $drive $there]}]
                }
            }
        }
    }
    if {!$found_load || $xy == 0.0 || $y_drive == 0.0} {
        error "bank: the netlist has no $load, C_b or C_d on side $side"
    }
    set xx [expr {$xx + [switch_capacitance $netlist $x_nodes [dict get $phi1_high $load] $level]}]
    set determinant [expr {$xx * $yy - $xy * $xy}]
    return [expr {($yy * $x_drive + $xy * $y_drive) / $determinant}]
}

proc bazis::bank::k_ratio {netlist side corner} {
    return [expr {[attenuation $netlist $side c12 $corner] / [attenuation $netlist $side cn1 $corner]}]
}

# COMPARISON
# Relative difference of a measured figure from the hand value; fails past
# the tolerance and on anything that is not a number.
proc bazis::bank::compare {name measured hand tolerance} {
    foreach value [list $measured $hand $tolerance] {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "bank: $name: '$value' is not a number"
        }
    }
    if {$hand == 0.0 || $tolerance <= 0.0} {
        error "bank: $name: nothing to compare against"
    }
    set difference [expr {($measured - $hand) / $hand}]
    if {abs($difference) > $tolerance} {
        error [format "bank: %s is %.5g, the hand calculation gives %.5g (%+.2f %%, limit %.2f %%)" \
            $name $measured $hand [expr {100.0 * $difference}] [expr {100.0 * $tolerance}]]
    }
    return $difference
}

# Reads the value of one row at one corner from the spec/values.csv that a
# sign-off run leaves.
proc bazis::bank::run_value {path row corner} {
    set values [bazis::compare::read_values $path]
    if {![dict exists $values $row $corner]} {
        error "bank: $path holds no value of $row at $corner"
    }
    return [dict get $values $row $corner value]
}
