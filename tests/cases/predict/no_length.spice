.subckt broken a b c vss
x1 a b c vss sky130_fd_pr__nfet_01v8_lvt w=3 m=2
.ends broken
