set here [file dirname [file normalize [info script]]]
source [file join $here rows.tcl]
source [file join $here netlist.tcl]
source [file join $here amp_half.tcl]

set netlist [file join $here .. cells residue_amp.spice]
# No device is folded here. The kit's models bin by width, and an 8 um
# diode drawn as two 4 um fingers moved vbpc by 16 mV, which took the CMFB
# reference 22 mV away from the main branch.
# The clocks of the CMFB switches couple charge into whatever runs beside
# them, and a few fF more on one side put 0.1 V between the outputs. The
# share capacitors of the CMFB are 25 fF, so their plates keep clear too.
set isolated_nets {phi1 phi1_b phi2 phi2_b inp inn outp outn share_top_p share_top_n share_bottom_p share_bottom_n cmfb}

# The NMOS switches lie below the channel of the CMFB switches and the PMOS
# switches above it, so each clock keeps its track on the side of its
# gates and no clock stub crosses a share track, and a share plate sees
# each clock and its complement alike. Where phi1_b crossed the tracks of
# the bottom plates, they took 0.7 to 0.9 fF more from it than from phi1,
# and the output common mode of the extracted stage lay 24 to 51 mV lower.
set track_order {phi1 phi2 * phi1_b phi2_b}

set devices [flat_devices [read_subcircuits $netlist] residue_amp]
set ports {vdd vss inp inn outp outn vcm vocm cmfb iref phi1 phi1_b phi2 phi2_b}

set left [amp_half_rows $devices p]
set right [amp_half_rows $devices n]
proc side {rows part} {
    return [dict get $rows $part]
}

# CMFB, BIAS AND REPLICA
set capacitors [device_items $devices {xhold_p xhold_n xshare_p xshare_n}]
set resistors [device_items $devices {xnc_r xpc_r xrep_r xrn_r xrp_r}]
set switches_n {}
set switches_p {}
foreach index {1 2 3 4 5 6 7 8} {
    lappend switches_n {*}[device_items $devices [list xs$index.xn]]
    lappend switches_p {*}[device_items $devices [list xs$index.xp]]
}
set bias_n [device_items $devices {xdiode xmirror xnc_diode xpc_sink xrep xrp_sink xcm_tail xcm_pair}]
set bias_p [device_items $devices {xpdiode xnc_source xpc_diode xrep_source xrn_source xcm_cascode_p xcm_cascode_n xcm_source}]
set tail [device_items $devices {xtail}]
set decouple [device_items $devices {xdecouple}]

# ROWS
# The capacitors lie in the bottom row, below every met4 spine. The pair
# stands at the centre of its row inside the guard ring. Rows face each
# other in pairs across one channel. The CMFB switches take the top pair of
# rows, next to the ports, so that their clocks climb only the last channel
# and cross no track of the amplifier below.
row passive -centre [concat $capacitors $resistors]
row n -flip 1 -centre [concat $tail $bias_n $decouple] \
    -left [side $left booster_n_sinks] -right [side $right booster_n_sinks] -group amp_half
row p -centre $bias_p \
    -left [side $left booster_p_sources] -right [side $right booster_p_sources] -group amp_half
row n -flip 1 -left [side $left pair] -right [side $right pair] -ring 1 -group amp_half \
    -labels [list xp1 pair_p xn1 pair_n]
row p -left [side $left cascode] -right [side $right cascode] -group amp_half
row p -flip 1 -left [side $left source] -right [side $right source] -group amp_half
row n -flip 1 -centre $switches_n
row p -centre $switches_p

build_cell residue_amp $ports
