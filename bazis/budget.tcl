namespace eval bazis::budget {
    variable boltzmann 1.380649e-23
    variable kelvin 273.15

    # The second stage resolves 5 bits, so the residue gain and the
    # attenuation of the bridge are set against 2^5.
    variable second_bits 5

    # Simpson intervals for the in-band integral. At OSR 1 and k = 1 this
    # count leaves an error far below 1e-6 dB.
    variable intervals 2000

    # Baseline inputs
    variable baseline {
        unit_fF 50 dac_units 16 temperature 27 gain 4 bridge_units 2 x_fF 370 y_fF 0
        k 1 osr 8 sndr 77.1 bandwidth 12.5e6 power 4.5e-3
    }
}

# INPUTS
proc bazis::budget::positive {name value} {
    if {![string is double -strict $value]} {
        error "budget: $name '$value' is not a number"
    }
    if {$value <= 0} {
        error "budget: $name must be positive, not $value"
    }
    return $value
}

proc bazis::budget::not_negative {name value} {
    if {![string is double -strict $value]} {
        error "budget: $name '$value' is not a number"
    }
    if {$value < 0} {
        error "budget: $name must not be negative, not $value"
    }
    return $value
}

# KT/C
# Differential rms noise of a sampled pair of capacitors C each, in V, for a
# temperature in degrees Celsius.
proc bazis::budget::ktc {capacitance temperature} {
    variable boltzmann
    variable kelvin
    positive "capacitance" $capacitance
    if {![string is double -strict $temperature]} {
        error "budget: temperature '$temperature' is not a number"
    }
    set absolute [expr {$temperature + $kelvin}]
    positive "absolute temperature" $absolute
    return [expr {sqrt(2 * $boltzmann * $absolute / $capacitance)}]
}

# GAIN
proc bazis::budget::gain {gain} {
    variable second_bits
    set full [expr {2 ** $second_bits}]
    if {![string is integer -strict $gain]} {
        if {[string is double -strict $gain] && $gain == round($gain)} {
            set gain [expr {int($gain)}]
        } else {
            error "budget: G '$gain' is not a whole number"
        }
    }
    positive G $gain
    if {$full % $gain != 0} {
        error "budget: G = $gain does not divide 2^$second_bits"
    }
    return [dict create G $gain matching [expr {$full / $gain}] attenuation [expr {double($gain) / $full}]]
}

# BRIDGE
# a = C_d C_b / ((C_d + C_Y)(C_b + C_X) + C_b C_X), all in the same unit
proc bazis::budget::attenuation {bridge dac x y} {
    positive C_b $bridge
    positive C_d $dac
    positive C_X $x
    not_negative C_Y $y
    return [expr {double($dac) * $bridge / (($dac + $y) * ($bridge + $x) + $bridge * $x)}]
}

# C_d for an attenuation a with C_b of whole units. Solving the bridge
# equation gives C_d = a (C_Y (C_b + C_X) + C_b C_X) / (C_b - a (C_b + C_X)),
# which is positive only while C_b > a C_X / (1 - a).
proc bazis::budget::bridge_dac {target units unit x y} {
    positive a $target
    if {$target >= 1} {
        error "budget: an attenuation of $target can't be reached by a capacitive divider"
    }
    if {![string is integer -strict $units] || $units < 1} {
        error "budget: C_b needs a whole number of units, not '$units'"
    }
    positive C_u $unit
    positive C_X $x
    not_negative C_Y $y
    set bridge [expr {$units * double($unit)}]
    set denominator [expr {$bridge - $target * ($bridge + $x)}]
    if {$denominator <= 0} {
        error "budget: C_b of $units units has no positive C_d for a = $target with C_X = $x\
            (C_b must exceed [format %.4g [expr {$target * $x / (1 - $target)}]])"
    }
    return [expr {$target * ($y * ($bridge + $x) + $bridge * $x) / $denominator}]
}

# Least whole number of units of C_b that leaves a positive C_d
proc bazis::budget::bridge_units {target unit x} {
    positive a $target
    positive C_u $unit
    positive C_X $x
    if {$target >= 1} {
        error "budget: an attenuation of $target can't be reached by a capacitive divider"
    }
    set bound [expr {$target * $x / (1 - $target) / $unit}]
    set units [expr {int(floor($bound)) + 1}]
    return $units
}

# NTF
proc bazis::budget::ntf_magnitude {k frequency} {
    if {![string is double -strict $k]} { error "budget: k '$k' is not a number" }
    if {![string is double -strict $frequency]} { error "budget: f '$frequency' is not a number" }
    if {$frequency < 0 || $frequency > 0.5} {
        error "budget: the normalised frequency $frequency lies outside 0 to 0.5"
    }
    set angle [expr {2 * acos(-1) * $frequency}]
    return [expr {sqrt(1 - 2 * $k * cos($angle) + $k * $k)}]
}

# In-band quantization noise of NTF(z) = 1 - k z^-1 relative to the same noise
# left flat, as a power ratio: (1/pi) times the integral of |NTF|^2 from 0 to
# pi/OSR, by Simpson's rule.
proc bazis::budget::ntf_inband {k osr} {
    variable intervals
    if {![string is double -strict $k]} { error "budget: k '$k' is not a number" }
    if {![string is double -strict $osr]} { error "budget: OSR '$osr' is not a number" }
    if {$osr < 1} {
        error "budget: OSR $osr is below 1"
    }
    set pi [expr {acos(-1)}]
    set edge [expr {$pi / $osr}]
    set step [expr {$edge / $intervals}]
    set sum 0.0
    for {set index 0} {$index <= $intervals} {incr index} {
        set angle [expr {$index * $step}]
        set value [expr {1 - 2 * $k * cos($angle) + $k * $k}]
        set weight [expr {($index == 0 || $index == $intervals) ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $value}]
    }
    return [expr {$sum * $step / 3 / $pi}]
}

proc bazis::budget::ntf_inband_closed {osr} {
    if {![string is double -strict $osr]} { error "budget: OSR '$osr' is not a number" }
    if {$osr < 1} {
        error "budget: OSR $osr is below 1"
    }
    return [expr {acos(-1) ** 2 / (3 * $osr ** 3)}]
}

proc bazis::budget::decibels {ratio} {
    positive "power ratio" $ratio
    return [expr {10 * log10($ratio)}]
}

# FIGURES OF MERIT
proc bazis::budget::schreier {sndr bandwidth power} {
    if {![string is double -strict $sndr]} { error "budget: SNDR '$sndr' is not a number" }
    positive bandwidth $bandwidth
    positive power $power
    return [expr {$sndr + 10 * log10(double($bandwidth) / $power)}]
}

# Energy per conversion step in J, with ENOB = (SNDR - 1.76) / 6.02
proc bazis::budget::walden {sndr bandwidth power} {
    if {![string is double -strict $sndr]} { error "budget: SNDR '$sndr' is not a number" }
    positive bandwidth $bandwidth
    positive power $power
    set bits [expr {($sndr - 1.76) / 6.02}]
    return [expr {$power / (2 ** $bits * 2 * $bandwidth)}]
}

# TABLE
proc bazis::budget::table {inputs} {
    variable baseline
    set values [dict merge $baseline $inputs]
    dict for {key value} $values {
        if {$key ni [dict keys $baseline]} {
            error "budget: no input $key (the inputs are [join [dict keys $baseline] {, }])"
        }
    }
    dict with values {}
    set unit [expr {$unit_fF * 1e-15}]
    set dac [expr {$dac_units * $unit}]
    if {![string is integer -strict $dac_units] || $dac_units < 1} {
        error "budget: C_dac1 needs a whole number of units, not '$dac_units'"
    }
    set noise [ktc $dac $temperature]
    set ratios [gain $gain]
    set target [dict get $ratios attenuation]
    set least [bridge_units $target $unit_fF $x_fF]
    set dac_fF [bridge_dac $target $bridge_units $unit_fF $x_fF $y_fF]
    set check [attenuation [expr {$bridge_units * $unit_fF}] $dac_fF $x_fF $y_fF]
    set numeric [ntf_inband $k $osr]
    set closed [ntf_inband_closed $osr]

    set rows {}
    lappend rows [list "kT/C of the first-stage DAC" [format %.1f [expr {$noise * 1e6}]] "uV rms" \
        "C_dac1 = $dac_units x $unit_fF fF at $temperature C, differential"]
    lappend rows [list "residue gain G" [dict get $ratios G] "" ""]
    lappend rows [list "reference matching 2^5/G" [dict get $ratios matching] "" ""]
    lappend rows [list "attenuation G/2^5" [format %.5g $target] "" "the target a of the bridge"]
    lappend rows [list "least C_b" $least "C_u" "for a positive C_d with C_X = $x_fF fF"]
    lappend rows [list "bridge C_d" [format %.1f $dac_fF] "fF" \
        "[format %.2f [expr {$dac_fF / $unit_fF}]] C_u, with C_b = $bridge_units C_u, C_X = $x_fF fF, C_Y = $y_fF fF"]
    lappend rows [list "bridge a" [format %.5f $check] "" "a(C_b, C_d, C_X, C_Y) at that C_d"]
    lappend rows [list "NTF in-band noise, numerical" [format %.2f [decibels $numeric]] "dB" \
        "NTF = 1 - $k z^-1 at OSR $osr, against flat"]
    lappend rows [list "NTF in-band noise, closed form" [format %.2f [decibels $closed]] "dB" "pi^2/(3 OSR^3), for k = 1"]
    lappend rows [list "Schreier FoM" [format %.1f [schreier $sndr $bandwidth $power]] "dB" \
        "SNDR $sndr dB, BW [format %g [expr {$bandwidth / 1e6}]] MHz, P [format %g [expr {$power * 1e3}]] mW"]
    lappend rows [list "Walden FoM" [format %.1f [expr {[walden $sndr $bandwidth $power] * 1e15}]] "fJ/step" "the same figures"]
    return $rows
}

proc bazis::budget::format_table {rows} {
    set lines [list "| budget | value | unit | for |" "|---|---|---|---|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines "\n"]
}

proc bazis::budget::command {arguments} {
    variable baseline
    set inputs {}
    foreach {option value} $arguments {
        if {![regexp {^--(\w+)$} $option -> key]} {
            error "budget: '$option' is not an option (the options are --[join [dict keys $baseline] {, --}])"
        }
        if {$value eq ""} {
            error "budget: --$key needs a value"
        }
        dict set inputs $key $value
    }
    puts [format_table [table $inputs]]
}

# SECOND OPINIONS
# A differential RC sampler. The integrated output noise of v(p, n) is the
# differential kT/C of the two capacitors, whatever the resistors.
proc bazis::budget::ktc_deck {capacitance temperature} {
    positive capacitance $capacitance
    set lines [list "* bazis budget kT/C sampler" ".temp $temperature"]
    lappend lines "vin in 0 0 ac 1" "rp in p 1k" "cp p 0 $capacitance" "rn in n 1k" "cn n 0 $capacitance"
    lappend lines ".control" "set num_threads=1" "noise v(p,n) vin dec 20 1 1e14" "echo bazis done" "print onoise_total" ".endc" ".end"
    return [join $lines "\n"]\n
}

# The bridge of C_d, C_Y, C_b and C_X driven from the DAC side. The resistors
# give Y and X a DC path and are a million times the capacitors' reactance at
# 1 MHz.
proc bazis::budget::bridge_deck {bridge dac x y} {
    foreach {name value} [list C_b $bridge C_d $dac C_X $x] { positive $name $value }
    not_negative C_Y $y
    set lines [list "* bazis budget bridge" "vdac dac 0 0 ac 1"]
    lappend lines "cd dac y $dac" "cb y x $bridge" "cx x 0 $x" "rx x 0 1e18" "ry y 0 1e18"
    if {$y > 0} { lappend lines "cy y 0 $y" }
    lappend lines ".control" "set num_threads=1" "ac lin 1 1e6 1e6" "let attenuation = mag(v(x))"
    lappend lines "echo bazis done" "print attenuation" ".endc" ".end"
    return [join $lines "\n"]\n
}

proc bazis::budget::opinion {kind folder arguments {temperature 27}} {
    file mkdir $folder
    set deck [file join $folder $kind.sp]
    set channel [open $deck w]
    puts -nonewline $channel [${kind}_deck {*}$arguments]
    close $channel
    lassign [bazis::ngspice::simulate $deck [file join $folder $kind.log]] status log complaints
    bazis::ngspice::check_errors "$log\n$complaints" $kind
    bazis::ngspice::check_complaints $complaints
    if {$status} { error "budget: ngspice exited with an error in $folder" }
    bazis::ngspice::check_temperature $log $temperature
    set name [expr {$kind eq "ktc" ? "onoise_total" : "attenuation"}]
    set done 0
    foreach line [split $log "\n"] {
        if {$line eq "bazis done"} { set done 1; continue }
        if {$done && [regexp "^$name = (\\S+)\$" $line -> value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "budget: the $kind run gives '$value'"
            }
            return $value
        }
    }
    error "budget: the $kind run printed no $name"
}
