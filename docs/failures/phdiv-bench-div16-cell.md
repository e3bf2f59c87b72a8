# Divider bench: div16 is not a cell of the divider bench

What did not work: the first signoff run of the divider bench stopped with "unknown subckt
div16": the bench instantiated div16 as q0's clock load, but signoff's netlist for a bench
holds only that bench's cells, and div16 is not one of the divider bench's.

Fix: q0's div16 load is the same gate devices that dco_core puts on q1..q7 as dummies (one
pmos and two nmos gates, nfin 2), written in the bench deck (benches/divider.py).
