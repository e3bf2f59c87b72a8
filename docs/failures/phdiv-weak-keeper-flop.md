# phdiv: static flip-flops with always-on weak feedback lost their data

What failed: the first cut of the new static flip-flops (the reset synchronizer of div23 and
the fc synchronizer of syncdiv) held each latch with a weak feedback inverter (rvt, one fin,
l = 40n) that was always on.  In a design run at tt_0p70_25c (phdiv on the bench-only phase
source of sizing/size_phdiv.py, fc 0x05, 2026-12-19) the reset synchronizer never released:
FR1's output rose at the first c23 edge and fell again at the next falling one, so FR2 never
saw a steady high and clk_fab never started.

Cause: FR1's output is a NOR (two one-fin slvt pmos in series, about 22 uA) and it is FR2's D.
When c23 fell, FR2's master transmission gate opened onto a latch node whose weak keeper
(an rvt nmos at l = 40n, 28 uA per fin in sizing/tables/devices.csv) still held the old low
level: the keeper was stronger than the series pull-up that had to overwrite it, and pulled
FR1's output down through the gate.

Fix: every latch of those flip-flops holds through a clocked (tristate) feedback inverter that
is off while the latch is written, so no write depends on a ratio (circuits/div23.sp,
circuits/syncdiv.sp; 20 devices a flip-flop instead of 16).  With it the same run released the
reset at the second c23 edge, started clk_fab and took fc as designed.
