# Booster of the NMOS cascode

The booster of each NMOS cascode holds the input drain at 0.33 V and must drive the cascode gate from 0.92 V at ff_hot up to 1.10 V at ss_cold. A plain PMOS-input booster can't reach that high, so we compared the two candidates that can.

| candidate | input pair | rest of the booster |
|---|---|---|
| folded | pfet_01v8_lvt 8/1 um, sources near 0.9 V | NMOS folding sinks and cascodes, PMOS cascoded mirror to the output |
| nvt | nfet_03v3_nvt 8/0.9 um, sources near 0.2 V | PMOS folding sources and cascodes, NMOS cascoded mirror to the output |

Both run from the same bias lines and currents, 5 uA in the tail and about 2 uA in each output branch, so their supply current is the same within 1 uA. The nvt candidate has the topology of the PMOS-cascode booster with native input devices at the longest length that ngspice 45 models, 0.9 um.

## Method

doc/booster_study/run.tcl takes the openloop decks of the sign-off run at each corner, with the sizes of sizing/residue_stage.tcl, and runs them as they are (folded) and with both boosters of the NMOS cascodes swapped for doc/booster_study/booster_nvt.spice (nvt). It prints the booster gain as v(g2p)/v(d1p) at 1 kHz inside the closed booster loop, the open-loop gain of the amplifier at +0.6 V, the cascode gate levels and the supply current. The figures below are those it printed at the commit that added the study.

## Results

| candidate | corner | booster gain at 0 V (dB) | booster gain at +0.6 V (dB) | open-loop gain at +0.6 V (dB) | cascode gate at 0 V (V) | supply (uA) |
|---|---|---|---|---|---|---|
| folded | tt | 46.4 | 46.1 | 82.6 | 1.009 | 308.1 |
| folded | ss_hot | 41.3 | 39.9 | 71.3 | 1.067 | 313.0 |
| folded | ss_cold | 46.7 | 46.3 | 85.9 | 1.096 | 296.3 |
| folded | ff_cold | 48.3 | 48.2 | 84.0 | 0.956 | 297.1 |
| folded | ff_hot | 45.1 | 44.9 | 76.7 | 0.919 | 313.3 |
| nvt | tt | 37.5 | 37.2 | 78.6 | 1.004 | 307.5 |
| nvt | ss_hot | 31.7 | 30.5 | 64.1 | 1.062 | 312.6 |
| nvt | ss_cold | 34.6 | 34.3 | 79.9 | 1.091 | 297.2 |
| nvt | ff_cold | 39.0 | 39.0 | 81.3 | 0.952 | 296.4 |
| nvt | ff_hot | 39.4 | 39.2 | 74.9 | 0.914 | 311.1 |

- Both candidates reach the cascode gate level at every corner, 1.10 V at ss_cold and 0.92 V at ff_hot, so the output range does not decide.
- The nvt candidate gives 6 to 12 dB less booster gain, and at ss_hot the amplifier falls to 64.1 dB, below the gain row. Its output has to sit at the cascode gate level, just under its PMOS cascodes, which then keep only 0.2 V across them at tt, and its folding sources 0.17 V. Its native input devices also have 3.4 times the output conductance of the PMOS inputs of the folded candidate at the same current (operating points of the tt runs).
- The folded candidate keeps 39.9 dB or more and the gain row holds at every corner.
- The gate area of the two is about the same, 54 um2 for the folded and 51 um2 for the nvt candidate. The nvt candidate would also need the thick-oxide marker and its spacing to the thin-oxide devices around it, which we have not drawn or measured.

## Choice

We keep the folded PMOS-input booster. It meets the gain row with margin where the nvt candidate misses it, at the same current, and it needs no thick-oxide device in the amplifier.
