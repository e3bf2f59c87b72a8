* div16: not built yet (stub)
.subckt div16 a b vdd vss
.ends
