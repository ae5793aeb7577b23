# Layout of the residue stage

The residue stage is laid out whole from Magic Tcl. alc_bank keeps its own tiling script, and residue_amp and gates are built from rows of hand-drawn MOS strips by one row and channel script. residue_stage places the three cells and wires them. Each cell has its own schematic in cells/ and passes DRC and LVS on its own in `signoff run`.

| cell | script | leaves |
|---|---|---|
| alc_bank | layout/alc_bank.tcl | unit_cap, switch |
| residue_amp | layout/residue_amp.tcl | amp_half (layout/amp_half.tcl), ring (layout/ring.tcl), MOS strips, MIM and poly resistor cells |
| gates | layout/gates.tcl | MOS strips, MIM cells |
| residue_stage | layout/residue_stage.tcl | the three cells above |

## Devices

The leaf scripts read their devices from the schematic that `bazis netlist` writes (cells/residue_amp.spice and cells/gates.spice), so the sizes of sizing/residue_stage.tcl reach the layout through one file. layout/netlist.tcl flattens the subcircuits and names an inner net of instance x1 as x1.net.

A MOS strip (layout/devices.tcl) is a row of nf fingers on one diffusion, with alternating source and drain columns and the gates joined by a poly bar below the diffusion.

- The gate contacts sit under a met1 bar below the diffusion.
- The terminal on the row's supply rail takes a met1 bar above the diffusion, which reaches only the rail.
- The other terminal meets a met2 strip across the middle of the diffusion, whose stub may leave up or down.
- Each bar spans the whole footprint, so a stub may land anywhere along it.

A device of m fingers is drawn as m fingers of its own width. The gates fold a device wider than 4 um into fingers of equal width, but residue_amp folds none, because the kit's models bin by width (section "On extraction"). The poly resistors and MIM capacitors come from the kit's generators. Each generated cell is renamed after its parameters, because the kit names its cells from a sequence that restarts in every Magic run, and two builds wrote different devices under one name in the shared build folder.

## Rows and channels

layout/rows.tcl stacks rows of one device type and routes every net in the channels between them.

- A row of NMOS or PMOS carries a tap strip with its supply rail on the bar side. A passive row holds MIM capacitors and poly resistors and no tap.
- Rows face each other in pairs, one of them drawn upside down, so that the gates and strips of both rows meet one channel. A gate of the gating keeps its NMOS and PMOS one above the other, and the nets inside it stay in that channel.
- Every terminal leaves on a vertical met2 stub to a horizontal met3 track of its net. Stubs of one channel take distinct points of a 0.6 um grid, so that stubs from the two rows never meet.
- A net that meets more than one channel, or a port, climbs a met4 spine. vss and vdd run on the rails to spines at the left and right edges. Ports are labelled on their spines at the top edge.
- The MIM row lies at the bottom of a cell, below every spine, because the top plates are met4.
- A net listed as isolated keeps the track rows and spine slots on either side of it empty along its span. In residue_amp these are the clocks of the CMFB switches, the inputs, the outputs, the CMFB plates and cmfb.
- Isolated nets take their track rows in the order that a cell gives, from the lower row of a channel up. In residue_amp the NMOS CMFB switches lie below their channel and the PMOS switches above it, so phi1 and phi2 take the lowest tracks and phi1_b and phi2_b the highest, and no clock stub crosses the track of a share plate. Each plate then sees a clock and its complement alike. Where phi1_b crossed the tracks of the bottom plates, they took 0.7 to 0.9 fF more from it than from phi1, and the output common mode of the current bench lay 24 to 51 mV lower.

## residue_amp and the guard ring

amp_half holds one side of the main branch with its two boosters and their clamps, and residue_amp places it twice, mirrored about the centre, with the input devices on the facing edges. The bias, the replica, the CMFB reference, the tail and the decoupling device sit in the centre of their rows. The CMFB switches take the top pair of rows, next to the ports, so that their clocks cross no track of the amplifier below.

The pair's row has tap strips on both sides, and the ring leaf closes them with two bare tap sides into one loop of p+ tap to vss around both input devices. Each input device carries a label on its gate, pair_p and pair_n. `make check-ring` runs layout/check_ring.tcl on the built cell, and the fault cut_ring cuts the left side of the ring by 0.4 um, which the check finds while DRC and LVS still pass.

## residue_stage

The amplifier sits above the bank with its ports turned down towards it, and the phase gating sits below, with its ports facing up. No wire crosses the capacitor array.

- A band of met3 tracks between the bank and each cell joins the ports. Every point drops a met4 vertical to its track. Two verticals stand 0.8 um apart, or on one x when they are of one net, because the via pads of two close verticals of one net leave a met4 gap below the spacing rule.
- The control lines climb a corridor of met4 trunks on the left to the ends of the bank's control buses. The amplifier's clocks take the same corridor.
- The outputs come down a corridor on the right and rise into the bank from below to its output buses. The summing nodes and vcm drop from the upper band onto the bank's buses through via stacks at columns that the bank leaves free on met3 and met4.
- Every port of the stage is labelled on a piece of metal drawn in the top cell.

## Sizes

Figures of `signoff run signoff/residue.toml` at the commit that widened the cascodes, where DRC, LVS and extraction pass for all four cells, beside those of the commit that laid out the stage.

| cell | width (um) | height (um) | area (um2) | area when laid out (um2) |
|---|---|---|---|---|
| alc_bank | 114.7 | 146.4 | 16,797 | 16,487 |
| residue_amp | 116.4 | 130.1 | 15,138 | 12,589 |
| gates | 101.5 | 184.9 | 18,770 | 7,258 |
| residue_stage | 141.8 | 504.2 | 71,499 | 53,879 |

The stage misses the area row of 30,000 um2 by 2.4 times. The gates grew with the order logic, the five boosters and their capacitors, and the stage grew with them, since the gates sit below the bank across its width. The row and channel router spends most of the area of residue_amp and gates on channels, because every net that meets two channels climbs a spine, and the isolated nets keep the rows and slots beside them empty. The control corridor on the left, the bands above and below the bank and the width of the amplifier over the bank's width add the rest.

## On extraction

The rows on the extracted stage are listed in doc/residue_stage.md. Three effects of the layout stand out in the run that laid out the stage.

- When the stage amplifies zero, the outputs drifted apart by 5 to 10 mV a cycle at ss_cold and lay 61 mV (ss_cold) to 242 mV (ff_hot) apart after sixteen cycles, 130 mV at tt. This was no drift of the layout. The bench had no quantiser, so the ALC capacitors carried the error of each cycle into the next and added it up. With X forced to vocm in every φ1, one cycle adds 3.1 to 4.6 mV at the output, well inside the cycle_error row (doc/residue_stage.md). The phases couple 0.1 to 1.2 fF into the summing nodes and the outputs, unequally on the two sides, and in a probe of the extracted deck of the current bench at tt without the capacitors between the four phases and the stage's signal and control nets, 3 mV of the drift remained.
- The output common mode of the current bench settled 27 mV below vocm at ss_cold and 14 mV above it at ff_hot, and within 3 mV at the other corners. With X forced in every φ1 and the clocks of the CMFB switches kept off the tracks of the share plates it settles within 10 mV of vocm at every corner, 8.6 mV below it at ss_cold the farthest.
- The first gating's chain from phi1 to the booster's pull-down took about 1.5 ns at tt with the extracted wiring, so the old load line fell 0.4 to 0.7 ns after phi2 rose instead of within the 1 ns non-overlap. The gating now lets the old load line go through one gate from the fall of phi1 and keeps the order by logic (doc/gates.md).

A layout whose two halves are routed as mirror images, and whose output tracks keep off the input tracks, is not built. The extracted amplifier ties each output to the input in phase with it by up to 1.77 fF (bazis:amp:feedback_wiring).

An 8 um device folded into two 4 um fingers is not the same device to the kit's models. In a probe of residue_amp with its 8 um devices folded, vbpc moved by 16 mV and the CMFB reference by 22 mV, which put the output common mode 20 mV low at tt, so the amplifier folds nothing.

## Extracted load by hand

tests/run/output_load.test sums the capacitors that the extraction hangs on outp, to ground and to other nets, and holds the sum against the open-loop deck of the sign-off run at tt, with 1 A of AC current into outp at 200 MHz, once with the extracted capacitors and once without them. The difference of the two admittances over ω is the extracted load as the bench sees it, and the two must agree within 40 %. On the run that laid out the stage, the hand sum was 46.9 fF against 48.3 fF on the bench, a ratio of 0.97. At the commit that widened the cascodes it is 74.0 fF against 63.8 fF (238.8 fF with the extracted capacitors and 175.0 fF without them), a ratio of 1.16.
