* bbpd: not built yet (stub)
.subckt bbpd a b vdd vss
.ends
