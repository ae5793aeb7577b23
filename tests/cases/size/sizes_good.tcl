# a case of sizes as bin/bazis size writes them
set sizes {tail {m 24} plate {scale 1.5} output {scale 2} pair {m 9 gm_id 18} ncasc {m 6 gm_id 15 l 0.35} pcasc {m 9 gm_id 9 l 0.35} psrc {m 56 gm_id 13 l 0.5} cmfb {unit_fF 50}}
