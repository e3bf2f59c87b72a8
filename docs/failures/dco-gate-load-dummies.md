# Gate-load dummies with drain, source and bulk tied gave singular matrices

What: dummy MOS gate loads on the phase bus built as single devices with drain, source and
bulk on one rail printed "singular matrix: check node ...#di" and "#t" for their internal
nodes, and the operating point failed.

Cause: a BSIM-CMG device with no drain-source voltage leaves its internal drain and thermal
nodes without a defined conductance in the operating point.

Fix: every gate-load dummy is an inverter (one pmos, one nmos, the bus on both gates) whose
output carries a local wire load, which also copies the Miller effect of the real input
stages better.
