# phdiv: FO's held ob came within 10 mV of clk_fab's nor threshold at ss

What was seen: in the TSPC-hold design runs of docs/phdiv.md (sizing/size_phdiv.py, fc 0x3E,
ss_0p665_100c, mismatch seeds 1 to 10, 2026-12-20) FO's dynamic stage-3 node ob, which holds
high through the ck edges of each clk_fab low phase, dipped to 0.523 vdd at seed 5: 10 mV above
the nor's nominal DC threshold (0.508 vdd) and 10 mV below the highest of 20 mismatch copies
of it.  No false edge came, but the DC margin was gone.

Cause: at each ck rising edge stage 3's clocked pull-down opens while the precharged stage-2
node has not yet fallen, so ob conducts to ground for about 10 ps; nothing restores it
afterwards but stage 3's pmos, and the node holds its level on charge alone between
evaluations.

Fix (2026-12-21): a half keeper on ob, two pmos rvt of one fin at 40 nm in series from vdd,
gated by clk_fab (low exactly while ob is held high and rsyncb is low), placed after every
older device of syncdiv so the seeds draw the same offsets.  The same runs, seeds 1 to 10 at
ss: ob at least 0.839 vdd (seed 7; seed 5 0.851), clk_fab at most 0.064 vdd in the held
windows; 220 mV above the nominal threshold.  Cost: ob's fall 14.8 ps slower and clk_fab's
rise 19.1 ps later at ss (seed 5), the same for every edge.  Figures and runs: docs/phdiv.md,
TSPC holds (half keeper on ob).
