namespace eval bazis::gmid {
    # DEVICES
    # The body values are the levels of the stack: 0.18 V under the input pair
    # and 0.33 V under the NMOS cascode, 0.15 V over the PMOS cascode, and up
    # to 0.75 V under the input and cascode devices of the boosters. The
    # gate of the lvt devices starts at 0.1 V, because with 0.75 V of body
    # at ss_cold and a gate at 0 V the nfet's gm fell to -3e-17 S, below the
    # resolution of the .ac run.
    # The pfet is swept with every voltage negated and tabulated in magnitudes.
    # nfet_03v3_nvt loads in ngspice 45 only from 0.5 to 0.9 um. Its gate stops
    # at 0.5 V, because deep in triode the kit's .noise for it sinks towards zero
    # and then gives nan (from 0.6 V at ff_cold and VDS 0.1 V).
    variable devices {
        nfet_01v8_lvt {polarity n lengths {0.15 0.2475 0.25 0.2525 0.35 0.495 0.5 0.505 0.75 0.99 1 1.01 1.5}
            shortest 0.15 longest 8 gate {0.1 1.4} body {0 0.18 0.33 0.5 0.75} low_drain 0.05}
        pfet_01v8_lvt {polarity p lengths {0.35 0.495 0.5 0.505 0.75 0.99 1 1.01 1.5 2} shortest 0.35 longest 8
            gate {0.1 1.4} body {0 0.15 0.3 0.45 0.6} low_drain 0.05}
        nfet_03v3_nvt {polarity n lengths {0.5 0.594 0.6 0.606 0.7 0.8 0.9} shortest 0.5 longest 0.9
            gate {-0.3 0.5} body {0 0.33}}
    }
    # The kit's models are binned in L, and their parameters jump at the
    # edges. The lengths above hold a point 1 % to each side of every edge
    # that the design or its candidates use (0.25, 0.5 and 1 um for the lvt
    # devices, 0.6 um for the nvt one), so that a lookup there interpolates
    # inside one bin.
    variable drain {0.1 0.125 0.15 0.175 0.2 0.25 0.3 0.4 0.6 0.9 1.2}
    # The lvt devices add a VDS of 0.05 V below the grid, where the NMOS
    # load cascode of the PMOS-cascode booster sits with outn 0.3 V above
    # vocm at ss_cold (65 mV). The nvt device stays at 0.1 V, because its
    # .noise deep in triode gives nan.
    variable gate_step 0.025
    variable width 5

    variable kits {sky130 {sky130A libs.tech/combined/sky130.lib.spice}}
    variable processes {tt ss ff sf fs}

    # The capacitances are read at 1 MHz, far below fT, and the noise at
    # 100 MHz, where flicker noise of the short devices is still visible and
    # is taken out.
    variable ac_frequency 1e6
    variable noise_frequency 1e8
    variable boltzmann 1.380649e-23

    variable columns {L VGS VDS VSB ID/W gm/ID gm/gds fT F}
    variable header "L\[um\]\tVGS\[V\]\tVDS\[V\]\tVSB\[V\]\tID/W\[uA/um\]\tgm/ID\[1/V\]\tgm/gds\tfT\[GHz\]\tF"
}

# DEVICES AND MODELS
proc bazis::gmid::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "gmid: no device $name (bazis gmid sweeps [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

proc bazis::gmid::check_lengths {name lengths} {
    set device [device $name]
    if {![llength $lengths]} {
        error "gmid: $name needs at least one length"
    }
    foreach length $lengths {
        if {![string is double -strict $length] || $length <= 0} {
            error "gmid: $name length '$length' is not a positive number of um"
        }
        if {$length < [dict get $device shortest] || $length > [dict get $device longest]} {
            error "gmid: $name at L = $length um is outside [dict get $device shortest] to\
                [dict get $device longest] um, where ngspice 45 finds its models"
        }
    }
}

proc bazis::gmid::models {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "gmid: kit $kit has no models on this machine (bazis gmid knows [join [dict keys $kits] {, }])"
    }
    lassign [dict get $kits $kit] variant library
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $root $variant $library]
    if {![file readable $path]} {
        error "gmid: kit $kit has no model library at $path"
    }
    return $path
}

# MODEL BINS
# Boundaries in L, in um, of the bins that hold the table's width, read from
# the kit's continuous models: the subcircuit names its model, whose bins
# carry lmin, lmax, wmin and wmax in metres.
proc bazis::gmid::bins {name library} {
    variable width
    variable bin_cache
    set key [list $name $library]
    if {[info exists bin_cache] && [dict exists $bin_cache $key]} {
        return [dict get $bin_cache $key]
    }
    device $name
    set path [file join [file dirname $library] continuous models_fet.spice]
    if {![file readable $path]} {
        error "gmid: no model file of the kit at $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] "\n"]
    close $channel

    set start [lsearch -regexp $lines "^\\.subckt\\s+sky130_fd_pr__${name}\\s"]
    if {$start < 0} {
        error "gmid: the kit's models at $path have no subcircuit sky130_fd_pr__$name"
    }
    set model ""
    foreach line [lrange $lines $start+1 end] {
        if {[regexp -nocase {^\.ends} $line]} { break }
        if {[regexp -nocase {^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> model]} { break }
    }
    if {$model eq ""} {
        error "gmid: the subcircuit sky130_fd_pr__$name at $path names no model"
    }

    set found {}
    set current ""
    set body ""
    foreach line [concat $lines [list ""]] {
        if {$current ne "" && [string index $line 0] eq "+"} {
            append body " " [string range $line 1 end]
            continue
        }
        if {$current ne ""} {
            set limits {}
            foreach field {lmin lmax wmin wmax} {
                if {![regexp -nocase "\\m$field\\s*=\\s*(\\S+)" $body -> value] || ![string is double -strict $value]} {
                    error "gmid: bin $current of $model at $path has no number for $field"
                }
                dict set limits $field [expr {$value * 1e6}]
            }
            if {[dict get $limits wmin] <= $width && $width < [dict get $limits wmax]} {
                lappend found [list [dict get $limits lmin] [dict get $limits lmax]]
            }
            set current ""
        }
        if {[regexp -nocase "^\\.model\\s+[string map {. \\.} $model]\\.(\\d+)\\s" $line -> number]} {
            set current $number
            set body ""
        }
    }
    if {![llength $found]} {
        error "gmid: $model at $path has no bin at W $width um"
    }

    set found [lsort -real -index 0 $found]
    set boundaries [list [format %.6g [lindex $found 0 0]]]
    foreach bin $found {
        lassign $bin low high
        if {abs($low - [lindex $boundaries end]) > 1e-6} {
            error "gmid: the bins of $model at W $width um leave a gap or overlap at L [lindex $boundaries end] um"
        }
        lappend boundaries [format %.6g $high]
    }
    dict set bin_cache $key $boundaries
    return $boundaries
}

proc bazis::gmid::gate_points {name} {
    variable gate_step
    lassign [dict get [device $name] gate] first last
    set count [expr {int(round(($last - $first) / $gate_step))}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [format %.4g [expr {round(($first + $index * $gate_step) * 1e6) / 1e6}]]
    }
    return $points
}

# Every device of one table, as {L VDS VSB} in sweep order.
proc bazis::gmid::grid {name lengths} {
    variable drain
    set device [device $name]
    set levels [expr {[dict exists $device low_drain] ? [concat [dict get $device low_drain] $drain] : $drain}]
    set grid {}
    foreach length $lengths {
        foreach vds $levels {
            foreach vsb [dict get [device $name] body] {
                lappend grid [list $length $vds $vsb]
            }
        }
    }
    return $grid
}

# DECK
# Sign of the terminal voltages, grid of L, VDS and VSB, and kit model name
proc bazis::gmid::sweep {name lengths} {
    set device [device $name]
    set sign [expr {[dict get $device polarity] eq "p" ? -1 : 1}]
    return [list $sign [grid $name $lengths] sky130_fd_pr__$name]
}

# One deck holds a device for each L, VDS and VSB of the table. All gates hang
# on one source through their own ammeters, and every drain sits on its own
# source above a shared AC node, so that one .ac run gives gm and Cgg of every
# device and a second gives gds. The drain currents are summed by a chain of
# current-controlled sources into one noise output, and .noise reports each
# device's contribution to it apart. Each block prints all vectors of its
# plot, because printing them by name costs ngspice a search of the plot for
# each and tripled the run.
proc bazis::gmid::deck {name corner lengths library} {
    variable width
    variable ac_frequency
    variable noise_frequency
    lassign [sweep $name $lengths] sign grid model

    set lines [list "* bazis gmid $name [dict get $corner name]"]
    lappend lines ".lib \"$library\" [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "vgate gate 0 0 ac 0"
    lappend lines "vshake shake 0 0 ac 0"
    set index 0
    set previous 0
    foreach point $grid {
        incr index
        lassign $point length vds vsb
        lappend lines "vgate$index gate gate$index 0"
        lappend lines "vdrain$index drain$index shake [expr {$sign * $vds}]"
        lappend lines "vbody$index body$index 0 [expr {-$sign * $vsb}]"
        lappend lines "x$index drain$index gate$index 0 body$index $model W=$width L=$length nf=1"
        lappend lines "hsum$index sum$index $previous vdrain$index 1"
        set previous sum$index
    }

    lappend lines ".control" "set num_threads=1"
    lappend lines "foreach bias [lmap point [gate_points $name] {expr {$sign * $point}}]"
    lappend lines "alter vgate dc=\$bias" "echo bazis point \$bias"
    lappend lines "op" "echo bazis op" "print all"
    lappend lines "alter vgate acmag=1" "alter vshake acmag=0" "ac lin 1 $ac_frequency $ac_frequency"
    lappend lines "echo bazis gate" "print all"
    lappend lines "alter vgate acmag=0" "alter vshake acmag=1" "ac lin 1 $ac_frequency $ac_frequency"
    lappend lines "echo bazis drain" "print all"
    lappend lines "alter vgate acmag=1" "alter vshake acmag=0"
    lappend lines "noise v($previous) vgate lin 1 $noise_frequency $noise_frequency 1"
    lappend lines "echo bazis noise" "print all"
    lappend lines "destroy all" "end" "echo bazis done" ".endc" ".end"
    return [join $lines "\n"]\n
}


# LOG
# Values are read by name between the markers that the deck echoes, and any
# line that is neither a value nor known ngspice chatter stops the table. Only
# the drain and gate currents and each device's noise are kept, out of the
# thousands of vectors that every block prints.
proc bazis::gmid::parse {log} {
    set chatter {
        {^$} {^Note: } {^Circuit: } {^Using SPARSE}
        {^No\. of Data Rows} {^\s*Reference value}
    }
    set points {}
    set bias ""
    set block ""
    set values {}
    set done 0
    set number 0
    foreach line [split $log "\n"] {
        incr number
        set line [string trimright $line]
        if {[string match "bazis point *" $line]} {
            if {$bias ne ""} { lappend points $bias $values }
            set bias [string range $line 12 end]
            set block ""
            set values {}
            array unset seen
            continue
        }
        if {$line in {"bazis op" "bazis gate" "bazis drain" "bazis noise"}} {
            set block [string range $line 6 end]
            if {$bias eq ""} { error "gmid: log line $number: a block before any bias point" }
            continue
        }
        if {$line eq "bazis done"} {
            set done 1
            continue
        }
        if {[string match "Doing analysis at TEMP*" $line]} { continue }
        set equals [string first " = " $line]
        if {$equals > 0} {
            set vector [string range $line 0 $equals-1]
            if {$block eq ""} { error "gmid: log line $number: a value outside any block: $line" }
            if {![string match vdrain*#branch $vector] && ![string match vgate*#branch $vector]
                    && !([string match onoise.m.x* $vector] && [regexp {^onoise\.m\.x\d+\.m[^.]+(\.1overf)?$} $vector])} {
                continue
            }
            set parts [split [string range $line $equals+3 end] ,]
            foreach part $parts {
                if {[string match -nocase *nan* $part] || [string match -nocase *inf* $part]} {
                    error "gmid: ngspice gives no number for $vector at bias $bias ($block): $line"
                }
            }
            lassign $parts real imaginary
            if {[string first " " $vector] >= 0 || [llength $parts] > 2 || ![string is double -strict $real]
                    || ([llength $parts] == 2 && ![string is double -strict $imaginary])} {
                error "gmid: log line $number does not parse: $line"
            }
            if {[info exists seen($block,$vector)]} {
                error "gmid: log line $number: $vector twice in one block"
            }
            set seen($block,$vector) 1
            dict set values $block $vector [list $real [expr {[llength $parts] == 2 ? $imaginary : 0.0}]]
            continue
        }
        set known 0
        foreach pattern $chatter {
            if {[regexp $pattern $line]} { set known 1; break }
        }
        if {!$known} { error "gmid: log line $number does not parse: $line" }
    }
    if {!$done} { error "gmid: the ngspice log ends before the sweep did" }
    if {$bias ne ""} { lappend points $bias $values }
    return $points
}

proc bazis::gmid::value {values block vector part} {
    if {![dict exists $values $block $vector]} {
        error "gmid: the log has no $vector in its $block block"
    }
    return [lindex [dict get $values $block $vector] [expr {$part eq "imaginary"}]]
}

# ROWS
proc bazis::gmid::rows {name corner lengths points} {
    variable width
    variable ac_frequency
    variable boltzmann
    lassign [sweep $name $lengths] sign grid model
    set four_kt [expr {4 * $boltzmann * ([dict get $corner temp] + 273.15)}]

    set expected [gate_points $name]
    if {[llength $points] != 2 * [llength $expected]} {
        error "gmid: the log has [expr {[llength $points] / 2}] bias points where the sweep has [llength $expected]"
    }

    set rows {}
    set index 0
    foreach point $grid {
        incr index
        lassign $point length vds vsb
        foreach {bias values} $points gate $expected {
            if {abs($bias - $sign * $gate) > 1e-9} {
                error "gmid: bias point $bias of the log does not follow the sweep ($gate)"
            }
            set current [expr {-$sign * [value $values op vdrain$index#branch real]}]
            set gm [expr {-[value $values gate vdrain$index#branch real]}]
            set gate_current [value $values gate vgate$index#branch imaginary]
            set gds [expr {-[value $values drain vdrain$index#branch real]}]
            set total [value $values noise onoise.m.x$index.m$model real]
            set flicker [value $values noise onoise.m.x$index.m$model.1overf real]
            foreach {quantity figure} [list "drain current" $current gm $gm gds $gds "gate capacitance" $gate_current] {
                if {$figure <= 0} {
                    error "gmid: $name at L $length, VGS $gate, VDS $vds, VSB $vsb has $quantity $figure"
                }
            }
            set feedthrough [value $values gate vdrain$index#branch imaginary]
            if {abs($feedthrough) >= $gate_current} {
                error "gmid: $name at L $length, VGS $gate, VDS $vds, VSB $vsb has more gate-drain than gate current"
            }
            set unity [expr {$ac_frequency * $gm / sqrt($gate_current ** 2 - $feedthrough ** 2)}]
            set white [expr {$total * $total - $flicker * $flicker}]
            lappend rows [list $length $gate $vds $vsb \
                [format %.5g [expr {$current * 1e6 / $width}]] \
                [format %.5g [expr {$gm / $current}]] \
                [format %.5g [expr {$gm / $gds}]] \
                [format %.5g [expr {$unity / 1e9}]] \
                [format %.4g [expr {$white / ($four_kt * $gm)}]]]
        }
    }
    return $rows
}

# TABLE FILES
proc bazis::gmid::describe {name corner library} {
    variable width
    variable ac_frequency
    variable noise_frequency
    set lines [list "# bazis gmid wrote this table with `bin/bazis gmid --device $name --corner [dict get $corner name]`,\
        one ngspice-45 deck of single devices (W $width um, nf 1) on [file tail [file dirname [file dirname [file dirname $library]]]]\
        [dict get $corner process] at [dict get $corner temp] C."]
    lappend lines "# Each row is an .op with an .ac at [format %g $ac_frequency] Hz and a .noise at [format %g $noise_frequency] Hz\
        of one bias point. gm and gds are the terminal values of the .ac run."
    lappend lines "# fT is where the short-circuit current gain falls to one, from the gate and drain currents of that run:\
        gm / (2 pi sqrt(Cgg^2 - Cdg^2)), with the overlap and fringe parts in Cgg and Cdg.\
        F is the drain current noise less its flicker part, over 4kT gm."
    if {[dict get [device $name] polarity] eq "p"} {
        lappend lines "# The pfet is swept with all voltages negated; the columns hold magnitudes."
    }
    lappend lines "# L bins of the kit's models at W $width um, boundaries in um: [bins $name $library]"
    return $lines
}

proc bazis::gmid::write {path comments rows} {
    variable header
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    foreach line $comments { puts $channel $line }
    puts $channel $header
    foreach row $rows { puts $channel [join $row "\t"] }
    close $channel
    file rename -force $path.part $path
}

proc bazis::gmid::read {path} {
    variable header
    variable columns
    if {![file readable $path]} {
        error "gmid: no table at $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] "\n"]
    close $channel

    set number 0
    set names {}
    set curves {}
    set bins ""
    foreach line $lines {
        incr number
        if {[regexp {^# L bins[^:]*:(.*)$} $line -> boundaries]} {
            if {$bins ne ""} {
                error "gmid: table $path gives its L bins twice"
            }
            set bins [read_bins $boundaries "table $path line $number"]
            continue
        }
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![llength $names]} {
            set names [split $line "\t"]
            set expected [split $header "\t"]
            foreach column $expected {
                if {$column ni $names} {
                    error "gmid: table $path has no column $column"
                }
            }
            if {$names ne $expected} {
                error "gmid: table $path has the columns in another order or an extra column: $line"
            }
            continue
        }
        set fields [split $line "\t"]
        if {[llength $fields] != [llength $columns]} {
            error "gmid: table $path line $number is garbled: [llength $fields] fields"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "gmid: table $path line $number is garbled: '$field' is not a number"
            }
        }
        lassign $fields length gate vds vsb
        dict lappend curves [list [expr {double($length)}] [expr {double($vds)}] [expr {double($vsb)}]] $fields
    }
    if {![llength $names]} {
        error "gmid: table $path has no column header"
    }
    if {![dict size $curves]} {
        error "gmid: table $path has no rows"
    }
    if {$bins eq ""} {
        error "gmid: table $path has no line of L bins"
    }

    set table [dict create path $path bins $bins]
    foreach axis {L VDS VSB} position {0 1 2} {
        dict set table $axis [lsort -real -unique [lmap key [dict keys $curves] {lindex $key $position}]]
    }
    dict for {key rows} $curves {
        set rows [lsort -real -index 1 $rows]
        dict set curves $key $rows
    }
    foreach length [dict get $table L] {
        foreach vds [dict get $table VDS] {
            foreach vsb [dict get $table VSB] {
                if {![dict exists $curves [list $length $vds $vsb]]} {
                    error "gmid: table $path has no curve at L $length, VDS $vds, VSB $vsb"
                }
            }
        }
    }
    dict set table curves $curves
    return $table
}

proc bazis::gmid::read_bins {text where} {
    set boundaries [string trim $text]
    if {[llength $boundaries] < 2} {
        error "gmid: $where gives fewer than two L bin boundaries: '$boundaries'"
    }
    foreach value $boundaries {
        if {![string is double -strict $value] || $value <= 0} {
            error "gmid: $where has an L bin boundary '$value' that is not a positive number"
        }
    }
    foreach low [lrange $boundaries 0 end-1] high [lrange $boundaries 1 end] {
        if {$high <= $low} {
            error "gmid: $where gives its L bin boundaries out of order at $low and $high"
        }
    }
    return [lmap value $boundaries {expr {double($value)}}]
}

# A lookup between two grid lengths is kept inside one bin of the models. A
# grid length on a bin edge is used only on its own, because the bin that the
# kit gives it is not known here.
proc bazis::gmid::check_bins {table low high value} {
    set bins [dict get $table bins]
    foreach below [lrange $bins 0 end-2] edge [lrange $bins 1 end-1] above [lrange $bins 2 end] {
        if {$edge >= $low - 1e-9 && $edge <= $high + 1e-9} {
            lassign [lmap bound [list $low $high $below $edge $above] {format %g $bound}] low high below edge above
            error "gmid: L $value um lies between the grid lengths $low and $high um of the table\
                [dict get $table path], across the edge at $edge um of the model bins $below to $edge\
                and $edge to $above um; ask for a grid length or a length inside one bin"
        }
    }
}

# LOOKUP
# Interpolates between the grid points around the request and fails outside
# them. ID/W is interpolated in its logarithm. Asked for a gm/ID, each curve is
# searched from its highest VGS downward, so the answer lies on the
# strong-inversion side of the gm/ID peak. A request by ID/W finds the bias
# of a device whose current density a mirror sets.
proc bazis::gmid::lookup {table args} {
    variable columns
    set request [dict create {*}$args]
    foreach axis {L VDS VSB} {
        if {![dict exists $request $axis]} {
            error "gmid: a lookup needs $axis"
        }
    }
    set targets [lmap key {VGS gm/ID ID/W} {expr {[dict exists $request $key] ? $key : [continue]}}]
    if {[llength $targets] != 1} {
        error "gmid: a lookup needs one of VGS, gm/ID and ID/W"
    }
    set target [lindex $targets 0]
    dict for {key value} $request {
        if {![string is double -strict $value]} {
            error "gmid: lookup $key '$value' is not a number"
        }
        if {$key ni {L VDS VSB VGS gm/ID ID/W}} {
            error "gmid: lookup knows no $key"
        }
    }

    set brackets {}
    foreach axis {L VDS VSB} {
        lappend brackets [bracket [dict get $table $axis] [dict get $request $axis] $axis [dict get $table path]]
    }
    set lengths [lindex $brackets 0]
    if {[llength $lengths] == 4} {
        check_bins $table [lindex $lengths 0] [lindex $lengths 2] [dict get $request L]
    }
    set result [lrepeat [llength $columns] 0.0]
    foreach {length length_weight} [lindex $brackets 0] {
        foreach {vds vds_weight} [lindex $brackets 1] {
            foreach {vsb vsb_weight} [lindex $brackets 2] {
                set weight [expr {$length_weight * $vds_weight * $vsb_weight}]
                set curve [dict get $table curves [list $length $vds $vsb]]
                set row [along $curve $target [dict get $request $target] [dict get $table path]]
                set result [lmap sum $result value $row column $columns {
                    if {$column eq "ID/W"} {
                        expr {$sum + $weight * log($value)}
                    } else {
                        expr {$sum + $weight * $value}
                    }
                }]
            }
        }
    }
    set answer {}
    foreach column $columns value $result {
        dict set answer $column [expr {$column eq "ID/W" ? exp($value) : $value}]
    }
    foreach axis {L VDS VSB} { dict set answer $axis [dict get $request $axis] }
    return $answer
}

proc bazis::gmid::bracket {grid value axis path} {
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {$value < $first || $value > $last} {
        error "gmid: $axis $value lies outside the table $path ($first to $last)"
    }
    for {set index 0} {$index < [llength $grid]} {incr index} {
        set point [lindex $grid $index]
        if {$value == $point} { return [list $point 1.0] }
        set next [lindex $grid $index+1]
        if {$value > $point && $value < $next} {
            set fraction [expr {double($value - $point) / ($next - $point)}]
            return [list $point [expr {1 - $fraction}] $next $fraction]
        }
    }
    error "gmid: $axis $value could not be placed in the table $path"
}

proc bazis::gmid::along {curve target value path} {
    if {$target eq "VGS"} {
        set first [lindex $curve 0 1]
        set last [lindex $curve end 1]
        if {$value < $first || $value > $last} {
            error "gmid: VGS $value lies outside the table $path ($first to $last V)"
        }
        for {set index 0} {$index < [llength $curve] - 1} {incr index} {
            set low [lindex $curve $index]
            set high [lindex $curve $index+1]
            if {$value >= [lindex $low 1] && $value <= [lindex $high 1]} {
                return [blend $low $high [expr {[lindex $high 1] == [lindex $low 1] ? 0.0 :
                    double($value - [lindex $low 1]) / ([lindex $high 1] - [lindex $low 1])}]]
            }
        }
    }

    if {$target eq "ID/W"} {
        set first [lindex $curve 0 4]
        set last [lindex $curve end 4]
        if {$value <= 0 || $value < $first || $value > $last} {
            error "gmid: ID/W $value lies outside the table $path ([format %.4g $first] to [format %.4g $last] uA/um at\
                L [lindex $curve 0 0], VDS [lindex $curve 0 2], VSB [lindex $curve 0 3])"
        }
        for {set index 0} {$index < [llength $curve] - 1} {incr index} {
            set low [lindex $curve $index]
            set high [lindex $curve $index+1]
            if {$value >= [lindex $low 4] && $value <= [lindex $high 4]} {
                return [blend $low $high [expr {[lindex $high 4] == [lindex $low 4] ? 0.0 :
                    log($value / [lindex $low 4]) / log([lindex $high 4] / [lindex $low 4])}]]
            }
        }
        error "gmid: ID/W $value was not found along the table $path"
    }

    set peak [tcl::mathfunc::max {*}[lmap row $curve {lindex $row 5}]]
    set floor [lindex $curve end 5]
    if {$value > $peak || $value < $floor} {
        error "gmid: gm/ID $value lies outside the table $path ([format %.4g $floor] to [format %.4g $peak] at\
            L [lindex $curve 0 0], VDS [lindex $curve 0 2], VSB [lindex $curve 0 3])"
    }
    for {set index [expr {[llength $curve] - 1}]} {$index > 0} {incr index -1} {
        set high [lindex $curve $index]
        set low [lindex $curve $index-1]
        set upper [lindex $high 5]
        set lower [lindex $low 5]
        if {($value - $upper) * ($value - $lower) <= 0} {
            set fraction [expr {$lower == $upper ? 0.0 : double($value - $lower) / ($upper - $lower)}]
            return [blend $low $high $fraction]
        }
    }
    error "gmid: gm/ID $value was not found along the table $path"
}

proc bazis::gmid::blend {low high fraction} {
    set row {}
    foreach a $low b $high position {0 1 2 3 4 5 6 7 8} {
        if {$position == 4} {
            lappend row [expr {exp((1 - $fraction) * log($a) + $fraction * log($b))}]
        } else {
            lappend row [expr {(1 - $fraction) * $a + $fraction * $b}]
        }
    }
    return $row
}

# TABLE COMPARISON
# A regenerated table must repeat the committed one row for row. The bias
# columns must match exactly and the figures within 0.1 %. Given lengths,
# only the committed rows at those lengths are held against it.
proc bazis::gmid::compare_files {committed regenerated {tolerance 1e-3} {lengths {}}} {
    set tables {}
    foreach path [list $committed $regenerated] {
        set table [read $path]
        set rows {}
        dict for {key curve} [dict get $table curves] {
            if {[llength $lengths] && [lsearch -exact -real $lengths [lindex $key 0]] < 0} { continue }
            lappend rows {*}$curve
        }
        lappend tables $rows
    }
    lassign $tables old new
    if {[llength $old] != [llength $new]} {
        error "gmid: $regenerated has [llength $new] rows where $committed has [llength $old]"
    }
    foreach a $old b $new {
        if {[lrange $a 0 3] != [lrange $b 0 3]} {
            error "gmid: $regenerated has a row at [lrange $b 0 3] where $committed has [lrange $a 0 3]"
        }
        foreach x [lrange $a 4 end] y [lrange $b 4 end] column {ID/W gm/ID gm/gds fT F} {
            if {abs($x - $y) > $tolerance * max(abs($x), abs($y))} {
                error "gmid: $column at L, VGS, VDS, VSB = [lrange $a 0 3] is $y in $regenerated and $x in $committed"
            }
        }
    }
    return [llength $old]
}

proc bazis::gmid::finish {job status} {
    dict with job {
        set channel [open $log]
        set text [::read $channel]
        close $channel
        set channel [open $errors]
        set complaints [::read $channel]
        close $channel
        bazis::ngspice::check_errors $complaints $name
        bazis::ngspice::check_errors $text $name
        bazis::ngspice::check_complaints $complaints
        if {$status} {
            error "gmid: ngspice exited with an error, see $log"
        }
        bazis::ngspice::check_temperature $text [dict get $corner temp]
        set rows [rows $name $corner $lengths [parse $text]]
        write $table [describe $name $corner $library] $rows
    }
    return [llength $rows]
}

proc bazis::gmid::command {arguments} {
    package require cmdline
    set options {
        {device.arg "" "devices, all when empty"}
        {corner.arg "" "corners of the specification, all when empty"}
        {lengths.arg "" "lengths in um, the device's own when empty"}
        {spec.arg "" "specification"}
        {kit.arg "" "kit, the specification's when empty"}
        {out.arg "" "table folder"}
        {work.arg "" "run folder"}
        {jobs.arg 0 "ngspice processes at once, the core count when 0"}
    }
    set arguments [lmap word $arguments {regsub {^--} $word -}]
    if {[catch {cmdline::getoptions arguments $options "bazis gmid"} parsed]} {
        error $parsed
    }
    if {[llength $arguments]} {
        error "gmid: unexpected arguments: $arguments"
    }
    set root $::bazis::root
    set spec_path [dict get $parsed spec]
    if {$spec_path eq ""} { set spec_path [file join $root signoff residue.limits.toml] }
    set spec [bazis::spec::read $spec_path]
    set kit [dict get $parsed kit]
    if {$kit eq ""} {
        if {![dict exists $spec kit]} { error "gmid: $spec_path names no kit" }
        set kit [dict get $spec kit]
    }
    set library [models $kit]

    set names [dict get $parsed device]
    if {![llength $names]} { variable devices; set names [dict keys $devices] }
    set corners [dict get $parsed corner]
    if {![llength $corners]} { set corners [bazis::spec::corner_names $spec] }
    set out [dict get $parsed out]
    if {$out eq ""} { set out [file join $root tests cases gmid] }
    set work [dict get $parsed work]
    if {$work eq ""} { set work [file join $root build gmid] }
    set jobs [dict get $parsed jobs]
    if {![string is integer -strict $jobs] || $jobs < 0} { error "gmid: --jobs wants a whole number" }
    if {$jobs == 0} { set jobs [cores] }

    # Everything is checked before the first ngspice starts.
    set queue {}
    foreach name $names {
        set lengths [dict get $parsed lengths]
        if {![llength $lengths]} { set lengths [dict get [device $name] lengths] }
        check_lengths $name $lengths
        foreach corner_name $corners {
            set corner [bazis::spec::corner $spec $corner_name]
            if {[dict get $corner process] ni $::bazis::gmid::processes} {
                error "gmid: corner $corner_name has a process '[dict get $corner process]' that the models lack"
            }
            set folder [file join $work ${name}_$corner_name]
            lappend queue [dict create name $name corner $corner lengths $lengths library $library \
                deck [file join $folder deck.sp] log [file join $folder ngspice.log] \
                errors [file join $folder ngspice.err] \
                table [file join $out ${name}_$corner_name.tsv] label "$name $corner_name"]
        }
    }
    return [run_all $queue $jobs]
}

proc bazis::gmid::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc bazis::gmid::run_all {queue jobs} {
    variable state
    array unset state
    set state(running) 0
    set state(done) 0
    set state(failed) {}
    set total [llength $queue]

    while {[llength $queue] || $state(running)} {
        while {[llength $queue] && $state(running) < $jobs} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            file mkdir [file dirname [dict get $job deck]]
            set channel [open [dict get $job deck] w]
            puts -nonewline $channel [deck [dict get $job name] [dict get $job corner] [dict get $job lengths] [dict get $job library]]
            close $channel
            # ngspice writes its log itself, so that it never waits on a pipe
            # while this process parses another table.
            set pipe [open "|[list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b "$2" > "$3" 2> "$4"} sh \
                [file dirname [dict get $job deck]] [file tail [dict get $job deck]] \
                [file normalize [dict get $job log]] [file normalize [dict get $job errors]]]" r]
            fconfigure $pipe -blocking 0
            dict set job started [clock milliseconds]
            fileevent $pipe readable [list bazis::gmid::reap $pipe $job $total]
            incr state(running)
        }
        vwait ::bazis::gmid::state(running)
    }
    if {[llength $state(failed)]} {
        error "gmid: [llength $state(failed)] of $total tables failed:\n[join $state(failed) \n]"
    }
    return $total
}

proc bazis::gmid::reap {pipe job total} {
    variable state
    ::read $pipe
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    incr state(done)
    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000}]
    if {[catch {finish $job $status} result]} {
        lappend state(failed) "[dict get $job label]: $result"
        puts "gmid [dict get $job label]: failed after $seconds s ($state(done) of $total): $result"
    } else {
        puts "gmid [dict get $job label]: $result rows in $seconds s ($state(done) of $total)"
    }
    flush stdout
    incr state(running) -1
}

# SECOND OPINIONS
# One device alone at a table point. ID comes from .op, and gm and gds from
# .op runs 1 mV either side, so nothing of the table's .ac path is reused.
proc bazis::gmid::point_deck {name corner library length gate vds vsb} {
    variable width
    set sign [expr {[dict get [device $name] polarity] eq "p" ? -1 : 1}]
    set step 0.001
    set lines [list "* bazis gmid point of $name" ".lib \"$library\" [dict get $corner process]" ".temp [dict get $corner temp]"]
    lappend lines "vgate gate 0 [expr {$sign * $gate}]" "vdrain drain 0 [expr {$sign * $vds}]" "vbody body 0 [expr {-$sign * $vsb}]"
    lappend lines "x1 drain gate 0 body sky130_fd_pr__$name W=$width L=$length nf=1"
    lappend lines ".control" "set num_threads=1"
    foreach {label source value} [list base vgate $gate gate_up vgate [expr {$gate + $step}] gate_down vgate [expr {$gate - $step}] \
            drain_up vdrain [expr {$vds + $step}] drain_down vdrain [expr {$vds - $step}]] {
        lappend lines "alter vgate dc=[expr {$sign * $gate}]" "alter vdrain dc=[expr {$sign * $vds}]"
        lappend lines "alter $source dc=[expr {$sign * $value}]" "op" "echo bazis $label" "print i(vdrain)"
    }
    lappend lines "echo bazis done" ".endc" ".end"
    return [join $lines "\n"]\n
}

proc bazis::gmid::point_figures {name log} {
    variable width
    set sign [expr {[dict get [device $name] polarity] eq "p" ? -1 : 1}]
    set step 0.001
    set currents {}
    set label ""
    foreach line [split $log "\n"] {
        if {[regexp {^bazis (\w+)$} $line -> label]} { continue }
        if {[regexp {^i\(vdrain\) = (\S+)$} $line -> value]} {
            if {$label eq "" || ![string is double -strict $value]} {
                error "gmid: the point log has a current it can't place: $line"
            }
            dict set currents $label [expr {-$sign * $value}]
        }
    }
    foreach label {base gate_up gate_down drain_up drain_down} {
        if {![dict exists $currents $label]} { error "gmid: the point log has no current for $label" }
    }
    set current [dict get $currents base]
    set gm [expr {([dict get $currents gate_up] - [dict get $currents gate_down]) / (2 * $step)}]
    set gds [expr {([dict get $currents drain_up] - [dict get $currents drain_down]) / (2 * $step)}]
    if {$current <= 0 || $gm <= 0 || $gds <= 0} {
        error "gmid: the point run gives ID $current, gm $gm and gds $gds"
    }
    return [dict create ID/W [expr {$current * 1e6 / $width}] gm/ID [expr {$gm / $current}] gm/gds [expr {$gm / $gds}]]
}

# The short-circuit current gain i_d / i_g of one device, swept in frequency,
# and the frequency where it falls to one. The same run prints the .op
# listing's gm and cgg, whose ratio leaves out the overlap capacitance.
proc bazis::gmid::unity_deck {name corner library length gate vds vsb} {
    variable width
    set sign [expr {[dict get [device $name] polarity] eq "p" ? -1 : 1}]
    set model sky130_fd_pr__$name
    set lines [list "* bazis gmid unity gain of $name" ".lib \"$library\" [dict get $corner process]" ".temp [dict get $corner temp]"]
    lappend lines "vgate gate 0 [expr {$sign * $gate}] ac 1" "vdrain drain 0 [expr {$sign * $vds}]" "vbody body 0 [expr {-$sign * $vsb}]"
    lappend lines "x1 drain gate 0 body $model W=$width L=$length nf=1"
    lappend lines ".control" "set num_threads=1" "op"
    lappend lines "let listing_gm = @m.x1.m$model\[gm\]" "let listing_cgg = @m.x1.m$model\[cgg\]"
    lappend lines "echo bazis listing" "print listing_gm listing_cgg"
    lappend lines "ac dec 100 1e7 1e12" "let gain = abs(i(vdrain) / i(vgate))"
    lappend lines "meas ac unity when gain=1 fall=1" "echo bazis done" "print unity" ".endc" ".end"
    return [join $lines "\n"]\n
}

proc bazis::gmid::unity_figures {log} {
    set values {}
    set block ""
    foreach line [split $log "\n"] {
        if {[regexp {^bazis (listing|done)$} $line -> block]} { continue }
        if {$block ne "" && [regexp {^(unity|listing_gm|listing_cgg) = (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} { error "gmid: the unity log has a garbled $key: $value" }
            dict set values $key $value
        }
    }
    foreach key {unity listing_gm listing_cgg} {
        if {![dict exists $values $key]} { error "gmid: the unity log has no $key" }
    }
    set pi [expr {acos(-1)}]
    return [dict create fT [expr {[dict get $values unity] / 1e9}] \
        listing_fT [expr {abs([dict get $values listing_gm]) / (2 * $pi * abs([dict get $values listing_cgg])) / 1e9}]]
}

# Runs one of the decks above in its own folder and checks its log.
proc bazis::gmid::opinion {kind name corner library folder args} {
    file mkdir $folder
    set deck [file join $folder $kind.sp]
    set channel [open $deck w]
    puts -nonewline $channel [${kind}_deck $name $corner $library {*}$args]
    close $channel
    lassign [bazis::ngspice::simulate $deck [file join $folder $kind.log]] status log complaints
    bazis::ngspice::check_errors $complaints $name
    bazis::ngspice::check_errors $log $name
    bazis::ngspice::check_complaints $complaints
    if {$status} { error "gmid: ngspice exited with an error in $folder" }
    bazis::ngspice::check_temperature $log [dict get $corner temp]
    return [${kind}_figures {*}[expr {$kind eq "point" ? [list $name $log] : [list $log]}]]
}

