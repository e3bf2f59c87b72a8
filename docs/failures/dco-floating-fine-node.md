# DCO fine unit: its floating off-state node made the unit band-dependent

What: with the switched loads as the plain series of an ideal capacitor and an NMOS switch to
vss, a fine unit was 0.124 ps of period at band 48 and 0.100 ps at band 127 (tt; runs of
sizing/size_dco.py majors and a settling run holding band 127 for 30 periods before and after
fine 0 to 32), so the fine span shrank where the band step grew, and the band overlap at the
slow end fell toward zero.  The dsm unit measured after a run of codes also showed history:
period differences of about 0.05 ps for the same code reached from different codes.

Cause: switched off, the node between capacitor and switch floats.  Coupled through the
capacitor it swings below vss, the switch then conducts a little at each negative peak and
the node pumps itself up to where the conduction just stops.  That partial conduction adds
capacitance, more so the longer the period; and after a switch opens the node needs time to
find its level.

Fix: each fine and dsm unit's switch node has a 1 MOhm pull-up to vdd (times rscale): switched
off, the node sits near vdd and never swings below vss; 1 MOhm is ten times the node's
reactance at 4 GHz, so the off capacitance stays the series value, and the node settles in
0.3 ns.  On, the resistor draws 0.7 uA.  After it the fine span was 3.46 ps at band 48 and 3.43
ps at band 127 (same settling runs).  The band bits keep the plain form: their nodes would
need 4 ns to settle through such a resistor, longer than a band-search step, and a band
switch's transient is over within the first period after the change (settling run 64 to 63),
which the bench's guard skips.

Later: the band bits got the same pull-up, with every deck starting each switch node at the
level of its first code instead of waiting for it (docs/failures/dco-band-switch-nodes.md).
