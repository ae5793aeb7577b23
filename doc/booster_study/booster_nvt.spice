* booster of the NMOS cascode with an nfet_03v3_nvt input pair, folded cascode
.subckt booster_nvt vdd vss sense reference out pbias nbias vbpc vbnc
xtail source nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.5 m=2
xref fold_a reference source vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 m=1
xsense fold_b sense source vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 m=1
xsource_a fold_a pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2
xsource_b fold_b pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2
xcasc_a mirror vbpc fold_a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1
xcasc_b out vbpc fold_b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1
xload_a load_a mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=1
xload_b load_b mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=1
xlcasc_a mirror vbnc load_a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1
xlcasc_b out vbnc load_b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1
.ends booster_nvt
