# Phase gating

The gates cell makes the switch controls of alc_bank from the phases phi1 and phi2, the role select sel and the S reset rst. It is built from its own inverters and two-input NAND gates, all lvt, and exists as a schematic, cells/gates.spice.

## Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.4 V and ground |
| phi1, phi2, sel, rst | input | phases, role select and S reset, 1.4 V logic |
| short, short_b | output | φ1 output short |
| output, output_b | output | output switches, on in φ2 |
| load12, load12_b, loadn1, loadn1_b | output | hold switches and vcm plate switches of the load capacitor |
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

Figures of `signoff run signoff/residue.toml` on the schematic, at the commit that added the gating:

| corner | droop of load12 through that φ1 (mV) | load12 after the hand-over (mV) |
|---|---|---|
| tt | 0.56 | 4.3 |
| ss_hot | 0.59 | 9.3 |
| ss_cold | 0.51 | 4.0 |
| ff_cold | 0.70 | 3.9 |
| ff_hot | 0.53 | 4.8 |

Both rows allow 50 mV.

## Not built yet

- The clock booster that takes the NMOS gate lines short, output, load12 and loadn1 to about 1.8 V. A bootstrapped draft reached 1.54 to 1.72 V at tt, but its level moved by 0.2 V with the state of the switches it drives and it overshot to 2.0 V at the falling edges, so it is not in the cell.
- A layout, and residue_stage, which joins the gating with alc_bank and residue_amp.
