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

* BOOSTER VOLTAGES
* Each booster prints the highest level of its line and the highest voltage between each pair of
* terminals of its devices. They are read from 20 ns on, after the first
* cycle, because the run starts with every inner node at 0 V and vdd at
* 1.4 V, which no power-up does.
* The inner nodes are named in full, because signoff finds a probe of an
* inner net of the extracted cell only where the deck spells it out.
let top_short = v(xgates.xshort.top)
let bottom_short = v(xgates.xshort.bottom)
let top_output = v(xgates.xoutput.top)
let bottom_output = v(xgates.xoutput.bottom)
let top_load12 = v(xgates.xload12.top)
let bottom_load12 = v(xgates.xload12.bottom)
let top_loadn1 = v(xgates.xloadn1.top)
let bottom_loadn1 = v(xgates.xloadn1.bottom)
foreach line short output load12 loadn1
  let y = v($line)
  let a_b = v({$line}_b)
  let top = top_{$line}
  let bottom = bottom_{$line}
  let rail = v(vdd)
  let ground = 0 * rail
  meas tran level max y from=20n
  echo boost_line_v_$line = $&level
  let pair = abs(bottom - a_b)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_kick_pmos_bottom_a_b = $&across
  let pair = abs(bottom - rail)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_kick_pmos_bottom_rail = $&across
  let pair = abs(a_b - rail)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_kick_pmos_a_b_rail = $&across
  let pair = abs(bottom - a_b)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_kick_nmos_bottom_a_b = $&across
  let pair = abs(bottom - ground)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_kick_nmos_bottom_ground = $&across
  let pair = abs(a_b - ground)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_kick_nmos_a_b_ground = $&across
  let pair = abs(top - bottom)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_cap_top_bottom = $&across
  let pair = abs(top - y)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_precharge_top_y = $&across
  let pair = abs(top - rail)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_precharge_top_rail = $&across
  let pair = abs(y - rail)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_precharge_y_rail = $&across
  let pair = abs(y - a_b)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_pass_y_a_b = $&across
  let pair = abs(y - top)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_pass_y_top = $&across
  let pair = abs(a_b - top)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_pass_a_b_top = $&across
  let pair = abs(y - a_b)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_pull_y_a_b = $&across
  let pair = abs(y - ground)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_pull_y_ground = $&across
  let pair = abs(a_b - ground)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_pull_a_b_ground = $&across
end
.endc
.end
