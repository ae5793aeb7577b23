namespace eval bazis::predict {
    variable routing 3.0
}

# QUARTER-WIDTH BOOSTER
# The sense device of the NMOS-cascode booster at a quarter of its width
# needs more gate drive for the same current, so the input drain it holds
# sits lower by the difference of the two VSG. The pair then works with that
# much less VDS.
proc bazis::predict::booster_shift {corner} {
    lassign [dict get $bazis::amplifier::boosters booster_n input] device width length
    set point [bazis::boosters::at $corner middle booster_n input]
    set vds [dict get $point vds]
    set current [expr {[dict get $point current] * 1e-6}]
    set table [bazis::amplifier::table $device $corner]
    set vsb [dict get $point vsb]
    set full [bazis::gmid::lookup $table L $length VDS $vds VSB $vsb ID/W [expr {$current * 1e6 / $width}]]
    set quarter [bazis::gmid::lookup $table L $length VDS $vds VSB $vsb ID/W [expr {$current * 4e6 / $width}]]
    return [expr {[dict get $quarter VGS] - [dict get $full VGS]}]
}

proc bazis::predict::quarter_gain {corner sizes} {
    set stage $bazis::amplifier::stage
    set shift [booster_shift $corner]
    set vds [expr {[dict get $stage drain] - [dict get $stage tail] - $shift}]
    if {$vds < 0.1} {
        return [list $shift ""]
    }
    set low [expr {[dict get $stage vocm] - [dict get $stage swing]}]
    set high [expr {[dict get $stage vocm] + [dict get $stage swing]}]
    set middle [bazis::amplifier::gain $corner $sizes [dict get $stage vocm] [dict get $stage vocm] $vds]
    set ends [bazis::amplifier::gain $corner $sizes $high $low $vds]
    return [list $shift [bazis::amplifier::decibels [expr {min($middle, $ends)}]]]
}

# AREA
# The stage starts from the extracted bank. The amplifier is counted device
# by device, each finger with 0.5 um of diffusion and 0.3 um of poly end
# around it, each MIM with 1 um around it, and then tripled for wiring,
# wells and spacing. The phase gating and the clock booster are not drawn
# yet and are not counted.

proc bazis::predict::amplifier_area {netlist} {
    variable routing
    set text [bazis::read_text $netlist "predict: no amplifier netlist at $netlist"]
    set area 0.0
    set count 0
    foreach line [split $text "\n"] {
        if {![regexp {^x\S+\s.*\s(sky130_fd_pr__\S+)(.*)$} $line -> model parameters]} { continue }
        foreach key {w l m} { set $key "" }
        foreach {-> key value} [regexp -all -inline {\m(w|l|m)=(\S+)} $parameters] { set $key $value }
        if {$m eq ""} { set m 1 }
        if {$l eq "" || ![string is double -strict $l] || ![string is double -strict $m]} {
            error "predict: a device of $netlist has no size: $line"
        }
        switch -glob -- $model {
            *cap_mim* { set piece [expr {($w + 2.0) * ($l + 2.0)}] }
            *res_* { set piece [expr {1.35 * ($l + 1.0)}] }
            default {
                if {![string is double -strict $w]} { error "predict: a device of $netlist has no width: $line" }
                set piece [expr {($w + 1.0) * ($l + 0.6)}]
            }
        }
        set area [expr {$area + $piece * $m}]
        incr count
    }
    if {!$count} {
        error "predict: $netlist holds no device"
    }
    return [expr {$area * $routing}]
}

proc bazis::predict::bank_area {report} {
    package require json
    set text [bazis::read_text $report "predict: no sign-off report at $report, so no extracted bank area"]
    if {[catch {json::json2dict $text} data] || ![dict exists $data figures alc_bank.area_um2]} {
        error "predict: $report gives no alc_bank.area_um2"
    }
    return [dict get $data figures alc_bank.area_um2]
}

proc bazis::predict::area {spec report netlist} {
    set limit ""
    foreach row [dict get $spec rows] {
        if {[dict get $row name] eq "area" && [dict exists $row max]} { set limit [dict get $row max] }
    }
    if {$limit eq ""} {
        error "predict: the specification has no area row with a max"
    }
    set bank [bank_area $report]
    set amplifier [amplifier_area $netlist]
    set total [expr {$bank + $amplifier}]
    return [dict create bank $bank amplifier $amplifier total $total limit $limit met [expr {$total <= $limit}]]
}

# TABLE
# The current of each corner adds the gating as measured on the extracted
# gates, a dict of uA by corner.
proc bazis::predict::table {spec sizes parasitics gating} {
    set lines [list "| corner | gain at 0 V (dB) | gain at ±0.6 V (dB) | gain (dB) | settling (%) | noise (uV) | amplifier (uA) | gating, measured (uA) | current (uA) | drain shift of the quarter booster (mV) | gain with it (dB) |"]
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    set figures {}
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        if {![dict exists $gating $name]} {
            error "predict: no measured gating current at $name"
        }
        set result [bazis::amplifier::corner $corner $sizes $parasitics [dict get $gating $name]]
        lassign [quarter_gain $name $sizes] shift quarter
        dict set result quarter $quarter
        dict set result shift $shift
        dict set figures $name $result
        lappend lines [format "| %s | %.1f | %.1f | %.1f | %.3f | %.1f | %.0f | %.0f | %.0f | %.0f | %s |" $name \
            [dict get $result gain_middle] [dict get $result gain_ends] [dict get $result gain] \
            [dict get $result settling] [dict get $result noise] [dict get $result amplifier_current] \
            [dict get $result gating_current] [dict get $result current] [expr {$shift * 1000}] \
            [expr {$quarter eq "" ? "pair below 0.1 V, outside the tables" : [format %.1f $quarter]}]]
    }
    return [list [join $lines "\n"] $figures]
}

proc bazis::predict::command {arguments} {
    set root $::bazis::root
    set options [dict create spec [file join $root signoff residue.limits.toml] \
        parasitics [file join $root sizing bank_parasitics.tsv] sizes [file join $root sizing residue_stage.tcl] \
        report [file join $root build signoff residue report.json] netlist [file join $root cells residue_amp.spice] \
        gating [file join $root sizing gating_current.tsv]]
    foreach {option value} $arguments {
        if {![regexp {^--(spec|parasitics|sizes|report|netlist|gating)$} $option -> key] || $value eq ""} {
            error "predict: '$option' is not an option with a value (--spec, --parasitics, --sizes, --report, --netlist, --gating)"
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
    set gating [bazis::gating::read [dict get $options gating] [bazis::spec::corner_names $spec]]
    puts [lindex [table $spec $sizes $parasitics $gating] 0]
    set area [area $spec [dict get $options report] [dict get $options netlist]]
    puts [format "\nArea: extracted bank %.0f um2 and amplifier about %.0f um2, %.0f um2 against %s um2;\
        the phase gating and the clock booster are not counted." \
        [dict get $area bank] [dict get $area amplifier] [dict get $area total] [dict get $area limit]]
    if {![dict get $area met]} {
        error "predict: the stage would take [format %.0f [dict get $area total]] um2, above the [dict get $area limit] um2 of the area row"
    }
}
