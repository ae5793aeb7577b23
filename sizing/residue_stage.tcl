# written by bin/bazis size from the gm/ID tables and sizing/bank_parasitics.tsv; every row met
set sizes {tail {m 25} plate {scale 1} output {scale 1} cmfb {unit_fF 25} pair {m 9 gm_id 18} ncasc {m 9 gm_id 15 l 0.5} pcasc {m 13 gm_id 9 l 0.5} psrc {m 58 gm_id 13 l 0.5} bridge {units 2 dac_fF 96.3 x_fF 310.8 y_fF 15.6}}
