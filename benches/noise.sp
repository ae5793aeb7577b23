* sampled noise of residue_stage in the phi2 configuration, across the load capacitor and at the outputs
vdd vdd 0 {vdd}
iref vdd iref 10u
vvocm vocm 0 0.82
vdac dac 0 0.7
* phi2 held with C_12 in feedback and C_n1 as the load; rst low, so S floats
vphi2 phi2 0 {vdd}
vphi1 phi1 0 0
vsel sel 0 0
vrst rst 0 0
evresp vresp 0 vol='v(vcm)'
vstimulus vresn stimulus_n 0 ac 1
evresn stimulus_n 0 vol='v(vcm)'
xstage vdd 0 vresp vresn sump sumn voutp voutn xp xn dac dac vcm vocm cmfb iref phi1 phi2 sel rst residue_stage

* SERVOS
* Inductors hold S at vcm and cmfb at its working level at DC only. They
* are noiseless, so S keeps no reset noise here; the kT/C budget reports it.
ecopy copy 0 vol='v(vcm)'
lsump sump copy 1e9
lsumn sumn copy 1e9
ecommon common 0 vol='max(0, min({vdd}, 0.9 + 1000 * ((v(voutp) + v(voutn)) / 2 - v(vocm))))'
lcommon common cmfb 1e9
ccommon cmfb 0 1

* LOAD CAPACITOR
* The stage samples the charge on C_n1, so the noise that counts is the
* differential voltage between its plates, P_o less P_s on each side.
eload_p load_p 0 xstage.xbank.pon1p xstage.xbank.psn1p 1
eload_n load_n 0 xstage.xbank.pon1n xstage.xbank.psn1n 1

* BOOSTED LINES
* A booster leaves its line floating once the kick has risen, so in the
* operating point the output line of C_12 and the load line of C_n1 sat at
* 0.7 to 1.1 V, where the NMOS of their switches barely conducts and the
* noise across the load read half of what it is. Both lines are held at
* vdd + 0.3 V, near the level they keep through phi2 in the order bench.
vhold_output xstage.output12 0 {vdd + 0.3}
vhold_load xstage.loadn1 0 {vdd + 0.3}

* ROLE LATCH
* The role latch keeps either state at DC, and a nodeset did not hold it:
* at tt the operating point of the stage with the wider cascodes settled
* with the latch flipped, the PMOS halves of the feedback switches off and
* 827 uV across the load. The latch is held in the state that sel sets in
* a running stage.
vhold_role xstage.xgates.latched 0 0

.nodeset v(cmfb)=0.95 v(vcm)=0.85 v(sump)=0.85 v(sumn)=0.85 v(voutp)=0.82 v(voutn)=0.82
* The operating point keeps ngspice's own order of methods. Going straight
* to true gmin stepping, as the transient benches do, left the feed switch
* of C_12 off at ss_hot and ss_cold and the outputs at the rail at ff_hot.
.option rshunt=1e15

.control
set num_threads=1
op
let common_mv = 1000 * ((v(voutp) + v(voutn)) / 2 - v(vocm))
echo common_mv = $&common_mv
* Switches of the feedback capacitor C_12 at the operating point
let feed_b_v = v(xstage.feed12_b)
let output_v = v(xstage.output12)
let output_b_v = v(xstage.output12_b)
let load_v = v(xstage.load12)
echo feedback_feed_b_v = $&feed_b_v
echo feedback_output_v = $&output_v
echo feedback_output_b_v = $&output_b_v
echo feedback_load_v = $&load_v
noise v(voutp, voutn) vstimulus dec 20 1 1e11 1
setplot noise2
let output_uv = 1e6 * onoise_total / 4
echo output_uv = $&output_uv
noise v(load_p, load_n) vstimulus dec 20 1 1e11 1
setplot noise4
let vin_uv = 1e6 * onoise_total / 4
echo vin_uv = $&vin_uv
.endc
.end
