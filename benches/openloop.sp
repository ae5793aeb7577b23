* open-loop gain of residue_amp
vdd vdd 0 {vdd}
iref vdd iref 10u
vvocm vocm 0 0.82
vphi1 phi1 0 0
vphi1_b phi1_b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2_b phi2_b 0 0
xamp vdd 0 inp inn outp outn vcm vocm cmfb iref phi1 phi1_b phi2 phi2_b residue_amp

* DIFFERENTIAL SERVO
* The servo closes at DC through the inductor and the AC drive enters through
* the capacitor, so at 1 kHz the amplifier runs open loop.
vtarget target 0 0
eerror error 0 vol='v(target) - (v(outp) - v(outn))'
lservo error drive 1e9
cinject stimulus drive 1
vstimulus stimulus 0 0 ac 1
einp inp 0 vol='v(vcm) + v(drive) / 2'
einn inn 0 vol='v(vcm) - v(drive) / 2'

* COMMON-MODE SERVO
* It holds the output common mode at the test frequency as it does at DC,
* as the CMFB capacitors do in the stage. A low-pass at 160 Hz takes it out
* at high frequencies, where an ideal servo on cmfb would stand in for the
* amplifier's own output impedance. Its output stays within the rails, so
* that .op can't settle on a state with cmfb far outside them.
ecommon common 0 vol='max(0, min({vdd}, 0.9 + 1000 * ((v(outp) + v(outn)) / 2 - v(vocm))))'
rcommon common cmfb 1e6
ccommon cmfb 0 1n

.nodeset v(xamp.tail)=0.18 v(xamp.d1p)=0.33 v(xamp.d1n)=0.33 v(outp)=0.82 v(outn)=0.82
+ v(xamp.pp)=1.25 v(xamp.pn)=1.25 v(cmfb)=0.9

.control
set num_threads=1

alter vtarget dc=0
op
let output_mv = 1000 * (v(outp) - v(outn))
let common_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vocm))
echo output_mv_zero = $&output_mv
echo common_mv_zero = $&common_mv
let supply_ua = -1e6 * i(vdd)
echo supply_ua_zero = $&supply_ua
ac lin 1 1e3 1e3
let gain = db(mag((v(outp) - v(outn)) / v(drive)))
echo gain_db_zero = $&gain
destroy all

alter vtarget dc=0.6
op
let output_mv = 1000 * (v(outp) - v(outn))
let common_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vocm))
echo output_mv_plus = $&output_mv
echo common_mv_plus = $&common_mv
let supply_ua = -1e6 * i(vdd)
echo supply_ua_plus = $&supply_ua
ac lin 1 1e3 1e3
let gain = db(mag((v(outp) - v(outn)) / v(drive)))
echo gain_db_plus = $&gain
destroy all

alter vtarget dc=-0.6
op
let output_mv = 1000 * (v(outp) - v(outn))
let common_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vocm))
echo output_mv_minus = $&output_mv
echo common_mv_minus = $&common_mv
let supply_ua = -1e6 * i(vdd)
echo supply_ua_minus = $&supply_ua
ac lin 1 1e3 1e3
let gain = db(mag((v(outp) - v(outn)) / v(drive)))
echo gain_db_minus = $&gain
destroy all
.endc
.end
