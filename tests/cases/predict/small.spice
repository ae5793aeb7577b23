.subckt small a b c vss
x1 a b c vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=2
x2 a c sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
x3 a c vss sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends small
