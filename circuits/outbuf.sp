* outbuf: not built yet (stub)
.subckt outbuf a b vdd vss
.ends
