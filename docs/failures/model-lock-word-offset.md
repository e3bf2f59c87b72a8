# Model: the locked fine word 2 to 4 units below the transistor loop's

**What was seen.** Loop bench, sign-off run of 2026-12-19 on commit 2d37dfd (schematic,
noiseless): the transistor loop settled at a loaded fine-unit count (thermometer plus dsm bit,
the deck's `units` readout, mean over the last 30 reference cycles) of 18.0 / 17.1 / 24.3 at
tt / ss / ff, and the model of the same run at a word of 15.3 / 15.2 / 20.4.  The model's DCO
period is anchored at the lock code the block runs found, (band 48, fine 15), (15, 15),
(96, 20), at 249.948 / 249.948 / 249.951 ps.  So at a given code the ring ran 0.46 / 0.52 /
0.41 ps a period faster in the loop than in the block deck (fine steps 0.170 / 0.272 /
0.104 ps).

**Measured.** The block deck (benches/asrota_bench/blocks.py dco_deck) with the sign-off run's
cells and header, the DCO core held at the loop's lock code, one difference to the loop deck at
a time; mean period from q1..q7 rising edges.  Runs build/anchor/<corner>/ of 2026-12-20 01:45 to
02:10 UTC, schematic, one thread each, two side by side (build/anchor/results.jsonl):

| difference from the block deck | tt (48, 18) | ss (15, 17) | ff (96, 24) |
|---|---|---|---|
| maximum time step 5 ps -> 2.5 ps (the loop's until then), period at 8 to 10 ns | -0.398 ps (-2.3 units) | -0.404 ps (-1.5) | -0.405 ps (-3.9) |
| 2.5 ps -> 1.25 ps | -0.100 ps | not run | not run |
| the loop's phdiv (ratio 3, clk_fab at 3.000 periods) for the phmux stand-in and its inverter | +0.000 ps (2.5 ps), within 0.002 ps (5 ps, 40 ns) | not run | not run |
| the loop's code drive (2 kOhm, 15 ps edges) for 1 kOhm, 20 ps, units toggling | -0.003 ps | not run | not run |
| dsm unit, then fine unit 18, toggled every 4 ns cycle: on-minus-off of each cycle's mean period (2.5 ps step) | 0.175 to 0.188 (dsm), 0.172 to 0.174 ps (fine) against the static 0.173 / 0.170 | not run | not run |
| the ring settling after its start (5 ps): period at 3 to 5.5 ns minus the settled one | +0.075 ps (settled from 28 ns) | +0.135 ps (at 35.5 ns) | +0.004 ps (flat to 28 ns) |

A toggled unit's mean effect is its static step within about 0.015 ps (0.1 unit), and the
drive and the phase divider's real loads move the period by less than 0.005 ps: neither is a
cause.

**Cause.** The time step.  The block runs ran at a maximum step of 5 ps (blocks.T_STEP) and the
transistor loop at 2.5 ps.  Trap integration lengthens the ring's period by about the square of
the step (0.40 ps from 2.5 to 5 ps, 0.10 ps from 1.25 to 2.5 ps at tt), the same 0.40 ps at all
three corners, so the anchor at 5 ps put the model's word 2.3 / 1.5 / 3.9 units low.  The
steps between codes (dt_fine, dt_dsm, dt_band: differences inside one run) move by less than
0.005 ps with the step.  From the block deck at 2.5 ps the loop's word is 17.8 at tt (18.0 with
the ring settled, 36 ns), 16.8 at ss (about 17.1 with the settling of the 5 ps long run added)
and 24.3 at ff, against 18.0, 17.1 and 24.3 in the loop.

Second, smaller: the verifying runs read the lock code's period 4 to 7 ns after the ring's
start, while the off band units' switch nodes still settle.  They come out of the start 0.02
to 0.08 V below their settled mean (the mean is near vdd; switch_node_ic's estimate assumes the
ring node's mean is vdd/2 from the first cycle) and settle through their 1 MOhm pull-ups with
about 8 ns (band6); the loop locks hundreds of ns later on the settled ring.  That read the
anchor 0.4 / 0.5 / 0.0 unit above the settled ring at tt / ss / ff (at ff band 96 leaves
only band4 and the small units off).

**Fix.**
1. The loop bench now runs at the block runs' step, 5 ps (benches/loop.py T_STEP, held equal to
   blocks.T_STEP by tests/test_loop_measure.py), a change made on the loop's side at the same
   time (the loop's own note, docs/failures/loop-time-step-anchor.md).  The other way, tried
   here first and withdrawn so that the two do not cross: the lock code's verifying runs at
   2.5 ps, about 50 s more of block runs a corner.
2. Every verifying run of find_codes holds its first code 12 ns longer before its first
   measured window (blocks.VERIFY_SETTLE_S).  Measured with it (runs
   build/anchor/<corner>/verify_settle_b*): tt (48, 15) 249.895 ps (was 249.948), ss (15, 15)
   249.853 ps (was 249.948), ff (96, 20) 249.951 ps (unchanged).  The model's word from them:
   15.62 / 15.54 / 20.47 at tt / ss / ff, against 15.68 / 15.63 / 20.40 from the settled long
   runs at 5 ps (the word at which the 5 ps loop should lock; within 0.1 unit).
   Cost: about 2360 time points more a verifying run (3931 against 1571), 68 / 63 s of one core
   for the whole run on a loaded machine; one or two verifying runs a corner.

**Since.** The transistor loop at 5 ps, mean loaded units over the last 30 cycles against the
model's word of the same run (loop/loop_trace.csv and model_trace.csv): on ab37e8f, without
the hold, 15.77 / 15.67 / 20.50 against 15.24 / 15.19 / 20.39 at tt / ss / ff; on 14d2d6e,
with it, 15.80 / 15.67 / 20.50 against 15.62 / 15.61 / 20.37 (within 0.2 unit; loop bench runs
of 2026-12-20 01:56 to 03:25, schematic; the sign-off runs on 0168605 and 0b209e2 ran the same
transistor decks).

**Not done.**  At 5 ps both the model and
the loop carry the step's lengthening of the period (about 0.5 ps against a 1.25 ps step, 0.2 %):
they agree with each other, not with a converged simulation.  Why the band nodes start low
(the ring node's mean during the start) was not looked into; a better switch_node_ic would
save the 12 ns hold.
