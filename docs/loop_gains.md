# Loop gains

## Gain scheduling by band

The DCO's fine unit is a fixed capacitance, and the ring's total load grows linearly with the
band code, C_total = C0 (B0 + band) in units of one band step.  At the lock point (4.0 GHz at
every corner) the period step of one fine unit is T dC / C_total, so the fine step in
frequency scales as 1 / (B0 + band).  The DCO bench's fine gains at the lock point, -3.00 MHz
at band 15 (slow corner), -1.89 MHz at band 47 (typical) and -1.21 MHz at band 95 (fast), DCO
bench runs of 2026-12-18 (schematic), fit B0 = 39: (B0 + band) kfine = 162, 163 and 162 MHz.
The logic therefore scales both gains by the band it runs at (rtl/asrota_ctrl.sv,
rtl/pi_filter.sv; the register map's GAIN, GAINACQ and SCHED):

    F      = band + B0              (SCHED.B0, reset 39; SCHED.off = 1 gives F = 2^S = 128)
    kp_eff = KP F / 2^S             in 1/16 fine unit, S = 7: kick = (KP F) >> 3 in 1/256 unit
    ki_eff = KI F / 2^S             in 1/256 fine unit:       step = (KI F) >> 7

so that the kick's frequency step kp_eff kfine = KP F kfine / 2^S is the same at every corner.
S = 7 with KP = 24 (GAIN's reset before 2026-12-20; then KP 5, KI 4, the tracking gains of the
transistor loop bench; KP 3, KI 4 since the DCO's band cells, next section) gives 24 x 86 / 128 = 16.1 sixteenths, 1.008 fine units, at band
47 (258 word LSBs), 0.63 units at band 15 and 1.57 units at band 95: 1.9 MHz of DCO frequency a
kick at all three.  KI = 32 gives 21/256 unit a cycle at band 47.  The acquisition gains
(GAINACQ, reset then KP = 96, KI = 128, four times those; reset now KP 192, KI 255: docs/logic.md,
"Lock, loss of lock and the gear") run until the first claim of lock; from it the gear halves
them at every second change of the detector's decision down to the tracking gains
(max(GAIN, GAINACQ >> g), g = 1 at the claim and one more at every second change, up to 7),
and does not return to them before a new start (one-way gear shifting, the cited
dissertation, Section 4.1.5.1; the stages: docs/failures/loop-gear-shift-bias.md); the lock
flag rises at the gear's end (the register map, "Lock detection").  The resets of then
(GAIN 24 / 32, GAINACQ 96 / 128) were chosen on the logic's twin of that day (the flag at the
lock, one lock window) in the model's loop
(model/loop.py) with block parameters typed in from the DCO bench's figures at the three
corners (kband -43, -59.4 and -32.6 MHz a band, kfine -1.89, -3.00 and -1.21 MHz a unit at
bands 47, 15 and 95, binary band weights), twelve fixed seeds each: among tracking/acquisition
pairs (KP, KI) = (24, 24)/(96, 96), (24, 48)/(96, 192), (24, 48)/(128, 192), (24, 24)/(128, 192),
(24, 48)/(96, 96) and (24, 32)/(96, 128), the last locked in at most 276 cycles (1.1 us, band
search included) with no loss of lock after the first lock; the faster ones lost lock after
the gear shift in one to three of the runs.  A model run, not transistors.

## Tracking gains for the band-cell DCO

The DCO's band units built of cells (the DCO band cells study; header of the DCO stage) have a
somewhat larger fine unit and a quieter ring.  The fine gains at the lock point at 1x wire
loads, -3.06 MHz a unit at band 54 (typical), -4.89 MHz at band 18 (slow) and -2.02 MHz at
band 104 (fast) (DCO bench runs of 2026-12-20, schematic), give (B0 + band) kfine = 285, 279
and 289 MHz with B0 = 39, against 236, 232 and 230 MHz with the previous cell in the loop
bench's block runs of the CI run on 5116867 (-2.71 / -4.30 / -1.71 MHz at bands 48 / 15 /
96): 1.21 times.  (The 162 MHz of the section above is the DCO bench of 2026-12-18, before the
dithered half unit and the switch-node dividers.)  B0 still fits, so the scheduling holds the
kick's frequency step over the corners.  The model's bandwidth linearises the detector's gain
at the simulated jitter, and the stronger ring is quieter (jitter_rms at ss 1.68 ps against
2.92 with the previous cell, both at KP 5): that gain rose about 1.7 times.  Together, at the
old tracking gains (KP 5, KI 4), the model's bandwidth about doubled and rose over the
specification's 25 MHz: 34.2 / 20.3 / 44.8 MHz at tt / ss / ff (16.1 / 8.7 / 22.4 with the
previous cell; model bench runs of 2026-12-20 21:27 to 22:10 on main, `signoff sim
signoff/asrota.toml model --corner C`, block parameters from the schematic; lock 1.008 / 0.964
/ 1.152 us, jitter_rms 1.20 / 1.68 / 0.92 ps).

GAIN resets to KP 3, KI 4; GAINACQ to KP 192, KI 255 (chosen on the model's lock runs:
docs/logic.md, "Lock, loss of lock and the gear"); SCHED to B0 39.
KP 3 brings the bandwidth back near its figures with the previous cell and under 25 MHz at
every corner: at band 54 (F = 93) the kick is (3 x 93) >> 3 = 34/256 unit, 0.41 MHz at -3.06
MHz a unit, against (5 x 87) >> 3 = 54/256 unit, 0.57 MHz at -2.71 MHz a unit, with the
previous cell at KP 5 at band 48.  KI
stays 4: the integral step is (KI F) >> 7 whole LSBs, and at ss (F = 55) a KI below 3 gives a
step of 0 (KI 1 and 2 read as "not a locking loop" there); KI 4 is 1 LSB at ss, 2 at tt, 4 at
ff, as before.  With GAINACQ's reset the gear's sixth stage, (192 >> 6, 255 >> 6) = (3, 3)
held at GAIN's (3, 4), is GAIN itself: the gear ends on GAIN at its fifth step after the claim,
the fifth second change of the decision (19 to 56 cycles after the claim in the model's lock
runs and preset starts; the twin of 74bf4fa, the block tables of tests/cases, 2026-12-24).

Chosen on the model (model.figures bandwidth_mhz, jitter_rms_ps and lock_us with the block
parameters those three runs saved, GAIN written as below; build-time sweeps of 2026-12-20
22:12 to 22:16, not committed; model, not transistors):

| KP, KI | bandwidth tt / ss / ff (MHz) | jitter_rms tt / ss / ff (ps) |
|---|---|---|
| 5, 4 (the earlier reset) | 34.2 / 20.3 / 44.8 | 1.20 / 1.68 / 0.92 |
| 4, 3 | 23.2 / - / 34.3 | - |
| 4, 2 | 23.4 / - / 34.9 | - |
| 3, 8 | 14.0 / 8.9 / 20.3 | - |
| 3, 6 | 14.8 / 9.5 / 20.8 | - / 2.43 / - |
| 3, 5 | 15.4 / 9.5 / 21.2 | 1.44 / 2.43 / 1.03 |
| 3, 4 (the reset) | 14.7 / 8.5 / 21.1 | 1.38 / 2.23 / 1.00 |
| 3, 3 | 14.7 / 8.5 / 21.2 | - |
| 3, 2 | 14.5 / 4.9 / 21.8 | - |
| 2, 6 | 9.9 / 6.0 / 12.0 | - / 3.75 / - |
| 2, 5 | 8.6 / 6.0 / 12.0 | - / 3.75 / - |
| 2, 4 | 8.4 / 4.9 / 11.9 | - |
| 2, 3 | 8.4 / 4.9 / 11.4 | - |

(- : not run.)  KP 4 leaves ff over 25 MHz; KP 2 would put ff near 12 MHz but drops ss to 5 to
6 MHz, where the DCO's own noise is less suppressed and jitter_rms at ss (3.75 ps) goes over the
specification's stretch of 3.5 ps.  KP 3 with KI 4 has the lowest ss jitter of the KP 3 rows
and keeps 3.9 MHz (16 %) under the limit at ff; no integer KP lies between 2 and 3 (a finer
kick would need a wider scheduling shift in the logic, not made).  jitter_rms at ss rises from
1.68 to 2.23 ps (the earlier loop's 20 MHz bandwidth at ss suppressed more of the DCO's noise)
and stays under the previous cell's 2.82 ps at KP 5 (tests/cases, 2026-12-19).  lock_us, which
runs the logic's own start at the reset registers (band search, acquisition gains, the gear),
was unchanged at 1.008 / 0.964 / 1.152 us on the logic of that day (GAINACQ 96 / 128, the flag
at the lock, which came in the acquisition stages); on this logic, whose flag waits for the
gear to reach GAIN, it is 0.816 / 0.772 / 0.908 us (the model with the twin of 74bf4fa, the
block tables of tests/cases, 2026-12-24).  The model's noiseless runs of the transistor loop
bench's start and step on the logic of 2026-12-20 (fine preset -3 and +3 units off the lock
code, start errors 0, 30 and 60 ps, 400 cycles) held
the flag from cycle 100 to 400 at tt and ff from all 12 starts at KP 3 as at KP 5; at ss the
model bench's lock code is band 16 at fine 32 (its slow end, 4.019 GHz), and those starts did
not lock at either gain.

The model bench at these resets (`signoff sim signoff/asrota.toml model --corner C` at the
three corners, 2026-12-20 22:14 to 22:30, on the logic of that day; its own block runs,
parameters from the schematic, the figures the model's): lock_us 1.008 / 0.964 / 1.152 us,
bandwidth_mhz 14.72 / 8.47 / 21.09 MHz, jitter_rms_ps 1.375 / 2.232 / 1.002 ps at tt / ss / ff,
every row met (lock_time, loop_bandwidth, jitter_rms and its stretch).  The logic bench
(`signoff sim signoff/asrota.toml logic`, 22:19, RTL around the model) with the block tables
of tests/cases as they stood (the previous DCO cell's, written 2026-12-20 14:57) missed
logic_lock, 3.196 us at ss against 2 (the smaller kick with the previous cell's smaller fine
unit); the same bench run as a design run with the band-cell DCO's parameters from the model
bench runs above (`python3 benches/logic.py --tables DIR`) gave lock_us 1.272 us, the offrange,
unlock and reset rows met.  With tests/cases rewritten for the band-cell DCO
(`python3 benches/model.py --write-case`, 2026-12-20 22:23 to 22:44) the logic bench
(`signoff sim signoff/asrota.toml logic`, 22:45) gave lock_us 1.272 us (worst: ff, band preset
0, reference phase 1.3 ns; tt 1.008, ss 0.940), offrange_flag 1, unlock_flag 1,
reset_unknown 0: the four rows met (model and logic, no transistor figure).  No transistor
loop run had been made at these gains then; since, the loop bench runs of 2026-12-20 22:47 to
23:43 UTC and the CI runs on 2535326 and 01bb967 ran at them (docs/loop.md, Results: in the run
on 01bb967 the transistor loop locked at every corner with a deterministic jitter of 4.10 /
5.52 / 1.90 ps, noiseless, schematic).

## The behavioural loop

The table below was generated on 2026-12-19 with the logic of dbca3e3 (one lock window, the
flag at the lock, the harness's acquisition gains until it, no reset synchroniser): its lock-flag
column is not this logic's.  `python3 benches/behav/run_behav.py` does not run on the present
RTL (2026-12-24 09:40 UTC on 74bf4fa: `behav: failed: fewer than two edges: no time-interval
error`, the harness's DCO giving no edge).

Generated by `python3 benches/behav/run_behav.py --doc docs/loop_gains.md` (make behav-doc);
do not edit by hand below this line.  These figures come from the behavioural loop: the real
RTL (asrota_ctrl) under Verilator closed around an ideal DCO (period T0 + (units loaded - u0) *
dT, T0 = 250 ps), an ideal divide-by-16 and an ideal sampling bang-bang detector.  It is a model
and noiseless: the jitter here is the loop's deterministic limit cycle (including the
delta-sigma dither), never random jitter, and no figure here is from transistors.  The ideal
DCO has one fine step dT at every band, so the loop runs with the scheduling off (SCHED.off = 1)
and KP, KI below are in the unscheduled units (1/16 and 1/256 fine unit).

Start: the preset start (CTRL.preset, no band search), FINE preset 16.30 units, lock point
u0 = 19.30 units (3 fine units off lock); the divider is released while the DCO is parked
(div_rstb one falling reference edge before en_dco) and counts from the DCO's first edge, which
the harness places so that the first feedback edge is 40 ps late; 1000 reference cycles (4 us).
TIE: the 4 GHz output's rising edges over the last 16 reference cycles against an ideal 4.000
GHz clock with fitted phase.  Lock flag: from the falling edge that writes CTRL.enable, lock
window W = 16, M = 4.  Settled: from the same edge to the last reference edge where the
detector's input time error exceeds 10 ps.  KP and KI below are the tracking gains (GAIN); until
the first lock the logic runs at the acquisition gains GAINACQ, which the harness sets to four
times each (at most 255).  Runs made while choosing that gear (dT 0.08, 0.12 and 0.16 ps; KP 16,
KI 32; starts of +-20 to +-80 ps and +-3 to +-5 units; lock window W = 8, M = 3) gave, for the
largest lock-flag time over those starts: four times KP and KI 45 to 53 cycles, twice KP and KI
85 to 101, twice KP with four times KI 85 to 125; twice KP with eight times KI did not lock.

| dT (ps/unit) | KP (1/16 unit) | KI (1/256 unit) | TIE p-p, last 16 ref cycles (ps) | detector error p-p, last 32 (ps) | lock flag (ns) | settled to +-10 ps (ns) | locked at end |
|---|---|---|---|---|---|---|---|
| 0.05 | 8 | 8 | 1.91 | 1.53 | 340 | 188 | 1 |
| 0.05 | 8 | 16 | 1.93 | 1.53 | 276 | 144 | 1 |
| 0.05 | 8 | 32 | 1.68 | 1.29 | 340 | 196 | 1 |
| 0.05 | 16 | 8 | 2.24 | 1.34 | 212 | 40 | 1 |
| 0.05 | 16 | 16 | 2.13 | 1.75 | 212 | 76 | 1 |
| 0.05 | 16 | 32 | 2.08 | 1.21 | 212 | 40 | 1 |
| 0.05 | 32 | 8 | 3.85 | 2.11 | 148 | 124 | 1 |
| 0.05 | 32 | 16 | 3.68 | 2.08 | 212 | 76 | 1 |
| 0.05 | 32 | 32 | 3.68 | 2.08 | 148 | 52 | 1 |
| 0.1 | 8 | 8 | 3.52 | 2.76 | 276 | 132 | 1 |
| 0.1 | 8 | 16 | 3.37 | 2.74 | 276 | 104 | 1 |
| 0.1 | 8 | 32 | 2.24 | 2.25 | 212 | 92 | 1 |
| 0.1 | 16 | 8 | 4.45 | 2.56 | 148 | 292 | 1 |
| 0.1 | 16 | 16 | 3.83 | 2.43 | 148 | 32 | 1 |
| 0.1 | 16 | 32 | 3.83 | 2.56 | 148 | 32 | 1 |
| 0.1 | 32 | 8 | 7.36 | 4.17 | 148 | 152 | 1 |
| 0.1 | 32 | 16 | 7.36 | 4.25 | 148 | 144 | 1 |
| 0.1 | 32 | 32 | 7.36 | 4.05 | 148 | 164 | 1 |
| 0.15 | 8 | 8 | 5.03 | 4.53 | 276 | 132 | 1 |
| 0.15 | 8 | 16 | 5.29 | 4.53 | 212 | 100 | 1 |
| 0.15 | 8 | 32 | 5.06 | 3.88 | 212 | 84 | 1 |
| 0.15 | 16 | 8 | 6.74 | 3.85 | 148 | 204 | 1 |
| 0.15 | 16 | 16 | 6.24 | 3.85 | 148 | 100 | 1 |
| 0.15 | 16 | 32 | 6.24 | 3.64 | 148 | 108 | 1 |
| 0.15 | 32 | 8 | 11.04 | 5.96 | 148 | 228 | 1 |
| 0.15 | 32 | 16 | 11.04 | 6.25 | 148 | 148 | 1 |
| 0.15 | 32 | 32 | 11.04 | 9.52 | 148 | 172 | 1 |
| 0.2 | 8 | 8 | 6.70 | 5.46 | 276 | 124 | 1 |
| 0.2 | 8 | 16 | 7.05 | 6.03 | 212 | 88 | 1 |
| 0.2 | 8 | 32 | 7.01 | 5.49 | 212 | 84 | 1 |
| 0.2 | 16 | 8 | 8.99 | 5.24 | 148 | 240 | 1 |
| 0.2 | 16 | 16 | 9.89 | 7.25 | 148 | 152 | 1 |
| 0.2 | 16 | 32 | 8.99 | 5.13 | 148 | 92 | 1 |
| 0.2 | 32 | 8 | 19.57 | 14.19 | 148 | 372 | 1 |
| 0.2 | 32 | 16 | 14.02 | 13.44 | 148 | 148 | 1 |
| 0.2 | 32 | 32 | 14.73 | 8.17 | 148 | 156 | 1 |

Rows within the specification's 8 ps (TIE p-p, a transistor row; here the model's noiseless figure) and locked at the end: 27 of 36.

At the default gains (KP = 16, one fine unit; KI = 16, 1/16 unit): TIE p-p 2.13 ps at dT = 0.05 ps, 3.83 ps at dT = 0.1 ps, 6.24 ps at dT = 0.15 ps, 9.89 ps at dT = 0.2 ps; lock flag 212 ns, 148 ns, 148 ns, 148 ns.

KP = 32 gives the largest limit cycle: up to 19.57 ps (dT = 0.2 ps, KI = 8).  KP = 8 halves the proportional kick but locks slowest.

The defaults keep the TIE within 8 ps for dT up to 0.15 ps per fine unit (the fine-step target is 0.1 ps) and raise the lock flag within 212 ns of enable from a preset start (no band search: the lock time with the search is the model's and the logic bench's).
