* rotator: not built yet (stub)
.subckt rotator a b vdd vss
.ends
