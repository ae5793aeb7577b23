# ALC bank

alc_bank holds the capacitors of both sides of the residue stage, the switches that exchange the roles of C_12 and C_n1, the reset switches of the summing nodes and the φ1 output short. Its switch controls are ports for now. The phase gating joins the block in residue_stage.

## Capacitor array

All capacitors but C_d are built from one cap_mim_m3_1 unit of 4.85 um by 4.85 um, which the kit's model puts at C_u = 50 fF at tt. C_b is two units, and C_d two capacitors of 4.77 um by 4.77 um (48.4 fF each), for the 96.3 fF that `bazis size` asks with the effective C_X of the extracted bank (doc/residue_amp.md).

| group | units each side | top plate (capm) | bottom plate (met3) |
|---|---|---|---|
| C_in | 16 | S (sump, sumn) | vres |
| C_12 | 4 | P_s (ps12p, ps12n) | P_o (po12p, po12n) |
| C_n1 | 4 | P_s (psn1p, psn1n) | P_o (pon1p, pon1n) |
| C_b | 2 | Y | X |
| C_d | 2 halves | Y | dac |

The 56 capacitors sit in a core of 8 rows by 7 columns at a pitch of 9.2 um by 7 um, inside a full ring of 34 dummy units tied to vss. Every group has its centroid on the centre of the core. The map is a mirror image about the centre column with C_12 and C_n1 exchanged, so the two ALC capacitors of a side see the same wiring. The centre column holds C_b and C_d of both sides and stands between two C_in columns, and the ALC capacitors fill the second column from each edge.

Each unit is strapped on one side. Its top plate leaves on met4 and its bottom plate on via2, a met2 strap and a met1 track. The met4 tracks of a channel are ordered so that no strap crosses a foreign track. No metal crosses the array on met3 or met4 apart from these straps. Below the array the met1 tracks reach met2 buses, and above it the met4 tracks drop to met2 buses, with vss shield buses between the groups.

## Switches

Every switch carries a half-size dummy of each device on its pin b, which faces the node whose charge must be kept.

| switch | kind | nfet W/L (um) | pfet W/L (um) | between | control |
|---|---|---|---|---|---|
| output | transmission gate | 4/0.15 | 8/0.35 | vout and P_o | output12, outputn1 |
| hold | transmission gate | 4/0.15 | 8/0.35 | X and P_o | load12, loadn1 |
| short | transmission gate | 2/0.15 | 4/0.35 | voutp and voutn | phi1 |
| plate | PMOS only | | 6/0.35 | vcm or S and P_s, vcm and S | load12, loadn1, feed12, feedn1, reset |

The plate switches are 1.5 times the first bank's 4/0.35 um, as `bazis size` asked (finding R20). The output switches keep their size, which the settling model finds enough once their NMOS gates are boosted, and the hold and short switches keep theirs.

The NMOS gate lines phi1, output12, outputn1, load12 and loadn1 are boosted above vdd by the gates leaf and float at that level while they are on. Each control bus of the bank that carries one runs between its own complement and a vss shield bus, so that no other edge can kick it. On the first order of the buses, the complement of the output line rising beside load12 lifted the boosted line to 1.86 V at ss_cold.

## Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.4 V and ground |
| vresp, vresn | input | bottom plates of C_in |
| sump, sumn | inout | summing nodes S |
| voutp, voutn | inout | amplifier outputs, shorted in φ1 |
| xp, xn | output | node X, input of the second-stage comparator |
| dacp, dacn | input | bottom plates of C_d |
| vcm | input | input common-mode level |
| phi1, phi1_b | input | φ1, the output short |
| output12, output12_b, outputn1, outputn1_b | input | output switches of C_12 and of C_n1, on in φ2, each closed by the gating once the capacitor's other role has let go |
| load12, load12_b, loadn1, loadn1_b | input | C_12 or C_n1 holds X, P_s on vcm |
| feed12, feed12_b, feedn1, feedn1_b | input | C_12 or C_n1 is the feedback capacitor, P_s on S |
| reset, reset_b | input | S to vcm, driven by the sampling phase of the first-stage DAC |

The load selects are meant to be sel and (φ1 or φ2), so that the held capacitor is isolated when φ1 falls, and sel changes only between then and the rise of φ2.

## Results

The figures below come from `signoff run signoff/residue.toml` at the commit that redrew the bank, with the benches on the extracted bank. The bench forces vout and holds S at vcm in φ2, and X carries no comparator load yet. The area is 16,487 um2.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a, C_12 holds X, p side | 0.1246 | 0.1296 | 0.1350 | 0.1194 | 0.1180 |
| a, C_n1 holds X, p side | 0.1245 | 0.1295 | 0.1349 | 0.1193 | 0.1178 |
| a, C_12 holds X, n side | 0.1228 | 0.1279 | 0.1336 | 0.1174 | 0.1160 |
| a, C_n1 holds X, n side | 0.1227 | 0.1279 | 0.1336 | 0.1174 | 0.1160 |
| k_ratio, p side | 1.00088 | 1.00080 | 1.00074 | 1.00098 | 1.00097 |
| k_ratio, n side | 1.00042 | 1.00039 | 1.00053 | 1.00047 | 1.00046 |
| S step over vres step, p side | 0.864 | 0.878 | 0.882 | 0.848 | 0.846 |
| S step over vres step, n side | 0.864 | 0.879 | 0.886 | 0.848 | 0.846 |
| S drift over the conversion, p side (uV) | 0.08 | 0.17 | 0.07 | 0.09 | 0.10 |
| S drift over the conversion, n side (uV) | 0.12 | 0.22 | 0.14 | 0.13 | 0.27 |

- k_ratio stays within 0.1 % of 1 at every corner, against the row's 0.5 %.
- a lies within 2 % of G/2^5 = 0.125 at tt and within 5 % at tt, ss_hot and ff_cold, but reaches 0.135 at ss_cold and 0.116 at ff_hot. The MIM corners move C_b, C_d and the load capacitor by about 10 % together, while the wiring and the junctions on X stay, so a spreads by 15 % over the corners where the rows allow 10 %. The attenuation rows stay stretch for that reason, with the figures in signoff/pending.
- The n side reads 1.5 % lower than the p side. Its X and P_o carry about 6 fF more wiring.
- `bazis parasitics` writes the attenuation of the extracted network at the nominal capacitor corner with C_n1 holding X, 0.1273 on the p side and 0.1254 on the n side, and `bazis size` takes its effective C_X from it.
