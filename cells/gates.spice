* inverter
.subckt gate_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1
.ends gate_inv

* inverter that drives the switch gates of the bank
.subckt gate_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1
.ends gate_driver

* two-input NAND
.subckt gate_nand a b y vdd vss
xna y a middle vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=1
xnb middle b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1
.ends gate_nand

.subckt gates vdd vss phi1 phi2 sel rst short short_b output output_b load12 load12_b loadn1 loadn1_b
+ feed12 feed12_b feedn1 feedn1_b reset reset_b phi1_b phi2_b
* PHASES
xi1 phi1 phi1_b vdd vss gate_inv
xi2 phi2 phi2_b vdd vss gate_inv
xidle_b phi1_b phi2_b idle_b vdd vss gate_nand
xidle idle_b idle vdd vss gate_inv

* CYCLE WINDOW
* last is set by phi1 and cleared by phi2, so the non-overlap after phi1,
* where the held capacitor is let go, is idle with last set. The window
* runs from the rise of phi2 to the fall of phi1.
xlast phi1_b last_b last vdd vss gate_nand
xlast_b phi2_b last last_b vdd vss gate_nand
xwindow idle last window vdd vss gate_nand
xhandover window handover vdd vss gate_inv

* ROLE LATCH
* sel passes only in the hand-over after phi1, so a change inside a phase
* takes effect at the next one.
xsel_b sel sel_b vdd vss gate_inv
xset sel handover set_b vdd vss gate_nand
xclear sel_b handover clear_b vdd vss gate_nand
xrole set_b role_b role vdd vss gate_nand
xrole_b clear_b role role_b vdd vss gate_nand

* LOAD AND FEED
xl12 role window l12_b vdd vss gate_nand
xln1 role_b window ln1_b vdd vss gate_nand
xl12_drive l12_b load12_raw vdd vss gate_inv
xln1_drive ln1_b loadn1_raw vdd vss gate_inv
xl12_b load12_raw load12_b vdd vss gate_driver
xln1_b loadn1_raw loadn1_b vdd vss gate_driver
xf12 role_b phi2 f12_b vdd vss gate_nand
xfn1 role phi2 fn1_b vdd vss gate_nand
xf12_drive f12_b f12 vdd vss gate_inv
xfn1_drive fn1_b fn1 vdd vss gate_inv
xf12_b f12 feed12_b vdd vss gate_driver
xfn1_b fn1 feedn1_b vdd vss gate_driver
xf12_out f12_b feed12 vdd vss gate_driver
xfn1_out fn1_b feedn1 vdd vss gate_driver

* RESET
xr_b rst reset_b vdd vss gate_driver
xr reset_b reset vdd vss gate_driver

* NMOS GATES OF THE TRANSMISSION GATES
* These lines are to be boosted to about 1.8 V, which the gating does not do
* yet.
xshort_b phi1 short_b vdd vss gate_driver
xoutput_b phi2 output_b vdd vss gate_driver
xshort short_b short vdd vss gate_driver
xoutput output_b output vdd vss gate_driver
xload12 load12_b load12 vdd vss gate_driver
xloadn1 loadn1_b loadn1 vdd vss gate_driver
.ends gates
