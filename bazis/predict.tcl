namespace eval bazis::predict {}

# QUARTER-WIDTH BOOSTER
# The sense device of the NMOS-cascode booster at a quarter of its width
# needs more gate drive for the same current, so the input drain it holds
# sits lower by the difference of the two VSG. The pair then works with that
# much less VDS.
proc bazis::predict::booster_shift {corner} {
    lassign [dict get $bazis::amplifier::boosters booster_n input] device width length vds
    set current $bazis::amplifier::booster_current
    set table [bazis::amplifier::table $device $corner]
    set full [bazis::gmid::lookup $table L $length VDS $vds VSB 0 ID/W [expr {$current * 1e6 / $width}]]
    set quarter [bazis::gmid::lookup $table L $length VDS $vds VSB 0 ID/W [expr {$current * 4e6 / $width}]]
    return [expr {[dict get $quarter VGS] - [dict get $full VGS]}]
}

proc bazis::predict::quarter_gain {corner sizes} {
    set plan $bazis::amplifier::plan
    set shift [booster_shift $corner]
    set vds [expr {[dict get $plan drain] - [dict get $plan tail] - $shift}]
    if {$vds < 0.1} {
        return [list $shift ""]
    }
    set low [expr {[dict get $plan vocm] - [dict get $plan swing]}]
    set high [expr {[dict get $plan vocm] + [dict get $plan swing]}]
    set middle [bazis::amplifier::gain $corner $sizes [dict get $plan vocm] [dict get $plan vocm] $vds]
    set ends [bazis::amplifier::gain $corner $sizes $high $low $vds]
    return [list $shift [bazis::amplifier::decibels [expr {min($middle, $ends)}]]]
}

# TABLE
proc bazis::predict::table {spec sizes parasitics} {
    set lines [list "| corner | gain at 0 V (dB) | gain at ±0.6 V (dB) | gain (dB) | settling (%) | noise (uV) | current (uA) | drain shift of the quarter booster (mV) | gain with it (dB) |"]
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set figures {}
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        set result [bazis::amplifier::corner $corner $sizes $parasitics]
        lassign [quarter_gain $name $sizes] shift quarter
        dict set result quarter $quarter
        dict set result shift $shift
        dict set figures $name $result
        lappend lines [format "| %s | %.1f | %.1f | %.1f | %.3f | %.1f | %.0f | %.0f | %s |" $name \
            [dict get $result gain_middle] [dict get $result gain_ends] [dict get $result gain] \
            [dict get $result settling] [dict get $result noise] [dict get $result current] [expr {$shift * 1000}] \
            [expr {$quarter eq "" ? "pair below 0.1 V, outside the tables" : [format %.1f $quarter]}]]
    }
    return [list [join $lines "\n"] $figures]
}

proc bazis::predict::command {arguments} {
    set root $::bazis::root
    set options [dict create spec [file join $root signoff residue.limits.toml] \
        parasitics [file join $root sizing bank_parasitics.tsv] sizes [file join $root sizing residue_stage.tcl]]
    foreach {option value} $arguments {
        if {![regexp {^--(spec|parasitics|sizes)$} $option -> key] || $value eq ""} {
            error "predict: '$option' is not an option with a value (--spec, --parasitics, --sizes)"
        }
        dict set options $key $value
    }
    set spec [bazis::spec::read [dict get $options spec]]
    bazis::gmid::models [dict get $spec kit]
    set parasitics [bazis::parasitics::read [dict get $options parasitics]]
    set sizes [bazis::netlist::read_sizes [dict get $options sizes]]
    foreach part {plate output} {
        if {![dict exists $sizes $part scale]} {
            error "predict: [dict get $options sizes] has no $part switch scale"
        }
    }
    puts [lindex [table $spec $sizes $parasitics] 0]
}
