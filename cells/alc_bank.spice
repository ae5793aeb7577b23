.subckt switch_output a b g gb vdd vss
XMN b g a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMND b gb b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XMP b gb a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XMPD b g b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends switch_output

.subckt switch_hold a b g gb vdd vss
XMN b g a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMND b gb b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XMP b gb a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XMPD b g b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends switch_hold

.subckt switch_short a b g gb vdd vss
XMN b g a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XMND b gb b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMP b gb a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XMPD b g b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends switch_short

.subckt switch_plate a b g gb vdd vss
XMP b gb a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
XMPD b g b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
.ends switch_plate

.subckt alc_bank vdd vss vresp vresn sump sumn voutp voutn xp xn dacp dacn vcm
+ phi1 phi1_b output12 output12_b outputn1 outputn1_b load12 load12_b loadn1 loadn1_b
+ feed12 feed12_b feedn1 feedn1_b reset reset_b

* CAPACITOR GROUPS
XCINP sump vresp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=16
XCINN sumn vresn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=16
XC12P ps12p po12p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
XCN1P psn1p pon1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
XC12N ps12n po12n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
XCN1N psn1n pon1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
XCBP yp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
XCBN yn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
XCDP yp dacp sky130_fd_pr__cap_mim_m3_1 w=4.77 l=4.77 m=2
XCDN yn dacn sky130_fd_pr__cap_mim_m3_1 w=4.77 l=4.77 m=2
XCRING vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=34

* OUTPUT-SIDE PLATES
Xpo12n_out voutn po12n output12 output12_b vdd vss switch_output
Xpo12p_out voutp po12p output12 output12_b vdd vss switch_output
Xpon1p_out voutp pon1p outputn1 outputn1_b vdd vss switch_output
Xpon1n_out voutn pon1n outputn1 outputn1_b vdd vss switch_output
Xpo12n_hold xn po12n load12 load12_b vdd vss switch_hold
Xpo12p_hold xp po12p load12 load12_b vdd vss switch_hold
Xpon1p_hold xp pon1p loadn1 loadn1_b vdd vss switch_hold
Xpon1n_hold xn pon1n loadn1 loadn1_b vdd vss switch_hold
Xshort voutp voutn phi1 phi1_b vdd vss switch_short

* SUMMING-SIDE PLATES AND S RESET
Xps12p_vcm vcm ps12p load12 load12_b vdd vss switch_plate
Xps12n_vcm vcm ps12n load12 load12_b vdd vss switch_plate
Xpsn1p_vcm vcm psn1p loadn1 loadn1_b vdd vss switch_plate
Xpsn1n_vcm vcm psn1n loadn1 loadn1_b vdd vss switch_plate
Xps12p_sum ps12p sump feed12 feed12_b vdd vss switch_plate
Xps12n_sum ps12n sumn feed12 feed12_b vdd vss switch_plate
Xpsn1p_sum psn1p sump feedn1 feedn1_b vdd vss switch_plate
Xpsn1n_sum psn1n sumn feedn1 feedn1_b vdd vss switch_plate
Xresetp vcm sump reset reset_b vdd vss switch_plate
Xresetn vcm sumn reset reset_b vdd vss switch_plate
.ends alc_bank
