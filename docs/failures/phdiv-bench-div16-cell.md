# Divider bench: div16 is not a cell of the divider bench

What did not work: the first signoff run of the divider bench stopped with "unknown subckt
div16": the bench instantiated div16 as q0's clock load, but signoff's netlist for a bench
holds only that bench's cells, and div16 is not one of the divider bench's.

Fix: q0's div16 load is the same gate devices that dco_core puts on q1..q7 as dummies (one
pmos and two nmos gates, nfin 2), written in the bench deck (benches/divider.py).

Later (2026-12-19 evening): that stand-in was neither div16's clock load (two pmos and two
nmos gates of nfin 1) nor dco_core's dummy (an inverter of pmos nfin 2 and nmos nfin 1), and
div16 had since become a cell of the divider bench.  The bench now drives the real div16 on
q0, its reset shared with phdiv's as in the loop, through one helper that the design-time
phdiv start deck shares (asrota_bench.blocks.q0_side_loads), and the fabric output carries
the loop's wires as well (blocks.fab_output).
