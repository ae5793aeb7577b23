# One side of the main branch with its two boosters and their clamps,
# listed from the centre outwards for each row of residue_amp. Side p
# drives outn, side n drives outp.
proc amp_half_rows {devices side} {
    set booster_n xbn$side
    set booster_p xbp$side
    return [list \
        booster_n_sinks [device_items $devices [list $booster_n.xsink_a $booster_n.xsink_b \
            $booster_n.xcasc_a $booster_n.xcasc_b]] \
        booster_p_sources [device_items $devices [list $booster_p.xsource_a $booster_p.xsource_b \
            $booster_p.xcasc_a $booster_p.xcasc_b xclamp_p$side]] \
        pair [device_items $devices [list x${side}1 x${side}2 xclamp_n$side $booster_p.xref $booster_p.xsense \
            $booster_p.xtail $booster_p.xload_a $booster_p.xload_b $booster_p.xlcasc_a $booster_p.xlcasc_b]] \
        cascode [device_items $devices [list x${side}3 $booster_n.xref $booster_n.xsense $booster_n.xtail \
            $booster_n.xload_a $booster_n.xload_b $booster_n.xlcasc_a $booster_n.xlcasc_b]] \
        source [device_items $devices [list x${side}4]]]
}
