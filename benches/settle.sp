* settling of residue_stage after a step, from the opposite full-scale output
.param step=0.15
vdd vdd 0 {vdd}
iref vdd iref 10u
vvocm vocm 0 0.82
vdac dac 0 0.7

* PHASES
* Eight cycles with the residue at zero let the CMFB settle. Cycle A from
* 400 ns then leaves the opposite output on the feedback capacitor, which
* becomes the load in cycle B. The phi2 of cycle B runs from 451 ns for
* 215 ns. The held values are read 15 ns into it and the settled values at
* its end, in the same transient.
vphi2 phi2 0 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0 51n 0 51.1n {vdd} 66n {vdd} 66.1n 0 101n 0
+ 101.1n {vdd} 116n {vdd} 116.1n 0 151n 0 151.1n {vdd} 166n {vdd} 166.1n 0 201n 0 201.1n {vdd} 216n
+ {vdd} 216.1n 0 251n 0 251.1n {vdd} 266n {vdd} 266.1n 0 301n 0 301.1n {vdd} 316n {vdd} 316.1n 0 351n
+ 0 351.1n {vdd} 366n {vdd} 366.1n 0 401n 0 401.1n {vdd} 416n {vdd} 416.1n 0 451n 0 451.1n {vdd} 666n
+ {vdd} 666.1n 0)
vphi1 phi1 0 pwl(0 0 17n 0 17.1n {vdd} 50n {vdd} 50.1n 0 67n 0 67.1n {vdd} 100n {vdd} 100.1n 0 117n
+ 0 117.1n {vdd} 150n {vdd} 150.1n 0 167n 0 167.1n {vdd} 200n {vdd} 200.1n 0 217n 0 217.1n {vdd} 250n
+ {vdd} 250.1n 0 267n 0 267.1n {vdd} 300n {vdd} 300.1n 0 317n 0 317.1n {vdd} 350n {vdd} 350.1n 0 367n
+ 0 367.1n {vdd} 400n {vdd} 400.1n 0 417n 0 417.1n {vdd} 450n {vdd} 450.1n 0)
vsel sel 0 pwl(0 0 50.4n 0 50.5n {vdd} 100.4n {vdd} 100.5n 0 150.4n 0 150.5n {vdd} 200.4n {vdd}
+ 200.5n 0 250.4n 0 250.5n {vdd} 300.4n {vdd} 300.5n 0 350.4n 0 350.5n {vdd} 400.4n {vdd} 400.5n 0
+ 450.4n 0 450.5n {vdd})
vrst rst 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0 17n 0 17.1n {vdd} 37n {vdd} 37.1n 0 67n 0 67.1n {vdd} 87n
+ {vdd} 87.1n 0 117n 0 117.1n {vdd} 137n {vdd} 137.1n 0 167n 0 167.1n {vdd} 187n {vdd} 187.1n 0 217n 0
+ 217.1n {vdd} 237n {vdd} 237.1n 0 267n 0 267.1n {vdd} 287n {vdd} 287.1n 0 317n 0 317.1n {vdd} 337n
+ {vdd} 337.1n 0 367n 0 367.1n {vdd} 387n {vdd} 387.1n 0 417n 0 417.1n {vdd} 437n {vdd} 437.1n 0)

* RESIDUE STEPS
* -step in cycle A and +step in cycle B, differential, each half on one side.
* rst holds S at vcm for 20 ns of each phi1, five time constants of the reset
* switches, so that cycle A leaves no charge on S.
voffset offset 0 pwl(0 0 401n 0 401.1n {-step / 2} 417n {-step / 2} 417.1n 0 451n 0 451.1n {step / 2})
* The residue rides on vcm as the operating point finds it, held fixed
* through the transient, so that the kicks of vcm are not fed back in.
ecopy copy 0 vol='v(vcm)'
rcopy copy level 1e9
ccopy level 0 1
evresp vresp 0 vol='v(level) + v(offset)'
evresn vresn 0 vol='v(level) - v(offset)'

* X FORCED TO VOCM
* In every phi1, X and the plate that holds it are forced to vocm and
* released, so that no feedback capacitor carries E_L into the next phi2.
* Without a quantiser the held charge would carry each cycle's error on.
vforce force 0 pwl(0 0 20n 0 20.1n {vdd} 45n {vdd} 45.1n 0 70n 0 70.1n {vdd} 95n {vdd} 95.1n 0 120n
+ 0 120.1n {vdd} 145n {vdd} 145.1n 0 170n 0 170.1n {vdd} 195n {vdd} 195.1n 0 220n 0 220.1n {vdd}
+ 245n {vdd} 245.1n 0 270n 0 270.1n {vdd} 295n {vdd} 295.1n 0 320n 0 320.1n {vdd} 345n {vdd} 345.1n
+ 0 370n 0 370.1n {vdd} 395n {vdd} 395.1n 0 420n 0 420.1n {vdd} 445n {vdd} 445.1n 0)
sforce_p xp vocm force 0 forcing
sforce_n xn vocm force 0 forcing
.model forcing sw(vt=0.7 vh=0.1 ron=100 roff=1e12)

xstage vdd 0 vresp vresn sump sumn voutp voutn xp xn dac dac vcm vocm cmfb iref phi1 phi2 sel rst residue_stage

* OPERATING POINT
* The inductor holds cmfb at the level that centres the outputs in the
* operating point and carries no current after it, so the CMFB of the stage
* runs on its own through the transient.
ecommon common 0 vol='max(0, min({vdd}, 0.9 + 1000 * ((v(voutp) + v(voutn)) / 2 - v(vocm))))'
lcommon common cmfb 1e9
* ngspice's plain Newton solve and dynamic gmin stepping both fail on the
* extracted stage and spend three quarters of the operating point's
* iterations, so the operating point goes to true gmin stepping, which
* lands on the same point in a quarter of the iterations.
.option rshunt=1e15 klu reltol=1e-4 gminsteps=10 trtol=20
.nodeset v(cmfb)=0.95 v(vcm)=0.85 v(sump)=0.85 v(sumn)=0.85 v(voutp)=0.82 v(voutn)=0.82
+ v(xstage.xgates.last)=1.4 v(xstage.xgates.last_b)=0 v(xstage.xgates.role)=0 v(xstage.xgates.role_b)=1.4

.control
set num_threads=1
* The step may grow to 0.2 ns between edges, with reltol at 1e-4. On the
* extracted stage that moved the held output by 0.074 mV at ss_hot and
* 0.011 mV at tt against a run at 0.05 ns, and the error by 0.007 % of the
* output, in two thirds of the time. trtol at 20 lets the step grow further
* where the truncation error allows, which cut a fifth of the run and moved
* the held output by a further 0.025 mV at tt and 0.017 mV at ss_hot.
foreach case 600 260
  if $case = 600
    alterparam step=0.15
  else
    alterparam step=0.065
  end
  reset
  tran 0.02n 666.5n 0 0.2n
  let load_d = v(xstage.xbank.po12p) - v(xstage.xbank.po12n)
  let x_d = v(xp) - v(xn)
  let out_d = v(voutp) - v(voutn)
  meas tran load_end find load_d at=465.9n
  meas tran x_end find x_d at=465.9n
  meas tran common_p find v(voutp) at=465.9n
  meas tran common_n find v(voutn) at=465.9n
  meas tran load_final find load_d at=665.9n
  meas tran x_final find x_d at=665.9n
  meas tran out_final find out_d at=665.9n
  * The last time that the load capacitor crosses 0.1 % of its settled
  * value, from the rise of phi2, is the time after which it stays within.
  let error_frac = abs(load_d - load_final) / abs(load_final)
  meas tran settled_at when error_frac=0.001 cross=last from=451.1n to=665.9n
  let to_ns = 1e9 * (settled_at - 451.1e-9)
  echo time_ns_$case = $&to_ns
  let common_mv = 1000 * ((common_p + common_n) / 2 - 0.82)
  echo common_mv_$case = $&common_mv
  let held_load = 1000 * load_end
  let held_x = 1000 * x_end
  let settled_load = 1000 * load_final
  let settled_x = 1000 * x_final
  let final = 1000 * out_final
  echo load_mv_$case = $&held_load
  echo x_mv_$case = $&held_x
  echo settled_load_mv_$case = $&settled_load
  echo settled_x_mv_$case = $&settled_x
  echo final_mv_$case = $&final
  destroy all
end
.endc
.end
