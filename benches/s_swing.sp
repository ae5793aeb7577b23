* S of residue_stage through the conversion swing of a first-stage DAC
vdd vdd 0 {vdd}
iref vdd iref 10u
vvocm vocm 0 0.82
vdac dac 0 0.7

* PHASES
* Twelve cycles let the CMFB settle. In the phi1 of the thirteenth, from
* 617 ns, rst holds S at vcm for 10 ns and lets go at 627 ns, and the DAC
* converts from 629 ns with S floating. The phi2 from 551 ns has the same
* role as the phi2 from 651 ns and no swing before it, so it gives the
* output as it should be. On the extracted stage at tt the output after
* the phi2 of cycle 10 still lay 0.15 mV from that of cycle 8, and after
* cycle 14 0.013 mV from cycle 12, so the warm-up is twelve cycles long.
vphi2 phi2 0 pulse(0 {vdd} 1n 0.1n 0.1n 14.9n 50n)
vphi1 phi1 0 pulse(0 {vdd} 17n 0.1n 0.1n 32.9n 50n)
vsel sel 0 pulse(0 {vdd} 50.5n 0.1n 0.1n 49.9n 100n)
vrst rst 0 pulse(0 {vdd} 17n 0.1n 0.1n 10n 50n)

* CONVERSION
* A top-plate DAC referenced to vdd moves each side by up to a quarter of
* vdd at its first decision, and by half as much at each decision after.
* The code here keeps the p side high and the n side low, so S reaches both
* ends of its swing. The DAC returns to its sampling code at 643 ns, so the
* phi2 from 651 ns amplifies a zero residue, and its output less that of
* the phi2 from 551 ns, over G, is the charge that S lost, as an input
* voltage.
voffset offset 0 pwl(0 0 629n 0 629.1n 0.35 631n 0.35 631.1n 0.175 633n 0.175 633.1n 0.2625 635n
+ 0.2625 635.1n 0.21875 637n 0.21875 637.1n 0.240625 639n 0.240625 639.1n 0.2296875 643n 0.2296875
+ 643.1n 0)
ecopy copy 0 vol='v(vcm)'
rcopy copy level 1e9
ccopy level 0 1
evresp vresp 0 vol='v(level) + v(offset)'
evresn vresn 0 vol='v(level) - v(offset)'

* X FORCED TO VOCM
* In every phi1, X and the plate that holds it are forced to vocm and
* released, so that no feedback capacitor carries E_L into the next phi2.
vforce force 0 pulse(0 {vdd} 20n 0.1n 0.1n 24.9n 50n)
sforce_p xp vocm force 0 forcing
sforce_n xn vocm force 0 forcing
.model forcing sw(vt=0.7 vh=0.1 ron=100 roff=1e12)

xstage vdd 0 vresp vresn sump sumn voutp voutn xp xn dac dac vcm vocm cmfb iref phi1 phi2 sel rst residue_stage

* OPERATING POINT
* As in the settle bench, the inductor holds cmfb at the level that centres
* the outputs in the operating point and carries no current after it.
ecommon common 0 vol='max(0, min({vdd}, 0.9 + 1000 * ((v(voutp) + v(voutn)) / 2 - v(vocm))))'
lcommon common cmfb 1e9
.option rshunt=1e15 klu reltol=1e-4 gminsteps=10 trtol=20
.nodeset v(cmfb)=0.95 v(vcm)=0.85 v(sump)=0.85 v(sumn)=0.85 v(voutp)=0.82 v(voutn)=0.82
+ v(xstage.xgates.last)=1.4 v(xstage.xgates.last_b)=0 v(xstage.xgates.role)=0 v(xstage.xgates.role_b)=1.4

.control
set num_threads=1
* The step and reltol are those of the settle bench. The error figure
* depends on the step through the whole run: on the extracted stage at tt
* it read 4,559, 4,529, 4,602 and 4,669 uV with the step held at 0.02,
* 0.05, 0.1 and 0.2 ns, and finer steps through the conversion alone did
* not move it. trtol at 20, as in the settle bench, moved it by 33 uV at
* tt and cut a fifth of the run.
tran 0.02n 666.5n 0 0.2n
meas tran before_p avg v(sump) from=627.8n to=628.9n
meas tran before_n avg v(sumn) from=627.8n to=628.9n
meas tran first_p avg v(sump) from=630.2n to=630.9n
meas tran first_n avg v(sumn) from=630.2n to=630.9n
let track_p = (first_p - before_p) / 0.35
let track_n = (before_n - first_n) / 0.35
echo track_p = $&track_p
echo track_n = $&track_n
meas tran highest max v(sump) from=629n to=643n
meas tran lowest min v(sumn) from=629n to=643n
echo s_high_v = $&highest
echo s_low_v = $&lowest
let out_d = v(voutp) - v(voutn)
meas tran rest find out_d at=565.9n
meas tran swung find out_d at=665.9n
let rest_mv = 1000 * rest
let swung_mv = 1000 * swung
echo rest_mv = $&rest_mv
echo swung_mv = $&swung_mv
let error_uv = 1e6 * abs(swung - rest) / 4
echo error_uv = $&error_uv
meas tran common_p find v(voutp) at=665.9n
meas tran common_n find v(voutn) at=665.9n
let common_mv = 1000 * ((common_p + common_n) / 2 - 0.82)
echo common_mv = $&common_mv
.endc
.end
