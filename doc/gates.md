# Phase gating

The gates cell makes the switch controls of alc_bank from the phases phi1 and phi2, the role select sel and the S reset rst. It is built from its own inverters and two-input NAND gates, with a clock booster on each NMOS gate line of the bank's transmission gates, and exists as a schematic, cells/gates.spice.

## Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.4 V and ground |
| phi1, phi2, sel, rst | input | phases, role select and S reset, 1.4 V logic |
| short, short_b | output | φ1 output short, short boosted |
| output, output_b | output | output switches, on in φ2, output boosted |
| load12, load12_b, loadn1, loadn1_b | output | hold switches and vcm plate switches of the load capacitor, load12 and loadn1 boosted |
| feed12, feed12_b, feedn1, feedn1_b | output | S plate switches of the feedback capacitor, on in φ2 |
| reset, reset_b | output | S reset, following rst |
| phi1_b, phi2_b | output | inverted phases for the CMFB of the amplifier |

## Operation

- A NAND latch remembers which phase was high last. The window from the rise of φ2 to the fall of φ1 of the same cycle is every state but the non-overlap after φ1, which is the hand-over.
- A second NAND latch holds the role. It passes sel only in the hand-over, so a change of sel inside a phase takes effect at the next hand-over.
- The load capacitor's hold and vcm switches are on through the whole window of its role, so the held capacitor is let go exactly when φ1 falls. The feedback capacitor's S plate switches and both output switches are on in φ2.
- The S reset follows rst, independent of the phases.

## Order bench

benches/gating.sp drives the gates with the switches of the bank as their load. sel rises in the hand-over at 50.5 ns and falls again inside φ1 at 80 ns. Through that φ1 the load line of C_12 must stay high, and after the hand-over at 100.5 ns it must be low.

Figures of `signoff run signoff/residue.toml` on the schematic of the gates with the extracted bank, at the commit that added the clock booster:

| corner | droop of load12 through that φ1 (mV) | load12 after the hand-over (mV) |
|---|---|---|
| tt | 12.4 | 1.3 |
| ss_hot | 12.5 | 7.2 |
| ss_cold | 13.1 | 1.1 |
| ff_cold | 12.3 | 0.8 |
| ff_hot | 11.9 | 2.1 |

Both rows allow 50 mV. The droop is that of the boosted level, which the line's neighbours in the bank and the leakage of its off devices pull on while it floats. Before the booster the line was driven and drooped by 0.5 to 0.7 mV.

## Clock booster

The NMOS gates of the output short (short), the output switches (output) and the hold and vcm plate switches (load12, loadn1) are driven above vdd, so that the transmission gates of the bank have no dead band near mid-supply at ss_cold (finding R13). Each line has its own booster, gate_boost, made of a boost capacitor (a MIM from top to bottom), a kick inverter on bottom, a chain of four slow inverters and these devices.

| device | type | job |
|---|---|---|
| pass | pfet_01v8_lvt | joins top to the line while the line is on |
| pull | nfet_01v8, 6/0.15 um | holds the line at 0 V while it is off |
| lift | pfet_01v8 | takes the line to vdd before the kick, off from the kick on |
| precharge | pfet_01v8, gate on the line | charges top to vdd while the line is off |

- When the line turns on, pass, pull and lift switch at once, so the line and top come towards vdd. Four slow inverters later the kick lifts bottom to vdd, and the line rises by about vdd C_b / (C_b + C_line + C_top) above the level it reached. The lift's gate returns to vdd as the kick rises.
- When the line turns off, pass opens and pull takes the line down, which turns the precharge on and returns top to vdd. The kick falls four slow inverters later, and slowly, so that the precharge holds top near vdd and top never swings below ground.
- Both PMOS on top sit in the vdd well. Top rises at most 0.4 V above vdd, which leaves their drain junctions far from conduction.
- Pull, lift and precharge are standard-threshold devices. With lvt ones the boosted line leaked 150 mV away over a phase at ff_hot.
- The short switch alone is a light load, on which the pass device's gate kicked the line past 1.8 V at turn-off, so the short line carries a ballast MIM of 3 x 3 um.
- The boost capacitors are 1.5 um (short), 2.0 um (output) and 1.7 um (load12, loadn1) square.
- The pull is 6 um wide so that the line is down within 1 ns of the hand-over at ss_hot. At 2 um load12 still stood at 225 mV 1 ns after it.
- In the bank each boosted control bus runs between its own complement and a vss shield (doc/alc_bank.md), because a neighbour's edge lifted the floating line to 1.86 V.

The gating bench prints, for each line, its highest level from 20 ns on, and for each booster device the highest voltage between each pair of its terminals. `benches/post.tcl booster` prints the highest of each kind as gating.boost_gate_v and gating.boost_device_v, and the rows boost_gate and boost_device hold both at or below 1.8 V. The bench starts with every inner node at 0 V and vdd at 1.4 V, which no power-up does, so it reads from 20 ns on.

Highest boosted level of each line, from `signoff run signoff/residue.toml` at the same commit, with the extracted bank:

| corner | short (V) | output (V) | load12 (V) | loadn1 (V) | boost_device_v (V) |
|---|---|---|---|---|---|
| tt | 1.72 | 1.71 | 1.74 | 1.73 | 1.74 |
| ss_hot | 1.70 | 1.72 | 1.74 | 1.74 | 1.74 |
| ss_cold | 1.74 | 1.74 | 1.75 | 1.63 | 1.75 |
| ff_cold | 1.73 | 1.66 | 1.65 | 1.47 | 1.73 |
| ff_hot | 1.71 | 1.68 | 1.71 | 1.70 | 1.71 |

In every run the highest voltage across a booster device is a boosted line against ground, across its pull device. The rows hold the highest level, which comes at the kick. In a probe of the same decks the lines settle mid-phase at 1.43 to 1.57 V, and loadn1 stays at 1.38 V at ss_cold and 1.23 V at ff_cold, below vdd. The lift turns off as the kick rises, so part of the boost returns to vdd, and at ff_cold the slow inverters leave the lift too little time. A lift window that closes two stages before the kick left loadn1 at 1.19 V at ff_cold and peaked at 1.815 V at ss_hot, so it was not kept, and the fix stands in signoff/pending.

## Layout

layout/gates.tcl draws every gate as a column, with its NMOS in an upside-down row below and its PMOS in the row above, so that both face one channel (doc/layout.md). The boost capacitors and the ballast stand in the bottom row. Devices wider than 4 um are drawn as fingers of equal width, so the lift, the pull-down and the output drivers sit in rows as low as the rest. The gating rows are measured on the extracted cell.
