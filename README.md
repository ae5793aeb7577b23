# BAZIS

BAZIS sizes the residue stage of a 0-1 MASH ADC built on a pipelined SAR, in sky130A at 1.4 V, and proves the numbers on transistor-level blocks. The stage is a gain-boosted cascode amplifier with a closed-loop gain G = 4 and an alternate-loading-capacitor (ALC) bank, followed by a StrongARM comparator. The tool is written in Tcl for tclsh and Magic.

## What is built

| part | state |
|---|---|
| alc_bank | capacitor array of both sides with its dummy ring, ALC and reset switches and the φ1 output short, drawn by `layout/alc_bank.tcl` from the leaves `unit_cap` and `switch` |
| benches/bank.sp | attenuation `a` and `k_ratio` of the extracted bank, and S floating through a conversion, at the five corners |
| `bazis gmid` | gm/ID tables of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at the five corners in `tests/cases/gmid`, with the lookup `bazis::gmid::lookup` (doc/gmid.md) |
| `bazis budget` | kT/C, residue gain, bridge attenuation and the solve for C_d, the NTF in-band noise and the figures of merit, printed at the baseline of "BAZIS residue stage architecture" (doc/budget.md) |
| residue_amp | the gain-boosted telescopic amplifier with its boosters, bias, replica and CMFB (doc/residue_amp.md), laid out by `layout/residue_amp.tcl` from two mirrored `amp_half` cells with the guard ring of the pair (doc/layout.md) |
| benches/openloop.sp | the gain row on the residue_amp schematic at the five corners, with its post step in benches/post.tcl |
| gates | the phase gating that makes the bank's switch controls from phi1, phi2, sel and rst and keeps the hand-over in order by logic, with the clock booster of the NMOS gate lines and its order bench benches/gating.sp over eight hand-overs (doc/gates.md), laid out by `layout/gates.tcl` |
| `bazis parasitics` | node capacitances of the extracted alc_bank in `sizing/bank_parasitics.tsv`, checked against each sign-off run |
| `bazis size`, `bazis netlist`, `bazis predict`, `bazis headroom`, `bazis compare`, `bazis gating` | the amplifier model that sizes the main branch into `sizing/residue_stage.tcl`, the netlist from `cells/residue_amp.template`, the predictions at each corner, the headroom of the schematic's operating points, the predictions held against the sign-off run, the gating's measured current that the predicted stage current adds, and the booster operating points of the model (doc/residue_amp.md). `bazis noise` adds up the stage's noise by device role (doc/residue_stage.md) |
| residue_stage | the bank, the amplifier and the gating, wired by `layout/residue_stage.tcl` (doc/layout.md), with the current, settle, noise and s_swing benches benches/current.sp, benches/settle.sp, benches/noise.sp and benches/s_swing.sp (doc/residue_stage.md). The current bench also gives the error that one cycle adds, the rows cycle_error and cycle_error_input |
| comparator and the other `bazis` steps | not built yet |

Everything that is not built or not met stands in `signoff/pending`, one row each.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: builds every layout from its Magic Tcl source and runs `signoff run signoff/residue.toml` |
| `make check` | the tests: unit tests, the gm/ID table comparison, the second opinions, the sizing, layouts, the whole sign-off run, the tests that read the run, the predictions and `signoff/pending` |
| `make layout` | the layouts only, into `build/gds/` |
| `make check-ring` | the guard ring check on the built residue_amp |
| `make forms` | the settle and s_swing benches and their two-run forms on the schematic at tt, for `tests/forms` |
| `make robust` | the order bench on the schematic at tt in copies of the project with a deliberate delay planted by a patch of `tests/cases/gating`, for `tests/robust` |
| `make tables` | writes all gm/ID tables again with `bin/bazis gmid`, about 7 minutes on eight cores |
| `make plots` | the plots and figures of `doc/gmid` from the committed tables |
| `make parasitics` | writes `sizing/bank_parasitics.tsv` again from the last sign-off run |
| `make gating` | writes `sizing/gating_current.tsv`, the gating's current on extraction that the predictions add, again from the last sign-off run |
| `make boosters` | writes `sizing/booster_points.tsv`, the operating points of the boosters at each corner and output level, from the openloop decks on the schematic |
| `make noise-breakdown` | the noise of every device of the stage schematic across the load capacitor at the five corners, added up by role |
| `make size`, `make netlist` | size the amplifier into `sizing/residue_stage.tcl` and emit `cells/residue_amp.spice` from it |
| `make predict`, `make headroom` | print the predictions, and the headroom of the openloop decks on the schematic |
| `make clean` | removes `build/` |

`make mc` belongs to a part that is not built yet and stops with that message.

`bin/bazis` is the command-line entry of the Tcl package in `bazis/`. `bin/bazis gmid --device NAME --corner NAME` writes single tables, and `--lengths`, `--out`, `--work` and `--jobs` change the lengths, the table folder, the run folder and the number of ngspice processes at once. `bin/bazis budget` prints the budget table, and each of its inputs can be given as an option, such as `--x_fF 400`. `bin/bazis parasitics --check` compares the committed bank parasitics with the last sign-off run.

`make check` runs its stages in this order and prints the time of each.

| stage | what runs |
|---|---|
| unit tests | `tclsh tests/all.tcl unit`, the tcltest files in `tests/` |
| gm/ID table | `tests/table`, which writes nfet_01v8_lvt at tt again at L = 0.15 and 0.5 um and compares those rows with the committed table |
| second opinions | `tests/sim`, single-device .op and .ac runs against the tables and at the model bin edges, .noise and .ac runs against the budget, the time to 0.1 % of the settle bench on an RC pole, and the runs that must fail |
| python checks | `tests/python`, the NTF in-band noise against numpy and scipy |
| sizing | `tests/sizing`, which runs `bazis size` and compares its sizes with the committed ones |
| layouts | `make layout` |
| layout checks | `tests/layout`, the ring check `layout/check_ring.tcl` on small layouts: a whole ring, the same read back from GDS, a ring cut on each side, a ring that leaves one input device outside, and a missing layout, cell, label or tap; and the netlist reader of the layout scripts |
| ring check | `make check-ring`, the ring check on the built residue_amp |
| signoff | `signoff run signoff/residue.toml` |
| run tests | `tests/run`, `tests/forms` and `tests/robust`, two jobs at once. `tests/run` reads the sign-off run: the bank hand calculation, the bank parasitics, the openloop bench without its servo, the sampled noise by hand, the error of one cycle by hand from the extracted wiring, the extracted output load by hand, and the headroom, which runs the openloop decks on the schematic because the extracted devices carry no names. Beside it `tests/forms` runs after `make forms`: the one-transient settle and s_swing benches against their two-run forms, and the settle bench without the release of X. `tests/robust` runs after `make robust` and holds the order of each hand-over with 1 ns of RC after the role latch and before the booster of an old load line. Tests named in `tests/misses` are known failures, run apart and reported without failing their group |
| predictions | `bin/bazis predict` |
| compare | `bin/bazis compare`, the predictions of gain, noise and current against the figures of the sign-off run, which fails when a prediction more than 20 % off at some corner has no `bazis:predict` row in signoff/pending, or one within 20 % everywhere still has one |

## Tools

We use the tools of the chip machine where they lie, and copy none of their files into the repository.

- Magic 8.3 with the sky130A technology under `$PDK_ROOT` (default `/opt/pdk`), for the layouts.
- ngspice 45, for the benches, the gm/ID tables and the second opinions.
- tclsh 8.6 with tcllib (tcltest, csv, cmdline and json), for the package and the tests.
- gnuplot, for `make plots` only. CI does not draw the plots.
- `signoff`, the project's sign-off, which runs DRC (KLayout and Magic), LVS (Magic and netgen), extraction and the benches. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.
- Python 3 with numpy and scipy, for the independent checks in `tests/python` only.

The specification names the kit sky130, which `signoff` serves from sky130A in `$PDK_ROOT`. No other package of the specification is needed yet.

`.ci/run` installs make, Tcl and tcllib from apt and numpy and scipy from PyPI where they are missing, checks that the other tools are present, runs `make check` and ends with a line `N passed, N failed`.
