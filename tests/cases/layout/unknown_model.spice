.subckt top vdd vss in out
xq out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1
.ends top
