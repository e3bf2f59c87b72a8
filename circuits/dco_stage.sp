* dco_stage: not built yet (stub)
.subckt dco_stage a b vdd vss
.ends
