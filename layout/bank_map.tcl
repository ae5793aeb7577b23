# GROUPS
set groups {
    cinp {unit sump vresp} cinn {unit sumn vresn}
    c12p {unit ps12p po12p} cn1p {unit psn1p pon1p}
    c12n {unit ps12n po12n} cn1n {unit psn1n pon1n}
    cbp {unit yp xp} cbn {unit yn xn}
    cdp {bridge yp dacp} cdn {bridge yn dacn}
}
set internal_nets {yp yn}

# ARRAY MAP
# The map mirrors about the centre column with C_12 and C_n1 exchanged, so
# both see the same wiring. Keep the bridge column between C_in columns: an X
# track beside a C_12 or C_n1 track couples to that capacitor only and skews
# k_ratio.
set array_map {
    {cinp:L cinn:L cinp:L cinn:R cdp:L cinn:L cinp:R cinn:R cinp:R}
    {cinn:R c12n:L c12p:L cinp:L cdn:R cinp:R cn1p:R cn1n:R cinn:L}
    {cinp:L cn1n:R cn1p:R cinn:R cbp:L cinn:L c12p:L c12n:L cinp:R}
    {cinn:R cn1n:R cn1p:R cinp:L cbn:R cinp:R c12p:L c12n:L cinn:L}
    {cinp:L c12n:L c12p:L cinn:R cdn:R cinn:L cn1p:R cn1n:R cinp:R}
    {cinn:R cinn:R cinp:R cinp:L cdp:L cinp:R cinp:L cinn:L cinn:L}
}
set columns 9
set rows 6
