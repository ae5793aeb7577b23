namespace eval bazis::ngspice {}

# Every analysis line must show the corner's temperature. ngspice 45 falls
# back to 27 C after a reset when the temperature came from an option.
proc bazis::ngspice::check_temperature {log temperature} {
    set seen 0
    foreach line [split $log "\n"] {
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> logged]} {
            incr seen
            if {![string is double -strict $logged]} {
                error "ngspice: the temperature line '$line' does not parse"
            }
            if {abs($logged - $temperature) > 1e-6} {
                error "ngspice: ngspice ran at $logged C where the corner needs $temperature C"
            }
        }
    }
    if {!$seen} {
        error "ngspice: the ngspice log has no temperature line"
    }
    return $seen
}

proc bazis::ngspice::check_errors {log name} {
    if {[string match "*could not find a valid modelname*" $log]} {
        if {[regexp {\sl=\s*(\S+)} $log -> length] && [string is double -strict $length]} {
            set length [format %.4g $length]
        } else {
            set length unknown
        }
        error "ngspice: ngspice 45 has no model of $name at L = $length um (could not find a valid modelname)"
    }
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice: ngspice stopped with '[string trim $line]'"
        }
    }
}

# BSIM4 checks every model card at each analysis and warns of a negative Eta0
# or Pdibl2, which several bins of the kit carry at tt, ss and ff. Those two
# warnings are let through; every other line on standard error stops the
# run.
proc bazis::ngspice::check_complaints {text} {
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "Checking parameters for BSIM 4.5 model *" $line]} { continue }
        if {[regexp {^Warning: (Eta0|Pdibl2) = (\S+) is negative\.$} $line -> parameter value]
                && [string is double -strict $value] && $value < 0} {
            continue
        }
        error "ngspice: ngspice complained on standard error line $number: $line"
    }
}

# ngspice runs inside the folder of its deck, where BSIM4 leaves its
# bsim4v5.out of parameter warnings.
proc bazis::ngspice::simulate {deck log} {
    set status [catch {exec env -C [file dirname $deck] OMP_NUM_THREADS=1 ngspice -b [file tail $deck] > $log 2> $log.err} message]
    if {$status && ![file exists $log]} {
        error "ngspice: ngspice did not start: $message"
    }
    set texts {}
    foreach path [list $log $log.err] {
        set channel [open $path]
        lappend texts [::read $channel]
        close $channel
    }
    return [list $status {*}$texts]
}

# Relative difference of a figure from its second opinion, which fails
# beyond the tolerance.
proc bazis::ngspice::agree {figure table opinion tolerance} {
    foreach value [list $table $opinion $tolerance] {
        if {![string is double -strict $value]} { error "ngspice: $figure: '$value' is not a number" }
    }
    if {$opinion <= 0 || $table <= 0} {
        error "ngspice: $figure: table $table and second opinion $opinion must both be positive"
    }
    set difference [expr {$table / $opinion - 1}]
    if {abs($difference) > $tolerance} {
        error "ngspice: $figure is [format %.5g $table] in the table and [format %.5g $opinion] in the second opinion,\
            [format %+.2f [expr {100 * $difference}]] % against [format %g [expr {100 * $tolerance}]] % allowed"
    }
    return $difference
}


# REPEATED RUNS
# A deck of a sign-off run with its control block replaced by the given
# lines.
proc bazis::ngspice::with_control {text lines source} {
    set start [string first "\n.control" $text]
    if {$start < 0} {
        error "ngspice: $source has no control block"
    }
    set head [list [string range $text 0 $start] ".control" "set num_threads=1" "set width=1000"]
    return [join [concat $head $lines [list ".endc" ".end"]] "\n"]\n
}

# A run folder of the sign-off copied to work and run again with another
# deck. The log comes back checked for the corner's temperature.
proc bazis::ngspice::repeat {folder work name deck temperature} {
    file delete -force $work
    file mkdir [file dirname $work]
    file copy $folder $work
    set channel [open [file join $work $name.sp] w]
    puts -nonewline $channel $deck
    close $channel
    catch {exec env -C $work OMP_NUM_THREADS=1 ngspice -b $name.sp > [file join $work $name.log] 2> [file join $work $name.err]}
    set text [bazis::read_text [file join $work $name.log] "ngspice: the run in $work left no log"]
    check_temperature $text $temperature
    return $text
}

# The same for the run of each corner of the specification in a sign-off
# folder, with the deck that make_deck builds from the run's own. The logs
# come back by corner.
proc bazis::ngspice::repeat_corners {spec run work name make_deck who what} {
    set logs {}
    foreach corner [bazis::spec::corner_names $spec] {
        set folder [file join $run $corner]
        if {![file exists [file join $folder run.sp]]} {
            error "$who: no $what run at $corner in $run"
        }
        dict set logs $corner [repeat $folder [file join $work $corner] $name [{*}$make_deck [file join $folder run.sp]] \
            [dict get [bazis::spec::corner $spec $corner] temp]]
    }
    return $logs
}
