namespace eval bazis::compare {
    namespace export read_values judge check_pending command

    # Row of the specification and key of the prediction for each figure.
    # Gain is held as a voltage ratio, so that 20 % means the same for every
    # figure.
    variable figures {
        gain {row gain key gain unit dB}
        noise {row noise key noise unit uV}
        current {row current key current unit uA}
    }
    variable tolerance 0.2
}

# VALUES
# spec/values.csv of a sign-off run, one line a row and corner. A line that
# does not parse, a value that is no number and a row given twice at one
# corner all fail.
proc bazis::compare::read_values {path} {
    package require csv
    set text [bazis::read_text $path "compare: no sign-off values at $path"]
    set lines [split [string trim $text] "\n"]
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} {
        error "compare: $path is empty"
    }
    set header [csv::split [lindex $lines 0]]
    foreach key {row where value netlist} {
        if {$key ni $header} { error "compare: $path has no column '$key'" }
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set record [bazis::record $header [csv::split $line] "compare: $path line $number does not parse: $line"]
        set value [dict get $record value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "compare: $path line $number holds '$value', not a number"
        }
        set row [dict get $record row]
        set corner [dict get $record where]
        if {[dict exists $values $row $corner]} {
            error "compare: $path holds $row at $corner twice"
        }
        dict set values $row $corner [dict create value $value netlist [dict get $record netlist]]
    }
    return $values
}

# JUDGEMENT
# Each figure at each corner as predicted over measured. Every figure must
# stand at every corner in both.
proc bazis::compare::judge {predictions values corners} {
    variable figures
    variable tolerance
    set results {}
    foreach corner $corners {
        dict for {figure meaning} $figures {
            set row [dict get $meaning row]
            if {![dict exists $predictions $corner [dict get $meaning key]]} {
                error "compare: no prediction of $figure at $corner"
            }
            if {![dict exists $values $row $corner]} {
                error "compare: the sign-off run has no $row at $corner"
            }
            set predicted [dict get $predictions $corner [dict get $meaning key]]
            set measured [dict get $values $row $corner value]
            if {$figure eq "gain"} {
                set ratio [expr {pow(10.0, ($predicted - $measured) / 20.0)}]
            } else {
                if {$measured <= 0} {
                    error "compare: $row at $corner is $measured, which no prediction can be held against"
                }
                set ratio [expr {double($predicted) / $measured}]
            }
            lappend results [dict create corner $corner figure $figure predicted $predicted measured $measured \
                netlist [dict get $values $row $corner netlist] ratio $ratio miss [expr {abs($ratio - 1.0) > $tolerance}]]
        }
    }
    return $results
}

# PENDING
# A figure that misses at any corner must stand in signoff/pending as
# bazis:predict:FIGURE, and one that holds everywhere must not.
proc bazis::compare::check_pending {results pending} {
    variable figures
    set listed {}
    foreach line [split $pending "\n"] {
        if {[regexp {^bazis:predict:(\S+)\s} $line -> figure]} {
            dict set listed $figure 1
        }
    }
    set complaints {}
    foreach figure [dict keys $figures] {
        set missed {}
        foreach result $results {
            if {[dict get $result figure] eq $figure && [dict get $result miss]} {
                lappend missed [dict get $result corner]
            }
        }
        if {[llength $missed] && ![dict exists $listed $figure]} {
            lappend complaints "the prediction of $figure is more than 20 % off at [join $missed {, }], and signoff/pending has no row bazis:predict:$figure"
        } elseif {![llength $missed] && [dict exists $listed $figure]} {
            lappend complaints "the prediction of $figure holds within 20 % at every corner, so the row bazis:predict:$figure must leave signoff/pending"
        }
    }
    if {[llength $complaints]} {
        error "compare: [join $complaints "\n"]"
    }
}

proc bazis::compare::format_table {results} {
    variable figures
    set lines [list "| corner | figure | predicted | measured | netlist | ratio | within 20 % |" "|---|---|---|---|---|---|---|"]
    foreach result $results {
        set unit [dict get $figures [dict get $result figure] unit]
        lappend lines [format "| %s | %s | %.4g %s | %.4g %s | %s | %.2f | %s |" [dict get $result corner] \
            [dict get $result figure] [dict get $result predicted] $unit [dict get $result measured] $unit \
            [dict get $result netlist] [dict get $result ratio] [expr {[dict get $result miss] ? "no" : "yes"}]]
    }
    return [join $lines "\n"]
}

# COMMAND LINE
proc bazis::compare::command {arguments} {
    set root $::bazis::root
    set options [dict create spec [file join $root signoff residue.limits.toml] \
        parasitics [file join $root sizing bank_parasitics.tsv] sizes [file join $root sizing residue_stage.tcl] \
        values [file join $root build signoff residue spec values.csv] pending [file join $root signoff pending] \
        gating [file join $root sizing gating_current.tsv]]
    foreach {option value} $arguments {
        if {![regexp {^--(spec|parasitics|sizes|values|pending|gating)$} $option -> key] || $value eq ""} {
            error "compare: '$option' is not an option with a value (--spec, --parasitics, --sizes, --values, --pending, --gating)"
        }
        dict set options $key $value
    }
    set values [read_values [dict get $options values]]
    set spec [bazis::spec::read [dict get $options spec]]
    bazis::gmid::models [dict get $spec kit]
    set parasitics [bazis::parasitics::read [dict get $options parasitics]]
    set sizes [bazis::netlist::read_sizes [dict get $options sizes]]
    set gating [bazis::gating::read [dict get $options gating] [bazis::spec::corner_names $spec]]
    set predictions [lindex [bazis::predict::table $spec $sizes $parasitics $gating] 1]
    set results [judge $predictions $values [bazis::spec::corner_names $spec]]
    puts [format_table $results]
    check_pending $results [bazis::read_text [dict get $options pending] "compare: no pending list at [dict get $options pending]"]
}
