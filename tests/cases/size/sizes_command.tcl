exec true
set sizes {tail {m 24} pair {m 9} ncasc {m 6} pcasc {m 9} psrc {m 56}}
