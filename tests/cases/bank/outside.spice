* A device line ahead of the subcircuit.
X9 yp xp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
.subckt alc_bank xp yp dacp vss
X0 ps12p po12p sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
.ends alc_bank
