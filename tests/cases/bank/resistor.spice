* A resistor, which the hand calculation does not know.
.subckt alc_bank xp yp dacp vss
X0 ps12p po12p sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X1 psn1p pon1p sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 yp xp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X3 yp dacp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=9.85
Cw0 xp vss 30f
Cw1 yp vss 8e-15
R0 yp vss 1e12
.ends alc_bank
