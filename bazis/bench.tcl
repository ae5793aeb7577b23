namespace eval bazis::bench {
    variable common_limit 10
    variable settle_targets {600 600 260 260}
    variable boosted_lines {short output12 outputn1 load12 loadn1}
    variable handover_kinds {release_ns isolate_ns closing_ns order_ns stale_mv}
    variable cycle_roles {12 n1}
    variable gain 4
}

# OUTPUT COMMON MODE
# A bench on the stage prints common_mv, the output common mode against
# vocm, once or more. The run fails when one lies more than 10 mV away, when
# none is printed, or when one is not a number.
proc bazis::bench::check_common {path} {
    variable common_limit
    set text [bazis::read_text $path "bench: no run log at $path"]
    set values {}
    foreach line [split $text "\n"] {
        if {![regexp {^common_mv(_\w+)? = ?(.*)$} [string trim $line] -> case value]} { continue }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "bench: common_mv$case is '$value', not a number"
        }
        if {abs($value) > $common_limit} {
            error "bench: the output common mode lies [format %.2f $value] mV from vocm (common_mv$case)"
        }
        lappend values $value
    }
    if {![llength $values]} {
        error "bench: the run printed no common_mv"
    }
    return $values
}

# SETTLING
# The settle bench prints, for each case, the differential voltage on the
# load capacitor and on X when phi2 falls, the same after a long phi2, the
# final output, and the time to 0.1 % on the load capacitor. The error of a
# case is the larger of the two differences, in percent of the final output,
# and the bench's figure is the worst case. A final output more than 5 %
# from its target means the step went wrong, and the run fails.
proc bazis::bench::settle_figures {path} {
    set text [bazis::read_text $path "bench: no run log at $path"]
    set figures {}
    foreach line [split $text "\n"] {
        if {![regexp {^(load_mv|x_mv|settled_load_mv|settled_x_mv|final_mv|time_ns)_(\d+) = ?(.*)$} [string trim $line] -> name case value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "bench: ${name}_$case is '$value', not a number"
        }
        dict set figures $case $name $value
    }
    return $figures
}

# The time from the rise of phi2 after which the load capacitor stays within
# 0.1 % of its settled value, the larger of the two cases.
proc bazis::bench::settle_time {figures} {
    variable settle_targets
    set worst ""
    set where ""
    foreach {case target} $settle_targets {
        if {![dict exists $figures $case time_ns]} {
            error "bench: the run printed no time_ns_$case"
        }
        set value [dict get $figures $case time_ns]
        if {$value <= 0} {
            error "bench: time_ns_$case is $value, not a time after the rise of phi2"
        }
        if {$worst eq "" || $value > $worst} {
            set worst $value
            set where $case
        }
    }
    return [list $worst $where]
}

proc bazis::bench::settle_error {figures} {
    variable settle_targets
    set worst ""
    set where ""
    foreach {case target} $settle_targets {
        foreach name {load_mv x_mv settled_load_mv settled_x_mv final_mv} {
            if {![dict exists $figures $case $name]} {
                error "bench: the run printed no ${name}_$case"
            }
        }
    }
    foreach case [lsort -unique [dict keys $figures]] {
        if {![dict exists $settle_targets $case]} {
            error "bench: the run printed a case $case that the bench does not have"
        }
        set final [expr {abs([dict get $figures $case final_mv])}]
        set target [dict get $settle_targets $case]
        if {abs($final - $target) > 0.05 * $target} {
            error "bench: the final output of case $case is [format %.1f $final] mV, more than 5 % from $target mV"
        }
        foreach node {load x} {
            set held [dict get $figures $case ${node}_mv]
            set settled [dict get $figures $case settled_${node}_mv]
            set value [expr {100.0 * abs($held - $settled) / $final}]
            if {$worst eq "" || $value > $worst} {
                set worst $value
                set where "$node $case"
            }
        }
    }
    return [list $worst $where]
}

# ERROR OF ONE CYCLE
# The current bench forces X to vocm in every phi1 and prints the
# differential output at the end of one phi2 of each role. The figure is
# the larger of the two in magnitude, at the output and over G at the input.
proc bazis::bench::cycle_figures {path} {
    variable cycle_roles
    set text [bazis::read_text $path "bench: no run log at $path"]
    set figures {}
    foreach line [split $text "\n"] {
        if {![regexp {^cycle_mv_(\w+) = ?(.*)$} [string trim $line] -> role value]} { continue }
        if {$role ni $cycle_roles} {
            error "bench: cycle_mv_$role names no role ([join $cycle_roles {, }])"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "bench: cycle_mv_$role is '$value', not a number"
        }
        if {[dict exists $figures $role]} {
            error "bench: the run printed cycle_mv_$role twice"
        }
        dict set figures $role $value
    }
    foreach role $cycle_roles {
        if {![dict exists $figures $role]} {
            error "bench: the run printed no cycle_mv_$role"
        }
    }
    return $figures
}

proc bazis::bench::cycle_error {figures} {
    variable gain
    set worst ""
    set where ""
    dict for {role value} $figures {
        if {$worst eq "" || abs($value) > $worst} {
            set worst [expr {abs($value)}]
            set where $role
        }
    }
    return [list $worst [expr {1000.0 * $worst / $gain}] $where]
}

# CLOCK BOOSTER
# The gating bench prints the highest level of each boosted line, the
# highest voltage between two terminals of each booster device, and the
# lowest level of each line inside each of its phases. The figures are the
# highest of the first two kinds and the lowest level of each line, and
# every line must have all three.
proc bazis::bench::booster_figures {path} {
    variable boosted_lines
    set text [bazis::read_text $path "bench: no run log at $path"]
    set levels {}
    set devices {}
    set lows {}
    foreach line [split $text "\n"] {
        if {![regexp {^boost_(line|device|low)_v_([a-z0-9]+)(_\w+)? = ?(.*)$} [string trim $line] -> kind name part value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "bench: boost_${kind}_v_$name$part is '$value', not a number"
        }
        if {$name ni $boosted_lines} {
            error "bench: boost_${kind}_v_$name$part names no boosted line"
        }
        set table [dict get {line levels device devices low lows} $kind]
        if {[dict exists [set $table] $name$part]} {
            error "bench: the run printed boost_${kind}_v_$name$part twice"
        }
        dict set $table $name$part $value
    }
    set lowest {}
    foreach name $boosted_lines {
        if {![dict exists $levels $name]} {
            error "bench: the run printed no boost_line_v_$name"
        }
        if {![llength [dict keys $devices ${name}_*]]} {
            error "bench: the run printed no boost_device_v_${name}_*"
        }
        set phases [dict filter $lows key ${name}_*]
        if {![dict size $phases]} {
            error "bench: the run printed no boost_low_v_${name}_*"
        }
        dict set lowest $name [least $phases]
    }
    return [list [highest $levels] [highest $devices] $lowest]
}

# HAND-OVERS
# The gating bench prints five figures for each hand-over it runs, named
# by the hand-over's start. Each kind is judged at its worst: the release
# of the old load line and the order of the feedback capacitor's lines at
# their least, the isolation, the closing of the feedback path and the
# stale feed line at their greatest. Every kind must cover the same
# hand-overs.
proc bazis::bench::handover_figures {path} {
    variable handover_kinds
    set text [bazis::read_text $path "bench: no run log at $path"]
    set values {}
    foreach line [split $text "\n"] {
        if {![regexp {^handover_([a-z]+_[a-z]+)_(\w+) = ?(.*)$} [string trim $line] -> kind start value]} {
            continue
        }
        if {$kind ni $handover_kinds} {
            error "bench: handover_${kind}_$start is no figure of a hand-over"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "bench: handover_${kind}_$start is '$value', not a number"
        }
        if {[dict exists $values $kind $start]} {
            error "bench: the run printed handover_${kind}_$start twice"
        }
        dict set values $kind $start $value
    }
    set starts {}
    foreach kind $handover_kinds {
        if {![dict exists $values $kind]} {
            error "bench: the run printed no handover_${kind}_*"
        }
        set these [lsort [dict keys [dict get $values $kind]]]
        if {$starts eq ""} {
            set starts $these
        } elseif {$these ne $starts} {
            error "bench: handover_${kind}_* covers the hand-overs $these, not $starts"
        }
    }
    set figures {}
    foreach kind $handover_kinds {
        set table [dict get $values $kind]
        if {$kind in {release_ns order_ns}} {
            dict set figures $kind [least $table]
        } else {
            dict set figures $kind [highest $table]
        }
    }
    return $figures
}

proc bazis::bench::least {values} {
    set best ""
    set where ""
    dict for {name value} $values {
        if {$best eq "" || $value < $best} {
            set best $value
            set where $name
        }
    }
    return [list $best $where]
}

proc bazis::bench::highest {values} {
    set best ""
    set where ""
    dict for {name value} $values {
        if {$best eq "" || $value > $best} {
            set best $value
            set where $name
        }
    }
    return [list $best $where]
}

# POST STEP
# Every bench's log must show its corner's temperature on each analysis,
# since the settle bench resets the circuit between its runs. Then the step
# of the bench reads its figures.
proc bazis::bench::post {step log temperature} {
    if {$step ni {temperature common settle openloop gating cycle}} {
        error "bench: no post step '$step' (temperature, common, settle, openloop, gating, cycle)"
    }
    if {![string is double -strict $temperature]} {
        error "bench: the corner's temperature '$temperature' is not a number"
    }
    set text [bazis::read_text $log "bench: no run log at $log"]
    bazis::ngspice::check_temperature $text $temperature
    switch -- $step {
        common { check_common $log }
        settle {
            check_common $log
            set figures [settle_figures $log]
            lassign [settle_error $figures] worst where
            puts "error_pct = $worst"
            puts "time_ns = [lindex [settle_time $figures] 0]"
        }
        openloop { bazis::openloop::post $log }
        cycle {
            lassign [cycle_error [cycle_figures $log]] output input
            puts "cycle_mv = $output"
            puts "cycle_uv = $input"
        }
        gating {
            lassign [booster_figures $log] gate device lowest
            puts "boost_gate_v = [lindex $gate 0]"
            puts "boost_device_v = [lindex $device 0]"
            dict for {name low} $lowest {
                puts "boost_level_${name}_v = [lindex $low 0]"
            }
            dict for {kind worst} [handover_figures $log] {
                puts "$kind = [lindex $worst 0]"
            }
        }
    }
}
