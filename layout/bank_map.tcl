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
# both see the same wiring. The bridge holds the centre column, between C_in
# columns: an X track beside a C_12 or C_n1 track couples to that capacitor
# only and skews k_ratio.
set array_map {
    {cinp:L c12p:L cinn:L cdp:L cinn:R cn1p:R cinp:R}
    {cinn:R c12p:L cinp:R cdn:R cinp:L cn1p:R cinn:L}
    {cinp:L c12n:L cinn:L cbp:L cinn:R cn1n:R cinp:R}
    {cinn:R c12n:L cinp:R cbn:R cinp:L cn1n:R cinn:L}
    {cinp:L cn1n:R cinn:L cbn:R cinn:R c12n:L cinp:R}
    {cinn:R cn1n:R cinp:R cbp:L cinp:L c12n:L cinn:L}
    {cinp:L cn1p:R cinn:L cdn:R cinn:R c12p:L cinp:R}
    {cinn:R cn1p:R cinp:R cdp:L cinp:L c12p:L cinn:L}
}
set columns 7
set rows 8
