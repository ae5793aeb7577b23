* supply current of residue_stage over four clock cycles, and the error that one cycle adds
vdd vdd 0 {vdd}
iref vdd iref 10u
vvocm vocm 0 0.82
vdac dac 0 0.7
vphi2 phi2 0 pulse(0 {vdd} 1n 0.1n 0.1n 14.9n 50n)
vphi1 phi1 0 pulse(0 {vdd} 17n 0.1n 0.1n 32.9n 50n)
vsel sel 0 pulse(0 {vdd} 50.5n 0.1n 0.1n 49.9n 100n)
vrst rst 0 pulse(0 {vdd} 17n 0.1n 0.1n 10n 50n)
* The residue inputs sit at the level of vcm, so the stage amplifies zero.
evresp vresp 0 vol='v(vcm)'
evresn vresn 0 vol='v(vcm)'
* X FORCED TO VOCM
* In every phi1, X and the plate that holds it are forced to vocm and
* released, so the held charge carries no error from one cycle to the next
* and each phi2 shows only its own error.
vforce force 0 pulse(0 {vdd} 20n 0.1n 0.1n 24.9n 50n)
sforce_p xp vocm force 0 forcing
sforce_n xn vocm force 0 forcing
.model forcing sw(vt=0.7 vh=0.1 ron=100 roff=1e12)

xstage vdd 0 vresp vresn sump sumn voutp voutn xp xn dac dac vcm vocm cmfb iref phi1 phi2 sel rst residue_stage
* OPERATING POINT
* Y has no DC path while both phases are low, which left the extracted
* stage at ff_cold with a singular matrix, so every node gets a 1e15 ohm
* shunt as in the settle bench. With the shunt alone the operating point at
* ss_hot put cmfb at 0.49 V and both outputs at the rail, from where the
* CMFB had not come back after 800 ns, so as in the settle bench the
* inductor holds cmfb at the level that centres the outputs in the
* operating point and carries no current after it.
ecommon common 0 vol='max(0, min({vdd}, 0.9 + 1000 * ((v(voutp) + v(voutn)) / 2 - v(vocm))))'
lcommon common cmfb 1e9
.nodeset v(cmfb)=0.95 v(vcm)=0.85 v(sump)=0.85 v(sumn)=0.85 v(voutp)=0.82 v(voutn)=0.82
.option rshunt=1e15 klu gminsteps=10

.control
set num_threads=1
* The step may grow to 0.25 ns between edges. On the extracted stage at tt
* that halves the run and moves the average current by 0.04 %. Eight cycles
* let the CMFB settle before the four that are averaged. In the settle
* bench, which starts from the same operating point, the output common mode
* came 0.55 times closer to its final level each cycle, so at the end of
* the twelfth it lies within about 0.2 mV of it.
tran 0.05n 600n 0 0.25n
meas tran supply avg i(vdd) from=400n to=600n
let idd_ua = -1e6 * supply
echo idd_ua = $&idd_ua
meas tran common avg v(voutp) from=564n to=565n
meas tran common_n avg v(voutn) from=564n to=565n
let common_mv = 1000 * ((common + common_n) / 2 - 0.82)
echo common_mv = $&common_mv

* ERROR OF ONE CYCLE
* sel is low in the phi2 from 501 ns, with C_12 in feedback, and high in
* the phi2 from 551 ns, with C_n1 in feedback.
let out_d = v(voutp) - v(voutn)
meas tran out_12 find out_d at=515.9n
meas tran out_n1 find out_d at=565.9n
let cycle_12 = 1000 * out_12
let cycle_n1 = 1000 * out_n1
echo cycle_mv_12 = $&cycle_12
echo cycle_mv_n1 = $&cycle_n1
.endc
.end
