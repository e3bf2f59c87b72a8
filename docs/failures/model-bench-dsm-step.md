# Model bench: the dsm unit's period step read 1.2 to 5.7 times a fine unit's

**What was seen.** The DCO bench's runs of 2026-12-18 (schematic, docs/dco.md) print kdsm
-2.31, -5.06 and -6.87 MHz against kfine -1.89, -3.00 and -1.21 MHz (tt, ss, ff): the dsm unit
reads 1.2 to 5.7 times a fine unit, though both are the same 0.1026 fF capacitor with the same
nfin-1 switch, 1 MOhm pull-up and wire load (circuits/dco_stage.sp).

**Is the dsm unit's node different?** No.  The dsm unit (Cdp, Ndp, Rb_mdp) sits on stage 0's
outp, ring node p0, which also carries fine units 0, 8, 16 and 24 (stage 0's fp0..fp3;
circuits/dco_ring.sp), with the same capacitor, switch, pull-up and wire load; stages 1 to 3
tie their dsm input to vss, and every outn carries an off dummy of it.  Measured with long
holds, the dsm unit and fine unit 16 (the same node) give the same step:

| run (schematic before the band units' pull-ups, 2026-12-19, benches/asrota_bench/blocks.py decks) | dsm on | fine 16 -> 17 (unit 16, p0) | dsm on again |
|---|---|---|---|
| tt_0p70_25c, band 47, fine 16, 3 ns a code, 5 ps step | 0.123 ps | 0.116 ps | 0.116 ps |
| the same with a 2.5 ps step | 0.122 ps | 0.117 ps | 0.118 ps |
| ff_0p735_0c, band 95, fine 12, 3 ns a code, 5 ps step (fine 12 -> 13: unit 12 on p4) | 0.078 ps | 0.077 ps | 0.077 ps |

Each step is the code's period (q1..q7, last 2.4 ns of its 3 ns hold) minus the mean of the
periods held either side of it.  The first dsm step after the start reads 5 % high: the
switched loads are still settling from the start (below).  In the model bench's own steps run on
that circuit (tt_0p70_25c, band 47, fine 18, run blocks_steps2): fine 18 -> 19 (unit 18, on p2)
0.1182 ps, fine 17 -> 18 (unit 17, on p1) 0.1186 ps, dsm 0.1168 ps.  With the present circuit
(0.129 fF units, pull-ups on every switch node; block runs of tests/cases/blocks_<corner>.json,
2026-12-19), mean fine step / dsm step: tt 0.1701 / 0.1729 ps, ss 0.2722 / 0.2693 ps,
ff 0.1038 / 0.1102 ps (each step from 3-period windows; at ff one period scatters by about
0.05 ps, which is the 6 % there).

**Cause: the DCO bench's measurement is too short to resolve one unit.**  Its kdsm is one
step of one run: the period of (lock band, 16, dsm 0) then of (lock band, 16, dsm 1), each
from a window of 1.25 periods after a guard of 1.1 periods, read on all eight bus phases.
Three things weigh against a 0.08 to 0.12 ps step there:
1. q0's edges move with div16's state: its clock input's load changes with the divider's
   count, so q0's period spreads 0.12 ps rms with a pattern of 16 periods, against 0.01 ps on
   q1..q7 (tt, band 47).  Applied to the same waveforms at fixed codes, the bench's estimator
   (1.25 periods, eight phases) scatters by 0.029 to 0.037 ps rms (0.13 to 0.16 ps peak to peak)
   from one window to the next; without q0 by 0.004 to 0.015 ps.  A step from two such windows
   carries about 0.05 ps rms, half a unit at tt and two thirds of one at ff.
2. The dsm pair is the first two codes of the run, about 7 periods after the ring starts:
   the switched loads' nodes start from 0 V (the transient starts with uic) and the period
   still rises by 0.01 to 0.02 ps a period there (tt: 249.60, 249.71, 249.76, 249.79, 249.80,
   249.81 ps over the first periods).
3. kfine is a fit over 33 codes and so averages these errors away; kdsm does not.

**Fix (in the model bench, benches/asrota_bench/blocks.py dco_steps).** Periods from q1..q7
only, a least-squares slope over 3 to 4 periods a window, every variant held between two
base windows so that a linear drift cancels (sandwich_steps), the fine and dsm variants first
and the band lines after them (a band line switched off leaves its switch node floating: after
band6 the base period moved 0.15 ps and drifted for nanoseconds, run blocks_steps at band 45).
The DCO bench (benches/dco.py) is not changed here; its own note is
docs/failures/dco-dsm-step.md, which still reads q0 in its eight-phase windows.
