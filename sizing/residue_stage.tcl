# written by bin/bazis size from the gm/ID tables and sizing/bank_parasitics.tsv; every row met
set sizes {tail {m 24} plate {scale 1.5} output {scale 1} cmfb {unit_fF 25} pair {m 9 gm_id 18} ncasc {m 9 gm_id 15 l 0.5} pcasc {m 12 gm_id 9 l 0.5} psrc {m 56 gm_id 13 l 0.5} bridge {units 2 dac_fF 115.6 x_fF 350.4 y_fF 11.9}}
