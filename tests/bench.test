package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bazis]
package require bazis
set cases [file join $root tests cases bench]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "passed where it should fail"
    }
    if {![string match $pattern $message]} {
        return "failed with another message: $message"
    }
    return failed
}

test bench-common-1 {a common mode 8 mV below vocm passes} -body {
    bazis::bench::check_common [file join $cases inside.txt]
} -result -7.99

test bench-common-2 {9.9 mV either side passes} -body {
    bazis::bench::check_common [file join $cases both_inside.txt]
} -result {9.9 -9.9}

foreach {name pattern} {
    below "*-10.10 mV from vocm (common_mv)*"
    above "*10.10 mV from vocm (common_mv_minus)*"
    none "*printed no common_mv*"
    nan "*'nan', not a number*"
    absent "*no run log at*"
} {
    test bench-common-$name "a run log that is $name fails" -body {
        fails {bazis::bench::check_common [file join $cases $name.txt]} $pattern
    } -result failed
}

# SETTLING
# By hand for settle_good: X of the 600 mV case is |-595.1 + 601.27| /
# 601.27 = 1.0262 % off, the worst of the four; the load capacitor of the
# same case is 1.0129 %.
proc settle {name} {
    return [bazis::bench::settle_error [bazis::bench::settle_figures [file join $::cases settle_$name.txt]]]
}

test bench-settle-1 {the worst error is X of the 600 mV case} -body {
    lassign [settle good] worst where
    list [format %.4f $worst] $where
} -result {1.0262 {x 600}}

test bench-settle-2 {X of the 260 mV case the worst} -body {
    lassign [settle x_worst] worst where
    list [format %.3f $worst] $where
} -result {4.064 {x 260}}

test bench-settle-3 {the 260 mV case the worst once the 600 mV case has settled} -body {
    lassign [settle 260_worst] worst where
    list [format %.4f $worst] $where
} -result {0.5488 {x 260}}

test bench-settle-4 {a final output 4.98 % high passes} -body {
    lindex [settle final_inside] 1
} -result {x 600}

foreach {name pattern} {
    final_high "*case 600 is 630.1 mV, more than 5 % from 600 mV*"
    final_low "*case 260 is 246.9 mV, more than 5 % from 260 mV*"
    missing "*printed no settled_x_mv_260*"
    garbled "*load_mv_600 is '-5x5.19'*"
} {
    test bench-settle-$name "a settle run that is $name fails" -body {
        fails {settle $name} $pattern
    } -result failed
}

# TIME TO 0.1 %
test bench-settle-time-1 {the later time of the two cases, the 600 mV case} -body {
    bazis::bench::settle_time [bazis::bench::settle_figures [file join $cases settle_time_600_worst.txt]]
} -result {14.31 600}

test bench-settle-time-2 {the later time of the two cases, the 260 mV case} -body {
    bazis::bench::settle_time [bazis::bench::settle_figures [file join $cases settle_time_260_worst.txt]]
} -result {14.31 260}

foreach {name pattern} {
    time_missing "*printed no time_ns_260*"
    time_garbled "*time_ns_260 is '1x.2', not a number*"
    time_negative "*time_ns_260 is -0.3, not a time after the rise of phi2*"
} {
    test bench-settle-$name "a settle run with its time $name fails" -body {
        fails {bazis::bench::settle_time [bazis::bench::settle_figures [file join $cases settle_$name.txt]]} $pattern
    } -result failed
}

# POST STEP
proc post {step name temperature} {
    return [bazis::bench::post $step [file join $::cases $name.txt] $temperature]
}

test bench-post-1 {the settle step at the corner's temperature prints the worst error and the later time to 0.1 %} -body {
    post settle post_settle -40
} -output "error_pct = 1.0261*\ntime_ns = 11.2\n" -match glob

test bench-post-2 {an analysis that fell back to 27 C after a reset fails} -body {
    fails {post settle post_reset_lost -40} "*ran at 27.000000 C where the corner needs -40 C*"
} -result failed

test bench-post-3 {the same log at another corner's temperature fails} -body {
    fails {post temperature post_settle 85} "*ran at -40.000000 C where the corner needs 85 C*"
} -result failed

test bench-post-4 {a log without temperature lines fails} -body {
    fails {post common inside -40} "*no temperature line*"
} -result failed

test bench-post-5 {an unknown step fails} -body {
    fails {post noise post_settle -40} "*no post step 'noise'*"
} -result failed

test bench-post-6 {a temperature that is not a number fails} -body {
    fails {post temperature post_settle cold} "*temperature 'cold' is not a number*"
} -result failed

# CLOCK BOOSTER
test bench-booster-1 {the highest line and device and the lowest level are found when they come first} -body {
    lassign [bazis::bench::booster_figures [file join $cases gating_first.txt]] gate device lowest
    list $gate $device [dict get $lowest short]
} -result {{1.7523 short} {1.7601 short_pull_y_ground} {1.6612 short_50}}

test bench-booster-2 {the highest line and device and the lowest level are found when they come last} -body {
    lassign [bazis::bench::booster_figures [file join $cases gating_last.txt]] gate device lowest
    list $gate $device [dict get $lowest loadn1]
} -result {{1.7523 loadn1} {1.7601 loadn1_cap_y_bottom} {1.6612 loadn1_100}}

foreach {name pattern} {
    gating_no_line "*printed no boost_line_v_loadn1*"
    gating_no_devices "*printed no boost_device_v_loadn1_*"
    gating_no_low "*printed no boost_low_v_load12_*"
    gating_nan "*boost_line_v_output12 is 'nan', not a number*"
    gating_low_garbled "*boost_low_v_short_50 is '1.7O', not a number*"
    gating_other_line "*boost_line_v_reset names no boosted line*"
    gating_twice "*printed boost_device_v_output12_cap_y_bottom twice*"
    gating_missing "*no run log*"
} {
    test bench-booster-$name "the booster figures fail on $name" -body {
        fails {bazis::bench::booster_figures [file join $cases $name.txt]} $pattern
    } -result failed
}

# HAND-OVERS
test bench-handover-1 {each kind is judged at its worst when that comes first} -body {
    dict map {kind worst} [bazis::bench::handover_figures [file join $cases gating_first.txt]] {
        set worst
    }
} -result {release_ns {0.41 100} isolate_ns {0.12 100} closing_ns {1.19 100} order_ns {1.30 100} stale_mv {4.4 100}}

test bench-handover-2 {each kind is judged at its worst when that comes last} -body {
    dict map {kind worst} [bazis::bench::handover_figures [file join $cases gating_last.txt]] {
        set worst
    }
} -result {release_ns {0.41 150} isolate_ns {0.12 150} closing_ns {1.19 150} order_ns {1.30 150} stale_mv {4.4 150}}

foreach {name pattern} {
    gating_no_handover "*printed no handover_closing_ns_*"
    gating_handover_uneven "*handover_order_ns_* covers the hand-overs 100, not 100 150*"
    gating_handover_unknown "*handover_delay_ns_100 is no figure of a hand-over*"
    gating_handover_twice "*printed handover_stale_mv_100 twice*"
    gating_handover_garbled "*handover_release_ns_150 is '-', not a number*"
    gating_missing "*no run log*"
} {
    test bench-handover-$name "the hand-over figures fail on $name" -body {
        fails {bazis::bench::handover_figures [file join $cases $name.txt]} $pattern
    } -result failed
}

test bench-gating-post {the gating step prints the booster and hand-over figures} -body {
    post gating gating_last 85
} -output "boost_gate_v = 1.7523\nboost_device_v = 1.7601\nboost_level_short_v = 1.70\nboost_level_output12_v = 1.70\nboost_level_outputn1_v = 1.70\nboost_level_load12_v = 1.70\nboost_level_loadn1_v = 1.6612\nrelease_ns = 0.41\nisolate_ns = 0.12\nclosing_ns = 1.19\norder_ns = 1.30\nstale_mv = 4.4\n"

# ROWS OF THE CONFIGURATION
# The locked limits and the project's rows read together, by figure. They
# judge what a post step prints, one case just past each limit and one just
# inside.
proc config_rows {names} {
    file mkdir [file join $::root build tests]
    set joined [file join $::root build tests residue_joined.toml]
    set channel [open $joined w]
    foreach name {residue.limits.toml residue.toml} {
        puts $channel [bazis::read_text [file join $::root signoff $name] "no signoff/$name"]
    }
    close $channel
    set rows {}
    foreach row [dict get [bazis::spec::read $joined] rows] {
        if {[dict get $row name] in $names} {
            dict set rows [dict get $row figure] $row
        }
    }
    if {[dict size $rows] != [llength $names]} { error "the configuration holds [dict size $rows] of the rows $names" }
    return $rows
}

proc printed_by {script} {
    rename ::puts ::puts_to_channel
    proc ::puts {args} { append ::printed_lines "[lindex $args end]\n" }
    set ::printed_lines ""
    set status [catch {uplevel 1 $script} result options]
    rename ::puts ""
    rename ::puts_to_channel ::puts
    if {$status} { return -options $options $result }
    return $::printed_lines
}

proc gating_misses {name} {
    set rows [config_rows {boost_gate boost_device boost_level_short boost_level_output12 boost_level_outputn1
        boost_level_load12 boost_level_loadn1 gating_release gating_closing gating_order gating_stale}]
    set printed {}
    foreach line [split [printed_by {post gating $name 85}] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set printed gating.$figure $value
        }
    }
    set misses {}
    dict for {figure row} $rows {
        set value [dict get $printed $figure]
        if {([dict exists $row min] && $value < [dict get $row min]) || ([dict exists $row max] && $value > [dict get $row max])} {
            lappend misses [dict get $row name]
        }
    }
    return $misses
}

foreach {name missed} {
    gating_device_past boost_device
    gating_device_under {}
    gating_low_under boost_level_outputn1
    gating_low_above {}
    gating_release_under gating_release
    gating_closing_past gating_closing
    gating_order_under gating_order
    gating_stale_past gating_stale
} {
    test bench-gating-$name "the rows judge $name" -body {
        gating_misses $name
    } -result $missed
}

# ERROR OF ONE CYCLE
test bench-cycle-1 {the C_12 cycle is the worst when it is larger} -body {
    bazis::bench::cycle_error [bazis::bench::cycle_figures [file join $cases cycle_12_worst.txt]]
} -result {4.2885 1072.125 12}

test bench-cycle-2 {a negative C_n1 cycle is the worst when it is larger in magnitude} -body {
    bazis::bench::cycle_error [bazis::bench::cycle_figures [file join $cases cycle_n1_worst.txt]]
} -result {4.2885 1072.125 n1}

# The rows of the per-cycle error, read from the configuration, judge the
# printed figures: 18.76 mV lies past the output row and 18.74 mV inside.
proc cycle_judged {name} {
    set rows [config_rows {cycle_error cycle_error_input}]
    lassign [bazis::bench::cycle_error [bazis::bench::cycle_figures [file join $::cases $name.txt]]] output input
    return [list [expr {$output > [dict get $rows current.cycle_mv max]}] [expr {$input > [dict get $rows current.cycle_uv max]}]]
}

test bench-cycle-3 {18.76 mV at the output misses both rows} -body {
    cycle_judged cycle_past
} -result {1 1}

test bench-cycle-4 {18.74 mV at the output meets both rows} -body {
    cycle_judged cycle_inside
} -result {0 0}

foreach {name pattern} {
    cycle_missing "*printed no cycle_mv_n1*"
    cycle_nan "*cycle_mv_n1 is 'nan', not a number*"
    cycle_garbled "*cycle_mv_n1 is '2.7 mV', not a number*"
    cycle_twice "*printed cycle_mv_12 twice*"
    cycle_other "*cycle_mv_21 names no role*"
    cycle_absent "*no run log*"
} {
    test bench-cycle-$name "the per-cycle error fails on $name" -body {
        fails {bazis::bench::cycle_figures [file join $cases $name.txt]} $pattern
    } -result failed
}

test bench-cycle-post {the cycle step prints the error at the output and at the input} -body {
    post cycle cycle_n1_worst 27
} -output "cycle_mv = 4.2885\ncycle_uv = 1072.125\n"

cleanupTests
