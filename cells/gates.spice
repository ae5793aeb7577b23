* inverter
.subckt gate_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=1
.ends gate_inv

* inverter of the phases that run on to the amplifier
* Its slow edges keep the charge that the CMFB switches inject small.
.subckt gate_phase a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1
.ends gate_phase

* inverter that drives the switch gates of the bank
.subckt gate_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1
.ends gate_driver

* inverter for the nets that fan out across the gating
.subckt gate_buffer a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=1
.ends gate_buffer

* inverter that takes a boosted line to the PMOS side of its switches
* A high output also says that the line has let go, since it crosses vdd/2
* only once the line is below about 0.8 V.
.subckt gate_sense a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=1
.ends gate_sense

* slow inverter for the delays of the booster
.subckt gate_slow a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=1
.ends gate_slow

* two-input NAND
.subckt gate_nand a b y vdd vss
xna y a middle vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=1
xnb middle b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=1
.ends gate_nand

* two-input NAND that drives the gate of a lift
.subckt gate_lift a b y vdd vss
xna y a middle vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=1
xnb middle b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=1
.ends gate_lift

* three-input NAND
.subckt gate_nand3 a b c y vdd vss
xna y a upper vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=1
xnb upper b lower vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=1
xnc lower c vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=1
xpc y c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=1
.ends gate_nand3

* not ((a and b) or c)
.subckt gate_aoi a b c y vdd vss
xna y a middle vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1
xnb middle b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1
xnc y c vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=1
xpa upper a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=1
xpb upper b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=1
xpc y c upper vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=1
.ends gate_aoi

* clock booster: the line is lifted to vdd, let go, and then kicked by a
* capacitor whose other plate steps from ground to vdd
.subckt gate_boost a_b ready y vdd vss size=4 lift=30 pull=6
* SEQUENCE
* The lift holds until the line has stood above about 0.6 V for four
* gates, so it ends by the line's own state and not by a fixed delay from
* the input. The kick waits two gates after the lift's gate has risen, so
* that no charge runs back through the lift, and for ready, which says that
* the line's complement has fallen and will not pull the boosted line down
* after the kick. A line that falls resets the sequence within two gates,
* so a line that is off for only the non-overlap boosts again in full.
xa a_b a vdd vss gate_inv
xlow y low vdd vss gate_inv
xhigh low high vdd vss gate_inv
xfirst high first_b vdd vss gate_inv
xsecond first_b second vdd vss gate_inv
xthird second third_b vdd vss gate_inv
xfourth third_b late vdd vss gate_inv
xdone high late done_b vdd vss gate_nand
xwindow a done_b lift_b vdd vss gate_lift
xoff_b lift_b off_b vdd vss gate_inv
xoff off_b off vdd vss gate_inv
xkick_in a off ready kick_b vdd vss gate_nand3
xkick kick_b bottom vdd vss gate_buffer

* BOOST
* The lift sits in the vdd well with its gate at vdd once the line is
* kicked, so it stays off by the boost. Standard-threshold devices of
* this length keep the leakage over a phase to a few millivolts at ff_hot,
* where lvt devices and a 0.15 um lift lose hundreds.
xcap y bottom sky130_fd_pr__cap_mim_m3_1 w={size} l={size} m=1
xlift y lift_b vdd vdd sky130_fd_pr__pfet_01v8 w={lift} l=0.35 m=1
xpull y a_b vss vss sky130_fd_pr__nfet_01v8 w={pull} l=0.15 m=1
.ends gate_boost

.subckt gates vdd vss phi1 phi2 sel rst short short_b output12 output12_b outputn1 outputn1_b
+ load12 load12_b loadn1 loadn1_b feed12 feed12_b feedn1 feedn1_b reset reset_b phi1_b phi2_b
* PHASES
* phi1_b and phi2_b run on to the amplifier, so the logic takes its own
* inverted phases and sees none of that wiring.
xi1 phi1 phi1_b vdd vss gate_phase
xi2 phi2 phi2_b vdd vss gate_phase
xphase1_b phi1 phase1_b vdd vss gate_inv
xphase1 phase1_b phase1 vdd vss gate_inv
xphase1_late_b phase1 phase1_late_b vdd vss gate_inv
xphase2_b phi2 phase2_b vdd vss gate_inv

* HAND-OVER WINDOW
* last is set by phi1 and cleared by phi2, so the non-overlap after phi1 is
* the one with both phases low and last set. The role latch is open only
* then, and closed says that its window has shut. The window shuts two
* gates after phi2 rises, so that a sel edge just before phi2 still gets
* through the latch.
xphase2_delay phase2_b phase2_late vdd vss gate_inv
xphase2_late_b phase2_late phase2_late_b vdd vss gate_inv
xlast phase1_b last_b last vdd vss gate_nand
xlast_b phase2_late_b last last_b vdd vss gate_nand
xopen_b phase1_b phase2_late_b last open_b vdd vss gate_nand3
xopen open_b open vdd vss gate_inv
xclosed open closed vdd vss gate_inv

* ROLE LATCH
* role high makes C_12 the load and C_n1 the feedback capacitor. The latch
* drives only its buffers, so that it flips within the window even for a
* sel edge just before phi2.
xsel_b sel sel_b vdd vss gate_inv
xset sel open set_b vdd vss gate_nand
xclear sel_b open clear_b vdd vss gate_nand
xlatched set_b latched_b latched vdd vss gate_nand
xlatched_b clear_b latched latched_b vdd vss gate_nand
* At power-up the gate capacitor holds latched low while latched_b rises,
* so the latch starts with C_12 in feedback.
xstart_latched vss latched vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
xrole latched_b role vdd vss gate_buffer
xrole_b latched role_b vdd vss gate_buffer

* PHI2 ENABLE
* A latch that has not flipped yet still shows complementary outputs, so
* phi2 waits for the window to shut and for the role to equal sel.
xsame sel role same_b vdd vss gate_nand
xother sel_b role_b other_b vdd vss gate_nand
xagree same_b other_b agree vdd vss gate_lift
xenable_b phi2 closed agree enable_b vdd vss gate_nand3
xenable enable_b enable vdd vss gate_buffer

* LOAD LINES
* A load line holds from its phi2 through the next phi1 and falls with phi1
* through one gate, so the old load is let go at the start of the
* non-overlap. In phi2 it waits for the other load line to be low. Its hold
* latch clears three gates after phi1 rises, once phi1 holds the line. The
* hold latch of the feedback capacitor is kept clear, which changes nothing
* in a running stage, where the role moves only after phi1 has cleared both,
* but leaves a DC operating point only one state.
xset12 enable role loadn1_b set12_b vdd vss gate_nand3
xsetn1 enable role_b load12_b setn1_b vdd vss gate_nand3
xhold12 set12_b hold12_b hold12 vdd vss gate_nand
xhold12_b phase1_late_b role hold12 hold12_b vdd vss gate_nand3
xholdn1 setn1_b holdn1_b holdn1 vdd vss gate_nand
xholdn1_b phase1_late_b role_b holdn1 holdn1_b vdd vss gate_nand3
xl12 phi1 role hold12 l12_b vdd vss gate_aoi
xln1 phi1 role_b holdn1 ln1_b vdd vss gate_aoi
xload12 l12_b load12_ready load12 vdd vss gate_boost size=4.8 lift=40 pull=12
xloadn1 ln1_b loadn1_ready loadn1 vdd vss gate_boost size=5.25 lift=40 pull=12
* The load lines hold through two phases beside lines that switch, and
* their boost spans the window between vdd + 0.25 V and 1.8 V only with a
* ballast that shares the corner of the boost capacitor and dilutes the
* coupling.
xballast12 load12 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
xballastn1 loadn1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
xload12_b load12 load12_b vdd vss gate_sense
xloadn1_b loadn1 loadn1_b vdd vss gate_sense
xload12_ready load12_b load12_ready vdd vss gate_inv
xloadn1_ready loadn1_b loadn1_ready vdd vss gate_inv

* FEED LINES
* The S plate of the feedback capacitor leaves vcm before it joins S.
xf12 enable role_b load12_b f12_b vdd vss gate_nand3
xfn1 enable role loadn1_b fn1_b vdd vss gate_nand3
xf12_drive f12_b f12 vdd vss gate_inv
xfn1_drive fn1_b fn1 vdd vss gate_inv
xfeed12_b f12 feed12_b vdd vss gate_driver
xfeedn1_b fn1 feedn1_b vdd vss gate_driver
xfeed12 feed12_b feed12 vdd vss gate_driver
xfeedn1 feedn1_b feedn1 vdd vss gate_driver

* OUTPUT LINES
* Each capacitor's output switch waits on the line of its other role: the
* feedback capacitor on its load line, the load on its feed line. The PMOS
* side of the switch is driven from the logic, so it conducts while the
* boosted line is still being lifted.
xo12_fb role_b load12_b o12_fb_b vdd vss gate_nand
xo12_load role feed12_b o12_load_b vdd vss gate_nand
xo12_ready o12_fb_b o12_load_b o12_ready vdd vss gate_nand
xon1_fb role loadn1_b on1_fb_b vdd vss gate_nand
xon1_load role_b feedn1_b on1_load_b vdd vss gate_nand
xon1_ready on1_fb_b on1_load_b on1_ready vdd vss gate_nand
xo12_b enable o12_ready o12_b vdd vss gate_nand
xon1_b enable on1_ready on1_b vdd vss gate_nand
xoutput12 o12_b output12_ready output12 vdd vss gate_boost size=2.9
xoutputn1 on1_b outputn1_ready outputn1 vdd vss gate_boost size=3.2
xo12 o12_b o12 vdd vss gate_inv
xon1 on1_b on1 vdd vss gate_inv
xoutput12_b o12 output12_b vdd vss gate_driver
xoutputn1_b on1 outputn1_b vdd vss gate_driver
xoutput12_ready output12_b output12_ready vdd vss gate_inv
xoutputn1_ready outputn1_b outputn1_ready vdd vss gate_inv

* RESET
xr_b rst reset_b vdd vss gate_driver
xr reset_b reset vdd vss gate_driver

* SHORT
* The short switch alone is a light load, so the line carries a ballast
* that keeps its boost near that of the other lines.
xshort_in phi1 s_b vdd vss gate_inv
xshort s_b short_ready short vdd vss gate_boost size=3.4
xshort_b short short_b vdd vss gate_sense
xshort_ready short_b short_ready vdd vss gate_inv
xballast short vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1
.ends gates
