namespace eval bazis {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach part {spec ngspice gmid budget bank parasitics gating openloop bench amplifier size netlist headroom boosters breakdown predict compare} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
unset part

proc bazis::read_text {path complaint} {
    if {![file readable $path]} {
        error $complaint
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# One line of a table as a dictionary of its columns, or an error naming
# the line when the field count differs.
proc bazis::record {names fields complaint} {
    if {[llength $fields] != [llength $names]} {
        error $complaint
    }
    set record [dict create]
    foreach name $names field $fields {
        dict set record $name $field
    }
    return $record
}

# Data lines of a tab-separated table with one header, each as its line
# number and fields. Comment lines start with #.
proc bazis::read_rows {path header who complaint} {
    set text [read_text $path $complaint]
    set rows {}
    set seen_header 0
    set number 0
    set width [llength [split $header "\t"]]
    foreach line [split $text "\n"] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {!$seen_header} {
            if {$line ne $header} {
                error "$who: $path line $number is not the header '[string map {"\t" " "} $header]'"
            }
            set seen_header 1
            continue
        }
        set fields [split $line "\t"]
        if {[llength $fields] != $width} {
            error "$who: $path line $number is garbled: [llength $fields] fields"
        }
        lappend rows [list $number $fields]
    }
    if {!$seen_header} {
        error "$who: $path has no header"
    }
    return $rows
}

# COMMAND LINE
proc bazis::usage {} {
    return "usage: bazis gmid \[--device NAME ...\] \[--corner NAME ...\] \[--lengths LIST\] \[--spec FILE\] \[--kit NAME\] \[--out DIR\] \[--jobs N\]
       bazis budget \[--unit_fF C\] \[--dac_units N\] \[--temperature T\] \[--gain G\] \[--bridge_units N\] \[--x_fF C\] \[--y_fF C\]
                    \[--k K\] \[--osr N\] \[--sndr DB\] \[--bandwidth HZ\] \[--power W\]
       bazis parasitics \[--run DIR\] \[--out FILE\] \[--check\]
       bazis gating \[--values FILE\] \[--out FILE\] \[--spec FILE\] \[--check\]
       bazis size \[--spec FILE\] \[--project FILE\] \[--parasitics FILE\] \[--out FILE\] \[--kit NAME\]
       bazis netlist \[--template FILE\] \[--sizes FILE\] \[--out FILE\]
       bazis headroom \[--run DIR\] \[--work DIR\] \[--spec FILE\]
       bazis boosters \[--run DIR\] \[--work DIR\] \[--out FILE\] \[--spec FILE\] \[--check\]
       bazis noise \[--run DIR\] \[--work DIR\] \[--spec FILE\]
       bazis predict \[--spec FILE\] \[--parasitics FILE\] \[--sizes FILE\] \[--gating FILE\]
       bazis compare \[--values FILE\] \[--pending FILE\] \[--spec FILE\] \[--parasitics FILE\] \[--sizes FILE\] \[--gating FILE\]
       bazis compare-table FILE FILE"
}

proc bazis::main {arguments} {
    set command [lindex $arguments 0]
    set options [lrange $arguments 1 end]
    switch -- $command {
        gmid { bazis::gmid::command $options }
        budget { bazis::budget::command $options }
        parasitics { bazis::parasitics::command $options }
        gating { bazis::gating::command $options }
        size { bazis::size::command $options }
        netlist { bazis::netlist::command $options }
        headroom { bazis::headroom::command $options }
        boosters { bazis::boosters::command $options }
        noise { bazis::breakdown::command $options }
        predict { bazis::predict::command $options }
        compare { bazis::compare::command $options }
        compare-table {
            if {[llength $options] != 2} { error [usage] }
            set rows [bazis::gmid::compare_files {*}$options]
            puts "bazis compare-table: $rows rows agree"
        }
        default { error [usage] }
    }
}

package provide bazis 0.1
