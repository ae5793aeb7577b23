namespace eval bazis::spec {}

# READER
# Only the top-level keys and the [[corner]] tables are read. Other tables are
# passed over, but every line inside a corner must be a plain key = value.
proc bazis::spec::read {path} {
    if {![file readable $path]} {
        error "spec: no specification at $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] "\n"]
    close $channel

    set top {}
    set corners {}
    set table ""
    set corner {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> name]} {
            if {$table eq "corner"} { lappend corners [finish_corner $corner $path] }
            set table $name
            set corner {}
            continue
        }
        if {$table ni {"" corner}} { continue }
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
    if {![llength $corners]} {
        error "spec: $path names no corner"
    }
    dict set top corners $corners
    return $top
}

proc bazis::spec::value {text path number} {
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[string index $text 0] in {[ \{}} {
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
