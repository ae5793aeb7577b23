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

All devices are lvt. Widths are per finger, and m counts the fingers.

| role | device | w/l (um) | m | current |
|---|---|---|---|---|
| tail | nfet | 3/0.5 | 27 | 27 x iref |
| input pair | nfet | 3/0.15 | 6 each | half the tail |
| NMOS cascode | nfet | 4/0.35 | 9 each | |
| PMOS cascode | pfet | 5/0.35 | 12 each | |
| PMOS source | pfet | 5/0.5 | 70 each | |
| booster input pair | pfet or nfet | 8/1 | 1 | 2.5 uA each side |
| booster folding sources and sinks | | 4/1 pfet, 0.75/0.5 nfet | 2 | 5 uA |
| bias diode | nfet | 3/0.5 | 1 | iref |

The booster of each NMOS cascode is a folded cascode with a PMOS input pair, whose output reaches the 1.11 V that the cascode gate needs at ss_cold. The booster of each PMOS cascode is a folded cascode with an NMOS input pair, whose output spans the 0.42 V of ss_cold to the 0.98 V of ff_hot. Each side has its own pair of boosters with a single-ended output, so every booster compares its node with a reference and no booster needs a common-mode loop of its own.

The replica is a copy of one input device at the pair's current density, with a resistor under its source that stands for the tail level of 0.18 V. Its gate and drain are vcm. Two further resistors make the references of the boosters, 0.33 V for the input drains and vdd less 0.165 V for the PMOS drains. The cascode biases of the boosters each hang a diode on a resistor, so that the mirror devices keep about 0.15 to 0.2 V across them.

The CMFB has a 50 fF holding capacitor from each output to cmfb and a 50 fF sharing capacitor on each side, charged between vocm and the bias of the PMOS sources in φ1 and laid across the holding capacitor in φ2.

## Gain on the schematic

benches/openloop.sp holds φ2, closes a DC servo on the differential output and another on cmfb, and measures v_out/v_in at 1 kHz at differential outputs of 0 and ±600 mV. Its post step, benches/openloop.tcl, prints the lowest of the three as openloop.gain_db, and fails the run when the output common mode lies more than 10 mV from vocm, when the output misses its target by more than 5 mV, or when a figure is missing.

Figures from `signoff sim signoff/residue.toml openloop` on the schematic of the commit that added the supply figure:

| corner | gain at 0 V (dB) | gain at ±0.6 V (dB) | openloop.gain_db | supply (uA) | output common mode (mV from vocm) |
|---|---|---|---|---|---|
| tt | 81.8 | 77.7 | 77.7 | 336.5 | 0.04 |
| ss_hot | 80.8 | 68.8 | 68.8 | 342.0 | 0.06 |
| ss_cold | 86.0 | 81.7 | 81.7 | 323.9 | -0.18 |
| ff_cold | 81.7 | 78.9 | 78.9 | 325.1 | 0.004 |
| ff_hot | 73.4 | 69.4 | 69.4 | 342.6 | 0.24 |

The gain row holds on the schematic at all five corners with 2.8 dB to spare at ss_hot. The supply figure is the whole cell with iref, without the phase gating and the clock booster of the stage.

## Headroom

We read VDS - VDSAT of every device from the operating points of the same decks at differential outputs of ±600 mV. The cascode gates then lie at 0.91 to 1.11 V (NMOS) and 0.42 to 0.98 V (PMOS) over the corners.

- The devices without a booster (the pair, the tail and the PMOS sources) keep at least 20 mV at every corner. The least are the pair and the PMOS sources at ff_hot, with 20 and 23 mV.
- The PMOS cascode on the side whose output sits at 1.12 V runs in triode at every corner, from 34 mV short at ff_cold to 178 mV short at ss_hot. Its booster holds the gain there, as the gain table shows.
- The NMOS cascode on the side whose output sits at 0.52 V is 3 mV short at ss_hot.

Corner by corner figures of this kind belong in the headroom table of `bazis size`, which is not built yet.

## Not built yet

- `bazis size`, `bazis predict` and `bazis netlist`. The sizes above were set by hand from the gm/ID tables and the openloop runs, and the netlist is written by hand.
- The clamps of the booster outputs, the settling, noise and current benches of the stage, and the booster study.
- A layout. Until it exists, the gain row holds only the schematic.
