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

Fix, first part (the candidate of 2026-12-19, adopted in commit 56f4fea for FA and in
11f24bf for FO): stage 3 has the data device on the output side and the clock device at the
bottom, and stage 2's nmos pair two fins, so the precharged node falls sooner.  Nominal after
it, in the candidate: ab at least 0.631 vdd (ss) and 0.680 (ff), tqb 0.638 and 0.707 (fc
0x3E).  The stack node now shares its charge with the output at the precharge instead of at
the edge, which is what is left of the dip.  With mismatch (seeds 1 and 2) the candidate's ab
came down to 0.547 vdd at ss (seed 2) and 0.610 at ff: 30 mV of margin at ss.

Fix, second part (commit 11f24bf): syncdiv's toggle FT and counter FC0, FC1 are static
flip-flops on c23 (their clock, at least 375 ps a cycle, leaves time for a static
flip-flop's delay), so tq, c0 and c1 hold over no dynamic node.  Two TSPC holds are left: FA's
ab (its clock is ck, at the mux rate, every output edge goes through it: a static FA's delay and
clock load would first have to be measured on the switch timing) and the retiming flop FO's
ob (on ck too, into clk_fab).  Shown with mismatch at ff (sizing/size_phdiv.py, seeds 1 and 2
with fc 0x05 and 0x3E, seed 3 with 0x3E, ff_0p735_0c, 2026-12-20 10:23 to 11:15, delvtrand
with sigma sigvt on every transistor): ab at least 0.606 vdd and ob at least 0.628 vdd inside
their high phases, periods right.

At ss and tt with mismatch (the same command with fixed seeds 1 to 3, and 4 to 10 at ss with
fc 0x3E in 12 ns records, 2026-12-20 14:55 to 15:31; docs/phdiv.md, switch timing and TSPC
holds): no false edge at any seed, the next stage's output (c23, clk_fab) at most 0.093 vdd;
ab at least 0.541 vdd (ss, seed 2), 27 to 43 mV above the c23 inverter's switching threshold
(the highest of 20 mismatch draws and the nominal one); ob at least 0.573 vdd at seeds 1 to 3
(ss), but 0.523 vdd at ss with seed 5: 10 mV above the clk_fab nor's nominal threshold and 10
mV below the highest of its 20 draws.  The dip is stage 3's race at the clock edge (about
10 ps after ck rises, before the precharged stage-2 node has fallen).  Still open: the DC
margin of ob (and, less, of ab) at ss; proposed, not measured: a one-fin half keeper on each
held node (on ob a pmos gated by clk_fab, on ab one gated by c23), or stage 3's clock device
on a delayed ck; either must be measured on the switch timing, the holds and the code load at
the three corners before it goes in.  Not run: more than ten seeds; not built: a static FA.
