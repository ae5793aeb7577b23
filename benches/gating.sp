* phase gating of residue_stage
vdd vdd 0 {vdd}
vphi2 phi2 0 pulse(0 {vdd} 1n 0.1n 0.1n 14.9n 50n)
vphi1 phi1 0 pulse(0 {vdd} 17n 0.1n 0.1n 32.9n 50n)
* sel toggles in the non-overlap at 50.5 ns, and once inside phi1 at 80 ns,
* where the latch must hold it until the non-overlap at 100.5 ns.
vsel sel 0 pwl(0 0 50.5n 0 50.6n {vdd} 80n {vdd} 80.1n 0)
vrst rst 0 pulse(0 {vdd} 17n 0.1n 0.1n 10n 50n)
xgates vdd 0 phi1 phi2 sel rst short short_b output output_b load12 load12_b loadn1 loadn1_b
+ feed12 feed12_b feedn1 feedn1_b reset reset_b phi1_b phi2_b gates

* LOADS
* The bank itself, with its plates held near their working levels
vnode node 0 0.82
vplate plate 0 0.92
xbank vdd 0 node node plate plate node node node node node node plate short short_b output output_b
+ load12 load12_b loadn1 loadn1_b feed12 feed12_b feedn1 feedn1_b reset reset_b alc_bank

.control
set num_threads=1
* Y and the plates of the bank have no DC path, so the run starts from uic.
tran 0.02n 200n uic
* The role after sel falls inside phi1 at 80 ns: load12 stays high through
* that phi1 and the non-overlap before it, and falls only after phi1 falls
* at 100 ns.
meas tran load_high max v(load12) from=55n to=65n
meas tran held_low min v(load12) from=66.5n to=99.5n
meas tran swapped max v(load12) from=101.5n to=116n
let hold_droop_mv = 1000 * (load_high - held_low)
echo hold_droop_mv = $&hold_droop_mv
let swap_mv = 1000 * swapped
echo swap_mv = $&swap_mv
.endc
.end
