* residue stage: the bank, the amplifier and the phase gating
.subckt residue_stage vdd vss vresp vresn sump sumn voutp voutn xp xn dacp dacn vcm vocm cmfb iref phi1 phi2 sel rst
xgates vdd vss phi1 phi2 sel rst short short_b output12 output12_b outputn1 outputn1_b
+ load12 load12_b loadn1 loadn1_b
+ feed12 feed12_b feedn1 feedn1_b reset reset_b phi1_b phi2_b gates
xbank vdd vss vresp vresn sump sumn voutp voutn xp xn dacp dacn vcm short short_b
+ output12 output12_b outputn1 outputn1_b load12 load12_b loadn1 loadn1_b feed12 feed12_b feedn1 feedn1_b reset reset_b alc_bank
* S of one side drives the input that turns the same side's output down.
xamp vdd vss sumn sump voutp voutn vcm vocm cmfb iref phi1 phi1_b phi2 phi2_b residue_amp
.ends residue_stage
