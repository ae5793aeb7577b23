# Phase gating

The gates cell makes the switch controls of alc_bank from the phases phi1 and phi2, the role select sel and the S reset rst. It keeps the order of the hand-over between cycles by logic, not by delay ("BAZIS residue stage architecture", section "Stage operation"), and drives each NMOS gate line of the bank's transmission gates through a clock booster. It is built from its own inverters, NAND gates and one AND-OR-invert gate, in cells/gates.spice.

## Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.4 V and ground |
| phi1, phi2, sel, rst | input | phases, role select and S reset, 1.4 V logic |
| short, short_b | output | φ1 output short, short boosted |
| output12, output12_b, outputn1, outputn1_b | output | output switches of C_12 and of C_n1, on in φ2, output12 and outputn1 boosted |
| load12, load12_b, loadn1, loadn1_b | output | hold switches and vcm plate switches of the load capacitor, load12 and loadn1 boosted |
| feed12, feed12_b, feedn1, feedn1_b | output | S plate switches of the feedback capacitor, on in φ2 |
| reset, reset_b | output | S reset, following rst |
| phi1_b, phi2_b | output | inverted phases for the CMFB of the amplifier |

## Normal operation

role high makes C_12 the load and C_n1 the feedback capacitor. In each cycle the gating does this, in this order.

1. φ1 falls. The load line of the old load capacitor falls through one AND-OR-invert gate and the pull-down of its booster, so the held capacitor is let go at the start of the non-overlap.
2. A NAND latch that remembers which phase was high last opens the role latch in the non-overlap after φ1, and sel passes into it. The latch drives only its two buffers, so it flips within the window even for a sel edge just before φ2.
3. φ2 rises. The window shuts two gates later, and a gate named closed says so.
4. The φ2 enable rises once closed is high and the buffered role equals sel. A latch that has not yet flipped also shows complementary outputs, so the comparison with sel, and not the complementary outputs, tells that the role has settled.
5. With the enable high, the feedback capacitor's S plate switches close once its own load line is low, as the PMOS line of that load line says. Its output switch waits for the same line. The load capacitor's output switch waits only for its own feed line to be off, and its load line waits for the other load line to be low, so the two load lines are break-before-make.
6. φ2 falls. The feed and output lines fall with the enable. The load line stays on, held by a small latch that the enable set and that φ1 clears, and from φ1 on by φ1 and the role alone, so a change of sel inside φ1 does nothing until the next non-overlap.

A sel that repeats leaves the roles as they were. The old load line still falls in the non-overlap and rises again after the enable, and the output lines of both capacitors rise in every φ2, so a cycle without a swap neither deadlocks nor stops φ2.

At power-up the gate capacitance of a standard-threshold device on each of three latch nodes holds it low while its partner rises, so the role latch starts with C_12 in feedback and both load latches clear. A DC analysis has no power-up, so the noise bench also starts the role latch in that state with a nodeset.

## Clock booster

Each boosted line (short, output12, outputn1, load12, loadn1) has its own booster, gate_boost. A MIM boost capacitor joins the line to a kick node, a lift PMOS takes the line to vdd, and a pull-down NMOS holds it at ground while it is off.

| device | type | job |
|---|---|---|
| lift | pfet_01v8, L = 0.35 um, 30 um (40 um on the load lines) | takes the line to vdd, then stays off with its gate at vdd |
| pull | nfet_01v8, 6 um (12 um on the load lines) | holds the line at ground, and lets the old load line go |
| boost capacitor | cap_mim_m3_1 | lifts the line by about vdd C_b / (C_b + C_line) when the kick rises |
| kick | inverter, 4/8 um | steps the other plate of the boost capacitor from ground to vdd |

- When the line turns on, the pull-down opens and the lift closes. Once the line has stood above about 0.6 V for four gates, the lift's gate rises, and two gates after it the kick rises. The sequence ends on the line's own state, so the lift has finished before it lets go at every corner, and no charge runs back to vdd through the lift as the line rises above it.
- When the line turns off, the pull-down acts at once and the kick falls a few gates later. A line that falls resets the sequence within two gates, so a load line that is off for only the non-overlap boosts again in full.
- The lift sits in the vdd well. Once the line is boosted, the lift's gate is at vdd and its source at the line, so it is off by the boost. With a lift 0.15 um long the boost leaked away at 3 uA at ff_hot, and 0.35 um keeps the loss over a phase to a few millivolts.
- The boost capacitors are 3.4 um (short), 2.9 um (output12), 3.2 um (outputn1), 4.8 um (load12) and 5.25 um (loadn1) square. They differ because each line carries its own wiring through the gates cell and the bank.
- The PMOS side of each output switch is driven from the logic, so it conducts while its boosted line is still being lifted. The PMOS side of each load line is the inverse of the boosted line itself, from an inverter whose output crosses vdd/2 when the line falls through 0.78 to 0.85 V (ss_cold to ff_hot, a DC sweep of the schematic). That PMOS line is the test that the line has let go. The order row measures against the line below 0.3 V, which the lines of the feedback capacitor follow by more than a nanosecond.
- The short line carries a ballast MIM of 3 x 3 um, which keeps its boost near that of the other lines.
- Each load line carries a ballast MIM of 4 x 4 um. A load line stays high through its φ2 and the next φ1, and the lines beside it move it at each phase edge, by about 20 mV down as the enable falls at the end of φ2 and 56 mV up as the short line rises, in a probe of the order bench at ff_cold. Without the ballast the lowest level at ff_cold and the highest at ss_hot lay 152 mV apart, 2 mV more than the window between vdd + 0.25 V and 1.8 V. The ballast shares the corner of the boost capacitor and dilutes the coupling, and brings the spread to 125 mV on load12 and 130 mV on loadn1.

## Order bench

benches/gating.sp drives the gates through eight hand-overs with the extracted bank as the load, and 50 fF on each boosted line for the corridor of the stage between the gating and the bank. The extracted stage puts 46 to 54 fF on each line beyond what the gates cell and the bank hold on their own.

| time | sel | case |
|---|---|---|
| 50.4 ns | rises 0.4 ns after φ1 falls | the usual hand-over, after power-up |
| 80 ns | falls inside φ1 | the load line of C_12 must hold until φ1 falls at 100 ns |
| 100 ns | | the swap that the change at 80 ns asked for |
| 150.05 ns | rises 0.05 ns after φ1 falls | an early edge |
| 200.95 ns | falls 0.95 ns after φ1 falls | a late edge, 0.05 ns before φ2 |
| 250 to 400 ns | stays low | four hand-overs without a swap |

The bench prints, for each hand-over from 100 ns, how long before φ2 the old load line is below 0.3 V, when its PMOS line is also above vdd less 0.3 V, when the feed and output switches of the feedback capacitor both conduct, how long after the old load line fell the first of them moved, and how far the feed line of the load capacitor is pulled from vdd in that φ2. `benches/post.tcl gating` takes the worst of each kind over the hand-overs.

| row | figure | limit | what it holds |
|---|---|---|---|
| gating_hold | gating.hold_droop_mv | ≤ 50 mV | load12 through the φ1 in which sel changes |
| gating_swap | gating.swap_mv | ≤ 50 mV | the old load line in the φ2 after each swap |
| gating_release | gating.release_ns | ≥ 0.3 ns | the old load line below 0.3 V before φ2 rises |
| gating_closing | gating.closing_ns | ≤ 1.2 ns | delay from φ2 until the feedback path conducts |
| gating_order | gating.order_ns | ≥ 0 ns | the feedback capacitor's switches move only after its old load line is low |
| gating_stale | gating.stale_mv | ≤ 50 mV | the feed line of the load capacitor stays off |
| gating_current | gating.current_ua | ≤ 40 uA | supply of the gating and boosters, over seven cycles |
| boost_gate | gating.boost_gate_v | ≤ 1.8 V | highest boosted line |
| boost_device | gating.boost_device_v | ≤ 1.8 V | highest voltage between two terminals of a booster device |
| boost_level_LINE | gating.boost_level_LINE_v | ≥ 1.65 V | each line from 2 ns after it rises to the end of its phase |

gating_closing takes its 1.2 ns from the settling budget: with τ at 2.0 ns, 0.1 % needs 13.8 of the 15 ns of φ2. gating.isolate_ns is printed without a row. It is t_iso, the time after φ2 rises from which DAC2 may return to its reset code.

The robustness cases run on the schematic at tt in copies of the project that `make robust` patches with a deliberate delay: 1 ns of RC after the role latch, and 1 ns of RC before the booster of the load line of C_12, which is the old load line at 100 and 200 ns. tests/robust/robust.test holds the order, the stale feed line and the swap in each, and checks that both output lines rise above vdd in each φ2 of the four hand-overs without a swap. The sel edges 0.05 ns and 0.95 ns after φ1 falls and the repeated sel are in the bench itself, so they run at every corner on extraction.

Figures of `signoff run signoff/residue.toml` on the extracted gates and bank, at the commit that put a ballast on the load lines. Times are in ns, the levels in V.

| corner | gating_swap (mV) | release | closing | order | stale feed (mV) | isolate | current (uA) | lowest line, and which | highest line |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.9 | 0.48 | 2.00 | 1.90 | 15.2 | 0.06 | 161 | 1.707 short | 1.763 |
| ss_hot | 4.3 | 0.36 | 2.55 | 2.15 | 12.0 | 0.30 | 164 | 1.725 short | 1.788 |
| ss_cold | 4.5 | 0.42 | 2.21 | 1.98 | 14.6 | 0.17 | 152 | 1.707 short | 1.761 |
| ff_cold | 2.8 | 0.61 | 1.51 | 1.70 | 8.6 | -0.18 | 156 | 1.658 loadn1 | 1.713 |
| ff_hot | 4.7 | 0.53 | 1.80 | 1.83 | 9.7 | -0.02 | 230 | 1.698 short | 1.747 |

- The hand-over keeps its order at every corner, with the sel edges 0.05 and 0.95 ns after φ1 and the four repeats. gating_swap, gating_release, gating_order and gating_stale hold with margin, and gating_hold stays within 11 mV.
- t_iso, the latest release of an old load line at the slowest extracted corner, is 0.30 ns after φ2 rises, at ss_hot. DAC2 may return to its reset code from then on.
- The closing of the feedback path takes 1.5 to 2.6 ns against the 1.2 ns of gating_closing. The late sel edge at 200.95 ns gives the longest, because the window then shuts with the latch still flipping.
- Every booster row holds. The lowest line is loadn1 at ff_cold, 8 mV above vdd + 0.25 V, and the highest is loadn1 at ss_hot, 12 mV under 1.8 V.
- The gating draws 152 to 230 uA against the 40 uA of gating_current. The old gating drew 26.7 uA on the schematic of the first stage.

One hand-over at tt and at ss_hot, the slowest corner, against the rise of φ2 at 101 ns (ns), from a probe of the order decks of `signoff sim signoff/residue.toml gating` at the commit that keeps the hand-over by logic, before the load lines had their ballast:

| event | tt | ss_hot |
|---|---|---|
| φ1 falls | -1.00 | -1.01 |
| the window of the role latch opens | -0.35 | -0.20 |
| load12, the old load line, below 0.3 V | -0.53 | -0.42 |
| load12_b above vdd less 0.3 V | -0.03 | 0.19 |
| role flips | 0.03 | 0.30 |
| the window shuts | 0.70 | 0.90 |
| the φ2 enable | 1.06 | 1.48 |
| feed12_b on, below vdd/2 | 1.42 | 2.00 |
| output12_b on, below vdd/2 | 1.50 | 2.09 |
| output12 above vdd/2 | 1.95 | 2.58 |
| loadn1, the new load line, above vdd/2 | 2.35 | 3.03 |
| output12 above 1.65 V | 3.28 | 4.22 |

Most of the closing delay is the window, which shuts 0.7 to 0.9 ns after φ2 so that a late sel still gets through the latch, and the enable that waits for it. Each gate on the path carries tens of femtofarads of the cell's wiring.

## Layout

layout/gates.tcl draws every gate as a column, with its NMOS in an upside-down row below and its PMOS in the row above, so that both face one channel (doc/layout.md). The boost capacitors and the three ballasts stand in the bottom row. Devices wider than 4 um are drawn as fingers of equal width, so the lifts, pull-downs and drivers sit in rows as low as the rest.

The cell is now 18,770 um2, against 7,258 um2 before, and in the sign-off run above its extracted wiring holds 42 to 62 fF on each boosted line and 70 to 72 fF on role and role_b. Most of the delay from φ2 to the closing of the feedback path, and most of the gating's current, is that wiring.
