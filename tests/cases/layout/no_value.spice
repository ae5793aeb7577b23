.subckt leaf a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w={size} l=0.15 m=1
.ends leaf
.subckt top vdd vss in out
x1 in out vdd vss leaf
.ends top
