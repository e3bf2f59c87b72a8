* phmux: not built yet (stub)
.subckt phmux a b vdd vss
.ends
