* The bank with the bridge capacitor of side p drawn upside down.
.subckt alc_bank vdd vss vresp vresn sump sumn voutp voutn xp xn dacp dacn load12 loadn1_b
X0 sump vresp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X1 ps12p po12p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X2 psn1p pon1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X3 xp yp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X4 yp dacp sky130_fd_pr__cap_mim_m3_1 l=5.2 w=5.2
X5 sumn vresn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X6 ps12n po12n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X7 psn1n pon1n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X8 yn xn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X9 yn dacn sky130_fd_pr__cap_mim_m3_1 l=5.2 w=5.2
X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X11 po12p load12 xp vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X12 xp loadn1_b pon1p vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.35
X13 po12p load12 po12p vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.35
Cw0 xp vss 30f
Cw1 xp yp 2f
Cw2 dacp xp 1.5e-15
Cw3 xp xp 4f
Cw4 po12p load12 0.5f
Cw5 voutp vss 10f
Cw6 voutn vss 10f
.ends alc_bank
