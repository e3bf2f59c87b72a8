# Model: lock time at twice the wire loads (failed at ff, 3.27 us at ss)

Row: lock_time, "From enable to lock, band search included, with the logic's algorithm
(model)", at most 2 us at every corner (the model bench's lock_us).  Status: met at twice the
wire loads at ss on the second attempt (0.968 us, the lock claimed sooner by the logic, below:
"Attempt 2"); attempt 1 fixed the failure at ff in the model (the DCO anchored at the measured
lock code) and left ss at 2.02 us, a cause in the logic's band search and its gain scheduling.

## What was seen

The model bench in the sign-off run with every wire load doubled (`make signoff-w2` on
d01d7a1, 2026-12-21; block runs on the schematic at each corner, the figure the model's):
lock_us 1.38 / 3.272 us / failed at tt / ss / ff, against 1.008 / 0.964 / 1.152 us in the CI run
on 01bb967 at the stated wire loads.  At ff the starts at reference phase 0 (band presets 0, 64,
127, seeds 1 and 2) end with ovf; at ss the worst start (seed 1) takes 3.272 us.

Everything below was run here on the model alone (`model.figures.lock_runs` with the logic's
twin, 2026-12-21, no ngspice), on the bench's block parameters of those 2x runs (the run
folders' block_params.json, one of them now tests/cases/model/blocks_w2_ff_0p735_0c.json) and
on the 1x tables tests/cases/blocks_<corner>.json (block runs of 2026-12-21 on adaeebc).

## Cause 1, ff (the failure): the model's band table is off by several band steps

The bench gives the model t0 from the calibration run (band 0, no fine unit loaded) and the
seven band steps from runs a few bands from the lock band (blocks.dco_steps at steps_at).  The
ring's period is not linear in its load: the steps at the lock band are larger than the mean
step from band 0, so the sum t0 + steps puts every band near the lock band too slow.  The
model's period at the lock code that the verifying runs measured:

| parameters | steps at band | lock code measured | its period measured (ps) | the model's (ps) | model minus measured | the model's lock band |
|---|---|---|---|---|---|---|
| 1x tt | 49 | 54 / 10 | 249.952 | 259.151 | +9.20 ps (3.7 band steps) | 50 |
| 1x ss | 14 | 17 / 25 | 250.139 | 258.839 | +8.70 ps (2.6) | 16 |
| 1x ff | 102 | 104 / 19 | 249.976 | 261.536 | +11.56 ps (7.0) | 97 |
| 2x tt | 43 | 48 / 23 | 249.963 | 256.288 | +6.33 ps (2.7) | 46 |
| 2x ss | 7 | 9 / 19 | 250.082 | 252.189 | +2.11 ps (0.7) | 8 |
| 2x ff | 99 | 101 / 25 | 250.019 | 259.728 | +9.71 ps (6.2) | 94 |

So the model's DCO misplaced the target at both wire loads; it is not a 2x effect (benches/loop.py
and benches/latched_start.py anchor their own model runs at the lock code, so the loop bench's
comparison does not see it).  At 2x ff it put 250 ps at the carry into bit 5,
where the model's bands 95 and 96 start 0.12 ps apart (the line-5 step 48.287 ps against
48.165 ps of lines 0 to 4: the band cells' sub-binary weights), with the target 2 to 5 fine
units from the fast end of both.  Trace of the start at band preset 0, phase 0, seed 1:
trials 64 fast (kept), 96 judged fast though the model's band 96 is slow (+17.5 ps a cycle: the
restart left the phase at -122 ps, a first run of 8 "fast" decisions, then 8 "slow" up to
SEARCH.W = 16, and 8 is not over 2 x 8), 112, 104, 100, 98, 97 slow; band 96's slow end still
slow, so band 96 at word 24; the loop slews to word 0 and pins there (cycle 164), the correction
takes band 95 at word 24 (cycle 190), whose target lies at word 4.7: the slew pins at 0 a second
time the same way, and the logic sets ovf (its rule: no second correction the same way).  The
real DCO has its lock code at band 101, fine 25, far from any carry.

**Fix (made, model):** `model.dco.anchored(p, band, units, period)` moves t0 so that the model's
period at a measured code is the measured one, every step kept, and `model.dco.at_lock_code(p)`
anchors at the lock code that block bench parameters record (source lock_code: band, fine and
the verifying run's period; parameters without one, the typed-in cases, are run as given).
`model.figures.lock_runs` and `locked_trace` (so bandwidth_mhz, transfer_td, jitter_rms_ps and
jitter_breakdown too) and the lock plot run the anchored DCO.  The bench's extraction itself
(benches/model.py) is not changed, since the committed 1x tables record its digest and would
then have to be written again by block runs (tests/test_block_tables.py); the anchor in the
model needs no new run and leaves a later anchored t0 unchanged.  Tests: the known answers of
`anchored` and `at_lock_code` (a 0.194 ps shift on a typed-in table, its sign and idempotence,
garbled records and periods failing; tests/test_model_blocks.py), the figures' runs seeing the
anchored DCO and its lock code (tests/test_model_figures.py), and the 2x ff parameters: the
start at preset 0, phase 0, seed 1 runs into ovf from band 0's t0 and locks anchored.

The model's figures before and after (model runs of 2026-12-21 on this branch, logic twin,
GAIN 3 / 4 for bandwidth and jitter as the bench; jitter an estimate from simulated noise):

| parameters | lock_us before | after | bandwidth_mhz before | after | jitter_rms_ps before | after |
|---|---|---|---|---|---|---|
| 1x tt | 1.008 | 1.008 | 14.61 | 14.89 | 1.39 | 1.34 |
| 1x ss | 0.964 | 0.984 | 7.82 | 8.26 | 2.27 | 2.25 |
| 1x ff | 1.152 | 1.256 | 20.78 | 22.20 | 1.00 | 1.01 |
| 2x tt | 1.380 | 1.444 | 7.93 | 8.34 | 1.73 | 1.71 |
| 2x ss | 3.272 | 2.020 | 4.16 | 4.82 | 3.62 | 2.86 |
| 2x ff | failed (inf, ovf) | 1.272 | 10.46 | 11.50 | 1.34 | 1.25 |

The "before" column repeats the sign-off runs' figures (1x: the CI run on 01bb967; 2x: the run on
d01d7a1).  Anchored, the loop locks in the measured lock band, so the band-scheduled gains are
those of that band: the bandwidth at 1x ff rises to 22.20 MHz, 2.8 MHz inside the
specification's 25 MHz.

How robust: the anchor moved by -3 to +3 ps in steps of 0.25 ps (the target moved across about
two band steps; worst of the 8 starts of band preset 0, the search starts at band 64 whatever
the preset): at 2x tt every worst at most 1.46 us, at 2x ff at most 1.29 us, at 1x at most
1.44 / 1.97 / 1.28 us at tt / ss / ff; at 2x ss 12 of the 25 positions over 2 us, two of them
failed.

## Cause 2, ss at twice the wire loads: the logic's comparison and its gains (not fixed)

Anchored, ss at 2x takes 1.5 to 2.3 us in most starts (worst 2.02 us), and the sweep above
fails at half the positions.  Three ways, all seen in traces:

1. **The comparison can't resolve the lock band.**  After an aligned restart the detector's
   first error is δ + div_delay - T, δ the ring's phase at the release (0 to T): up to
   div_delay.  A trial decides right only when W = 16 decisions carry the phase across zero:
   |16 ΔT| W > div_delay, ΔT > div_delay / 256.  At 2x ss that is 204 / 256 = 0.80 ps of period,
   3.9 fine units, against 170 / 256 = 0.66 ps, 2.2 units at 1x ss (div_delay up 1.20 times,
   fine step down to 0.68 times).  Trace (anchored, preset 0, phase 1 ns, seed 2): band 9, the
   lock band, 8.6 ps a cycle fast at word 16, restarted at +159 ps, every one of 16 decisions
   "slow"; band 8's slow-end check (4.6 ps a cycle fast from +24 ps: 6 slow, then 10 fast up
   to W) taken as slow (10 is not over 2 x 6), so band 8 at word 24; the loop pins at 32 (cycle 186)
   and the correction takes band 9 at word 8.  SEARCH.W written 32 did not help (2x ss 2.33 us).
2. **The correction path is slow at 2x.**  From word 8.0 in the corrected band to the lock
   word (19) the acquisition's integral ramps about 0.04 unit a cycle: lock at cycle 507,
   2.02 us.  Where the target lies high in the corrected band (anchor -1.25 ps, word 24.6) the
   ramp's phase debt (-1.8 ns) drives the word to 32 and it pins again the same way: ovf.
3. **Lock lost after lock.**  In the run before the fix (seed 1, 3.272 us) the loop locked at
   band 8, word 23 at 0.97 us, then runs of 27 to 58 equal decisions (|err| under 8 ps, the
   tracking loop's wander with the DCO's noise) left two 64-cycle lock windows with fewer than
   two changes: lol at cycle 692, lock again at 820.  Worst starts of 3.27 to 3.53 us stand at
   6 of the 25 sweep positions; those traced (+1.25, +2.50 ps) are this, and at +0.50 ps the
   lock lost was not back by the end of the run (failed).

The gains behind 2 and 3: the scheduling F = band + B0 (B0 = 39) uses the lock band to stand
for the corner's fine step.  At 1x the product F x dt_fine is 56 x 0.302 = 16.9 (ss), 93 x
0.191 = 17.8 (tt), 143 x 0.1216 = 17.4 (ff) ps: equal within 5 %.  At 2x the fine step falls
to 0.68 to 0.72 of its 1x value (the block runs' measurement) and the lock band falls (the
unloaded ring is slower at 2x, t0 1.11 to 1.14 times its 1x value, so fewer bands reach 250 ps): 48 x 0.206 = 9.9 (ss, 0.58 of 1x), 87 x 0.138 =
12.0 (tt, 0.67), 140 x 0.0856 = 12.0 (ff, 0.69).  The model's bandwidth at 2x ss is 4.82 MHz
against 8.26 MHz at 1x.  With SCHED.B0 written 73 (F = 82 at band 9, the 1x product; a model
run with that register write, not a logic change) the ss 2x sweep has 1 of 25 positions over
2 us (the ovf at -1.25 ps stays), against 8 of 25 with B0 written 39 by the same start.

Not the cause: the dead-start retry (no start of the 2x sets, as recorded or anchored, parks
the ring after its first start), the detector's offset (-0.77 to -1.54 ps at 2x against
+0.17 to +0.92 ps at 1x, nothing against a restart offset of 100 to 200 ps).

## Proposed (the logic, not changed here)

- Gains that follow the DCO's measured fine step rather than the band alone: the bring-up
  code (or a calibration step of the sequencer) measures the fine gain, e.g. from two
  comparisons at words 8 and 24 of the found band, and writes SCHED.B0 / GAIN from it; or the
  scheduling offset raised for the loaded case.  In the model, B0 = 73 at 2x ss took the sweep
  from 8 to 1 of 25 positions over 2 us; the same B0 at ff 1x would raise that corner's gain by
  24 % (F 177 against 143; its bandwidth is 22.2 MHz anchored, under the 25 MHz limit with little room), so a
  fixed B0 is not the fix: the gain must come from a measurement.
- A comparison that removes the restart's offset: take the first decision's run as the offset
  (already done) and let W grow until the phase crosses zero twice, or compare from a restart
  aligned by the divider's delay, so that the resolution is no longer div_delay / (16 W).
- After a band correction, start the corrected band at the word that continues the pinned end
  (with the band cells' 40 to 60 % overlap, near 16.0 rather than 8.0 / 24.0).  Tried in the
  model only as a quick patch of the twin's constants in a scratch run (not committed): it did
  not clear the 2x ss sweep, so it is not proposed alone.

The logic bench (benches/logic.py, its cocotb cases), the bring-up code's tests and report
(tests/test_firmware.py, firmware/report.py, through the shim) and the flow's activity run
load the committed tables through the logic bench's loader, which anchors them the same way
(`model.dco.at_lock_code` in benches/logic/logic_loop.py load_table) since d4befa6; before it
they ran the unanchored t0.  The logic bench on d4befa6 (`signoff sim signoff/asrota.toml logic`,
2026-12-22 09:06 UTC, model and logic): lock_us 1.572 us (1.568 unanchored on f56fcfe),
offrange_flag 1, unlock_flag 1, reset_unknown 0; its lock bands are the recorded lock codes'
or a neighbour (docs/logic.md, the run of 2026-12-22).  With the claim windows of attempt 2
as well (the merged tree, 2026-12-22 10:03 UTC): lock_us 1.188 us, the other three rows met.

Open: the bench's extraction (benches/model.py) should write the anchored t0 with the measured
band 0 beside it at the next `--write-case` (the tables were written again on 1588f5f, the
bench's extraction unchanged); the 2x ss lock time needed the logic change above (attempt 2,
below) and the next signoff-w2 run.

## Attempt 2: lock claimed sooner (the logic, made)

What was tried: the logic's lock detection and its first acquisition gear (docs/logic.md,
"Lock, loss of lock and the gear"; commit e7e5dc8).  One lock window (LOCKWIN, 64 cycles with
4 transitions) had claimed and lost lock and paced the gear, so lock came no sooner than two
64-cycle windows (0.51 us) after the loop settled.  A claim window of its own (LOCKCLAIM, reset
16 cycles with 3 transitions) now claims lock on two good claim windows in a row (32 cycles),
while LOCKWIN (64 / 4) keeps losing lock and pacing the gear; GAINACQ resets to KP 192, KI 255
(96 / 128 before), which pulls a start in faster, the slow ramp of cause 2 above among them
(the band-scheduled gains at the 2x fine step).  Neither the band search's comparison nor the
scheduling was changed.

The figure (model, the logic's twin): the model bench at ss with every wire load doubled on
e7e5dc8, `make build && signoff sim signoff/asrota.toml -D wires=2 model --corner
ss_0p665_100c --out build/signoff/w2-model-ss` (2026-12-22 09:32 to 09:39 UTC, 6.6 min wall,
13.9 CPU minutes, block runs on the schematic): **lock_us 0.968 us, met** (at most 2 us; lock
band 9, fine 19, as in the run on 8bf03a3), bandwidth_mhz 4.80 (4.82 there), jitter_rms_ps
2.879 (2.855 there).  Its 24 starts are now distinct (12 reference phases x seeds 1 and 2,
model.figures.lock_runs; the 24 of the run on 8bf03a3 were 8 distinct starts, the search
ignoring the band preset).

How the choice was made (model.figures.lock_runs, the 24 starts, the logic's twin with the
registers as given; 2026-12-22 on e7e5dc8's twin; the 1x block tables of tests/cases and the
2x ss block parameters of the run above): the worst lock_us in us,

| LOCKCLAIM W / M | GAINACQ KP / KI | tt 1x | ss 1x | ff 1x | ss 2x |
|---|---|---|---|---|---|
| 64 / 4 (one window, as before) | 96 / 128 | 1.264 | 1.244 | 1.268 | 2.020 |
| 16 / 2 | 96 / 128 | 0.944 | 1.052 | 0.884 | 1.636 |
| 16 / 3 | 96 / 128 | 0.944 | 1.052 | 0.884 | 1.636 |
| 16 / 2 | 192 / 255 | 0.700 | 0.744 | 0.712 | 0.968 |
| **16 / 3** | **192 / 255** | **0.700** | **0.748** | **0.712** | **0.968** |
| 16 / 3 | 128 / 192 | 0.752 | 0.796 | 0.776 | 1.196 |
| 16 / 3 | 192 / 192 | 0.700 | 0.748 | 0.712 | 1.044 |
| 16 / 3 | 128 / 255 | 0.764 | 0.796 | 0.776 | 1.088 |
| 16 / 3 | 255 / 192 | 0.748 | 0.740 | 0.788 | 0.996 |
| 16 / 3 | 255 / 255 | 0.752 | 0.748 | 0.780 | 0.904 |

The claim window alone takes 2x ss from 2.020 to 1.636 us; the wider gear does the rest.
192 / 255 is the fastest at every 1x corner and under 1 us at ss 2x; 255 / 255 is faster at
ss 2x (0.904) and slower at every 1x corner.  M = 3 costs 4 ns at ss 1x against M = 2 and keeps
a beat from being claimed (docs/logic.md).  No start of any of these runs ended in ovf.

The other corners with every wire load doubled, on the same commit, the same day (`signoff sim
signoff/asrota.toml -D wires=2 model --corner C`, tt 09:43 to 09:49 UTC, 11.8 CPU minutes, ff
09:49 to 09:55 UTC, 9.8 CPU minutes; block runs on the schematic): lock_us 0.876 us at tt
(1.444 on 8bf03a3) and 0.712 us at ff (1.272), bandwidth_mhz 8.27 / 11.92, jitter_rms_ps
1.717 / 1.238.  So lock_time with every wire load doubled is met at all three corners in these
model runs (0.876 / 0.968 / 0.712 us at tt / ss / ff); the whole sign-off with every wire load
doubled (`make signoff-w2`) was not run again.

Still as in cause 1 and cause 2: the comparison's resolution against the restart offset and
the gains scheduled by band alone are unchanged; the lock time at 2x ss now has 1.03 us of
margin in the model.

