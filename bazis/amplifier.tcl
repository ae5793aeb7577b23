namespace eval bazis::amplifier {
    # Levels of the stack and the phase, as the node table has them
    variable stage {
        vdd 1.4 vocm 0.82 swing 0.3 tail 0.18 drain 0.33 top 1.235
        gain 4 phase 15e-9 iref 10e-6 kelvin 273.15
    }

    # Output range of the boosters: the NMOS-cascode booster tops out where
    # its PMOS load and cascode keep about 0.18 and 0.07 V, and the
    # PMOS-cascode booster bottoms out above its NMOS load and cascode. The
    # schematic has reached 1.12 and 0.325 V at ss_cold.
    variable booster_range {top 1.15 bottom 0.30}

    # Devices of the main branch. The tail unit copies the bias diode, so the
    # tail carries m times iref. Widths are per finger.
    variable roles {
        tail  {device nfet_01v8_lvt w 3 l 0.5}
        pair  {device nfet_01v8_lvt w 3 l 0.15}
        ncasc {device nfet_01v8_lvt w 4 l 0.35}
        pcasc {device pfet_01v8_lvt w 5 l 0.35}
        psrc  {device pfet_01v8_lvt w 5 l 0.5}
    }

    # Currents of the fixed parts from vdd, in units of iref: each booster
    # draws one, the bias and references draw 4.75, iref itself flows from
    # vdd, and the CMFB reference runs one tail finger.
    variable fixed_currents {boosters 4.0 bias 4.75 reference 1.0 cmfb_reference 1.0}

    # Booster devices as device, width per finger, length and fingers. Each
    # part takes its VDS and current from the schematic's operating point at
    # its own corner (sizing/booster_points.tsv), because the tables are
    # steep there and a guess of 50 mV moves the gain by 6 dB.
    variable boosters {
        booster_n {input {pfet_01v8_lvt 8 1 1} fold {nfet_01v8_lvt 0.75 0.5 2}
                   cascode {nfet_01v8_lvt 2 1 1} load {pfet_01v8_lvt 8 1 1} upper {pfet_01v8_lvt 8 0.5 1}}
        booster_p {input {nfet_01v8_lvt 8 1 1} fold {pfet_01v8_lvt 4 1 2}
                   cascode {pfet_01v8_lvt 8 0.5 1} load {nfet_01v8_lvt 4 1 1} upper {nfet_01v8_lvt 2 1 1}}
    }

    variable tables {}
    variable booster_gains {}
}

# TABLES
proc bazis::amplifier::table {device corner} {
    variable tables
    if {![dict exists $tables $device $corner]} {
        set path [file join $::bazis::root tests cases gmid ${device}_$corner.tsv]
        dict set tables $device $corner [bazis::gmid::read $path]
    }
    return [dict get $tables $device $corner]
}

# One device of known width and current at its own VDS and VSB.
proc bazis::amplifier::device {corner device width length count current vds vsb} {
    set density [expr {$current * 1e6 / ($width * $count)}]
    set row [bazis::gmid::lookup [table $device $corner] L $length VDS $vds VSB $vsb ID/W $density]
    set gm [expr {[dict get $row gm/ID] * $current}]
    set pi [expr {acos(-1)}]
    return [dict create gm $gm gds [expr {$gm / [dict get $row gm/gds]}] gm_id [dict get $row gm/ID] \
        vgs [dict get $row VGS] cgg [expr {$gm / (2 * $pi * [dict get $row fT] * 1e9)}] F [dict get $row F]]
}

# HALF-CIRCUIT GAIN
# Output resistance of a cascode whose upper device is boosted by a:
# r_lower + r_upper + (1 + a) gm_upper r_upper r_lower.
proc bazis::amplifier::cascode {gm_upper gds_upper gds_lower boost} {
    foreach {name value} [list gm $gm_upper "upper gds" $gds_upper "lower gds" $gds_lower] {
        if {$value <= 0} { error "amplifier: $name of a cascode must be positive, not $value" }
    }
    if {$boost < 0} { error "amplifier: a booster gain of $boost is negative" }
    set upper [expr {1.0 / $gds_upper}]
    set lower [expr {1.0 / $gds_lower}]
    return [expr {$upper + $lower + (1 + $boost) * $gm_upper * $upper * $lower}]
}

proc bazis::amplifier::parallel {a b} {
    return [expr {1.0 / (1.0 / $a + 1.0 / $b)}]
}

# Gain of a folded-cascode booster: its input gm into the cascoded folding
# branch in parallel with the cascoded mirror.
proc bazis::amplifier::booster_gain {corner kind {level middle}} {
    variable boosters
    variable booster_gains
    # The gains depend on the corner and the operating points only, not on
    # the sizes, so each is worked out once.
    if {[dict exists $booster_gains $corner $kind $level]} {
        return [dict get $booster_gains $corner $kind $level]
    }
    set parts [dict get $boosters $kind]
    foreach part {input fold cascode load upper} {
        lassign [dict get $parts $part] device width length count
        set point [bazis::boosters::at $corner $level $kind $part]
        set figures($part) [device $corner $device $width $length $count [expr {[dict get $point current] * 1e-6}] \
            [dict get $point vds] [dict get $point vsb]]
    }
    set fold_node [parallel [expr {1.0 / [dict get $figures(fold) gds]}] [expr {1.0 / [dict get $figures(input) gds]}]]
    set down [cascode [dict get $figures(cascode) gm] [dict get $figures(cascode) gds] [expr {1.0 / $fold_node}] 0]
    set up [cascode [dict get $figures(upper) gm] [dict get $figures(upper) gds] [dict get $figures(load) gds] 0]
    set gain [expr {[dict get $figures(input) gm] * [parallel $down $up]}]
    dict set booster_gains $corner $kind $level $gain
    return $gain
}

# Differential gain with the two outputs at their own levels, from the
# half-circuit output resistances at each.
proc bazis::amplifier::gain {corner sizes output_p output_n {pair_vds ""}} {
    variable stage
    # The PMOS cascode's body sits 0.165 V above its source. The table has
    # 0.15 V, which stands in for it.
    set pmos_body 0.15
    set side [expr {[dict get $sizes tail m] * [dict get $stage iref] / 2}]
    if {$pair_vds eq ""} { set pair_vds [expr {[dict get $stage drain] - [dict get $stage tail]}] }
    set drain [expr {[dict get $stage tail] + $pair_vds}]
    set sum 0.0
    foreach output [list $output_p $output_n] {
        # The boosters of each side at the level of the output they hold
        set level [expr {abs($output - [dict get $stage vocm]) < 1e-6 ? "middle" : ($output > [dict get $stage vocm] ? "high" : "low")}]
        set a_n [booster_gain $corner booster_n $level]
        set a_p [booster_gain $corner booster_p $level]
        set pair [role $corner $sizes pair $side $pair_vds [dict get $stage tail]]
        set ncasc [role $corner $sizes ncasc $side [expr {$output - $drain}] [dict get $stage drain]]
        set pcasc [role $corner $sizes pcasc $side [expr {[dict get $stage top] - $output}] $pmos_body]
        set psrc [role $corner $sizes psrc $side [expr {[dict get $stage vdd] - [dict get $stage top]}] 0]
        set down [cascode [dict get $ncasc gm] [dict get $ncasc gds] [dict get $pair gds] $a_n]
        set up [cascode [dict get $pcasc gm] [dict get $pcasc gds] [dict get $psrc gds] $a_p]
        set sum [expr {$sum + [dict get $pair gm] * [parallel $down $up]}]
    }
    return [expr {$sum / 2}]
}

proc bazis::amplifier::role {corner sizes name current vds vsb} {
    variable roles
    set role [dict get $roles $name]
    if {$vds < 0.1 || $vds > 0.9} {
        error "amplifier: $name at $corner would see VDS = [format %.3f $vds] V, outside the tables"
    }
    set length [expr {[dict exists $sizes $name l] ? [dict get $sizes $name l] : [dict get $role l]}]
    return [device $corner [dict get $role device] [dict get $role w] $length \
        [dict get $sizes $name m] $current $vds $vsb]
}

proc bazis::amplifier::decibels {ratio} {
    if {$ratio <= 0} { error "amplifier: a gain of $ratio has no decibels" }
    return [expr {20 * log10($ratio)}]
}

# LOADS
# Capacitances of one side in phi2, in F, from the extracted bank: the load
# capacitor with X, the bridge and both output plates on vout, and the
# feedback capacitor in series with C_in and the parasitics of S.
proc bazis::amplifier::loads {parasitics side pair_gate {extra_summing 0.0} {extra_output 0.0} {common 0.0}} {
    foreach node {x y po12 pon1 ps12 sum vout} {
        set $node [expr {[dict get $parasitics node $side $node parasitic_fF] * 1e-15}]
    }
    foreach group {c_in c_12 c_n1 c_b c_d} {
        set $group [expr {[dict get $parasitics mim $side $group] * 1e-15}]
    }
    set bridge [expr {$c_b * ($c_d + $y) / ($c_b + $c_d + $y)}]
    set summing [expr {$c_in + $sum + $ps12 + $pair_gate + $extra_summing}]
    set vout [expr {$vout + 2 * $extra_output}]
    set po12 [expr {$po12 + $extra_output}]
    set pon1 [expr {$pon1 + $extra_output}]
    set beta [expr {$c_12 / ($c_12 + $summing)}]
    set load [expr {$c_n1 + $x + $pon1 + $bridge + $po12 + $vout + $common}]
    set feedback [expr {$c_12 * $summing / ($c_12 + $summing)}]
    return [dict create beta $beta load $load feedback $feedback effective [expr {$load + $feedback}] \
        summing [expr {$summing - $c_in}] parts [dict create "load capacitor C_n1" $c_n1 "X and the load plate" [expr {$x + $pon1}] \
        "bridge C_b with C_d" $bridge "feedback plate P_o" $po12 "output wiring and switches" $vout "CMFB capacitors" $common "feedback branch" $feedback]]
}

# SETTLING
# Error left at time t by a loop of unity-gain frequency unity (rad/s) with a
# second pole at pole (rad/s), after a unit step. An underdamped loop is
# judged by its envelope.
proc bazis::amplifier::step_error {unity pole time} {
    foreach {name value} [list "unity-gain frequency" $unity pole $pole time $time] {
        if {![string is double -strict $value] || $value <= 0} {
            error "amplifier: the $name of the loop must be positive, not '$value'"
        }
    }
    set zeta [expr {0.5 * sqrt($pole / $unity)}]
    set natural [expr {sqrt($unity * $pole)}]
    if {$zeta < 1} {
        return [expr {exp(-$zeta * $natural * $time) / sqrt(1 - $zeta * $zeta)}]
    }
    if {$zeta == 1} {
        return [expr {(1 + $natural * $time) * exp(-$natural * $time)}]
    }
    set root [expr {$natural * sqrt($zeta * $zeta - 1)}]
    set fast [expr {-$zeta * $natural - $root}]
    set slow [expr {-$zeta * $natural + $root}]
    return [expr {abs(($fast * exp($slow * $time) - $slow * exp($fast * $time)) / ($fast - $slow))}]
}

# SWITCH RESISTANCE
# One ngspice run for each corner measures the switches in the loop at 50 mV
# across, each with its body where the bank puts it: the PMOS plate switch
# at the levels that vcm may take, and the output transmission gate at the
# output levels, its NMOS gate at the 1.8 V of the clock booster. The tables
# can't serve here, because they stop at 1.4 V of gate and at a small VSB.
namespace eval bazis::amplifier {
    variable plate_levels {0.7 0.8 0.9 1.0 1.1}
    variable output_levels {0.52 0.7 0.82 1.12}
    variable booster_gate 1.8
    variable switch_cache {}
}

# SWITCH WIDTHS
# The main devices of the plate and output switches as the bank draws them.
# The settling model scales these, so it always starts from the bank of the
# extraction it reads.
proc bazis::amplifier::bank_widths {path} {
    set text [bazis::read_text $path "amplifier: no bank schematic at $path"]
    set widths {}
    foreach {cell device key} {switch_plate XMP plate_p switch_output XMN output_n switch_output XMP output_p} {
        if {![regexp "\\.subckt $cell \[^\n\]*\n(.*?)\\.ends" $text -> body]} {
            error "amplifier: the bank schematic has no subcircuit $cell"
        }
        if {![regexp -line "^$device \[^\n\]* w=(\\S+)" $body -> width]
                || ![string is double -strict $width] || $width <= 0} {
            error "amplifier: the $cell of the bank schematic has no width for $device"
        }
        dict set widths $key $width
    }
    return $widths
}

# Read once a run, because the search calls the model many thousand times.
proc bazis::amplifier::drawn_widths {} {
    variable drawn
    if {![info exists drawn]} {
        set drawn [bank_widths [file join $::bazis::root cells alc_bank.spice]]
    }
    return $drawn
}

proc bazis::amplifier::switch_deck {corner library} {
    variable plate_levels
    variable output_levels
    variable booster_gate
    variable stage
    set widths [drawn_widths]
    set lines [list "* bazis switch resistance at [dict get $corner name]" ".lib \"$library\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" "vsupply supply 0 [dict get $stage vdd]" "vboost boost 0 $booster_gate"]
    set prints {}
    set index 0
    foreach level $plate_levels {
        incr index
        lappend lines "vplate_s$index plate_s$index 0 $level" "vplate_d$index plate_d$index 0 [expr {$level - 0.05}]"
        lappend lines "xplate$index plate_d$index 0 plate_s$index supply sky130_fd_pr__pfet_01v8_lvt w=[dict get $widths plate_p] l=0.35 m=1"
        lappend prints "let plate_$index = 0.05 / abs(i(vplate_d$index))" "echo plate $level = \$&plate_$index"
    }
    set index 0
    foreach level $output_levels {
        incr index
        lappend lines "voutput_s$index output_s$index 0 $level" "voutput_d$index output_d$index 0 [expr {$level - 0.05}]"
        lappend lines "xoutput_n$index output_d$index boost output_s$index 0 sky130_fd_pr__nfet_01v8_lvt w=[dict get $widths output_n] l=0.15 m=1"
        lappend lines "xoutput_p$index output_d$index 0 output_s$index supply sky130_fd_pr__pfet_01v8_lvt w=[dict get $widths output_p] l=0.35 m=1"
        lappend prints "let output_$index = 0.05 / abs(i(voutput_d$index))" "echo output $level = \$&output_$index"
    }
    lappend lines ".control" "set num_threads=1" "op" {*}$prints "echo bazis done" ".endc" ".end"
    return [join $lines "\n"]\n
}

proc bazis::amplifier::switch_parse {log} {
    variable plate_levels
    variable output_levels
    set table {}
    foreach {-> kind level value} [regexp -all -inline -line {^(plate|output) (\S+) = (\S+)$} $log] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || $value <= 0} {
            error "amplifier: the $kind switch at $level V gives '$value'"
        }
        dict set table $kind $level $value
    }
    if {![string match "*bazis done*" $log]} {
        error "amplifier: the switch run ended early"
    }
    foreach {kind levels} [list plate $plate_levels output $output_levels] {
        foreach level $levels {
            if {![dict exists $table $kind $level]} {
                error "amplifier: the switch run gave no $kind switch at $level V"
            }
        }
    }
    return $table
}

proc bazis::amplifier::switch_table {corner} {
    variable switch_cache
    set name [dict get $corner name]
    if {![dict exists $switch_cache $name]} {
        set folder [file join $::bazis::root build switches $name]
        file mkdir $folder
        set deck [file join $folder switches.sp]
        set channel [open $deck w]
        puts -nonewline $channel [switch_deck $corner [bazis::gmid::models sky130]]
        close $channel
        lassign [bazis::ngspice::simulate $deck [file join $folder switches.log]] status log complaints
        bazis::ngspice::check_errors "$log\n$complaints" switch
        bazis::ngspice::check_complaints $complaints
        if {$status} { error "amplifier: the switch run at $name failed, see $folder" }
        bazis::ngspice::check_temperature $log [dict get $corner temp]
        dict set switch_cache $name [switch_parse $log]
    }
    return [dict get $switch_cache $name]
}

# Linear between the measured levels, and an error outside them.
proc bazis::amplifier::plate_resistance {table level} {
    set levels [lsort -real [dict keys [dict get $table plate]]]
    if {$level < [lindex $levels 0] || $level > [lindex $levels end]} {
        error "amplifier: vcm of [format %.3f $level] V lies outside the plate switch levels [lindex $levels 0] to [lindex $levels end] V"
    }
    for {set index 0} {$index < [llength $levels] - 1} {incr index} {
        set low [lindex $levels $index]
        set high [lindex $levels $index+1]
        if {$level >= $low && $level <= $high} {
            set fraction [expr {($level - $low) / double($high - $low)}]
            return [expr {(1 - $fraction) * [dict get $table plate $low] + $fraction * [dict get $table plate $high]}]
        }
    }
}

# NOISE
# Sampled noise of the differential output, 2 kT F / (beta C_L,eff) from the
# amplifier and 2 kT / C_L,eff from the switches in the loop, referred to the
# input through G. F counts the pair and the PMOS sources.
proc bazis::amplifier::noise {temperature excess beta load gain} {
    variable stage
    foreach {name value} [list "excess noise factor" $excess beta $beta load $load gain $gain] {
        if {![string is double -strict $value] || $value <= 0} {
            error "amplifier: the $name of the noise must be positive, not '$value'"
        }
    }
    set kt [expr {$bazis::budget::boltzmann * ($temperature + [dict get $stage kelvin])}]
    set amplifier [expr {2 * $kt * $excess / ($beta * $load)}]
    set switches [expr {2 * $kt / $load}]
    return [expr {sqrt($amplifier + $switches) / $gain}]
}

# FIGURES OF ONE CORNER
# The gating's current in uA comes on top of the amplifier's: as measured
# when predicting the stage, as its budget when sizing it.
proc bazis::amplifier::corner {corner sizes parasitics {gating 0.0}} {
    variable stage
    set corner_name [dict get $corner name]
    set iref [dict get $stage iref]
    set side [expr {[dict get $sizes tail m] * $iref / 2}]
    set pair [role $corner_name $sizes pair $side [expr {[dict get $stage drain] - [dict get $stage tail]}] [dict get $stage tail]]
    set psrc [role $corner_name $sizes psrc $side [expr {[dict get $stage vdd] - [dict get $stage top]}] 0]
    set temperature [dict get $corner temp]
    set plate_scale [dict get $sizes plate scale]
    set output_scale [dict get $sizes output scale]

    set worst_beta 1.0
    set worst_load 0.0
    set parts {}
    # Wider switches than the bank's add junction and overlap capacitance,
    # about 0.66 fF per um of pfet and 0.83 fF per um of nfet on each side.
    set widths [drawn_widths]
    set extra_summing [expr {($plate_scale - 1) * [dict get $widths plate_p] * 0.66e-15}]
    set extra_output [expr {($output_scale - 1) * ([dict get $widths output_n] * 0.83e-15
        + [dict get $widths output_p] * 0.66e-15)}]
    foreach bank_side {p n} {
        set load [loads $parasitics $bank_side [dict get $pair cgg] $extra_summing $extra_output \
            [expr {2 * [dict get $sizes cmfb unit_fF] * 1e-15}]]
        if {[dict get $load effective] > $worst_load} {
            set worst_load [dict get $load effective]
            set worst_beta [dict get $load beta]
            set parts [dict get $load parts]
            set summing [dict get $load summing]
        }
    }

    # Switches in the loop: the PMOS plate switch at vcm and the output
    # transmission gate at the worst of its levels.
    set vcm [expr {[dict get $stage tail] + [dict get $pair vgs]}]
    set switches [switch_table $corner]
    set plate [expr {[plate_resistance $switches $vcm] / $plate_scale}]
    set output [expr {[tcl::mathfunc::max {*}[dict values [dict get $switches output]]] / $output_scale}]
    set c_12 [expr {[dict get $parasitics mim p c_12] * 1e-15}]
    set series [expr {$c_12 * (1 - $worst_beta)}]
    set switch_time [expr {$plate * $series + $output * [dict get $parts "load capacitor C_n1"]}]

    set unity [expr {$worst_beta * [dict get $pair gm] / $worst_load}]
    set pole [expr {1.0 / $switch_time}]

    # Slewing from the previous output: the load capacitor rejoins 1.2 V away,
    # and the pair is linear for about 2 ID/gm at its input.
    set linear [expr {2.0 / [dict get $pair gm_id] / $worst_beta}]
    set slew [expr {max(0.0, (1.2 - $linear) / 2) * $worst_load / $side}]
    set linear_time [expr {[dict get $stage phase] - $slew}]
    if {$linear_time <= 0} {
        set error 1.0
    } else {
        set error [expr {[step_error $unity $pole $linear_time]}]
    }

    set excess [expr {[dict get $pair F] + [dict get $psrc F] * [dict get $psrc gm] / [dict get $pair gm]}]
    set noise [noise $temperature $excess $worst_beta $worst_load [dict get $stage gain]]

    set low [expr {[dict get $stage vocm] - [dict get $stage swing]}]
    set high [expr {[dict get $stage vocm] + [dict get $stage swing]}]
    set middle [gain $corner_name $sizes [dict get $stage vocm] [dict get $stage vocm]]

    # Cascode gates that the boosters must reach, at the ends of the swing
    # where each cascode needs the most drive
    set ncasc [role $corner_name $sizes ncasc $side [expr {$low - [dict get $stage drain]}] [dict get $stage drain]]
    set pcasc [role $corner_name $sizes pcasc $side [expr {[dict get $stage top] - $high}] 0.15]
    set gate_n [expr {[dict get $stage drain] + [dict get $ncasc vgs]}]
    set gate_p [expr {[dict get $stage top] - [dict get $pcasc vgs]}]

    # The CMFB reaches the gates of the PMOS sources through its capacitors,
    # which divide against the gate capacitance of both sources.
    set coupling [expr {4 * [dict get $sizes cmfb unit_fF] * 1e-15}]
    set common_loop [expr {$middle * $coupling / ($coupling + 2 * [dict get $psrc cgg])}]
    set ends [gain $corner_name $sizes $high $low]
    set lowest [expr {min($middle, $ends)}]

    return [dict create beta $worst_beta load $worst_load parts $parts summing $summing gm [dict get $pair gm] \
        gm_id [dict get $pair gm_id] unity $unity pole $pole plate $plate output $output slew $slew \
        settling [expr {100 * $error}] noise [expr {$noise * 1e6}] excess $excess \
        gain_middle [decibels $middle] gain_ends [decibels $ends] gain [decibels $lowest] \
        common_loop [decibels $common_loop] gate_n $gate_n gate_p $gate_p \
        booster_n [decibels [booster_gain $corner_name booster_n]] booster_p [decibels [booster_gain $corner_name booster_p]] \
        amplifier_current [expr {[current $sizes] * 1e6}] gating_current $gating \
        current [expr {[current $sizes] * 1e6 + $gating}]]
}

proc bazis::amplifier::current {sizes} {
    variable stage
    variable fixed_currents
    set units [dict get $sizes tail m]
    dict for {part count} $fixed_currents { set units [expr {$units + $count}] }
    return [expr {$units * [dict get $stage iref]}]
}
