* phase gating of residue_stage through eight hand-overs
vdd vdd 0 {vdd}
vphi2 phi2 0 pulse(0 {vdd} 1n 0.1n 0.1n 14.9n 50n)
vphi1 phi1 0 pulse(0 {vdd} 17n 0.1n 0.1n 32.9n 50n)
vrst rst 0 pulse(0 {vdd} 17n 0.1n 0.1n 10n 50n)

* SEL
* phi1 falls at 50 ns and every 50 ns after, and phi2 rises 1 ns later.
* sel rises 0.4 ns into the non-overlap at 50 ns, falls inside phi1 at 80 ns,
* where the latch must hold it until the next non-overlap, rises 0.05 ns
* after phi1 falls at 150 ns and falls 0.95 ns after it at 200 ns. It then
* stays low through the four hand-overs from 250 ns, where no role changes.
vsel sel 0 pwl(0 0 50.4n 0 50.45n {vdd} 80n {vdd} 80.05n 0 150.05n 0 150.1n {vdd}
+ 200.95n {vdd} 201n 0)
xgates vdd 0 phi1 phi2 sel rst short short_b output12 output12_b outputn1 outputn1_b
+ load12 load12_b loadn1 loadn1_b feed12 feed12_b feedn1 feedn1_b reset reset_b phi1_b phi2_b gates

* LOADS
* The bank itself, with its plates held near their working levels
vnode node 0 0.82
vplate plate 0 0.92
xbank vdd 0 node node plate plate node node node node node node plate short short_b
+ output12 output12_b outputn1 outputn1_b load12 load12_b loadn1 loadn1_b feed12 feed12_b feedn1 feedn1_b
+ reset reset_b alc_bank
* The corridor of the stage between the gating and the bank adds 46 to 54 fF
* to each boosted line in the extracted stage, and the boost depends on it.
cshort short 0 50f
coutput12 output12 0 50f
coutputn1 outputn1 0 50f
cload12 load12 0 50f
cloadn1 loadn1 0 50f

* With the default reltol the step collapses at the fall of phi1 at 100 ns.
* The step may grow to 0.2 ns between edges. On the extracted gates at tt
* that moved no figure by more than 1 ps or 0.4 mV against a run at 0.05 ns,
* in under half the time.
.option reltol=1e-4 klu

.control
set num_threads=1
* Y and the plates of the bank have no DC path, so the run starts from uic.
tran 0.05n 451n 0 0.2n uic

* HOLD AND SWAP
* sel falls inside phi1 at 80 ns: load12 stays high through that phi1 and
* falls only after phi1 falls at 100 ns. In the phi2 after each swap, the
* old load line stays low.
meas tran load_high max v(load12) from=55n to=65n
meas tran held_low min v(load12) from=66.5n to=99.5n
let hold_droop_mv = 1000 * (load_high - held_low)
echo hold_droop_mv = $&hold_droop_mv
meas tran swapped_100 max v(load12) from=101n to=116n
meas tran swapped_150 max v(loadn1) from=151n to=166n
meas tran swapped_200 max v(load12) from=201n to=216n
let swap_mv = 1000 * max(swapped_100, max(swapped_150, swapped_200))
echo swap_mv = $&swap_mv

* HAND-OVER TIMES
* Each hand-over from 100 ns prints, against the rise of phi2, how long
* before it the old load line is below 0.3 V, when its PMOS line is also
* above vdd less 0.3 V, when the feed and output switches of the feedback
* capacitor both conduct, and the highest level that the feed line of the
* load capacitor reaches in that phi2. The feed and output lines of the
* feedback capacitor must not move before its load line is low. In the
* hand-overs from 250 ns C_n1 stays the load and its line is both the old
* and the new one.
let rail = v(vdd)
let high_b = rail[0] - 0.3
let half = rail[0] / 2
foreach start 100 150 200 250 300 350 400
  if $start = 150
    set old = n1
    set feedback = n1
    set load = 12
  else
    if $start = 100
      set old = 12
    else
      if $start = 200
        set old = 12
      else
        set old = n1
      end
    end
    set feedback = 12
    set load = n1
  end
  let phase = $start * 1e-9 + 1e-9
  let phase_end = phase + 15e-9
  let gap = phase - 1e-9
  meas tran phi2_up when v(phi2)=$&half rise=1 td=$&phase
  meas tran low_at when v(load$old)=0.3 fall=1 td=$&gap
  meas tran high_b_at when v(load{$old}_b)=$&high_b rise=1 td=$&gap
  meas tran feed_at when v(feed{$feedback}_b)=$&half fall=1 td=$&gap
  meas tran output_at when v(output{$feedback}_b)=$&half fall=1 td=$&gap
  meas tran stale min v(feed{$load}_b) from=$&phase to=$&phase_end
  let release_ns = 1e9 * (phi2_up - low_at)
  let isolate_ns = 1e9 * (max(low_at, high_b_at) - phi2_up)
  let closing_ns = 1e9 * (max(feed_at, output_at) - phi2_up)
  let order_ns = 1e9 * (min(feed_at, output_at) - low_at)
  let stale_mv = 1000 * (rail[0] - stale)
  echo handover_release_ns_$start = $&release_ns
  echo handover_isolate_ns_$start = $&isolate_ns
  echo handover_closing_ns_$start = $&closing_ns
  echo handover_order_ns_$start = $&order_ns
  echo handover_stale_mv_$start = $&stale_mv
end

* SUPPLY CURRENT
* Average over the seven cycles from 100 ns, which hold three swaps and
* four repeats.
meas tran charge integ i(vdd) from=100n to=450n
let current_ua = -1e6 * charge / 350e-9
echo current_ua = $&current_ua

* BOOSTED LEVELS
* Each boosted line prints its lowest level from 2 ns after it rises to
* the end of its phase, for every phase from 50 ns on: short in each phi1,
* the output lines in each phi2 and each load line from the phi2 where it
* rises to the end of the phi1 after it.
foreach start 50 100 150 200 250 300 350 400
  let phase = $start * 1e-9 + 1e-9
  let phase_end = phase + 15e-9
  foreach line output12 outputn1
    meas tran up when v($line)=$&half rise=1 td=$&phase
    let from = up + 2e-9
    meas tran level min v($line) from=$&from to=$&phase_end
    echo boost_low_v_{$line}_$start = $&level
  end
  let phase = $start * 1e-9 + 17e-9
  let phase_end = $start * 1e-9 + 50e-9
  meas tran up when v(short)=$&half rise=1 td=$&phase
  let from = up + 2e-9
  meas tran level min v(short) from=$&from to=$&phase_end
  echo boost_low_v_short_$start = $&level
end
foreach rise 51 151 101 201 251 301 351 401
  if $rise = 51
    set line = load12
  else
    if $rise = 151
      set line = load12
    else
      set line = loadn1
    end
  end
  let phase = $rise * 1e-9
  let phase_end = phase + 49e-9
  meas tran up when v($line)=$&half rise=1 td=$&phase
  let from = up + 2e-9
  meas tran level min v($line) from=$&from to=$&phase_end
  echo boost_low_v_{$line}_$rise = $&level
end

* BOOSTER VOLTAGES
* Each booster prints the highest level of its line and the highest voltage
* between each pair of terminals of its devices, from 20 ns on, because the
* run starts with every inner node at 0 V and vdd at 1.4 V, which no
* power-up does. The inner nodes are named in full, because signoff finds
* a probe of an inner net of the extracted cell only where the deck spells
* it out.
let lift_short = v(xgates.xshort.lift_b)
let bottom_short = v(xgates.xshort.bottom)
let low_short = v(xgates.xshort.low)
let lift_output12 = v(xgates.xoutput12.lift_b)
let bottom_output12 = v(xgates.xoutput12.bottom)
let low_output12 = v(xgates.xoutput12.low)
let lift_outputn1 = v(xgates.xoutputn1.lift_b)
let bottom_outputn1 = v(xgates.xoutputn1.bottom)
let low_outputn1 = v(xgates.xoutputn1.low)
let lift_load12 = v(xgates.xload12.lift_b)
let bottom_load12 = v(xgates.xload12.bottom)
let low_load12 = v(xgates.xload12.low)
let lift_loadn1 = v(xgates.xloadn1.lift_b)
let bottom_loadn1 = v(xgates.xloadn1.bottom)
let low_loadn1 = v(xgates.xloadn1.low)
let ground = 0 * rail
foreach line short output12 outputn1 load12 loadn1
  let y = v($line)
  let lift = lift_{$line}
  let bottom = bottom_{$line}
  let low = low_{$line}
  meas tran level max y from=20n
  echo boost_line_v_$line = $&level
  let pair = abs(y - lift)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_lift_y_gate = $&across
  let pair = abs(y - rail)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_lift_y_rail = $&across
  let pair = abs(y - bottom)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_cap_y_bottom = $&across
  let pair = abs(y - ground)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_pull_y_ground = $&across
  let pair = abs(y - low)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_sense_y_low = $&across
  let pair = abs(bottom - ground)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_kick_bottom_ground = $&across
  let pair = abs(bottom - rail)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_kick_bottom_rail = $&across
end

* The load lines and short also drive the inverter of their PMOS line.
foreach line short load12 loadn1
  let y = v($line)
  let y_b = v({$line}_b)
  let pair = abs(y - y_b)
  meas tran across max pair from=20n
  echo boost_device_v_{$line}_sense_y_out = $&across
end
.endc
.end
