* syncdiv: not built yet (stub)
.subckt syncdiv a b vdd vss
.ends
