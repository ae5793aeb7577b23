* written by bin/bazis netlist from residue_amp.template and residue_stage.tcl
* booster of the NMOS cascode, PMOS-input folded cascode
.subckt booster_n vdd vss sense reference out pbias nbias vbpc vbnc
xtail source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2
xref fold_a reference source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=1
xsense fold_b sense source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=1
xsink_a fold_a nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.5 m=2
xsink_b fold_b nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.5 m=2
xcasc_a mirror vbnc fold_a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1
xcasc_b out vbnc fold_b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1
xload_a load_a mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=1
xload_b load_b mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=1
xlcasc_a mirror vbpc load_a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1
xlcasc_b out vbpc load_b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1
.ends booster_n

* booster of the PMOS cascode, NMOS-input folded cascode
.subckt booster_p vdd vss sense reference out pbias nbias vbpc vbnc
xtail source nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.5 m=2
xref fold_a reference source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=1
xsense fold_b sense source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=1
xsource_a fold_a pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2
xsource_b fold_b pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2
xcasc_a mirror vbpc fold_a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1
xcasc_b out vbpc fold_b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1
xload_a load_a mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=1
xload_b load_b mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=1
xlcasc_a mirror vbnc load_a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1
xlcasc_b out vbnc load_b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1
.ends booster_p

* switch of the common-mode feedback
.subckt cmfb_switch a b on on_b vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
xp a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1
.ends cmfb_switch

.subckt residue_amp vdd vss inp inn outp outn vcm vocm cmfb iref phi1 phi1_b phi2 phi2_b
* BIAS
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 m=1
xmirror pbias iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 m=1
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4
xnc_source vbnc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=1
xnc_diode vbnc vbnc nc_foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1
xnc_r nc_foot vss vss sky130_fd_pr__res_xhigh_po_0p35 l=14
xpc_sink vbpc iref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.5 m=1
xpc_diode vbpc vbpc pc_head vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1
xpc_r vdd pc_head vss sky130_fd_pr__res_xhigh_po_0p35 l=10
* REPLICA AND REFERENCES
xrep_source vcm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4
xrep vcm vcm rep_tail vss sky130_fd_pr__nfet_01v8_lvt w=2.16 l=0.15 m=1
xrep_r rep_tail vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.65
xrn_source vrn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4
xrn_r vrn vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.3
xrp_sink vrp iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 m=1
xrp_r vdd vrp vss sky130_fd_pr__res_xhigh_po_0p35 l=2.1
* MAIN BRANCH
xtail tail iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 m=25
xp1 d1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=9
xn1 d1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=9
xp2 outn g2p d1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=14
xn2 outp g2n d1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=14
xp3 outn g3p pp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=43
xn3 outp g3n pn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=43
xp4 pp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=58
xn4 pn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=58
* BOOSTERS
xbnp vdd vss d1p vrn g2p pbias iref vbpc vbnc booster_n
xbnn vdd vss d1n vrn g2n pbias iref vbpc vbnc booster_n
xbpp vdd vss pp vrp g3p pbias iref vbpc vbnc booster_p
xbpn vdd vss pn vrp g3n pbias iref vbpc vbnc booster_p

* BOOSTER CLAMPS
* A follower from vdd keeps each NMOS cascode gate above vbnc less a
* threshold, and one to vss keeps each PMOS cascode gate below vbpc plus a
* threshold, so that a booster driven to its rail comes back within the
* non-overlap time. In normal operation all four have 0.07 V or more of
* reverse gate drive.
xclamp_np vdd vbnc g2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
xclamp_nn vdd vbnc g2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1
xclamp_pp vss vbpc g3p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=1
xclamp_pn vss vbpc g3n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=1

* COMMON-MODE FEEDBACK
* The reference is one finger of the half branch: a tail finger, an input
* device at vcm, and a PMOS source and cascode at the density of the main
* ones. The cascode halves take their gates from the boosters of both sides,
* so the source sees the VSD of the main branch, and its gate is the level
* that the PMOS sources need for the current that the tail really carries.
* A plain diode can't give that, because the tail and the sources run near
* triode.
xcm_tail cm_tail iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 m=1
xcm_pair cmbias vcm cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=2.16 l=0.15 m=1
xcm_cascode_p cmbias g3p cm_drain vdd sky130_fd_pr__pfet_01v8_lvt w=4.30 l=0.5 m=2
xcm_cascode_n cmbias g3n cm_drain vdd sky130_fd_pr__pfet_01v8_lvt w=4.30 l=0.5 m=2
xcm_source cm_drain cmbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.80 l=0.5 m=4
xhold_p outp cmfb sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 m=1
xhold_n outn cmfb sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 m=1
xshare_p share_top_p share_bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 m=1
xshare_n share_top_n share_bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 m=1
xs1 share_top_p vocm phi1 phi1_b vdd vss cmfb_switch
xs2 share_bottom_p cmbias phi1 phi1_b vdd vss cmfb_switch
xs3 share_top_p outp phi2 phi2_b vdd vss cmfb_switch
xs4 share_bottom_p cmfb phi2 phi2_b vdd vss cmfb_switch
xs5 share_top_n vocm phi1 phi1_b vdd vss cmfb_switch
xs6 share_bottom_n cmbias phi1 phi1_b vdd vss cmfb_switch
xs7 share_top_n outn phi2 phi2_b vdd vss cmfb_switch
xs8 share_bottom_n cmfb phi2 phi2_b vdd vss cmfb_switch

* VCM DECOUPLING
xdecouple vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=1
.ends residue_amp
