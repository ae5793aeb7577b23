* two levels with a parameter and its default
.subckt leaf a y vdd vss size=2
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w={size} l=0.15 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=3
.ends leaf

.subckt top vdd vss in out
x1 in middle vdd vss leaf size=1.5
x2 middle out vdd vss leaf
xr out vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.3
xc out
+ vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1
.ends top
