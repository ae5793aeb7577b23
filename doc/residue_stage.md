# Residue stage

residue_stage joins alc_bank, residue_amp and the gates of the phase gating, with the ports that "BAZIS residue stage architecture" lists for it (section "Ports of residue_stage"). Its schematic is cells/residue_stage.spice, and layout/residue_stage.tcl lays it out from the three cells (doc/layout.md). In `signoff run` every bench of the stage runs on the extracted stage. The sections below first give the figures of the schematic, from the commit that added the clock booster, and then those of the extracted stage.

## Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.4 V and ground |
| vresp, vresn | input | bottom plates of C_in |
| sump, sumn | inout | summing nodes S |
| voutp, voutn | output | amplifier outputs |
| xp, xn | output | node X |
| dacp, dacn | input | bottom plates of C_d |
| vcm | output | input common-mode level of the replica |
| vocm | input | output common-mode reference |
| cmfb | inout | CMFB control node, for DC benches only |
| iref | input | bias reference, 10 uA into the block |
| phi1, phi2, sel | input | phases and ALC select |
| rst | input | S reset |

S of each side drives the amplifier input that turns the output of the same side down, so the feedback capacitor closes a negative loop.

## Benches over many cycles

A bench has no second stage, so nothing quantises X. The held capacitor then carries each cycle's error into the next with a coefficient near 1, and a bench that clocks the stage for many cycles integrates an error of a few mV a cycle into a drift of tens of mV. The current, settle and s_swing benches therefore close an ideal bench switch from X to vocm from 20 to 45 ns of every cycle, in φ1, so that the capacitor that feeds back in the next φ2 starts without charge. The figures of the schematic below come from the benches before this change.

Each settle case and the s_swing bench run as one transient with reltol at 1e-4, and the step may grow to 0.2 ns between the edges. With the larger gating of the hand-over issue a step held at 0.05 ns would have taken the sign-off run past the CI budget. In probes of the extracted decks of the sign-off run at the commit that keeps the hand-over by logic, against a run at 0.05 ns, the held output of the 600 mV case moved by 0.011 mV at tt and 0.074 mV at ss_hot, and the settling error by 0.007 % of the output. Both benches also set trtol to 20, which lets the step grow where the truncation error allows. That cut a fifth of each run and moved the held output by a further 0.025 mV at tt and 0.017 mV at ss_hot. The error figure of s_swing is less settled. At tt it read 4,559, 4,529, 4,602 and 4,669 uV with the step held at 0.02, 0.05, 0.1 and 0.2 ns, and a finer step through the conversion alone did not move it, so that bench resolves the error only to about 140 uV, against the 100 uV of its row (bazis:bench:s_swing_step). tests/forms/forms.test holds both benches against their two-run forms, kept in tests/cases/bench with the same step, on the schematic at tt. In a run of `make forms` at the commit that shortened the stage benches every value agreed within 0.0040 mV for settle and 0.0002 mV for s_swing, against the 0.01 mV allowed. The transient benches solve with KLU, which moved no printed figure of the extracted settle and s_swing decks at tt by more than 0.001 mV. The noise bench keeps the default solver, because under KLU ngspice leaves the noise of each device out of its output.

The current bench, like the settle and s_swing benches, holds cmfb at DC with a noiseless inductor servo and puts a 1e15 ohm shunt on every node. Without the shunt the operating point at ff_cold found a singular matrix at Y, which has no DC path while both phases are low, and with the shunt alone the operating point at ss_hot left cmfb at 0.49 V and both outputs at the rail.

We use no saved warm-up. In ngspice 45 a transient restarts from .ic lines only after the deck is parsed a second time, and snload, which restores a state that snsave wrote, reads the whole deck again with its control block, which in a probe on a small RC deck ran the control block once more instead of resuming.

## Supply current

benches/current.sp clocks the stage at 20 MS/s with sel toggling in every hand-over and the residue inputs at vcm, and averages the current from vdd, iref included, over the last four of twelve cycles. It prints the output common mode at the end of φ2 as well, which the project row current_common holds within 10 mV of vocm. On the schematic the post step failed the run on that condition instead. On the extracted stage the common mode misses at ss_cold, and the current is still worth reading there.

Figures of `signoff run signoff/residue.toml` on the schematic, at the commit that added the clock booster and the CMFB reference branch:

| corner | current (uA) | output common mode (mV from vocm) |
|---|---|---|
| tt | 350.5 | 3.7 |
| ss_hot | 356.1 | 5.1 |
| ss_cold | 335.8 | 3.0 |
| ff_cold | 338.3 | 4.6 |
| ff_hot | 373.9 | -1.1 |

- The current row holds at every corner, with 26 uA to spare at ff_hot.
- The switched-capacitor CMFB settles where cmfb less its reference equals the output common mode less vocm. A PMOS diode as reference missed the gate that the PMOS sources need by 16 to 35 mV at ss_cold and ff_hot, because the tail carried 210 to 213 uA where its units of iref gave 240 uA. The reference is now one finger of the half branch (doc/residue_amp.md), and the output common mode stays within 5.2 mV of vocm at every corner.

## Error of one cycle

With X forced to vocm in every φ1 and the residue at zero, the differential output at the end of φ2 is the error that one cycle adds: the charge that the edges of the phases and the gating put on S and on the P_s plate of the feedback capacitor, over C_f, and any offset of the amplifier times 1/β. The current bench prints it for the φ2 from 501 ns, with C_12 in feedback, and for the φ2 from 551 ns, with C_n1. Its post step, `benches/post.tcl cycle`, prints the larger in magnitude as current.cycle_mv and the same over G as current.cycle_uv, and fails the run when a role is missing, printed twice or not a number.

| row | figure | limit |
|---|---|---|
| cycle_error | current.cycle_mv | 18.75 mV at the output |
| cycle_error_input | current.cycle_uv | 4,687.5 uV at the input |

The limit comes from the second stage's range. The second stage resolves X over the output range of the stage, ±0.6 V differential, in 32 steps, so its LSB is 37.5 mV at the output. With one bit of overlap between the stages ("A 77dB SNDR 12.5MHz Bandwidth 0-1 MASH ΣΔ ADC Based on the Pipelined-SAR Structure", section "Proposed 0-1 MASH ΣΔ ADC"), the residue of a correct first-stage decision fills half of that range, ±0.3 V, and E_L adds half an LSB. The other 0.3 V on each side, 7.5 LSBs once E_L is counted, is the redundancy that takes the errors of the first stage's decision (its comparator offset and noise, and the settling of its DAC) and any offset that the residue stage adds.

- The error of one cycle is such an offset. Its fixed part moves the DC level of the output, and the part that alternates with the role lands at fs/2, outside the band at any OSR. Neither harms the SNDR while X stays in range, so range is what binds.
- We give it half an LSB, 18.75 mV at the output and 4.69 mV over G at the input, which is one fifteenth of the redundancy on each side. The rest stays for the first stage and for the pair's mismatch offset times 1/β, which the Monte Carlo runs of the coupling bench will show.

tests/run/cycle_hand.test works the figure at tt by hand from the extracted netlist. It repeats the current deck with the level of every net that a wiring capacitor ties to S or to the P_s plate of the feedback capacitor, read when each floats (S when rst falls, the plate when φ1 falls) and at the end of φ2. The charge of the two together holds from then on, so the P_o plate moves by the change of P_s plus the sum of C times the change across each capacitor, over C_f. The switches and the pair's gate are left out.

| figure at tt | by hand, first gating (mV) | bench, first gating (mV) | by hand (mV) | bench (mV) |
|---|---|---|---|---|
| C_12 in feedback | 2.56 | 4.29 | 0.58 | 0.15 |
| C_n1 in feedback | 0.48 | 2.71 | -1.60 | -1.98 |
| difference of the roles | 2.09 | 1.58 | 2.18 | 2.13 |

The first two columns come from the run that laid out the stage, and the last two from `tclsh tests/all.tcl run` on the sign-off run of the commit that widened the cascodes.

- The difference of the roles agrees within the 0.7 to 1.4 times the test allows, with its sign, so the wiring of the role lines explains the part that depends on the role.
- With the first gating about 2 mV that both roles share was not in the wiring capacitors. Now the bench reads 0.38 and 0.42 mV below the hand sum in the two roles. The case of C_n1 agrees within the test, and the case of C_12, whose figure is small, stands in tests/misses until the switches and the pair's gate, which are not in the sum, are worked.

## Settling

benches/settle.sp clocks the stage through eight cycles with the residue at zero, so that the CMFB settles, then runs cycle A with a step of -150 mV on vres, which leaves -600 mV on its feedback capacitor. In every φ1 it forces X and the plate that holds it to vocm and releases them, and it holds S at vcm for the first 20 ns. Cycle B steps vres by +150 mV at the rise of φ2 and keeps φ2 high for 215 ns. In the same transient the bench reads the differential voltage on the load capacitor of cycle B and on X 15 ns into φ2, and again at the end of φ2, and a second case does the same with a step of 65 mV, which leaves one output near 0.69 V. Its post step, `benches/post.tcl settle`, checks that every analysis, after each reset of the circuit, ran at the corner's temperature, fails the run when the final output lies more than 5 % from 600 or 260 mV or the output common mode more than 10 mV from vocm, and prints the worst error in percent of the final output as settle.error_pct. It also prints, as settle.time_ns, the later of the two cases' times after which the load capacitor stays within 0.1 % of its settled value, counted from the rise of φ2, from the last crossing of that band in the same transient. tests/sim/settle_time.test holds the same measure on a single RC pole against τ ln(1000): 6.86 against 6.91 ns for 1 ns and 13.77 against 13.82 ns for 2 ns.

The figures of the schematic below come from the two-run form of the bench, without the forcing of X in the first eight cycles.

| corner | error, 600 mV case (%) | error, 260 mV case (%) | final output (mV) | output common mode (mV) | settle.error_pct |
|---|---|---|---|---|---|
| tt | 1.15 | 0.43 | 599.7 | 2.1 to 4.5 | 1.15 |
| ss_hot | 2.25 | 0.73 | 599.8 | -2.0 to 5.2 | 2.25 |
| ss_cold | 0.62 | 0.04 | 600.0 | 1.3 to 1.4 | 0.62 |
| ff_cold | 0.23 | 0.13 | 599.6 | 5.4 to 6.8 | 0.23 |
| ff_hot | 2.01 | 1.06 | 599.4 | -5.8 to 0.3 | 2.01 |

- The settling row of 0.1 % is missed by 2.3 to 22 times, worst at ss_hot. The 600 mV case from the opposite full-scale output binds everywhere, and the error is largest at the hot corners.
- The small-signal loop is not what limits. An .ac run of the noise deck at tt, from vres to the output, stays flat to 109 MHz at -3 dB without peaking, a time constant of 1.5 ns that leaves far less than 0.1 % after 15 ns. In a probe of the ss_hot deck of the 600 mV case, the output that ends near 1.10 V puts its PMOS cascode close to triode, and the booster of that cascode pulls the cascode gate, about 0.3 pF, from a few uA: the gate still moves by 70 mV over the last 6 ns of φ2 while S stays 3 mV apart. The booster slews, which the model of `bazis size` leaves out. The same probe with both PMOS-cascode boosters three times as wide, and so three times the current, settled to 0.93 % and drew 392 uA at ss_hot, so booster current alone does not reach 0.1 % within the current row. That probe changed the deck of the run only, not the cell.
- At ss_cold the 260 mV case, which parks one output near 0.69 V in the dead band of the transmission gates (finding R13), leaves 0.04 % where it left 3.6 % before the clock booster.
- Without the release of X the output can't reach its step, and tests/forms/settle_release.test must see the run fail.

## Noise

benches/noise.sp holds φ2 with C_12 in feedback, keeps S at vcm and cmfb at its working level with noiseless inductor servos at DC only, and runs .noise from 1 Hz to 100 GHz twice. The first reads the differential voltage across the load capacitor C_n1, P_o less P_s on each side, which is the charge that the stage samples when the output switch opens. The second reads the outputs. Both are divided by G = 4 and printed as noise.vin_uv, which the noise row takes, and noise.output_uv. The output switch and the load capacitor filter what the outputs carry above the loop's bandwidth. The reset noise of S is not in either; the kT/C budget reports it. A DC analysis leaves a boosted line floating once its kick has risen, and in the operating point the output line of C_12 and the load line of C_n1 sat at 0.7 to 1.1 V, where the NMOS of their switches barely conducts. In a probe of the ss_hot deck of the sign-off run at the commit that put a ballast on the load lines, the noise across the load read 114 uV with the lines floating and 215 uV with them held at vdd + 0.3 V. The bench therefore holds both lines there with ideal sources, near the level they keep through φ2 in the order bench. The role latch keeps either state at DC as well, and at tt the stage with the widened cascodes settled with it flipped, the PMOS halves of the feedback switches off and 827 uV across the load, so the bench holds the latch in the state that sel sets. tests/run/noise_switches.test fails a run whose feedback switches are off.

The figures of the schematic below are those of the outputs, from the bench before it read the load capacitor.

| corner | noise (uV rms) | pair and PMOS sources (uV rms) |
|---|---|---|
| tt | 320.3 | 143.9 |
| ss_hot | 326.4 | 158.5 |
| ss_cold | 301.7 | 182.2 |
| ff_cold | 314.7 | 126.0 |
| ff_hot | 485.0 | 152.0 |

- The noise row misses by 2.5 to 4.0 times. On the first stage schematic, at ff_hot, the folding sinks of the NMOS-cascode boosters carried 0.76 and 0.68 mV each of the 1.97 mV at the output, the pair 0.41 mV each and the NMOS cascodes 0.30 mV each. The boosters and cascodes add thermal noise up to high frequency, and the noise budget leaves them out.
- tests/run/noise_hand.test holds the thermal noise of the pair and the PMOS sources across the load capacitor at ss_hot against 2 kT F / (G² β² gm τ) of a single-pole loop at its settling limit, within 10 %. It repeats the noise deck of the sign-off run with the channel noise of those fingers summed, their gm summed per side, and an .ac run from vres to the load capacitor. F comes from one finger of each kind at the operating point that the stage gives it, its thermal drain noise over 4 kT gm. β is the noise gain of the pair at 100 kHz, the transfer of one finger's drain noise to the load times the pair's gm per side. τ is that of a single pole with the same noise bandwidth as the load transfer. In the run at the commit that widened the cascodes the bench read 69.7 uV and the formula 70.2 uV, with F = 2.34 (pair 1.79, sources 0.73), β = 0.162, gm = 1.86 mS and τ = 6.01 ns. The -3 dB point of the same transfer gives τ = 4.78 ns and 78.7 uV, because the extracted loop falls faster than one pole.

### Contributors

`bin/bazis noise` (`make noise-breakdown`) repeats the noise deck of each corner on the schematic across the load capacitor, lists every generator's share of the integrated noise with ngspice's `print all`, and adds the devices up by role. It fails on a device that no role takes and when the roles miss the total by more than 0.1 %. The table below is input-referred, over G, with each role's share of the power, from the schematic runs of `signoff sim signoff/residue.toml noise --schematic` at the commit that added the breakdown. Roles under 1 % at every corner are left out.

| role | tt (uV) | ss_hot (uV) | ss_cold (uV) | ff_cold (uV) | ff_hot (uV) |
|---|---|---|---|---|---|
| NMOS-cascode boosters, folding sinks | 170.2 (50 %) | 154.2 (44 %) | 80.5 (36 %) | 191.1 (57 %) | 341.5 (62 %) |
| input pair | 93.6 (15 %) | 98.1 (18 %) | 66.9 (25 %) | 85.7 (11 %) | 119.5 (8 %) |
| PMOS-cascode boosters, NMOS loads | 63.8 (7 %) | 65.8 (8 %) | 36.8 (8 %) | 58.9 (5 %) | 103.6 (6 %) |
| PMOS-cascode boosters, input pair | 60.8 (6 %) | 61.8 (7 %) | 30.3 (5 %) | 54.7 (5 %) | 109.2 (6 %) |
| NMOS-cascode boosters, input pair | 59.2 (6 %) | 54.8 (6 %) | 30.9 (5 %) | 67.9 (7 %) | 104.1 (6 %) |
| NMOS-cascode boosters, PMOS loads | 54.6 (5 %) | 51.3 (5 %) | 25.9 (4 %) | 59.1 (5 %) | 101.4 (5 %) |
| bank switches | 44.2 (3 %) | 45.3 (4 %) | 36.3 (7 %) | 41.6 (3 %) | 51.1 (1 %) |
| PMOS-cascode boosters, folding sources | 40.5 (3 %) | 42.2 (3 %) | 23.0 (3 %) | 37.5 (2 %) | 66.9 (2 %) |
| PMOS sources | 36.8 (2 %) | 40.2 (3 %) | 27.1 (4 %) | 33.0 (2 %) | 43.2 (1 %) |
| NMOS-cascode boosters, tail | 21.1 (1 %) | 19.0 (1 %) | 9.9 (1 %) | 24.1 (1 %) | 37.1 (1 %) |
| NMOS cascodes | 19.5 (1 %) | 17.7 (1 %) | 9.9 (1 %) | 21.8 (1 %) | 32.0 (1 %) |
| total | 241.6 | 232.0 | 133.3 | 253.7 | 433.4 |

- The total of the listing repeats the noise bench on the same schematic deck: 241.6 uV at tt against the 241.59 uV of noise.vin_uv.
- The boosters carry about 62 to 88 % of the power, and their folding sinks alone 36 to 62 %. The pair and the PMOS sources, which are all that the sizing model counts, carry 9 to 29 %.
- The sinks' noise reaches S through the input drain that the booster holds, and the loop passes it up to the booster's own bandwidth, so it grows as the devices get faster, most at ff_hot.
- Flicker noise, which the bench integrates from 1 Hz, is 37 and 45 % of the power of the two folding sinks of one NMOS-cascode booster at tt and 45 % of that of one pair device, against 3 % for the booster's sense device and 5 % for a PMOS source. Without it a sink still carries 2.6 times the noise of the sense device beside it. These shares come from the same listing at tt, by the parts that ngspice gives under each device.
- The poly resistors of the bias take no part: ngspice lists no noise generator for them with the kit's xhigh_po model.

## S through the conversion swing

benches/s_swing.sp runs twelve cycles with the residue at zero, forcing X to vocm in every φ1, and in the φ1 of the thirteenth lets rst go after 10 ns. The first-stage DAC then converts with S floating: vres moves each side by a quarter of vdd at the first decision and by half as much at each decision after, 2 ns apart, with the p side kept high and the n side low, and returns to its sampling code 14 ns later. The bench prints the step of S over the first DAC step on each side, and the change of the next residue that the swing causes, as an input voltage: the differential output at the end of the φ2 after the swing, less that of the φ2 two cycles before, which has the same role and no swing, over G. It prints the output common mode at the end of the φ2 after the swing. On the extracted stage at tt the output of a cycle without the swing still moved by 0.15 mV from the φ2 of cycle 8 to that of cycle 10, and by 0.013 mV from cycle 12 to cycle 14, so the warm-up is twelve cycles long. The earlier form swung S in the ninth cycle and read the φ2 after it against a second run without the swing.

The figures of the schematic below come from that earlier form.

| corner | S step over DAC step, p / n | highest and lowest S (V) | error of the next residue (uV) | output common mode (mV) |
|---|---|---|---|---|
| tt | 0.911 / 0.926 | 1.178, 0.531 | 1,025 | 7.0 |
| ss_hot | 0.920 / 0.934 | 1.236, 0.584 | 593 | 7.2 |
| ss_cold | 0.922 / 0.942 | 1.292, 0.635 | 196 | 5.2 |
| ff_cold | 0.901 / 0.920 | 1.120, 0.479 | 2,530 | 8.9 |
| ff_hot | 0.898 / 0.912 | 1.057, 0.420 | 268 | 5.8 |

- S follows the DAC by 0.90 to 0.94, above the 0.8 of the project rows s_swing_track_p and s_swing_track_n.
- The next residue moves by 0.2 to 2.5 mV at the input against the 100 uV of the row s_swing_error. The output short can't hold the outputs while the amplifier's input is driven by 0.35 V a side, so at ff_cold the next φ2 starts from -607 mV and is still ringing at its end (-4.7 mV against 5.5 mV without the swing). The figure is therefore set by the same settling shortfall as the settling row. S also differs by 2.3 mV at the end of that φ1 at ff_cold against 0.7 uV without the swing, which the pair's gate coupling to its recovering drains can give as well as lost charge, and the bench does not yet tell them apart.

## Predictions against the schematic

`bazis predict` for the committed sizes, beside the schematic figures above. Settling and noise are far from their predictions, because the model has a single pole and a switch pole, and no slewing, ringing or noise of the boosters and cascodes.

| corner | settling predicted (%) | settling on the schematic (%) | noise predicted (uV) | noise on the schematic (uV) | current predicted (uA) | current on the schematic (uA) |
|---|---|---|---|---|---|---|
| tt | 0.008 | 1.15 | 95.2 | 320.3 | 348 | 350.5 |
| ss_hot | 0.028 | 2.25 | 108.8 | 326.4 | 348 | 356.1 |
| ss_cold | 0.044 | 0.62 | 81.8 | 301.7 | 348 | 335.8 |
| ff_cold | 0.001 | 0.23 | 78.9 | 314.7 | 348 | 338.3 |
| ff_hot | 0.085 | 2.01 | 105.4 | 485.0 | 348 | 373.9 |

The predicted current counts the amplifier only. The stage adds the phase gating, the clock booster and the CMFB reference branch, and comes out within 7 % of it.

## On extraction

Figures of `signoff run signoff/residue.toml` on the extracted netlists of all four cells, at the commit that widened the cascodes.

| row | limit | worst on extraction | corner | margin |
|---|---|---|---|---|
| gain | ≥ 66 dB | 69.6 dB | ff_hot | 3.6 dB |
| settling | ≤ 0.1 % | 5.18 % | ss_hot | missed, no value at ss_cold and ff_hot |
| noise | ≤ 120 uV | 352.8 uV | ff_hot | missed 2.9 times, met at ss_cold |
| current | ≤ 400 uA | 588 uA | ff_hot | missed by 188 uA |
| current_common | ±10 mV | -8.6 mV | ss_cold | 1.4 mV |
| cycle_error | ≤ 18.75 mV | 2.39 mV | ff_cold | 16.4 mV |
| cycle_error_input | ≤ 4,687.5 uV | 597 uV | ff_cold | 4,091 uV |
| area | ≤ 30,000 um2 | 71,499 um2 | | missed 2.4 times |
| s_swing_track_p / _n | ≥ 0.8 | 0.788 / 0.796 | ff_hot | missed, void at ss_cold |
| s_swing_error | ≤ 100 uV | 16,082 uV | ss_hot | missed, void at ss_cold |

The gating rows of the same run are in doc/gates.md. Each corner:

| corner | current (uA) | output common mode (mV) | error of one cycle, C_12 / C_n1 (mV) | noise across the load (uV) | noise at the outputs (uV) | gain at ±0.6 V (dB) |
|---|---|---|---|---|---|---|
| tt | 511.8 | 5.3 | 0.15 / -1.98 | 199.0 | 211.5 | 76.3 |
| ss_hot | 521.2 | 5.5 | 0.14 / -1.63 | 192.1 | 208.9 | 70.7 |
| ss_cold | 489.4 | -8.6 | -0.01 / -1.79 | 117.4 | 148.1 | 79.2 |
| ff_cold | 496.0 | 6.5 | 0.12 / -2.39 | 208.1 | 217.2 | 80.3 |
| ff_hot | 588.4 | 6.9 | 0.40 / -2.02 | 352.8 | 360.1 | 69.6 |

The settle and s_swing benches of the same run:

| corner | final output, 600 / 260 mV case (mV) | held at 15 ns, 600 / 260 mV case (mV) | output common mode at 15 ns, 600 / 260 (mV) | time to 0.1 %, 600 / 260 (ns) | S step over DAC step, p / n | error of the next residue (uV) |
|---|---|---|---|---|---|---|
| tt | 608.4 / 265.0 | 596.9 / 264.1 | 2.2 / 6.2 | 72.7 / 35.3 | 0.811 / 0.820 | 8,712 |
| ss_hot | 607.6 / 264.8 | 576.7 / 259.9 | 3.1 / 7.7 | 126.8 / 50.7 | 0.828 / 0.838 | 16,082 |
| ss_cold | 608.0 / 264.9 | 608.3 / 266.6 | -22.4 / -21.1, void | 50.0 / 49.0 | 0.832 / 0.845 | 3,048, void |
| ff_cold | 609.7 / 265.5 | 610.1 / 266.6 | 4.7 / 7.7 | 46.4 / 29.4 | 0.792 / 0.802 | 457 |
| ff_hot | 609.6 / 266.2 | 573.0 / 255.9 | 7.4 / 11.2, void | 118.7 / 57.9 | 0.788 / 0.796 | 10,091 |

- The gain row holds at every corner with the output common mode held (doc/residue_amp.md, section "Open-loop bench"). The cascodes of 14 and 43 fingers keep 69.6 dB at ff_hot and 70.7 dB at ss_hot at the ends of the swing.
- The settle bench gives 1.92 % at tt, 5.18 % at ss_hot and 0.44 % at ff_cold. The runs at ss_cold and ff_hot are void, with the output common mode 22 mV below vocm and 11 mV above it 15 ns into the φ2 of cycle B, and read from their logs they miss by 0.65 % and 6.0 %. The PMOS cascodes load their boosters with 3.3 times the gate capacitance of the 13 fingers before, and the load capacitor takes 73 ns at tt and 127 ns at ss_hot to stay within 0.1 %. The closing of the feedback path 1.5 to 2.6 ns after φ2 (gating_closing) comes off the 15 ns as well.
- The 600 mV case ends 1.3 to 1.6 % above 600 mV and the 260 mV case 1.8 to 2.4 % above 260 mV, where the schematic gives 599.9 and 260.0 mV at tt. At tt the two cases give a gain 1.0 % high and an offset of 2.4 mV. The extracted amplifier ties outn to inn with 1.77 fF and outp to inp with 0.35 fF, which feed back in phase, against 0.18 and 0.29 fF from the outputs to the opposite inputs. With the wiring of the stage the net coupling from the outputs takes 2.2 fF off the feedback capacitor of sump and 0.1 fF off that of sumn. The settling row reads each case against its own final value, so this does not enter it (bazis:amp:feedback_wiring).
- The output common mode of the current bench lies within 10 mV of vocm at every corner, 8.6 mV below it at ss_cold the farthest, since the clocks of the CMFB switches keep their tracks off the share plates (doc/layout.md). The CMFB is still slow after a full-scale swing, which voids the settle and s_swing runs at ss_cold.
- With X forced in every φ1 one cycle adds 1.6 to 2.4 mV at the output, an eighth of the cycle_error row.
- The stage draws 489 to 588 uA, of which the gating takes 152 to 230 uA (gating_current).
- The noise across the load capacitor meets the row at ss_cold only, 117.4 uV, and misses by 1.6 to 2.9 times at the other corners, 352.8 uV at ff_hot the most. The bench holds the role latch, without which the operating point at tt settled with the PMOS halves of the feedback switches off and read 827 uV (section Noise).

## Not built yet

- A booster design with less noise and faster recovery, and an output short that holds the outputs while S swings.
- A layout with mirror-routed halves, and a common-mode loop that holds the outputs within 10 mV of vocm 15 ns after a full-scale swing.
- A gating that closes the feedback path within 1.2 ns of φ2 and draws less than its 40 uA.
