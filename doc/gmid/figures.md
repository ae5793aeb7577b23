# gm/ID figures

figures.tcl in this folder wrote this file from the tables in tests/cases/gmid with bazis::gmid::lookup.
A dash marks a request outside the table.

## Ranges over the design region

Rows with gm/ID from 8 to 20, VDS of 0.15 V and above and ID/W above 1 nA/um, at all five corners and every L and VSB of the table.
Below 1 nA/um gm/ID turns back where junction leakage takes over, and those rows are left out.

| device | gm/gds | F |
|---|---|---|
| nfet_01v8_lvt | 2.2 to 124 | 1.22 to 2.14 |
| pfet_01v8_lvt | 2.04 to 164 | 0.42 to 1.02 |
| nfet_03v3_nvt | 2.36 to 25 | 0.712 to 1.85 |

## gm/gds at VDS 0.15 V

VSB 0. nfet_03v3_nvt has no model at 0.35 and 1 um and is shown at 0.5, 0.7 and 0.9 um.

| device | corner | L (um) | gm/ID 15 | gm/ID 16 | gm/ID 17 | gm/ID 18 |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | tt | 0.35 | 12.4 | 14.5 | 16.5 | 18.6 |
| nfet_01v8_lvt | tt | 0.5 | 14.4 | 17 | 19.8 | 22.6 |
| nfet_01v8_lvt | tt | 1 | 16.9 | 20.2 | 23.5 | 26.8 |
| nfet_01v8_lvt | ss_cold | 0.35 | 12.8 | 14.7 | 16.5 | 18.4 |
| nfet_01v8_lvt | ss_cold | 0.5 | 14.8 | 17.2 | 19.6 | 22.1 |
| nfet_01v8_lvt | ss_cold | 1 | 17.6 | 20.6 | 23.6 | 26.7 |
| pfet_01v8_lvt | tt | 0.35 | 4.52 | 4.74 | 4.9 | 5.05 |
| pfet_01v8_lvt | tt | 0.5 | 6.13 | 6.62 | 7.03 | 7.31 |
| pfet_01v8_lvt | tt | 1 | 9.15 | 10.4 | 11.6 | 12.8 |
| pfet_01v8_lvt | ss_cold | 0.35 | 4.65 | 4.94 | 5.18 | 5.33 |
| pfet_01v8_lvt | ss_cold | 0.5 | 6.1 | 6.66 | 7.16 | 7.59 |
| pfet_01v8_lvt | ss_cold | 1 | 8.64 | 9.79 | 11 | 12.2 |
| nfet_03v3_nvt | tt | 0.5 | 4.55 | 4.49 | 4.36 | 4.21 |
| nfet_03v3_nvt | tt | 0.7 | 6.74 | 7.1 | 7.36 | 7.56 |
| nfet_03v3_nvt | tt | 0.9 | 8.3 | 9.03 | 9.59 | 10.1 |
| nfet_03v3_nvt | ss_cold | 0.5 | 5 | 5.24 | 5.33 | 5.41 |
| nfet_03v3_nvt | ss_cold | 0.7 | 6.7 | 7.05 | 7.4 | 7.63 |
| nfet_03v3_nvt | ss_cold | 0.9 | 8.04 | 8.7 | 9.28 | 9.86 |

## Gate of the input pair

nfet_01v8_lvt with its source at the tail level of 0.18 V (VSB 0.18 V) and VDS 0.15 V.
The gate is VGS plus 0.18 V, to be read against the node table of "BAZIS residue stage architecture", section "Amplifier".

| corner | L (um) | gate at gm/ID 12 | gate at gm/ID 15 | gate at gm/ID 18 |
|---|---|---|---|---|
| tt | 0.15 | 0.939 V | 0.900 V | 0.862 V |
| tt | 0.25 | 0.906 V | 0.868 V | 0.831 V |
| tt | 0.35 | 0.872 V | 0.834 V | 0.797 V |
| ss_cold | 0.15 | 1.030 V | 0.999 V | 0.972 V |
| ss_cold | 0.25 | 0.984 V | 0.950 V | 0.921 V |
| ss_cold | 0.35 | 0.952 V | 0.918 V | 0.888 V |
| ff_hot | 0.15 | 0.852 V | 0.801 V | 0.730 V |
| ff_hot | 0.25 | 0.836 V | 0.791 V | 0.736 V |
| ff_hot | 0.35 | 0.804 V | 0.759 V | 0.707 V |
