* refbuf: not built yet (stub)
.subckt refbuf a b vdd vss
.ends
