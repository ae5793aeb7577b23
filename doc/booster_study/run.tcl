# Prints the tables of the booster study from the openloop decks of the last
# sign-off run; run from the repository root with tclsh.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root bazis]
package require bazis
set spec [bazis::spec::read [file join $root signoff residue.limits.toml]]
set here [file dirname [file normalize [info script]]]
set runs [file join $root build signoff residue spec openloop]
set work [file join $root build booster_study]

# DECKS
# Each candidate keeps the sign-off deck of its corner. The nvt candidate
# swaps the two boosters of the NMOS cascodes for booster_nvt.
proc deck {source candidate} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set start [string first "\n.control" $text]
    if {$start < 0} { error "no control block in $source" }
    set body [string range $text 0 $start]
    if {$candidate eq "nvt"} {
        append body ".include [file join $::here booster_nvt.spice]\n"
    }
    set lines [list $body ".control" "set num_threads=1"]
    foreach {case target} {middle 0 plus 0.6} {
        lappend lines "alter vtarget dc=$target" "op"
        lappend lines "let g2 = v(xamp.g2p)" "let g2n = v(xamp.g2n)"
        lappend lines "echo study_${case}_g2 = \$&g2" "echo study_${case}_g2n = \$&g2n"
        lappend lines "let booster = -1e6 * (i(vdd))" "echo study_${case}_supply = \$&booster"
        lappend lines "ac lin 1 1e3 1e3"
        lappend lines "let total = db(mag((v(outp) - v(outn)) / v(drive)))"
        lappend lines "let boost = db(mag(v(xamp.g2p) / v(xamp.d1p)))"
        lappend lines "echo study_${case}_gain = \$&total" "echo study_${case}_booster = \$&boost" "destroy all"
    }
    lappend lines "echo study done" ".endc" ".end"
    return [join $lines "\n"]
}

proc run {corner candidate} {
    set folder [file join $::work ${candidate}_$corner]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $::runs $corner] $folder
    if {$candidate eq "nvt"} {
        set cells [file join $folder cells.spice]
        set channel [open $cells]
        set text [read $channel]
        close $channel
        set swapped [regsub -all -line {^(xbn[pn] .*) booster_n$} $text {\1 booster_nvt}]
        if {$swapped eq $text} { error "no booster of the NMOS cascode in $cells" }
        set channel [open $cells w]
        puts -nonewline $channel $swapped
        close $channel
    }
    set channel [open [file join $folder study.sp] w]
    puts $channel [deck [file join $::runs $corner run.sp] $candidate]
    close $channel
    catch {exec env -C $folder OMP_NUM_THREADS=1 ngspice -b study.sp > [file join $folder study.log] 2> [file join $folder study.err]}
    set channel [open [file join $folder study.log]]
    set text [read $channel]
    close $channel
    if {![string match "*study done*" $text]} { error "the $candidate run at $corner did not finish" }
    bazis::ngspice::check_temperature $text [dict get [bazis::spec::corner $::spec $corner] temp]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^study_(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} { error "$name of $candidate at $corner is '$value'" }
        dict set figures $name $value
    }
    return $figures
}

# TABLE
puts "| candidate | corner | booster gain at 0 V (dB) | booster gain at +0.6 V (dB) | openloop.gain_db at +0.6 V (dB) | cascode gate at 0 V (V) | cascode gates at +0.6 V (V) | supply (uA) |"
puts "|---|---|---|---|---|---|---|---|"
foreach candidate {folded nvt} {
    foreach corner {tt ss_cold ff_hot ss_hot ff_cold} {
        set f [run $corner $candidate]
        puts [format "| %s | %s | %.1f | %.1f | %.1f | %.3f | %.3f and %.3f | %.1f |" $candidate $corner \
            [dict get $f middle_booster] [dict get $f plus_booster] [dict get $f plus_gain] [dict get $f middle_g2] \
            [dict get $f plus_g2] [dict get $f plus_g2n] [dict get $f middle_supply]]
    }
}
