* S of residue_stage through the conversion swing of a first-stage DAC
.param swing=1
vdd vdd 0 {vdd}
iref vdd iref 10u
vvocm vocm 0 0.82
vdac dac 0 0.7

* PHASES
* Eight cycles let the CMFB settle. In the phi1 of the ninth, from 417 ns,
* rst holds S at vcm for 10 ns and lets go at 427 ns, and the DAC converts
* from 429 ns with S floating.
vphi2 phi2 0 pulse(0 {vdd} 1n 0.1n 0.1n 14.9n 50n)
vphi1 phi1 0 pulse(0 {vdd} 17n 0.1n 0.1n 32.9n 50n)
vsel sel 0 pulse(0 {vdd} 50.5n 0.1n 0.1n 49.9n 100n)
vrst rst 0 pulse(0 {vdd} 17n 0.1n 0.1n 10n 50n)

* CONVERSION
* A top-plate DAC referenced to vdd moves each side by up to a quarter of
* vdd at its first decision, and by half as much at each decision after.
* The code here keeps the p side high and the n side low, so S reaches both
* ends of its swing. The DAC returns to its sampling code at 443 ns, so the
* phi2 from 451 ns amplifies a zero residue. A second run without the swing
* gives the same phi2 as it should be, and the difference of the two
* outputs over G is the charge that S lost, as an input voltage.
voffset offset 0 pwl(0 0 429n 0 429.1n {0.35 * swing} 431n {0.35 * swing} 431.1n {0.175 * swing}
+ 433n {0.175 * swing} 433.1n {0.2625 * swing} 435n {0.2625 * swing} 435.1n {0.21875 * swing}
+ 437n {0.21875 * swing} 437.1n {0.240625 * swing} 439n {0.240625 * swing} 439.1n {0.2296875 * swing}
+ 443n {0.2296875 * swing} 443.1n 0)
ecopy copy 0 vol='v(vcm)'
rcopy copy level 1e9
ccopy level 0 1
evresp vresp 0 vol='v(level) + v(offset)'
evresn vresn 0 vol='v(level) - v(offset)'

xstage vdd 0 vresp vresn sump sumn voutp voutn xp xn dac dac vcm vocm cmfb iref phi1 phi2 sel rst residue_stage

* OPERATING POINT
* As in the settle bench, the inductor holds cmfb at the level that centres
* the outputs in the operating point and carries no current after it.
ecommon common 0 vol='max(0, min({vdd}, 0.9 + 1000 * ((v(voutp) + v(voutn)) / 2 - v(vocm))))'
lcommon common cmfb 1e9
.option rshunt=1e15
.nodeset v(cmfb)=0.95 v(vcm)=0.85 v(sump)=0.85 v(sumn)=0.85 v(voutp)=0.82 v(voutn)=0.82
+ v(xstage.xgates.last)=1.4 v(xstage.xgates.last_b)=0 v(xstage.xgates.role)=0 v(xstage.xgates.role_b)=1.4

.control
set num_threads=1
alterparam swing=1
reset
tran 0.02n 466.5n
meas tran before_p avg v(sump) from=427.8n to=428.9n
meas tran before_n avg v(sumn) from=427.8n to=428.9n
meas tran first_p avg v(sump) from=430.2n to=430.9n
meas tran first_n avg v(sumn) from=430.2n to=430.9n
let track_p = (first_p - before_p) / 0.35
let track_n = (before_n - first_n) / 0.35
echo track_p = $&track_p
echo track_n = $&track_n
meas tran highest max v(sump) from=429n to=443n
meas tran lowest min v(sumn) from=429n to=443n
echo s_high_v = $&highest
echo s_low_v = $&lowest
let out_d = v(voutp) - v(voutn)
meas tran swung find out_d at=465.9n
set swung_out = "$&swung"
destroy all
alterparam swing=0
reset
tran 0.02n 466.5n
let out_d = v(voutp) - v(voutn)
meas tran rest find out_d at=465.9n
let error_uv = 1e6 * abs($swung_out - rest) / 4
echo error_uv = $&error_uv
meas tran common_p find v(voutp) at=465.9n
meas tran common_n find v(voutn) at=465.9n
let common_mv = 1000 * ((common_p + common_n) / 2 - 0.82)
echo common_mv = $&common_mv
.endc
.end
