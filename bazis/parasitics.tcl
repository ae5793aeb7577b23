namespace eval bazis::parasitics {
    namespace export figures from_run compare command

    variable sides {p n}
    variable nodes {x y po12 pon1 ps12 psn1 sum vout}

    # Plates of each MIM group as top and bottom net
    variable groups {
        c_in {sum vres}
        c_12 {ps12 po12}
        c_n1 {psn1 pon1}
        c_b {y x}
        c_d {y dac}
    }

    # The switches stand as in phi2 with C_12 as the feedback capacitor, its
    # feed and output switches on, and C_n1 as the load with its load and
    # output switches on. These are the nodes the amplifier settles into.
    variable phi2_high {phi2 phi1_b feed12 feedn1_b load12_b loadn1 reset_b}

    # Junction levels in volts. The output side sits at the output common
    # mode and the summing side at vcm at tt.
    variable levels {
        x 0.82 y 0.82 po12 0.82 pon1 0.82 vout 0.82
        sum 0.92 ps12 0.92 psn1 0.92
    }

    variable corner nom
    variable tolerance 0.05

    variable columns {
        node {kind side node wiring_fF device_fF parasitic_fF}
        mim {kind side group value_fF}
        bridge {kind side attenuation}
    }
}

# FIGURES
# Node capacitances of both sides and the MIM groups at the nominal
# capacitor corner, from a netlist that bazis::bank::read_netlist returns.
proc bazis::parasitics::figures {netlist} {
    variable sides
    variable nodes
    variable groups
    variable phi2_high
    variable levels
    variable corner

    set nets {}
    foreach device [dict get $netlist devices] {
        foreach net [dict get $device nodes] { dict set nets $net 1 }
    }
    foreach wire [dict get $netlist wires] {
        lassign $wire a b
        dict set nets $a 1
        dict set nets $b 1
    }

    set result [dict create node {} mim {}]
    foreach side $sides {
        foreach node $nodes {
            set net $node$side
            if {![dict exists $nets $net]} {
                error "parasitics: the netlist has no net $net"
            }
            set wiring 0.0
            foreach wire [dict get $netlist wires] {
                lassign $wire a b value
                if {$a ne $b && ($a eq $net || $b eq $net)} {
                    set wiring [expr {$wiring + $value}]
                }
            }
            set device [bazis::bank::switch_capacitance $netlist [list $net] $phi2_high [dict get $levels $node]]
            dict set result node $side $node [dict create wiring_fF $wiring device_fF $device \
                parasitic_fF [expr {$wiring + $device}]]
        }
        foreach group [dict keys $groups] {
            dict set result mim $side $group 0.0
        }
    }

    # MIM groups
    # A MIM with both plates on one net belongs to the dummy ring.
    foreach device [dict get $netlist devices] {
        if {![bazis::bank::is_mim $device]} { continue }
        lassign [dict get $device nodes] top bottom
        if {$top eq $bottom} { continue }
        set found ""
        foreach side $sides {
            dict for {group plates} $groups {
                if {$top eq "[lindex $plates 0]$side" && $bottom eq "[lindex $plates 1]$side"} {
                    set found [list $side $group]
                }
            }
        }
        if {$found eq ""} {
            error "parasitics: MIM [dict get $device name] from $top to $bottom belongs to no capacitor group"
        }
        dict set result mim {*}$found [expr {[dict get $result mim {*}$found]
            + [bazis::bank::mim_value $device $corner]}]
    }
    foreach side $sides {
        foreach group [dict keys $groups] {
            if {[dict get $result mim $side $group] == 0.0} {
                error "parasitics: the netlist has no $group on side $side"
            }
        }
    }

    # Bridge
    # The attenuation of the whole network, with C_n1 holding X, keeps the
    # couplings of X and Y to the DAC2 nets that the closed form leaves out.
    dict set result bridge {}
    foreach side $sides {
        dict set result bridge $side [bazis::bank::attenuation $netlist $side cn1 $corner]
    }
    return $result
}

# Figures of the extracted bank of a sign-off run, with the checksum of the
# layout the run extracted
proc bazis::parasitics::from_run {run} {
    if {![file isdirectory $run]} {
        error "parasitics: no sign-off run at $run"
    }
    set netlist_path [file join $run netlists alc_bank.spice]
    set result [figures [bazis::bank::read_netlist $netlist_path]]
    dict set result source [dict create netlist $netlist_path \
        sha256 [layout_checksum [file join $run report.json]]]
    return $result
}

proc bazis::parasitics::layout_checksum {report} {
    package require json
    if {![file readable $report]} {
        error "parasitics: no sign-off report at $report"
    }
    set channel [open $report]
    set text [::read $channel]
    close $channel
    if {[catch {json::json2dict $text} data]} {
        error "parasitics: $report is not JSON: $data"
    }
    if {[catch {dict exists $data inputs} present] || !$present} {
        error "parasitics: $report lists no inputs"
    }
    set inputs [dict get $data inputs]
    if {[catch {dict exists $inputs build/gds/alc_bank.gds} present] || !$present} {
        error "parasitics: $report lists no build/gds/alc_bank.gds under its inputs"
    }
    set checksum [dict get $inputs build/gds/alc_bank.gds]
    if {![regexp {^[0-9a-f]{64}$} $checksum]} {
        error "parasitics: $report gives build/gds/alc_bank.gds a checksum that is no sha256: '$checksum'"
    }
    return $checksum
}

# Short commit of the repository, marked when cells, layouts or benches
# differ from it
proc bazis::parasitics::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        error "parasitics: git can't name the commit of $root: $hash"
    }
    if {[catch {exec git -C $root status --porcelain -- cells layout benches} changes]} {
        error "parasitics: git can't list the changes in $root: $changes"
    }
    if {[string trim $changes] ne ""} {
        append hash +changes
    }
    return $hash
}

# FILE
proc bazis::parasitics::format_table {figures} {
    variable sides
    variable nodes
    variable groups
    variable columns
    variable corner
    set source [dict get $figures source]
    set lines [list "# written by bin/bazis parasitics from [dict get $source netlist],\
        commit [dict get $source commit], corner $corner"]
    lappend lines "# build/gds/alc_bank.gds sha256 [dict get $source sha256], as listed in the inputs of the sign-off report"
    lappend lines "# device_fF holds the switches of phi2 with C_12 in feedback and C_n1 as the load"
    lappend lines [join [dict get $columns node] "\t"]
    foreach side $sides {
        foreach node $nodes {
            set row [dict get $figures node $side $node]
            lappend lines [join [list node $side $node {*}[lmap key {wiring_fF device_fF parasitic_fF} {
                format %.3f [dict get $row $key]
            }]] "\t"]
        }
    }
    lappend lines [join [dict get $columns mim] "\t"]
    foreach side $sides {
        foreach group [dict keys $groups] {
            lappend lines [join [list mim $side $group [format %.3f [dict get $figures mim $side $group]]] "\t"]
        }
    }
    lappend lines [join [dict get $columns bridge] "\t"]
    foreach side $sides {
        lappend lines [join [list bridge $side [format %.5f [dict get $figures bridge $side]]] "\t"]
    }
    return [join $lines "\n"]\n
}

proc bazis::parasitics::write {path figures} {
    set text [format_table $figures]
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

proc bazis::parasitics::read {path} {
    if {![file readable $path]} {
        error "parasitics: no node capacitances at $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Every node and group of both sides must stand once, and a node's
# parasitic_fF must be its wiring_fF plus its device_fF to the rounding of
# the file.
proc bazis::parasitics::parse {text path} {
    variable sides
    variable nodes
    variable groups
    variable columns
    variable corner

    set source {}
    set headers {}
    set result [dict create node {} mim {} bridge {}]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {[string index $line 0] eq "#"} {
            if {[regexp {^# written by bin/bazis parasitics from (.+), commit (\S+), corner (\S+)$} $line -> netlist hash written_corner]} {
                if {$written_corner ne $corner} {
                    error "parasitics: $path holds the capacitor corner $written_corner, the step computes $corner"
                }
                dict set source netlist $netlist
                dict set source commit $hash
            } elseif {[regexp {^# build/gds/alc_bank.gds sha256 ([0-9a-f]{64})\M} $line -> checksum]} {
                dict set source sha256 $checksum
            }
            continue
        }
        set fields [split $line "\t"]

        # Header
        if {[lindex $fields 0] eq "kind"} {
            if {"group" in $fields || "value_fF" in $fields} {
                set kind mim
            } elseif {"attenuation" in $fields} {
                set kind bridge
            } else {
                set kind node
            }
            foreach column [dict get $columns $kind] {
                if {$column ni $fields} {
                    error "parasitics: $path line $number has no column '$column'"
                }
            }
            if {$fields ne [dict get $columns $kind]} {
                error "parasitics: $path line $number has the columns in another order or an extra column: $line"
            }
            if {[dict exists $headers $kind]} {
                error "parasitics: $path line $number repeats the header of the $kind rows"
            }
            dict set headers $kind $fields
            continue
        }

        # Row
        set kind [lindex $fields 0]
        if {$kind ni {node mim bridge}} {
            error "parasitics: $path line $number is garbled: no kind node, mim or bridge: $line"
        }
        if {![dict exists $headers $kind]} {
            error "parasitics: $path line $number comes ahead of the header of the $kind rows"
        }
        set names [dict get $headers $kind]
        set record [bazis::record $names $fields \
            "parasitics: $path line $number is garbled: [llength $fields] fields for [llength $names] columns"]
        set side [dict get $record side]
        if {$side ni $sides} {
            error "parasitics: $path line $number is garbled: no side '$side'"
        }
        foreach name [lrange $names [expr {$kind eq "bridge" ? 2 : 3}] end] {
            if {![string is double -strict [dict get $record $name]]} {
                error "parasitics: $path line $number is garbled: $name '[dict get $record $name]' is not a number"
            }
        }
        if {$kind eq "bridge"} {
            if {[dict exists $result bridge $side]} {
                error "parasitics: $path line $number repeats the bridge of side $side"
            }
            dict set result bridge $side [dict get $record attenuation]
        } elseif {$kind eq "node"} {
            set node [dict get $record node]
            if {$node ni $nodes} {
                error "parasitics: $path line $number is garbled: no node '$node'"
            }
            if {[dict exists $result node $side $node]} {
                error "parasitics: $path line $number repeats node $node of side $side"
            }
            set values [dict filter $record key *_fF]
            dict with values {
                if {abs($wiring_fF + $device_fF - $parasitic_fF) > 0.002} {
                    error "parasitics: $path line $number is garbled: parasitic_fF is not wiring_fF plus device_fF"
                }
            }
            dict set result node $side $node $values
        } else {
            set group [dict get $record group]
            if {![dict exists $groups $group]} {
                error "parasitics: $path line $number is garbled: no capacitor group '$group'"
            }
            if {[dict exists $result mim $side $group]} {
                error "parasitics: $path line $number repeats group $group of side $side"
            }
            dict set result mim $side $group [dict get $record value_fF]
        }
    }

    # Completeness
    if {![dict exists $source netlist]} {
        error "parasitics: $path has no line naming the run it was written from"
    }
    if {![dict exists $source sha256]} {
        error "parasitics: $path has no line with the sha256 of build/gds/alc_bank.gds"
    }
    foreach side $sides {
        foreach node $nodes {
            if {![dict exists $result node $side $node]} {
                error "parasitics: $path has no node $node of side $side"
            }
        }
        foreach group [dict keys $groups] {
            if {![dict exists $result mim $side $group]} {
                error "parasitics: $path has no group $group of side $side"
            }
        }
        if {![dict exists $result bridge $side]} {
            error "parasitics: $path has no bridge of side $side"
        }
    }
    dict set result source $source
    return $result
}

# COMPARISON
# Holds a fresh set against the committed one, every node's parasitic_fF and
# every MIM group. Fails naming each figure that moved past the tolerance,
# and otherwise returns the largest change and where it lies.
proc bazis::parasitics::compare {committed fresh} {
    variable sides
    variable nodes
    variable groups
    variable tolerance

    set pairs {}
    foreach side $sides {
        foreach node $nodes {
            lappend pairs "node $node of side $side" \
                [dict get $committed node $side $node parasitic_fF] [dict get $fresh node $side $node parasitic_fF]
        }
        foreach group [dict keys $groups] {
            lappend pairs "group $group of side $side" \
                [dict get $committed mim $side $group] [dict get $fresh mim $side $group]
        }
        lappend pairs "bridge of side $side" [dict get $committed bridge $side] [dict get $fresh bridge $side]
    }

    set moved {}
    set largest 0.0
    set where ""
    foreach {name old new} $pairs {
        if {$old == 0.0} {
            set change [expr {$new == 0.0 ? 0.0 : Inf}]
        } else {
            set change [expr {($new - $old) / $old}]
        }
        if {abs($change) > $tolerance} {
            set shown [expr {[string match bridge* $name] ? "%.5f" : "%.3f fF"}]
            lappend moved [format "%s is $shown in the committed file and $shown now (%+.2f %%)" \
                $name $old $new [expr {100.0 * $change}]]
        }
        if {abs($change) >= abs($largest)} {
            set largest $change
            set where $name
        }
    }
    if {[llength $moved]} {
        set count [expr {[llength $moved] == 1 ? "1 figure" : "[llength $moved] figures"}]
        error "parasitics: $count moved by more than [format %g [expr {100.0 * $tolerance}]] %:\n[join $moved \n]"
    }
    return [dict create largest $largest where $where]
}

# COMMAND LINE
proc bazis::parasitics::command {arguments} {
    package require cmdline
    variable tolerance
    set options {
        {run.arg "" "sign-off run folder"}
        {out.arg "" "node capacitance file"}
        {check "compare the file with the run without writing"}
    }
    set given $arguments
    set arguments [lmap word $arguments {regsub {^--} $word -}]
    if {[catch {cmdline::getoptions arguments $options "bazis parasitics"} parsed]} {
        error "parasitics: the options are --run DIR, --out FILE and --check, not '$given'"
    }
    if {[llength $arguments]} {
        error "parasitics: unexpected arguments: $arguments"
    }
    set root $::bazis::root
    set run [dict get $parsed run]
    if {$run eq ""} { set run [file join $root build signoff residue] }
    set out [dict get $parsed out]
    if {$out eq ""} { set out [file join $root sizing bank_parasitics.tsv] }

    set fresh [from_run $run]
    if {[dict get $parsed check]} {
        set committed [read $out]
        set result [compare $committed $fresh]
        puts [format "bazis parasitics: %s agrees with %s within %g %%, the largest change is %+.2f %% at %s" \
            [shown $out $root] [shown $run $root] [expr {100.0 * $tolerance}] \
            [expr {100.0 * [dict get $result largest]}] [dict get $result where]]
        set before [dict get $committed source sha256]
        set after [dict get $fresh source sha256]
        if {$before ne $after} {
            puts "bazis parasitics: the layout changed since the file was written, sha256 $before then and $after now"
        }
        return
    }
    dict set fresh source netlist [shown [dict get $fresh source netlist] $root]
    dict set fresh source commit [commit $root]
    write $out $fresh
    puts "bazis parasitics: wrote [shown $out $root] from [shown $run $root]"
}

# Path relative to the repository when it lies inside it
proc bazis::parasitics::shown {path root} {
    set path [file normalize $path]
    set prefix [file normalize $root]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}
