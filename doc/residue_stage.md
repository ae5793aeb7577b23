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

Each settle case and the s_swing bench run as one transient with a fixed maximum step of 0.05 ns, half of an edge, and reltol at 1e-4. Against a run at 0.01 ns at tt, that left the settling error within 0.004 % on the schematic and within 0.002 % on the extracted stage, and the error of s_swing 45 uV above 42,777 uV on the extracted stage, in about half the time of a run at 0.02 ns with the default reltol. At 0.05 ns with the default reltol the held output of the 600 mV case moved by 0.1 mV on the schematic, and the settled output of the extracted stage by 0.8 mV. tests/forms/forms.test holds both benches against their two-run forms, kept in tests/cases/bench with the same step, on the schematic at tt. In the CI run of this change every value agreed within 0.0000 mV for settle and 0.0002 mV for s_swing, against the 0.01 mV allowed. The transient benches solve with KLU, which moved no printed figure of the extracted settle and s_swing decks at tt by more than 0.001 mV. The noise bench keeps the default solver, because under KLU ngspice leaves the noise of each device out of its output.

We use no saved warm-up. In ngspice 45 a transient restarts from .ic lines only after the deck is parsed a second time, and snload, which restores a state that snsave wrote, reads the whole deck again with its control block, which in a probe on a small RC deck ran the control block once more instead of resuming.

## Supply current

benches/current.sp clocks the stage at 20 MS/s with sel toggling in every hand-over and the residue inputs at vcm, and averages the current from vdd, iref included, over the last four of sixteen cycles. It prints the output common mode at the end of φ2 as well, which the project row current_common holds within 10 mV of vocm. On the schematic the post step failed the run on that condition instead. On the extracted stage the common mode misses at ss_cold, and the current is still worth reading there.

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

With X forced to vocm in every φ1 and the residue at zero, the differential output at the end of φ2 is the error that one cycle adds: the charge that the edges of the phases and the gating put on S and on the P_s plate of the feedback capacitor, over C_f, and any offset of the amplifier times 1/β. The current bench prints it for the φ2 from 701 ns, with C_12 in feedback, and for the φ2 from 751 ns, with C_n1. Its post step, `benches/post.tcl cycle`, prints the larger in magnitude as current.cycle_mv and the same over G as current.cycle_uv, and fails the run when a role is missing, printed twice or not a number.

| row | figure | limit |
|---|---|---|
| cycle_error | current.cycle_mv | 18.75 mV at the output |
| cycle_error_input | current.cycle_uv | 4,687.5 uV at the input |

The limit comes from the second stage's range. The second stage resolves X over the output range of the stage, ±0.6 V differential, in 32 steps, so its LSB is 37.5 mV at the output. With one bit of overlap between the stages ("A 77dB SNDR 12.5MHz Bandwidth 0-1 MASH ΣΔ ADC Based on the Pipelined-SAR Structure", section "Proposed 0-1 MASH ΣΔ ADC"), the residue of a correct first-stage decision fills half of that range, ±0.3 V, and E_L adds half an LSB. The other 0.3 V on each side, 7.5 LSBs once E_L is counted, is the redundancy that takes the errors of the first stage's decision (its comparator offset and noise, and the settling of its DAC) and any offset that the residue stage adds.

- The error of one cycle is such an offset. Its fixed part moves the DC level of the output, and the part that alternates with the role lands at fs/2, outside the band at any OSR. Neither harms the SNDR while X stays in range, so range is what binds.
- We give it half an LSB, 18.75 mV at the output and 4.69 mV over G at the input, which is one fifteenth of the redundancy on each side. The rest stays for the first stage and for the pair's mismatch offset times 1/β, which the Monte Carlo runs of the coupling bench will show.

tests/run/cycle_hand.test works the figure at tt by hand from the extracted netlist. It repeats the current deck with the level of every net that a wiring capacitor ties to S or to the P_s plate of the feedback capacitor, read when each floats (S when rst falls, the plate when φ1 falls) and at the end of φ2. The charge of the two together holds from then on, so the P_o plate moves by the change of P_s plus the sum of C times the change across each capacitor, over C_f. The switches and the pair's gate are left out.

| figure at tt | by hand (mV) | current bench (mV) |
|---|---|---|
| C_12 in feedback | 2.56 | 4.29 |
| C_n1 in feedback | 0.48 | 2.71 |
| difference of the roles | 2.09 | 1.58 |

- The difference of the roles agrees within the 0.7 to 1.4 times the test allows, with its sign, so the wiring of the role lines explains the part that depends on the role.
- About 2 mV that both roles share is not in the wiring capacitors. The hand sum also leaves the output common mode 25 mV below the bench, about 5 fC a side, which is of the order of the channel charge of one S reset switch. The switches are not in the sum, and the case of each role stands in tests/misses until that part is worked.

## Settling

benches/settle.sp clocks the stage through eight cycles with the residue at zero, so that the CMFB settles, then runs cycle A with a step of -150 mV on vres, which leaves -600 mV on its feedback capacitor. In every φ1 it forces X and the plate that holds it to vocm and releases them, and it holds S at vcm for the first 20 ns. Cycle B steps vres by +150 mV at the rise of φ2 and keeps φ2 high for 215 ns. In the same transient the bench reads the differential voltage on the load capacitor of cycle B and on X 15 ns into φ2, and again at the end of φ2, and a second case does the same with a step of 65 mV, which leaves one output near 0.69 V. Its post step, `benches/post.tcl settle`, checks that every analysis, after each reset of the circuit, ran at the corner's temperature, fails the run when the final output lies more than 5 % from 600 or 260 mV or the output common mode more than 10 mV from vocm, and prints the worst error in percent of the final output as settle.error_pct.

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

benches/noise.sp holds φ2 with C_12 in feedback, keeps S at vcm and cmfb at its working level with noiseless inductor servos at DC only, and runs .noise from 1 Hz to 100 GHz twice. The first reads the differential voltage across the load capacitor C_n1, P_o less P_s on each side, which is the charge that the stage samples when the output switch opens. The second reads the outputs. Both are divided by G = 4 and printed as noise.vin_uv, which the noise row takes, and noise.output_uv. The output switch and the load capacitor filter what the outputs carry above the loop's bandwidth. The reset noise of S is not in either; the kT/C budget reports it.

The figures of the schematic below are those of the outputs, from the bench before it read the load capacitor.

| corner | noise (uV rms) | pair and PMOS sources (uV rms) |
|---|---|---|
| tt | 320.3 | 143.9 |
| ss_hot | 326.4 | 158.5 |
| ss_cold | 301.7 | 182.2 |
| ff_cold | 314.7 | 126.0 |
| ff_hot | 485.0 | 152.0 |

- The noise row misses by 2.5 to 4.0 times. On the first stage schematic, at ff_hot, the folding sinks of the NMOS-cascode boosters carried 0.76 and 0.68 mV each of the 1.97 mV at the output, the pair 0.41 mV each and the NMOS cascodes 0.30 mV each. The boosters and cascodes add thermal noise up to high frequency, and the noise budget leaves them out.
- tests/run/noise_hand.test holds the thermal noise of the pair and the PMOS sources across the load capacitor at ss_hot against 2 kT F / (G² β² gm τ) of a single-pole loop at its settling limit, within 10 %. It repeats the noise deck of the sign-off run with the channel noise of those fingers summed, their gm summed per side, and an .ac run from vres to the load capacitor. F comes from one finger of each kind at the operating point that the stage gives it, its thermal drain noise over 4 kT gm. β is the noise gain of the pair at 100 kHz, the transfer of one finger's drain noise to the load times the pair's gm per side. τ is that of a single pole with the same noise bandwidth as the load transfer. In the CI run of this change the bench read 76.4 uV and the formula 77.7 uV, with F = 2.34 (pair 1.79, sources 0.73), β = 0.163, gm = 1.86 mS and τ = 4.84 ns. The -3 dB point of the same transfer gives τ = 3.66 ns and 89.3 uV, because the extracted loop falls faster than one pole.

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

Figures of `signoff run signoff/residue.toml` in the two-core CI run of the change that stopped the benches from integrating, on the extracted netlists of all four cells, beside the schematic figures above and `bazis predict`. The layouts are those of the commit that laid out the stage.

| row | limit | worst on extraction | corner | margin | schematic | predicted |
|---|---|---|---|---|---|---|
| gain | ≥ 66 dB | 70.5 dB | ss_hot | 4.5 dB | 70.5 dB | 69.1 to 83.0 dB |
| settling | ≤ 0.1 % | no value | all | | 0.23 to 2.25 % | 0.001 to 0.085 % |
| noise | ≤ 120 uV | 394 uV | ff_hot | missed 3.3 times | 302 to 485 uV at the outputs | 79 to 109 uV |
| current | ≤ 400 uA | 438 uA | ff_hot | missed by 38 uA | 336 to 374 uA | 348 uA (amplifier) |
| current_common | ±10 mV | -31.4 mV | ss_cold | missed by 21 mV | -1.1 to 5.1 mV | |
| cycle_error | ≤ 18.75 mV | 4.60 mV | ff_cold | 14.1 mV | | |
| cycle_error_input | ≤ 4,687.5 uV | 1,151 uV | ff_cold | 3,537 uV | | |
| area | ≤ 30,000 um2 | 53,879 um2 | | missed by 80 % | | 22,192 um2 (no gating) |
| gating_hold | ≤ 50 mV | 8.0 mV | ss_cold | 42 mV | 13.1 mV | |
| gating_swap | ≤ 50 mV | 1,723 mV | ss_cold | missed | 7.2 mV | |
| boost_gate, boost_device | ≤ 1.8 V | 1.72 V | ss_cold | 77 mV | 1.75 V | |
| s_swing_track_p / _n | ≥ 0.8 | 0.787 / 0.796 | ff_hot | missed, void at ss_cold | 0.898 / 0.912 | |
| s_swing_error | ≤ 100 uV | 44,343 uV | ff_cold | missed, void at ss_cold | 196 to 2,530 uV | |

Each corner of the same run:

| corner | current (uA) | output common mode (mV) | error of one cycle, C_12 / C_n1 (mV) | noise across the load (uV) | noise at the outputs (uV) | gain (dB) | gating_swap (mV) |
|---|---|---|---|---|---|---|---|
| tt | 412.8 | -4.7 | 4.29 / 2.71 | 230 | 253 | 82.4 | 1,474 |
| ss_hot | 419.6 | -2.0 | 3.14 / 1.93 | 222 | 252 | 70.5 | 1,687 |
| ss_cold | 396.0 | -31.4 | 3.34 / 1.88 | 145 | 205 | 85.5 | 1,723 |
| ff_cold | 399.4 | -7.7 | 4.60 / 2.66 | 239 | 257 | 84.2 | 9.8 |
| ff_hot | 438.3 | 3.1 | 3.91 / 2.11 | 394 | 408 | 76.8 | 698 |

The settle and s_swing benches of the same run:

| corner | final output, 600 / 260 mV case (mV) | S step over DAC step, p / n | error of the next residue (uV) | output common mode of s_swing (mV) |
|---|---|---|---|---|
| tt | 280 / 118 | 0.810 / 0.820 | 42,822 | -1.3 |
| ss_hot | 239 / 101 | 0.827 / 0.838 | 29,117 | 6.1 |
| ss_cold | 278 / 121 | 0.831 / 0.845 | 44,686, void | -34.2 |
| ff_cold | 377 / 160 | 0.791 / 0.803 | 44,343 | -6.9 |
| ff_hot | 326 / 139 | 0.787 / 0.796 | 33,146 | 4.6 |

- The gain holds on extraction with the figures of the schematic, since the amplifier's devices are drawn at their schematic widths and the open-loop bench holds the outputs with servos.
- With X forced in every φ1 one cycle adds 3.1 to 4.6 mV at the output, a quarter of the cycle_error row. The outputs no longer drift apart, and the output common mode of the current bench misses only at ss_cold, where it settles 31 mV below vocm.
- The settle bench still gives no value at any corner, because the final outputs reach only 39 to 63 % of 600 and 260 mV. The role latch flips after φ2 rises, and the old feedback capacitor's S-plate switch takes charge out of S (finding R22), which the hand-over issue takes up.
- The noise across the load capacitor is 3 to 29 % below the noise at the outputs. The row still misses by 1.2 to 3.3 times.
- The current passes 400 uA at tt, ss_hot and ff_hot. A probe at ss_cold without the coupling capacitors of the extraction drew 355 uA, where the full extraction then drew 397 uA.

## Not built yet

- A booster design with less noise and faster recovery, and an output short that holds the outputs while S swings.
- A layout with mirror-routed halves and shielded CMFB clocks, and a gating cell fast enough for the 1 ns non-overlap.
