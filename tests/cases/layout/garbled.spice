.subckt top vdd vss in out
m1 out in vss vss nfet w=1 l=0.15
.ends top
