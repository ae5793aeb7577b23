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

