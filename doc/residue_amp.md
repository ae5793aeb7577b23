# Residue amplifier

residue_amp is the fully differential gain-boosted telescopic amplifier of the residue stage. It has an NMOS input pair with its tail, NMOS and PMOS cascodes, PMOS current sources under the control of the CMFB, a booster on each cascode, the bias and the replica that makes vcm from iref, and a switched-capacitor CMFB. The cell exists as a schematic, cells/residue_amp.spice, and has no layout yet.

## Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.4 V and ground |
| inp, inn | input | the pair's gates, the summing nodes S of the stage |
| outp, outn | output | amplifier outputs |
| vcm | output | input common-mode level from the replica, with its decoupling |
| vocm | input | output common-mode reference of the CMFB |
| cmfb | inout | CMFB control node, the gates of the PMOS sources, for DC benches |
| iref | input | bias reference, 10 uA into the block |
| phi1, phi1_b, phi2, phi2_b | input | phases of the CMFB switches |

## Devices

All devices are lvt. Widths are per finger, and m counts the fingers. `bazis size` sets the main branch and writes sizing/residue_stage.tcl, and `bazis netlist` fills cells/residue_amp.template with those sizes to give cells/residue_amp.spice. The boosters, the bias and the CMFB are drawn in the template.

| role | device | w/l (um) | m | gm/ID at tt | current |
|---|---|---|---|---|---|
| tail | nfet | 3/0.5 | 25 | | 25 x iref = 250 uA |
| input pair | nfet | 3/0.15 | 9 each | 18 | 125 uA each |
| NMOS cascode | nfet | 4/0.5 | 14 each | 17 | |
| PMOS cascode | pfet | 5/0.5 | 43 each | 13 | |
| PMOS source | pfet | 5/0.5 | 58 each | 13 | |
| replica | nfet | 2.16/0.15 | 1 | 18 | iref |
| booster input pair | pfet or nfet | 8/1 | 1 | | about 2.5 uA each side |
| booster folding sources and sinks | | 4/1 pfet, 0.75/0.5 nfet | 2 | | about 5 uA |
| bias diode | nfet | 3/0.5 | 1 | | iref |
| booster clamps | nfet and pfet | 0.42/1 | 1 each | | off in normal operation |
| CMFB capacitors | MIM | 3.39 x 3.39 | 4 | | 25 fF each |
| CMFB reference: tail finger, input device | nfet | 3/0.5, 2.16/0.15 | 1 each | | iref at the tail's VDS |
| CMFB reference: PMOS source, cascode halves | pfet | 5.8/0.5, 4.3/0.5 | 4, 2 + 2 | | the same |

The booster of each NMOS cascode is a folded cascode with a PMOS input pair, whose output reaches the 1.08 V that the cascode gate needs at ss_cold. The booster of each PMOS cascode is a folded cascode with an NMOS input pair, whose output spans the 0.44 V of ss_cold to the 0.97 V of ff_hot. These levels are read from the openloop decks on the schematic at 0 and ±0.6 V. Each side has its own pair of boosters with a single-ended output, so every booster compares its node with a reference and no booster needs a common-mode loop of its own.

The replica is a copy of one input device at the pair's current density, with a resistor under its source that stands for the tail level of 0.18 V. Its gate and drain are vcm. Two further resistors make the references of the boosters, 0.33 V for the input drains and vdd less 0.165 V for the PMOS drains. The cascode biases of the boosters each hang a diode on a resistor, so that the mirror devices keep about 0.15 to 0.2 V across them.

The CMFB has a holding capacitor from each output to cmfb and a sharing capacitor on each side, charged between vocm and the reference of the PMOS sources in φ1 and laid across the holding capacitor in φ2. In steady state cmfb less the reference equals the output common mode less vocm, so the reference must be exactly the gate that the PMOS sources need. It is one finger of the half branch: a tail finger, an input device with its gate at vcm, and a PMOS source and cascode at the density of the main ones, the cascode in two halves with their gates on the two PMOS boosters' outputs, and the source's gate on the cascode's drain. The source then sees the VSD of the main branch and carries the current that a tail finger really carries at its VDS, at every corner. A PMOS diode sized from the tables missed by 16 to 35 mV at ss_cold and ff_hot, because the tail and the sources run near triode. `bazis size` takes the least of 25, 50, 75 and 100 fF that keeps the common-mode loop at 40 dB or more at every corner, and counts both capacitors in the output load.

Each booster output has a clamp. A follower from vdd keeps the NMOS cascode gate above vbnc less a threshold, and a follower to vss keeps the PMOS cascode gate below vbpc plus a threshold. In the openloop decks on the schematic at 0 and ±0.6 V all four keep their gate 0.32 V or more below threshold, the PMOS-cascode clamps least at ff_hot, where the gates they guard rise to 0.97 V.

The cascodes run light, the NMOS ones at gm/ID 17 and the PMOS ones at 13 at tt, the 14 and 43 fingers that the size rules give at 0.5 um. At each end of the ±0.6 V swing one output leaves its PMOS cascode 0.09 to 0.13 V and the other its NMOS cascode 0.13 to 0.22 V over the corners, and with the common mode held the side with the squeezed cascode sets the gain (section Open-loop bench). The wider PMOS cascodes load their boosters with 3.3 times the gate capacitance, which slows the settling (doc/residue_stage.md).

## Sizing

`bazis size` reads the node capacitances of the extracted bank from sizing/bank_parasitics.tsv and the gm/ID tables of the five corners. For each candidate it works out

- β = C_12 / (C_12 + C_in + C_S,par + C_gg of the pair), with C_S,par the summing node and the summing plate of the feedback capacitor,
- the load in φ2, C_L,eff, from the load capacitor with X and its plate, the bridge, both output plates, the output wiring and switches, and the feedback capacitor in series with the summing side,
- the settling error after 15 ns of a loop with its unity-gain frequency β gm / C_L,eff and a second pole from the S-side plate switch and the output switch, after slewing the 1.2 V that the load capacitor brings back,
- the sampled noise 2 kT F / (β C_L,eff) of the amplifier and 2 kT / C_L,eff of the switches, over G, with F of the pair and the PMOS sources from the tables,
- the gain at 0 and ±0.6 V from the output resistances of both cascodes, each device at its own VDS, with the booster gains worked out from their devices at the operating point of their own corner and output level,
- the supply current from the tail and the fixed parts, the CMFB reference's tail finger among them, and the gating's,
- the gain of the common-mode loop, whose capacitors divide against the gates of the PMOS sources.

The booster gains take each device of a booster's output branch (input, folding device, cascode, load and its cascode) at the VDS, VSB and current that the schematic gives it. `bazis boosters` (`make boosters`) runs the openloop decks of the schematic at every corner with outn at vocm and 0.3 V below and above it, lists the devices of the two boosters of side p, and writes sizing/booster_points.tsv. The model takes the row of the corner, and for each output the level it stands at. With the points of each corner but VSB at 0, the NMOS-cascode booster read 2.3 to 2.7 dB below the gain that the schematic's own gm and gds give, because its PMOS input sits 0.24 to 0.59 V above its body. A test of `tests/run` repeats the runs and fails when a VDS or VSB moves by more than 5 mV or a current by more than 3 %.

The gating's current is no part of the amplifier model, because its edges and the wiring to the bank set it. `bazis size` counts the gating at the 40 uA that its own row, gating_current in signoff/residue.toml, allows, so the amplifier is sized for what is left of the current row. `bazis predict` and `bazis compare` count it as measured on the extracted gates: `bazis gating` writes the gating_current figures of the last sign-off run into sizing/gating_current.tsv, for each corner, and a test of `tests/run` fails when the committed table lies more than 5 % from the run, which then asks for `make gating`.

The switch resistances come from one ngspice run for each corner, with each device's body where the bank puts it. The plate switch is measured at vcm levels of 0.7 to 1.1 V with its gate at 0 V, and the output transmission gate at 0.52, 0.7, 0.82 and 1.12 V with its NMOS gate at the 1.8 V of the clock booster, of which the worst counts. The tables can't serve here, because they stop at 1.4 V of gate and at a VSB of 0.15 V for the pfet.

It searches the tail from 20 to 40 units of iref, the pair's gm/ID from 13 to 18 and the widths of the plate and output switches at 1 to 4 times the bank's, and keeps the least current that meets the gain, settling, noise and current rows at every corner, with every cascode gate within the reach of its booster. It then tries lengths of 0.25 to 0.5 um for the NMOS cascodes and 0.35 to 0.75 um for the PMOS devices, and keeps the smallest gate area that leaves 3 dB over the gain row at every corner, because the gain model reads a few dB off. It fails with the rows, corners and figures of the nearest candidate when none does, and names the two largest parts of the load. The search took 76 s on one core at the commit that works out the booster gains once for each corner and level.

The switch widths are read from the bank's schematic, so a scale of 1 means the bank as drawn. On the first bank the model asked for the plate switches at 1.5 times their width, and the redrawn bank has them at 6/0.35 um, where the model now keeps a scale of 1 for both switches.

The bridge takes C_X as the effective value that gives the extracted network's attenuation (`bazis parasitics` writes it for each side) in the closed form with the drawn C_b, C_d and C_Y, so it carries the couplings of X and Y to the DAC2 nets. It keeps the number of units of C_b with the least C_b + C_d, because the least C_b alone asked for 602 fF of C_d near its bound. On the redrawn bank it asks for two units of C_b and 96.3 fF of C_d, from C_X = 310.8 fF and C_Y = 15.6 fF, and the bank draws C_d as two halves of 48.4 fF.

## Switch resistance and area

tests/sim/switch.test holds the gm/ID tables against an .op run of the plate switch at tt. With the body at the source, as in the tables, the .op run gives 2,444 Ω against the tables' 2,484 Ω, 1.6 % apart. With the body at vdd, as drawn, it gives 2,937 Ω, 15 % above the tables, which is why the settling model measures the switches with ngspice instead. The same test holds that switch run, read at 0.854 V between its levels, against a separate .op run of the bank's plate switch at tt, at the drawn width of 6 um. It gives 2,820 Ω against 2,734 Ω, 3.2 % apart, which is the error of the straight line between the 0.1 V steps of the run.

`bazis predict` also adds an estimate of the amplifier to the extracted area of the bank: each finger with 0.5 um of diffusion and 0.3 um of poly end around it, each MIM with 1 um around it, the sum tripled for wiring, wells and spacing. That gives about 5,705 um2 and 22,192 um2 for the stage with the redrawn bank of 16,487 um2 against the 30,000 um2 of the area row, without the phase gating and the clock booster.

## Open-loop bench

benches/openloop.sp holds φ2, closes a DC servo on the differential output and another on cmfb, and measures v_out/v_in at 1 kHz at differential outputs of 0 and ±600 mV. The differential servo closes through an inductor, so the amplifier runs open loop at 1 kHz. The cmfb servo holds the output common mode at 1 kHz as it does at DC, as the CMFB capacitors of the stage do through φ2, and a low-pass at 160 Hz takes it out at high frequencies. Its output stays within the rails, so that .op can't settle on a state with cmfb far outside them. Its post step, `benches/post.tcl openloop`, checks that every analysis ran at the corner's temperature, prints the lowest of the three as openloop.gain_db, and fails the run when the output common mode lies more than 10 mV from vocm, when the output misses its target by more than 5 mV, or when a figure is missing. Without its cmfb servo the outputs rail and the run fails (tests/run/openloop_servo.test).

At the ends of the swing the two outputs see unlike output resistances, so a differential input also moves the common mode. With the common mode held, the gain follows 2 gm (R_p ∥ R_n) in place of gm (R_p + R_n) / 2, and the lower of the two sides sets it. tests/run/openloop_chord.test repeats the deck of the sign-off run at ss_hot with its control block replaced by .op points 10 mV to each side of 0 and ±0.6 V, and holds the bench's gain of each case within 0.5 dB of the chord of its two points. A bench that leaves the common-mode loop open at 1 kHz reads the ends 5.7 to 7.1 dB high on the extracted amplifier (tt, ss_hot and ff_hot).

## Predictions and the schematic

`bazis predict` evaluates the same model for the committed sizes. The simulated figures are those of `signoff run signoff/residue.toml` on the extracted amplifier at the commit that widened the cascodes (benches/openloop.sp), and the supply is that of the same bench at zero output.

| corner | predicted at 0 V (dB) | simulated at 0 V (dB) | predicted at ±0.6 V (dB) | simulated at ±0.6 V (dB) | predicted settling (%) | predicted noise (uV) | predicted amplifier current (uA) | simulated supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 86.5 | 87.7 | 80.7 | 76.3 | 0.008 | 95.2 | 358 | 323.5 |
| ss_hot | 84.6 | 87.4 | 76.8 | 70.7 | 0.028 | 108.8 | 358 | 328.6 |
| ss_cold | 89.8 | 91.7 | 84.8 | 79.2 | 0.044 | 81.8 | 358 | 311.6 |
| ff_cold | 87.8 | 87.5 | 83.1 | 80.3 | 0.002 | 78.9 | 358 | 312.2 |
| ff_hot | 80.2 | 79.6 | 74.2 | 69.6 | 0.085 | 105.4 | 358 | 328.3 |

- The gain row holds at every corner, 69.6 dB at ff_hot and 70.7 dB at ss_hot being the least, 3.6 dB over the row.
- At 0 V the model lies within 2.8 dB of the bench. At the swing ends it reads 2.8 to 6.1 dB high, because it takes the mean of the two sides' output resistances, as a free common mode would, and reads no cascode in triode.
- The predicted current is 9 to 15 % above the simulated one, because the mirrors of the boosters and the bias carry less than their ratios at their own VDS. The simulated figure is the whole cell with iref, the CMFB reference branch included, without the phase gating and the clock booster of the stage.
- With these gains `bazis size` would shorten both cascodes, so its test against the committed sizes is a listed miss until the model is redone.
- Settling and noise are measured on the stage, in doc/residue_stage.md.

A booster sense device at a quarter of its width needs 99 to 143 mV more gate drive over the corners, at the current and body of its operating point, which would push the input drains that far down and leave the pair with less than 0.1 V, below the tables. The model then has no gain figure. On the extracted amplifier the fault costs 0.2 to 2.1 dB at the swing ends, and the gain keeps 67.6 dB at ff_hot (residue:faults:booster_quarter).

## Node levels

The operating points of the same decks at zero differential output, against the node table of "BAZIS residue stage architecture", section "Amplifier". The sign-off corners take the resistors high at ss and low at ff.

| node | node table at tt | tt | node table at ss_cold | ss_cold | node table at ff_hot | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|
| tail | 0.18 V | 0.174 V | 0.18 V | 0.182 V | 0.18 V | 0.155 V | 0.209 V | 0.129 V |
| vcm | 0.92 V | 0.854 V | 1.02 V | 0.953 V | 0.82 V | 0.741 V | 0.906 V | 0.802 V |
| input drains | 0.33 V | 0.349 V | 0.33 V | 0.373 V | 0.33 V | 0.316 V | 0.395 V | 0.300 V |
| PMOS drains | 1.25 V | 1.230 V | 1.25 V | 1.207 V | 1.25 V | 1.253 V | 1.209 V | 1.252 V |
| output common mode | 0.82 V | 0.820 V | 0.82 V | 0.820 V | 0.82 V | 0.820 V | 0.820 V | 0.820 V |

- vcm lies 70 to 80 mV below the node table's, because the pair runs at gm/ID 18 where the table took 12 to 15.
- The tail, the input drains and the PMOS drains follow the resistors of the replica and the references, so they move by up to 50 mV with the resistor corner. The input drains sit higher than 0.33 V at ss and lower at ff for that reason.

## Headroom

`bazis headroom` runs the openloop decks at differential outputs of ±600 mV on the schematic, where the devices keep their names, and lists VDS - VDSAT of the main devices in mV, the least of the two ends. It fails when a device without a booster keeps less than 10 mV.

| corner | tail | pair | PMOS sources | NMOS cascodes | PMOS cascodes |
|---|---|---|---|---|---|
| tt | 63 | 86 | 67 | 73 | -14 |
| ss_hot | 77 | 77 | 76 | 4 | -63 |
| ss_cold | 94 | 122 | 116 | 68 | -11 |
| ff_cold | 43 | 104 | 61 | 145 | 33 |
| ff_hot | 26 | 51 | 19 | 91 | -14 |

The devices without a booster keep 19 mV or more. The PMOS cascode on the side at 1.12 V stands 11 to 63 mV under its VDSAT at four corners, and the NMOS cascode on the side at 0.52 V keeps 4 mV at ss_hot.

## Not built yet

- A record of the booster outputs in the settle bench, which would show whether the clamps bring the boosters back within the non-overlap time.
- A search over the lengths of the roles in `bazis size`.

The layout, with the gain row on its extraction, is described in doc/layout.md.

## Guard ring check

DRC and LVS both pass with a cut guard ring, so layout/check_ring.tcl reads the built layout in Magic and fails unless the p+ taps close one loop around both input devices. It flattens the cell, finds the input devices by the labels pair_p and pair_n on their gates, and floods a 0.1 um grid from pair_p over every point that no tap or tap contact covers. The ring is open when the flood passes the outermost tap of the cell, and pair_n must lie in the flooded inside. A missing layout, cell, label or tap fails.

tests/layout/ring.test draws a ring of 20 by 10 um with 0.5 um sides around two labelled gates and holds the check to it: the whole ring passes with 17,100 grid points inside, which is its 19 by 9 um inside at 0.1 um, and a cut of 0.4 um on each side in turn fails, as do a closed ring with pair_n outside and the missing cases. The same intact ring, written to GDS and read back, passes too, because the cells reach the check as GDS and Magic saves a label read from GDS with a sticky flag. The eleven cases take about 20 s. `make check-ring` runs the check on build/gds/residue_amp.gds as a stage of `make check`, and finds one closed ring around both input devices there.

## Predictions against the sign-off run

`bazis compare` runs the model for the committed sizes and holds its gain, noise and current against spec/values.csv of the last sign-off run at each corner, as predicted over measured, with the gain as a voltage ratio. A figure more than 20 % off at any corner must stand in signoff/pending as a bazis:predict row, and one within 20 % everywhere must not. It fails on a missing figure or corner and on a values file that does not parse. Against the sign-off run of the CI run at the commit that gives the CI time after the cuts of the stage benches, with the gating's current as measured there and the CMFB reference counted, the current holds within 4 % at every corner (ratios 1.00 to 1.04), while gain (0.41 to 1.14) and noise (0.27 to 0.62) stand in signoff/pending. On the sign-off run of the commit that added the clock booster, with every figure from the schematic, the current holds within 7 % at every corner, while gain (ratios 0.41 to 1.14) and noise (0.22 to 0.33) stand in signoff/pending.
