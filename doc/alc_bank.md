# ALC bank

alc_bank holds the capacitors of both sides of the residue stage, the switches that exchange the roles of C_12 and C_n1, the reset switches of the summing nodes and the φ1 output short. Its switch controls are ports for now. The phase gating joins the block in residue_stage.

## Capacitor array

All capacitors are built from one cap_mim_m3_1 unit of 4.85 um by 4.85 um, which the kit's model puts at C_u = 50 fF at tt. C_d is drawn as two capacitors of 5.2 um by 5.2 um (57.2 fF each), the value that the bridge budget of "BAZIS residue stage architecture" (section "Budgets") gives for C_b = C_u.

| group | units each side | top plate (capm) | bottom plate (met3) |
|---|---|---|---|
| C_in | 16 | S (sump, sumn) | vres |
| C_12 | 4 | P_s (ps12p, ps12n) | P_o (po12p, po12n) |
| C_n1 | 4 | P_s (psn1p, psn1n) | P_o (pon1p, pon1n) |
| C_b | 1 | Y | X |
| C_d | 2 halves | Y | dac |

The 54 capacitors sit in a core of 6 rows by 9 columns at a pitch of 9.2 um by 7 um, inside a full ring of 34 dummy units tied to vss. Every group has its centroid on the centre of the core, except C_b, which stands half a row from it. The map is a mirror image about the centre column with C_12 and C_n1 exchanged, so the two ALC capacitors of a side see the same wiring. The centre column holds C_b and C_d of both sides and stands between two C_in columns.

Each unit is strapped on one side. Its top plate leaves on met4 and its bottom plate on via2, a met2 strap and a met1 track. The met4 tracks of a channel are ordered so that no strap crosses a foreign track. No metal crosses the array on met3 or met4 apart from these straps. Below the array the met1 tracks reach met2 buses, and above it the met4 tracks drop to met2 buses, with vss shield buses between the groups.

## Switches

Every switch carries a half-size dummy of each device on its pin b, which faces the node whose charge must be kept.

| switch | kind | nfet W/L (um) | pfet W/L (um) | between | control |
|---|---|---|---|---|---|
| output | transmission gate | 4/0.15 | 8/0.35 | vout and P_o | phi2 |
| hold | transmission gate | 4/0.15 | 8/0.35 | X and P_o | load12, loadn1 |
| short | transmission gate | 2/0.15 | 4/0.35 | voutp and voutn | phi1 |
| plate | PMOS only | | 4/0.35 | vcm or S and P_s, vcm and S | load12, loadn1, feed12, feedn1, reset |

The sizes are the starting values of the architecture and wait for `bazis size`.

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
| phi1, phi1_b, phi2, phi2_b | input | phases |
| load12, load12_b, loadn1, loadn1_b | input | C_12 or C_n1 holds X, P_s on vcm |
| feed12, feed12_b, feedn1, feedn1_b | input | C_12 or C_n1 is the feedback capacitor, P_s on S |
| reset, reset_b | input | S to vcm, driven by the sampling phase of the first-stage DAC |

The load selects are meant to be sel and (φ1 or φ2), so that the held capacitor is isolated when φ1 falls, and sel changes only between then and the rise of φ2.

## Results

The figures below come from `bash .ci/run` on a clean clone of commit 31bfffb, with the benches on the extracted bank. The bench forces vout and holds S at vcm in φ2, and X carries no comparator load yet.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a, C_12 holds X, p side | 0.0955 | 0.0990 | 0.1036 | 0.0919 | 0.0907 |
| a, C_n1 holds X, p side | 0.0955 | 0.0990 | 0.1036 | 0.0919 | 0.0907 |
| a, C_12 holds X, n side | 0.0936 | 0.0973 | 0.1019 | 0.0899 | 0.0887 |
| a, C_n1 holds X, n side | 0.0936 | 0.0973 | 0.1019 | 0.0899 | 0.0887 |
| k_ratio, p side | 1.00019 | 1.00011 | 0.99982 | 1.00023 | 1.00023 |
| k_ratio, n side | 1.00016 | 1.00020 | 1.00042 | 1.00016 | 1.00016 |
| S step over vres step, p side | 0.876 | 0.890 | 0.892 | 0.861 | 0.860 |
| S step over vres step, n side | 0.866 | 0.881 | 0.886 | 0.850 | 0.848 |
| S drift over the conversion, p side (uV) | 0.04 | 0.18 | 0.63 | 0.07 | 0.07 |
| S drift over the conversion, n side (uV) | 0.57 | 1.27 | 2.86 | 0.25 | 0.37 |

- k_ratio stays within 0.05 % of 1 at every corner, against the row's 0.5 %.
- a misses G/2^5 = 0.125 by 17 to 29 %. The hand calculation of the test puts about 370 fF on X and the plate of the load capacitor at tt, where the budget assumed C_X = 4 C_u + 30 fF = 230 fF. Of that, 200 fF is the load capacitor, about 42 fF the channels of the hold switch and of the output switch's dummies (both on in φ1), about 53 fF the junctions and overlaps of the switches, and about 78 fF wiring. By the bridge equation, this C_X needs C_b of two units with C_d near 2.2 C_u. The choice waits for `bazis size`.
- The n side reads 2 % lower than the p side. Its X and P_o carry about 11 fF more wiring.
- The hand calculation agrees with the bench within 0.35 % on a and 0.005 % on k_ratio at tt.
