# DCO band switches: their nodes floated when off

What was seen: the band units were the plain series of a capacitor and an NMOS switch to vss,
with no pull-up (only the fine and dsm units had one, docs/failures/dco-floating-fine-node.md).
Holding one code at tt, band 48, for 8 periods at a time, the period of the same code fell by
0.035 ps every 2 ns through a 14 ns run (build run of 2026-12-19, previous circuit), a third of
a fine unit, and the dsm unit read as 1.2 to 5.7 fine units in the bench
(docs/failures/dco-dsm-step.md).

Cause: switched off, a band unit's node is coupled to the ring node through its capacitor and
has no DC path but the switch.  Every deck starts it at 0 V (uic), and where it swings below
vss the switch conducts at each negative peak and pumps it up: a capacitance that depends on
the period and a level that creeps for nanoseconds, longer the larger the unit.

Fix: every band unit's node has a 1 MOhm pull-up to vdd (times rscale) like the fine units: off,
it sits near vdd and swings about it, never below vss; 1 MOhm is 5 to 19 times the node's
reactance at 4 GHz (0.21 to 0.75 fF of wire and switch drain), so the off capacitance stays the
series value.  The settling of the largest unit through it (about 8 ns) is not waited for: every
DCO deck starts each switch node at the level of its first code (benches/dco_deck.py
switch_ic), and after a code change the switch of a unit turned on discharges its node at once,
while a unit turned off starts from 0 V and is pushed above vss by the first negative swing.
A pull-up device gated by the code bit was not used: on when the bit is low, a PMOS of one fin
(about 10 kOhm) would hold the node at an ac ground and leave the capacitor connected.
With the pull-ups the candidate's unit run at tt showed fine 16 at the same period within the
scatter of the measurement over its three holds, and the dsm step equal to a fine unit
(kdsm -2.74, kfine_unit -2.79 MHz; DCO bench candidate run of 2026-12-19, schematic).
Open: the loop, divider and power decks still start these nodes at 0 V; they settle there in
the first nanoseconds after the start (dco_deck.switch_ic gives their initial conditions).

Later (2026-12-20): the 1 MOhm pull-ups held the off nodes at vdd, so they peaked at up to
1.07 V and settled with up to 10 ns; the band units now have dividers to 2/3 vdd with time
constants of at most 2.3 ns at ss (docs/failures/dco-band-node-drift.md).
