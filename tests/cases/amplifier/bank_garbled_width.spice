.subckt switch_output a b g gb vdd vss
XMN b g a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMND b gb b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XMP b gb a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XMPD b g b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends switch_output

.subckt switch_plate a b g gb vdd vss
XMP b gb a vdd sky130_fd_pr__pfet_01v8_lvt w=six l=0.35
XMPD b g b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
.ends switch_plate
