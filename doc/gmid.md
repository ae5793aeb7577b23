# gm/ID tables

The sizing steps of BAZIS read every device figure from lookup tables of the three devices of the residue stage, one table for each device and corner. `bazis gmid` writes them from ngspice 45 and the sky130A models, and they are committed in tests/cases/gmid as DEVICE_CORNER.tsv.

## Sweep

| device | L (um) | VGS (V) | VSB (V) | role |
|---|---|---|---|---|
| nfet_01v8_lvt | 0.15, 0.2475, 0.25, 0.2525, 0.35, 0.495, 0.5, 0.505, 0.75, 0.99, 1, 1.01, 1.5 | 0.1 to 1.4 | 0, 0.18, 0.33, 0.5, 0.75 | input pair, NMOS cascode, switches, booster devices |
| pfet_01v8_lvt | 0.35, 0.495, 0.5, 0.505, 0.75, 0.99, 1, 1.01, 1.5, 2 | 0.1 to 1.4 | 0, 0.15, 0.3, 0.45, 0.6 | PMOS sources and cascode, switches, booster devices |
| nfet_03v3_nvt | 0.5, 0.594, 0.6, 0.606, 0.7, 0.8, 0.9 | -0.3 to 0.5 | 0, 0.33 | candidate input of the NMOS-cascode booster |

- VGS steps by 25 mV. VDS takes 0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.4, 0.6, 0.9 and 1.2 V, so the drain voltages at the ends of the output swing, about 0.15 V across each stacked device, lie on the grid, and the devices of the boosters, up to 0.91 V at ss_cold, lie inside it. The lvt devices add 0.05 V, because the NMOS load cascode of the PMOS-cascode booster keeps only 65 mV with outn 0.3 V above vocm at ss_cold. nfet_03v3_nvt starts at 0.1 V, where its .noise still holds.
- The body levels are those of the stack: 0.18 V under the input pair, 0.33 V under the NMOS cascode and 0.15 V over the PMOS cascode. The input devices of the boosters sit 0.24 to 0.71 V above their body on the schematic, and the cascodes of the boosters 0.16 to 0.32 V, so the body runs on to 0.75 V for the nfet and 0.6 V for the pfet.
- The lvt gates start at 0.1 V. With 0.75 V of body at ss_cold and the gate at 0 V, the nfet's gm came out at -3e-17 S, below what the .ac run resolves, and the table writer fails on a gm that is not positive.
- Each device is W = 5 um with one finger. The pfet is swept with all voltages negated, and its table holds magnitudes.
- nfet_03v3_nvt stops at L = 0.9 um, because ngspice 45 finds no model for it above that length in the combined library. A request beyond it fails before ngspice starts, and a deck that asks for it anyway fails on the log with the device and length named.
- Its gate stops at 0.5 V. Deeper in triode the kit's .noise for it sinks towards zero and then gives nan, from 0.6 V at ff_cold and VDS 0.1 V.

The corners are read from the specification: tt at 27 °C, ss at 85 and -40 °C, ff at -40 and 85 °C.

## Model bins

The kit's models are binned in L and W, and their parameters jump at the bin edges. In single-device .op runs at tt, nfet_03v3_nvt carries 232.5 uA at L = 0.600 um and 175.8 uA at 0.606 um (W 5 um, VGS 0.449 V, VDS 0.489 V), so a lookup that blends the two sides of an edge can be off by a quarter. At W = 5 um the edges in L are

| device | bin boundaries (um) |
|---|---|
| nfet_01v8_lvt | 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.2 |
| pfet_01v8_lvt | 0.35, 0.5, 1, 1.5, 2, 4, 8, 20.2 |
| nfet_03v3_nvt | 0.5, 0.6, 0.908 |

`bazis gmid` reads them from the continuous models of the kit, where each bin of a device's model carries lmin, lmax, wmin and wmax, and writes them into every table as a comment line. The table reader fails on a table without that line, or with one that is garbled, given twice or out of order.

The lookup interpolates in L only between two grid lengths that lie inside one bin. A grid length on an edge is used on its own only, because the table does not know which side the kit gave it. A request across an edge fails with both bins named. The tables hold a length 1 % to each side of the edges that the design and its candidates use, 0.25, 0.5 and 1 um for the lvt devices and 0.6 um for the nvt one, so a length near an edge still finds two grid lengths on its own side. The second opinions (`tests/sim`) hold the lookup against single-device .op runs at 0.495 and 0.505 um of nfet_01v8_lvt and at 0.606 um of nfet_03v3_nvt, where the table gave ID/W and gm/ID within 0.9 %, and a request at 0.603 um must fail. A request at 0.55 um, inside the lower nvt bin between the grid lengths 0.5 and 0.594 um, agreed within 0.9 % as well when it was run once, and the unit tests hold the interpolation inside a bin on tables written for them.

## How a table is made

One ngspice deck holds a device for each L, VDS and VSB of the table. All gates hang on one source through their own ammeters, and every drain has its own source above a shared AC node. At each gate voltage the deck runs

1. an .op for ID,
2. an .ac at 1 MHz with the gate driven, which gives gm as the real part of the drain current, and Cgg and Cdg from the imaginary parts of the gate and drain currents,
3. an .ac at 1 MHz with the drains driven, which gives gds,
4. a .noise at 100 MHz on the sum of all drain currents, which reports each device's contribution apart.

gm and gds are terminal values, so the drop across the source and drain resistances of the model is in them. The .op listing's gm is about 2 % higher at L = 0.15 um for that reason.

fT is where the short-circuit current gain falls to one, gm / (2π sqrt(Cgg² - Cdg²)), with the overlap and fringe parts in both capacitances. The .op listing's cgg leaves those parts out and puts fT of nfet_01v8_lvt at L = 0.15 um 1.64 times too high.

F is the drain current noise at 100 MHz less its flicker part, over 4kT gm.

The temperature is set with .temp in the deck. The tool reads every "Doing analysis at TEMP" line of the log and fails when one differs from the corner's, because ngspice 45 falls back to 27 °C after a `reset` when the temperature came from an option. It also fails on any value it can't place, a nan, a bias point missing or out of order, an ngspice error, and any line on standard error except BSIM4's warnings of a negative Eta0 or Pdibl2, which several bins of the kit carry.

`bazis gmid` runs one ngspice process for each table, each with one thread, and no more at once than the machine has cores. It prints a line for each finished table. `make tables` writes all fifteen, in 118 s on two cores (`taskset -c 0,1 make tables`).

## Lookup

`bazis::gmid::lookup TABLE L l VDS v VSB s (VGS g | gm/ID x)` interpolates between the grid points around the request, linearly in L, VDS and VSB, and along VGS with ID/W in its logarithm. A request outside the grid in any of them fails with the range it missed. Asked for a gm/ID, each curve is searched from its highest VGS downward, so the answer lies on the strong-inversion side of the gm/ID peak. Below about 1 nA/um the curves turn back where junction leakage takes over, and the search never reaches that side.

## Second opinions

| figure | second opinion | test | agreement at tt |
|---|---|---|---|
| ID/W, gm/ID, gm/gds | .op of one device alone, gm and gds from .op runs 1 mV either side | tests/sim/gmid.test, 1 % allowed | within 0.03 % for all three devices |
| fT | unity gain of i_d/i_g in an .ac sweep of one device | tests/sim/gmid.test, 10 % allowed | within 0.3 % for all three devices |
| fT from the .op listing | the same .ac sweep | tests/sim/gmid.test, which must see it fail | 39.27 against 23.97 GHz for nfet_01v8_lvt at L = 0.15 um, VGS 0.7 V |
| F and fT of a row | hand calculation from given currents | tests/gmid.test | to the printed digits |

The test points are nfet_01v8_lvt at L = 0.15 um, VGS 0.7 V and VDS 0.3 V, pfet_01v8_lvt at L = 0.35 um, VGS 0.4 V, VDS 0.15 V and VSB 0.15 V, and nfet_03v3_nvt at L = 0.9 um, VGS 0.1 V and VDS 0.3 V, all near gm/ID 14 to 15. The agreement figures are those that the second-opinions stage of `make check` prints on its `gmid` lines, from the run on the commit that added the tables.

CI regenerates nfet_01v8_lvt at tt at L = 0.15 and 0.5 um and compares those rows one for one with the committed table, the bias columns exactly and the figures within 0.1 % (tests/table/nfet_tt.test). The whole table takes one ngspice run of about five minutes, too long for CI.

## Figures

figures.md in doc/gmid gives the ranges of gm/gds and F over the design region, gm/gds at VDS 0.15 V for gm/ID of 15 to 18, and the gate of the input pair at gm/ID of 12, 15 and 18. The PNG files there plot ID/W, gm/gds and fT against gm/ID for each device at tt, ss_cold and ff_hot, at VDS 0.3 V and VSB 0. `make plots` writes both from the committed tables, with gnuplot for the plots.

With the source at 0.18 V and L = 0.15 um, the pair's gate at gm/ID of 15 to 12 lies at 0.90 to 0.94 V at tt, 1.00 to 1.03 V at ss_cold and 0.80 to 0.85 V at ff_hot, as the node table of "BAZIS residue stage architecture" (section "Amplifier") has it.
