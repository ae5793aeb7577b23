* The bridge network with a switch of a device kind the hand calculation has no constants for.
.subckt alc_bank xp yp dacp vss load12
X0 ps12p po12p sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 yp xp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X3 yp dacp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=9.85
X4 po12p load12 xp vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
Cw0 xp vss 30f
Cw1 yp vss 8e-15
.ends alc_bank
