* div23: not built yet (stub)
.subckt div23 a b vdd vss
.ends
