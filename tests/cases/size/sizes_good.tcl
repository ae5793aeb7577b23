# a case of sizes as bin/bazis size writes them
set sizes {tail {m 24} plate {scale 1.5} output {scale 2} pair {m 9 gm_id 18} ncasc {m 6 gm_id 15} pcasc {m 9 gm_id 9} psrc {m 56 gm_id 13} cmfb {unit_fF 50}}
