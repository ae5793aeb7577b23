# Residue stage

residue_stage joins alc_bank, residue_amp and the gates of the phase gating, with the ports that "BAZIS residue stage architecture" lists for it (section "Ports of residue_stage"). It exists as a schematic, cells/residue_stage.spice, and uses the bank as drawn today and the gates without their clock booster.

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

## Supply current

benches/current.sp clocks the stage at 20 MS/s with sel toggling in every hand-over and the residue inputs at vcm, and averages the current from vdd, iref included, over the last four of sixteen cycles. Its post step fails the run when the output common mode at the end of φ2 lies more than 10 mV from vocm.

Figures of `signoff run signoff/residue.toml` on the schematic, at the commit that added the stage:

| corner | current (uA) | output common mode (mV from vocm) |
|---|---|---|
| tt | 322.5 | 2.9 |
| ss_hot | 327.2 | 9.1 |
| ss_cold | 309.0 | -15.9, the run fails |
| ff_cold | 312.1 | -1.3 |
| ff_hot | 341.9 | -35.2, the run fails |

- The current stays 58 uA or more under the 400 uA row at every corner, without the clock booster.
- The switched-capacitor CMFB settles where cmfb less its reference equals the output common mode less vocm. Its reference is a PMOS diode sized to need the gate drive of the PMOS sources at 0.165 V across, and at ss_cold and ff_hot the difference exceeds 10 mV. At ff_hot cmfb sits at 1.130 V against a reference of 1.094 V in the openloop bench.
- The tail carries 210 to 213 uA at tt, ss_cold and ff_hot, where its 24 units of iref would give 240 uA, with 0.15 to 0.18 V across it. A copy of one PMOS source at the density that 240 uA would give, with its drain held at vrp by a copy of the cascode and a booster, gave the same 1.094 V at ff_hot, so a reference built from ratios of iref misses the branch as it runs, and a fix must follow the branch current.

## Settling

benches/settle.sp clocks the stage through eight cycles with the residue at zero, so that the CMFB settles, then runs cycle A with a step of -150 mV on vres, which leaves -600 mV on its feedback capacitor. In φ1 of cycle A it forces X and the plate that holds it to vocm and releases them, and holds S at vcm for 20 ns. Cycle B steps vres by +150 mV at the rise of φ2. The bench reads the differential voltage on the load capacitor of cycle B and on X when φ2 falls, and again after a φ2 of 215 ns, and a second case does the same with a step of 65 mV, which leaves one output near 0.69 V. Its post step, `benches/post.tcl settle`, checks that every analysis, after each reset of the circuit, ran at the corner's temperature, fails the run when the final output lies more than 5 % from 600 or 260 mV or the output common mode more than 10 mV from vocm, and prints the worst error in percent of the final output as settle.error_pct.

Figures of `signoff run signoff/residue.toml` on the schematic, at the commit that added the bench:

| corner | error, 600 mV case (%) | error, 260 mV case (%) | final output (mV) | output common mode (mV) | settle.error_pct |
|---|---|---|---|---|---|
| tt | 1.02 | 0.55 | 601.3 | 2.5 | 1.02 |
| ss_hot | 1.99 | 0.91 | 603.5 | 2.3 to 9.6 | 1.99 |
| ss_cold | 0.30 | 3.58 | 603.8 | -16.8 | the run fails |
| ff_cold | 0.12 | 0.24 | 600.3 | 0.5 to -1.7 | 0.24 |
| ff_hot | 0.96 | 1.22 | 600.4 | -32.4 | the run fails |

- The settling row of 0.1 % is missed by 2.4 to 20 times. The bank is the one drawn before `bazis size` asked for wider plate switches, and its transmission gates see 1.4 V, not the 1.8 V of the clock booster.
- At ss_cold the 260 mV case leaves 3.6 % on X, where one output sits near 0.69 V in the dead band of the transmission gates (finding R13).
- At ss_cold and ff_hot the output common mode lies outside 10 mV, as in the current bench.
- Without the release of X the output can't reach its step, and tests/run/settle_release.test must see the run fail.

## Noise

benches/noise.sp holds φ2 with C_12 in feedback, keeps S at vcm and cmfb at its working level with noiseless inductor servos at DC only, and integrates the differential output noise from 1 Hz to 100 GHz with .noise. It divides by G = 4 and prints noise.vin_uv, and prints apart the share of the pair and the PMOS sources. The reset noise of S is not in it; the kT/C budget reports it.

Figures of `signoff run signoff/residue.toml` on the schematic, at the commit that added the bench:

| corner | noise (uV rms) | pair and PMOS sources (uV rms) |
|---|---|---|
| tt | 332.2 | 147.6 |
| ss_hot | 338.9 | 162.6 |
| ss_cold | 315.7 | 186.5 |
| ff_cold | 326.3 | 129.3 |
| ff_hot | 493.4 | 153.8 |

- The noise row misses by 2.6 to 4.1 times. At ff_hot the folding sinks of the NMOS-cascode boosters carry 0.76 and 0.68 mV each of the 1.97 mV at the output, the pair 0.41 mV each and the NMOS cascodes 0.30 mV each. The boosters and cascodes add thermal noise up to high frequency, and the noise budget leaves them out.
- The pair and the PMOS sources alone read 1.59 times the budget formula 2 kT F / (β C_L,eff) over G at tt (tests/run/noise_hand.test allows 1 to 2). The switch poles near the crossover raise the noise bandwidth above that of a single-pole loop.

## Predictions against the schematic

`bazis predict` for the committed sizes, beside the schematic figures above. Settling and noise are far from their predictions, because the model has a single pole and a switch pole, the switches at the sizes that `bazis size` asked for and at a boosted gate, and no booster or cascode noise.

| corner | settling predicted (%) | settling on the schematic (%) | noise predicted (uV) | noise on the schematic (uV) | current predicted (uA) | current on the schematic (uA) |
|---|---|---|---|---|---|---|
| tt | 0.010 | 1.02 | 96.2 | 332.2 | 338 | 322.5 |
| ss_hot | 0.034 | 1.99 | 109.9 | 338.9 | 338 | 327.2 |
| ss_cold | 0.052 | run fails | 82.7 | 315.7 | 338 | run fails |
| ff_cold | 0.002 | 0.24 | 79.8 | 326.3 | 338 | 312.1 |
| ff_hot | 0.074 | run fails | 106.5 | 493.4 | 338 | run fails |

## Not built yet

- The clock booster, the s_swing bench, a booster design with less noise, a CMFB reference that follows the branch current, and the bank redrawn to the sizes of `bazis size`.
- A layout.
