set sizes {tail {m 24} pair {m nine} ncasc {m 6} pcasc {m 9} psrc {m 56}}
