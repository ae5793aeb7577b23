* The same network with C_12 drawn at 180 fF.
* C_n1 stays at 200 fF.
.subckt alc_bank xp yp dacp vss
X0 ps12p po12p sky130_fd_pr__cap_mim_m3_1 l=9.3368 w=9.3368
X1 psn1p pon1p sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 yp xp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X3 yp dacp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=9.85
Cw0 xp vss 30f
Cw1 yp vss 8e-15
.ends alc_bank
