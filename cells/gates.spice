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

* slow inverter for the delays of the booster
.subckt gate_slow a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=1
.ends gate_slow

* two-input NAND
.subckt gate_nand a b y vdd vss
xna y a middle vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=1
xnb middle b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1
.ends gate_nand

* clock booster: a capacitor precharged to vdd is stacked on the line once
* it has risen, which lifts the line to about 1.7 V
.subckt gate_boost a_b y vdd vss size=2.3 pass=4
* SEQUENCE
* The kick rises and falls a chain of slow inverters after the line is
* released or pulled down, so the line is up before it is boosted and down
* before the kick lets top fall.
xearly a_b early_b vdd vss gate_slow
xearly_out early_b early vdd vss gate_slow
xlate early late_b vdd vss gate_slow
xlate_out late_b late vdd vss gate_slow
* The kick falls slowly, so that the precharge holds top near vdd as it
* goes and top never swings below ground.
xkick_p bottom late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1
xkick_n bottom late vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1

* BOOST
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w={size} l={size} m=1
xpull y a_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=1
* The lift takes the line towards vdd before the kick, so that the boosted
* level leans less on the thresholds of the corner. Its gate returns to vdd
* as the kick rises, which leaves it off by a threshold less the boost.
xa a_b a vdd vss gate_inv
xwindow a late lift_b vdd vss gate_nand
xlift y lift_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=1
* The precharge takes its gate from the line, so it is off while the line
* sits at the boosted level and no charge returns to vdd. It and the pull-down
* are standard-threshold devices because lvt ones leak the boosted line down
* by 150 mV over a phase at ff_hot.
* Both PMOS sit in the vdd well. Top rises at most 0.4 V above vdd, which
* leaves their drain junctions far from conduction, while a well tied to top
* would be forward-biased by vdd whenever the line draws top down.
xprecharge top y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=1
xpass y a_b top vdd sky130_fd_pr__pfet_01v8_lvt w={pass} l=0.35 m=1
.ends gate_boost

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

* BOOSTED NMOS GATES
xshort_b phi1 short_b vdd vss gate_driver
xoutput_b phi2 output_b vdd vss gate_driver
* The short switch alone is a light load, on which the pass device's gate
* kicks the line past 1.8 V at turn-off, so the line carries a ballast.
xballast short vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1
xshort short_b short vdd vss gate_boost size=1.5
xoutput output_b output vdd vss gate_boost size=2
xload12 load12_b load12 vdd vss gate_boost size=1.7
xloadn1 loadn1_b loadn1 vdd vss gate_boost size=1.7
.ends gates
