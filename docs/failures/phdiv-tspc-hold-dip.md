# phdiv: TSPC nodes dip while they hold a high level

What was seen: in the hand-over design runs (sizing/size_phdiv.py, 2026-12-19, schematic,
phdiv alone) the divide-by-2/3's FA output ab, a dynamic TSPC stage-3 node, came down to 0.535
vdd at ss_0p665_100c (0.557 at tt, 0.592 at ff) within 60 ps of a ck edge through which it
held high (fc 0x0E, divide by 3).  ab drives c23, the output divider's clock, through an
inverter, so a dip past one half is a false c23 edge.  FT's tqb in syncdiv (holding high
through c23 edges for Nsync of 4 and more) has the same structure.

Cause: stage 3 had its clock device on the output side and the stage-2-driven device below
it.  While the clock was low, the node between them was discharged; at the clock edge it
shared charge with the held output, and the output also conducted to ground until the
precharged stage-2 node fell, which took as long as the output's own fall would.

Fix (circuits/div23.sp, circuits/syncdiv.sp, in FA, FT, the counter FC0, FC1 and the retiming
flop FO): stage 3 has the data device on the output side and the clock device at the bottom,
and stage 2's nmos pair two fins, so the precharged node falls sooner.  Nominal after it: ab
at least 0.631 vdd (ss) and 0.680 (ff), tqb 0.638 and 0.707 (fc 0x3E).  The stack node now
shares its charge with the output at the precharge instead of at the edge, which is what is
left of the dip.

Still open: with mismatch (seeds 1 and 2) ab came down to 0.547 vdd at ss (seed 2) and 0.610
at ff; no false c23 edge came of it, but 30 mV is no margin.  Next: a static FA (its clock
is ck, which every output edge goes through, so a static flip-flop's delay and clock load
have to be measured on the switch timing first), or a weak keeper on ab switched off while
stage 3 pulls down.
