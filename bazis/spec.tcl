namespace eval bazis::spec {}

# READER
# Only the top-level keys, the [[corner]] tables and the [[spec]] rows are
# read. Other tables are passed over, but every line inside a corner or a row
# must be a plain key = value.
# A project configuration includes its corners from the specification, so
# it is read with need_corners 0 for its own rows.
proc bazis::spec::read {path {need_corners 1}} {
    if {![file readable $path]} {
        error "spec: no specification at $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] "\n"]
    close $channel

    set top {}
    set corners {}
    set rows {}
    set table ""
    set corner {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> name]} {
            if {$table eq "corner"} { lappend corners [finish_corner $corner $path] }
            if {$table eq "spec"} { lappend rows [finish_row $corner $path] }
            set table $name
            set corner {}
            continue
        }
        if {$table ni {"" corner spec}} { continue }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+?)\s*(#.*)?$} $line -> key value]} {
            error "spec: $path line $number does not parse: $line"
        }
        set value [value $value $path $number]
        if {$table eq ""} {
            dict set top $key $value
        } else {
            dict set corner $key $value
        }
    }
    if {$table eq "corner"} { lappend corners [finish_corner $corner $path] }
    if {$table eq "spec"} { lappend rows [finish_row $corner $path] }
    if {$need_corners && ![llength $corners]} {
        error "spec: $path names no corner"
    }
    dict set top corners $corners
    dict set top rows $rows
    return $top
}

proc bazis::spec::value {text path number} {
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[string index $text 0] in {[ \{} || $text in {true false}} {
        return $text
    }
    error "spec: $path line $number has a value that does not parse: $text"
}

proc bazis::spec::finish_corner {corner path} {
    foreach key {name process temp} {
        if {![dict exists $corner $key]} {
            error "spec: a corner of $path has no $key"
        }
    }
    if {![string is double -strict [dict get $corner temp]]} {
        error "spec: corner [dict get $corner name] of $path has no numeric temperature"
    }
    return $corner
}

proc bazis::spec::corner {spec name} {
    foreach corner [dict get $spec corners] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "spec: no corner $name (the specification has [join [corner_names $spec] {, }])"
}

proc bazis::spec::corner_names {spec} {
    set names {}
    foreach corner [dict get $spec corners] { lappend names [dict get $corner name] }
    return $names
}

proc bazis::spec::finish_row {row path} {
    if {![dict exists $row name]} {
        error "spec: a row of $path has no name"
    }
    foreach bound {min max} {
        if {[dict exists $row $bound] && ![string is double -strict [dict get $row $bound]]} {
            error "spec: the $bound of row [dict get $row name] in $path is not a number"
        }
    }
    return $row
}
