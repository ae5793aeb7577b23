ALC bank attenuation with each ALC capacitor holding X

* No amplifier drives the bank yet, so vout is forced to vocm and the S reset
* holds S at vcm in every phi2.

* LEVELS
.param step = 0.1
.param vcm_level = 0.9
.param vocm_level = 0.82
.param dac_level = 0.7

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
Voutp voutp 0 {vocm_level}
Voutn voutn 0 {vocm_level}
Vresp vresp 0 pwl(0 {vcm_level} 124n {vcm_level} 124.1n {vcm_level + step})
Vresn vresn 0 pwl(0 {vcm_level} 124n {vcm_level} 124.1n {vcm_level - step})

* DAC2 PLATES
* DAC2 goes back to its reset code only after phi2 rises.
Vdacp dacp 0 pwl(0 {dac_level} 30n {dac_level} 30.1n {dac_level + step}
+ 53n {dac_level + step} 53.1n {dac_level} 80n {dac_level} 80.1n {dac_level + step})
Vdacn dacn 0 pwl(0 {dac_level} 30n {dac_level} 30.1n {dac_level - step}
+ 53n {dac_level - step} 53.1n {dac_level} 80n {dac_level} 80.1n {dac_level - step})

* PHASES
* The gating to come drives the load selects as sel and (phi1 or phi2), so
* they drop in the non-overlap and the held capacitor is isolated when phi1
* falls.
Vphi2 phi2 0 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0 51n 0 51.1n {vdd} 66n {vdd} 66.1n 0
+ 101n 0 101.1n {vdd} 116n {vdd} 116.1n 0)
Vphi2b phi2_b 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 16n 0 16.1n {vdd} 51n {vdd} 51.1n 0 66n 0 66.1n {vdd}
+ 101n {vdd} 101.1n 0 116n 0 116.1n {vdd})
Vphi1 phi1 0 pwl(0 0 17n 0 17.1n {vdd} 50n {vdd} 50.1n 0 67n 0 67.1n {vdd} 100n {vdd} 100.1n 0
+ 117n 0 117.1n {vdd})
Vphi1b phi1_b 0 pwl(0 {vdd} 17n {vdd} 17.1n 0 50n 0 50.1n {vdd} 67n {vdd} 67.1n 0 100n 0 100.1n {vdd}
+ 117n {vdd} 117.1n 0)
Vload12 load12 0 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0 17n 0 17.1n {vdd} 50n {vdd} 50.1n 0
+ 101n 0 101.1n {vdd} 116n {vdd} 116.1n 0 117n 0 117.1n {vdd})
Vload12b load12_b 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 16n 0 16.1n {vdd} 17n {vdd} 17.1n 0 50n 0 50.1n {vdd}
+ 101n {vdd} 101.1n 0 116n 0 116.1n {vdd} 117n {vdd} 117.1n 0)
Vloadn1 loadn1 0 pwl(0 0 51n 0 51.1n {vdd} 66n {vdd} 66.1n 0 67n 0 67.1n {vdd} 100n {vdd} 100.1n 0)
Vloadn1b loadn1_b 0 pwl(0 {vdd} 51n {vdd} 51.1n 0 66n 0 66.1n {vdd} 67n {vdd} 67.1n 0 100n 0 100.1n {vdd})
Vfeed12 feed12 0 pwl(0 0 51n 0 51.1n {vdd} 66n {vdd} 66.1n 0)
Vfeed12b feed12_b 0 pwl(0 {vdd} 51n {vdd} 51.1n 0 66n 0 66.1n {vdd})
Vfeedn1 feedn1 0 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0 101n 0 101.1n {vdd} 116n {vdd} 116.1n 0)
Vfeedn1b feedn1_b 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 16n 0 16.1n {vdd} 101n {vdd} 101.1n 0 116n 0 116.1n {vdd})
Vreset reset 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
Vresetb reset_b 0 pwl(0 0 120n 0 120.1n {vdd})

* BANK
Xbank vdd vss vresp vresn sump sumn voutp voutn xp xn dacp dacn vcm
+ phi1 phi1_b phi2 phi2_b phi2 phi2_b load12 load12_b loadn1 loadn1_b
+ feed12 feed12_b feedn1 feedn1_b reset reset_b alc_bank

* The bridge node Y has no DC path, so the run starts from zero and the
* first phi2 settles it.
.tran 20p 150n uic

* CYCLE A, C_12 HOLDS X
.meas tran xp12_before avg v(xp) from=27n to=29.5n
.meas tran xp12_after avg v(xp) from=45n to=49.5n
.meas tran xn12_before avg v(xn) from=27n to=29.5n
.meas tran xn12_after avg v(xn) from=45n to=49.5n
.meas tran a12_p param='(xp12_after - xp12_before) / step'
.meas tran a12_n param='(xn12_before - xn12_after) / step'

* CYCLE B, C_N1 HOLDS X
.meas tran xpn1_before avg v(xp) from=77n to=79.5n
.meas tran xpn1_after avg v(xp) from=95n to=99.5n
.meas tran xnn1_before avg v(xn) from=77n to=79.5n
.meas tran xnn1_after avg v(xn) from=95n to=99.5n
.meas tran an1_p param='(xpn1_after - xpn1_before) / step'
.meas tran an1_n param='(xnn1_before - xnn1_after) / step'

.meas tran k_ratio_p param='a12_p / an1_p'
.meas tran k_ratio_n param='a12_n / an1_n'

* CYCLE C, S FLOATS
* The reset is released in phi1, as while the first-stage DAC converts, and
* vres steps by 100 mV.
.meas tran sp_before avg v(sump) from=121n to=123.5n
.meas tran sp_after avg v(sump) from=126n to=128.5n
.meas tran sp_end avg v(sump) from=146n to=149.5n
.meas tran sn_before avg v(sumn) from=121n to=123.5n
.meas tran sn_after avg v(sumn) from=126n to=128.5n
.meas tran sn_end avg v(sumn) from=146n to=149.5n
.meas tran s_step_p param='(sp_after - sp_before) / step'
.meas tran s_step_n param='(sn_before - sn_after) / step'
.meas tran s_droop_p_uv param='1e6 * abs(sp_end - sp_after)'
.meas tran s_droop_n_uv param='1e6 * abs(sn_end - sn_after)'

.end
