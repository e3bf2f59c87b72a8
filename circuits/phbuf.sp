* phbuf: not built yet (stub)
.subckt phbuf a b vdd vss
.ends
