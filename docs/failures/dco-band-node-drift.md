# DCO: the band switch nodes drifted for tens of ns after a band change, up to 1.07 V

What was seen: each band unit's switch node was held by a 1 MOhm pull-up to vdd (times
rscale; docs/failures/dco-band-switch-nodes.md).  After a band change the DCO period drifted by
1.9 to 2.1 ps (about 0.7 band step at ss_0p665_100c) over 15 to 40 ns, while the band search
compares over a few reference cycles after each change and the model behind lock_time and the
logic rows has no such drift.  In a design run at ss (2026-12-20 09:37, schematic, the circuit and
DCO bench deck of 7aa5a2c, off nodes started at vdd: band 15 to 79 and back to 15 at fine 16,
so that band6 turns off; the schedule of sizing/size_dco.py bandnode) the period was 1.57 ps above its
value at 29 ns one ns after the change and still falling; band6's node swung 0.23 V below vss
in the first cycles (its switch conducting) and, settled, between 0.33 and 0.94 V, band5's to
0.97 V, on a supply of 0.665 V; by vdd (1 + k / 2) 1.02 V at tt and 1.07 V at ff: 0.7 V devices
with up to 1.07 V on their drains.

Cause: a pull-up to vdd holds the off node's mean at vdd, so its swing (k vdd / 2 either side,
k = C / (C + C_node) up to 0.9) reaches 1.45 vdd; and its time constant R (C + C_node) is up to
10 ns for band6 (7.96 fF at ss), so the node, left at 0 V by its switch, needs tens of ns to
reach that mean.  While it does, the off unit's capacitance (the switch's drain junction, its
conduction at the negative peaks) moves with it, and so does the period.

Fix (circuits/dco_stage.sp): every band unit's node has a divider, Rb to vdd and Rd = 2 Rb to
vss, holding it at 2/3 vdd, whose Thevenin resistance gives a time constant of about 2.2 ns at
ss (R_th 220 k, 400 k and 800 k for band6, band5 and band4, 1 MOhm for the rest:
sizing/size_dco.py pullups) and stays 4.9 to 8.5 times the node's reactance at 4 GHz.  The same
schedule with the dividers (`sizing/size_dco.py bandnode`, runs of 2026-12-20): the period 0.60 ps above its settled value 1 ns after band6 turns
off, 0.14 ps after 4 ns, within 0.03 ps from 8 ns on (tt, band 112 to 48: 0.46, 0.08, 0.03 ps;
ff, band 96 to 32: 0.28 ps at 1 ns, settled by 4 ns).  Settled, band6's node swings between
0.17 and 0.78 V at tt, 0.16 and 0.75 V at ss, 0.18 and 0.82 V at ff, never below vss.  A band
search comparison (2 to 16 reference cycles) then sees about 5 ps of phase summed over the whole
drift at ss, a tenth of one band step's 46 ps a reference cycle, so the search and the model
need no wait for it.  Not chosen: a pull-up device gated by the code bit (its on-resistance
would hold the off capacitor at an ac ground); a lower divider level (2/3 vdd leaves the node's
lowest point 0.16 V above vss; at 1/2 vdd it would be a few tens of mV).
