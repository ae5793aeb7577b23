.subckt empty a b
.ends empty
