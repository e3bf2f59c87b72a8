# Asrota closed loop on transistors

The bench `loop` of signoff/asrota.toml (`python3 benches/model.py --loop`, which calls
benches/loop.py run_with_model) closes Asrota's whole loop on transistors: refbuf, bbpd, the
DCO core (four dco_stage cells, eight phbuf), div16, the phase divider phdiv with its four
leaves, and the two outbufs, with the logic (rtl/asrota_ctrl.sv) co-simulated under
ngspice's d_cosim from its Verilator model.  Schematic level with estimated wire loads;
noiseless, so every jitter figure here is deterministic, never random jitter.  Run with
`signoff sim signoff/asrota.toml loop --corner CORNER`, or `make loop`.

## What the run does

- First the model bench's block runs at the corner (benches/asrota_bench/blocks.py, about 5
  minutes), without its noise runs (the model runs of this bench are noiseless): the band and
  fine code nearest 4.0 GHz with the DCO loaded as in the loop, the periods of that code and
  its neighbours (the verifying runs), the band, fine and dsm steps, the detector's flip
  points in the loop's own drive (refbuf on ref, the real div16 on fb and fbb, docs/bbpd.md),
  div16's delay.  Benches share no results: the loop finds its own codes.
- The start (since the fourth attempt at model_agreement, docs/failures/loop-model-agreement.md):
  the lock code's band and the fine preset whose mean period is 250.000 ps, its fraction
  included (asrota_bench.loop_measure.preset_word: between two measured codes the word's
  fraction is dithered in half units, so the mean period is piecewise linear through the
  code with the dsm unit on), at the loop's tracking gains from the filter's first update
  (GAINACQ written equal to GAIN, KP 3 / KI 4: the filter runs at max(GAIN, GAINACQ >> stage),
  so there is no gear), and with a phase error of START_ERROR = +20 ps at the first
  comparison (feedback late).  That start is the 20 ps reference phase step of
  model_agreement.  The model (model/, anchored at the measured lock code's period) predicts
  the first comparison's error with the reference unshifted and over 24 phases of the ring
  (benches/loop.py aim_start); from cycle 6 on the reference is shifted so that the model's
  error is START_ERROR less START_BIAS, the amount by which the transistors' first error has
  come out later than the model's in every loop run so far (+31.8 / +32.5 / +19.1 ps at tt /
  ss / ff, from the CI run on 493699f, the first with the DCO started as the block runs start
  it; +21.5 / +25.8 / +19.7 ps before, from the CI runs on ba8b560 and 2535326, aimed at +30
  ps, which gave +49.6 to +55.9 ps; a cause not found, named in the failure note; a figure of
  the closed loop, used only to aim the reference shift).  After the preset start's divider restart the
  first feedback edge comes eight DCO edges after the release plus div16's delay d, so the
  start error can only lie in (d - T_dco, d], and +20 ps is in reach at every corner: the aim
  kept START_MARGIN (60 ps) inside the range that aim_start finds over its 24 ring phases needs
  d of at least 58.7 / 59.4 / 72.0 ps at ss / tt / ff for the worst phase of that grid, and
  stays at START_ERROR less START_BIAS while d is at most 167.9 / 168.6 / 181.1 ps (model;
  "div16: the TSPC divide-by-16", section "Delay").
- The supply is at vdd from t = 0 and the transient (uic) starts the DCO as the block runs
  that the model's parameters come from start it: the ring and phase bus parked by .ic, every
  switch node at its settled level at the preset's codes (blocks.switch_node_ic), every other
  node at 0 (docs/failures/loop-operating-point.md).  From all nodes at 0 with a 1 ns supply
  ramp, as before, the ring ran 0.02 to 0.03 ps a period fast for its first 100 to 200 ns at ff
  (docs/failures/model-agreement-ff-cut-f.md).  rst_n rises at 2.5 ns plus two reference cycles (10.5 ns); the logic's reset synchroniser holds it in reset for two more falling edges, so its cycle 0 is the third falling edge after that (benches/loop.py, SYNC_EDGES; the reference has PRE = 4 cycles before cycle 0).
- The reference is a 250 MHz PWL source with 30 ps edges through 1 kOhm (times rscale) into
  refbuf.  Each logic output reaches its analog node through a dac_bridge with 15 ps edges and
  2 kOhm (times rscale); each logic input carries a 0.5 fF pin load.
- Register writes, one a reference cycle (benches/loop.py register_writes): BAND and FINE,
  CTRL.enable with CTRL.preset (no band search) on cycle 2, GAINACQ = GAIN, LOCKCLAIM (4 cycles,
  1 transition) and LOCKWIN (10 cycles, M 2: lock lost on two windows of 10 cycles without a
  transition, and a dead ring restarted after 10 edges without feedback) before the loop
  closes at cycle 8; then ratio 24 (fc 0x38) at the 24th falling edge after the lock flag
  rose, a write timed from the flag by the co-simulation wrapper
  (benches/cosim/asrota_cosim.sv, cycle field 0x8000 + 24).  The sequencer releases the
  dividers while the ring is parked, starts the ring one edge later, restarts the dividers
  with the ring running two edges after that and closes the loop at the release.
- The run's length: ngspice stops the transient 34 reference cycles after the lock flag rose
  (`stop when` on a readout node, lock_age, that counts the flag's time high and restarts when
  it falls), so that the last 32 cycles, which the lock rows judge, and the last 16, the
  jitter window with the ratio change in it, lie after the claim; a run whose flag never rises
  stops at 140 cycles.  In the model this start claims lock at cycles 64 to 76 (noiseless, the
  block tables of tests/cases), so the runs are 98 to 110 cycles against the 88 of the runs
  before; the claim cannot come much sooner, because the 20 ps step at the tracking gains is
  taken up in about 26 cycles, during which the integral gathers, and the loop then
  undershoots by 2 to 4 ps for another 25 to 30 cycles with no decision change before its
  limit cycle starts.
- Trap integration, time step at most 5 ps, the block runs' step, so that the model's anchor
  and the loop share the step's numerical lengthening of the period (benches/step_check.py;
  docs/failures/loop-time-step-anchor.md).  Parallel transistor instances are merged for this
  nominal run (exact for BSIM-CMG: spice.merge_parallel).
- The model then runs the same start: the same writes (the ratio write left out: it has no
  phase divider), the same phase error at the first comparison (start_phase_for on the
  transistors' measured first error) and the same frequency error of the preset against the
  lock word.  For that last the model is placed at the word the transistor loop settles on
  (model.dco.at_word at settled_word_units: t0 moved by some tens of fs, every step kept),
  because the block runs give the lock word only to about a tenth of a unit (the dithered
  unit's mean effect toggling against its static step, docs/failures/model-lock-word-offset.md)
  and a tenth of a unit is half the tracking kick's phase a cycle; the model on the block runs'
  anchor alone is printed beside it (settle_model_block_ns), as is the offset between the two
  words (model_word_offset_units).  Noiseless, as many cycles as the transistors'.
  Both traces give the take-up of the step (asrota_bench.loop_measure.take_up_ns): the time
  from the first comparison to the point at which the error, averaged over the limit cycle's
  period (each run's own, from its decisions over the last 32 cycles), has taken up 90 % of
  the step towards its mean over the last 32 cycles.  settle_error_pct is the model's
  against the transistors', a share of the transistors'.  Beside it the model alone runs 16
  starts spread across one tracking kick's phase (0.40 ps) about the transistors' start and
  prints the range of its take-up (settle_model_min_ns, _max_ns, the half-range as
  settle_model_spread_pct) and of its det_jitter in the same window (jitter_model_*); these
  are the model's, noiseless, never the transistors'.
- The run from the resets (the configuration's row det_jitter_resets, 8 ps, the limit of
  det_jitter): beside the step run, in a run folder of its own (loop_resets) and an ngspice run
  of its own, the same deck, DCO start and reference shift, but the writes of a user's preset
  start at the IP's resets (benches/loop.py register_writes_resets): BAND (the lock code's
  band) on cycle 0 and CTRL.enable with CTRL.preset on cycle 2, nothing else before the loop
  closes, so GAIN (3 / 4), GAINACQ (192 / 255), LOCKCLAIM (16 / 3), LOCKWIN (64 / 4) and FINE
  (16.0 units) keep their resets: the filter starts at the acquisition gains, claims lock on
  two claim windows of 16 cycles, and the gear steps the gains down at every second change of
  the decision; the lock flag rises at the gear's end.  Ratio 24 is written 8 cycles after
  the flag rose and the run stops 18 cycles after the rise, so its last 16 cycles, over which
  reset_jitter_pp_ps is det_jitter's figure, begin 2 cycles after the rise and hold the ratio
  change with 10 cycles after it.  A run whose flag never rises stops at 140 cycles.  Printed
  with the prefix reset_: locked (the flag and the error within +-20 ps over the last 16
  cycles), jitter_pp_ps, lock_ns, loop_cycles, start_error_ps, hold_error_pp_ps, the fabric
  ratios, the fine word's largest step between two cycles of the jitter window
  (reset_word_step_units: the kick in force there), and the model's run of the same writes
  from a first error of START_ERROR with the block runs' parameters (reset_lock_model_ns,
  reset_jitter_model_pp_ps; the model's, noiseless).
- Also printed: the preset (preset_word_units), the transistors' settled word (the loaded
  units' mean over the last 32 cycles, settled_word_units) and their difference
  (preset_error_units): a preset off the lock word is a frequency error that the proportional
  kick, 0.40 ps of phase a cycle, has to outrun, about 5 ps a cycle per fine unit.

## Gains

Chosen on the model (runs of 2026-12-19 evening with the block parameters of tests/cases,
noiseless, the transistor run's start and step, 18 starts: three corners, -3 and +3 units, 0,
30 and 60 ps): acquisition KP 96 / KI 128, then the gear's stages (48 / 64, 24 / 32, 12 / 16,
6 / 8, then the tracking KP 5 / KI 4, GAIN's reset then; KP 3 / KI 4 since the DCO's band
cells, Loop gains, "Tracking gains for the band-cell DCO"), with a window of 10 cycles and 2 transitions, held
lock through the last 32 cycles from 17 of the 18 starts (13 with a window of 8; without the
stages fewer: docs/failures/loop-gear-shift-bias.md) and over 400 cycles from all 18.  The
tracking gains set the model's bandwidth: KP 5 / KI 4 on the previous DCO cell gave 14.8 /
9.2 / 17.2 MHz at tt / ss / ff, with integrated jitter 2.82 ps at ss (block parameters of
tests/cases, 2026-12-19; docs/failures/loop-bandwidth-limit-cycle.md); KP 3 / KI 4 on the
band-cell DCO give 14.61 / 7.82 / 20.78 MHz and 2.27 ps at ss (the model bench in the CI run
on 01bb967; the integrated jitter an estimate from simulated noise).  In the 88-cycle transistor runs before the fourth attempt at model_agreement the last 32
cycles lay in the gear's stages from 12 / 16 down to the tracking gains, so the jitter window
saw the last stages; since then the run starts at the tracking gains (GAINACQ = GAIN), and the
window is at the settled gains.  Before this (tracking KP 12 / KI 16 reached
in one step, a window of 8): at tt a TIE of about 6.7 ps over the last 16 cycles.  A window of 3 transitions in 8 cycles lost
the flag after the gear change: the tracking limit cycle's period is 6 to 8 cycles
(docs/failures/loop-lock-window-tracking.md).  Smaller tracking gains, which the bandwidth
row needs, slow that limit cycle further (docs/failures/loop-bandwidth-limit-cycle.md).
With the whole dithered unit of 2026-12-19 (before the half unit), at ss the delta-sigma
unit's step (0.27 ps of period, 16 periods a reference cycle) set a floor of about 8 ps on the
noiseless TIE: every dithered cycle moved the phase by 4.4 ps.  The band-cell DCO's half unit
steps 0.158 ps at ss (DCO bench of 2026-12-20, docs/dco.md), 2.5 ps a reference cycle.

## Results

The present design: the loop bench in the sign-off run of .ci/run on a clean clone of a98b306
(2026-12-24 09:52 to 11:25 UTC, alone on the machine; the DCO's cut F, the DCO started as the
block runs start it, START_BIAS of the run on 493699f; the logic with the lock flag at the
gear's end), schematic, noiseless (the jitter is deterministic); the model of the same start
beside it, placed at the transistors' settled word (the model's figures are the model's, never
the transistors').  Lock codes (band, fine) 51, 22 / 19, 22 / 99, 15 at tt / ss / ff and
div16's delay 97.7 / 131.4 / 76.6 ps (the bench's own block runs); the table below is made
from the run's logs.  The step run's lock flag now rises one edge after its claim (the gear's
end is read before the edge, and the gear starts at the claim), so its ratio write and stop
come a cycle later than in the CI run on a94fd10, which gave det_jitter 2.209 / 2.347 / 2.065
ps and model_agreement 13.93 / 1.99 / 9.81 % on the same start.

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c |
|---|---|---|---|
| locked (lock_typical, lock_corners) | 1 | 1 | 1 |
| jitter_pp_ps (det_jitter), deterministic | 2.105 | 2.346 | 2.067 |
| settle_error_pct (model_agreement) | 13.64 | 3.32 | 9.71 |
| settle_transistor_ns | 104.38 | 124.10 | 92.50 |
| settle_model_ns (placed at the transistors' word) | 118.62 | 128.22 | 101.48 |
| settle_model_block_ns (the block runs' anchor alone) | 108.33 | 117.47 | 102.54 |
| start_error_ps (aimed at +20) | +20.59 | +20.31 | +19.86 |
| preset_error_units | +0.0313 | +0.0233 | -0.0076 |
| model_word_offset_units | -0.0318 | -0.0250 | +0.0066 |
| limit cycle, transistors | 6 | 4 | 4 |
| limit cycle, model | 5 | 8 | 6 |
| lock_ns (from the enable write) | 270.0 | 190.1 | 270.0 |
| loop_cycles | 104 | 84 | 104 |
| hold_error_pp_ps, last 32 cycles | 1.74 | 2.39 | 1.87 |
| fab_ratio_before / after | 3.000 / 23.999 | 2.999 / 24.001 | 3.000 / 24.001 |
| the run from the resets: reset_jitter_pp_ps (det_jitter_resets, at most 8), deterministic | 2.124 | 2.878 | 2.008 |
| reset_lock_ns (from the enable write) | 250.0 | 330.1 | 250.0 |
| reset_loop_cycles | 83 | 103 | 83 |
| reset_start_error_ps | -44.35 | +164.23 | +25.08 |
| reset_fab_ratio_before / after | 3.001 / 24.000 | 2.999 / 24.001 | 3.000 / 24.001 |
| reset_word_step_units (the window's largest step) | 0.50 | 0.50 | 1.00 |
| reset_lock_model_ns, reset_jitter_model_pp_ps (model, from a first error of +20 ps) | 276, 2.14 | 272, 2.59 | 244, 1.19 |
| ngspice CPU minutes, step run / run from the resets (rusage) | 56.7 / 45.6 | 42.6 / 51.7 | 60.4 / 49.5 |
| whole bench (cost note: ngspice's own clock) | 21 ngspice runs, 224028 time points, 857596 iterations, 135.5 min | 23 ngspice runs, 234625 time points, 842428 iterations, 127.2 min | 21 ngspice runs, 223136 time points, 925198 iterations, 144.3 min |

model_agreement is met at every corner, and the model on the block runs' anchor alone (not
placed at the transistors' word) comes within 3.8 / 5.3 / 10.8 % of the transistors.  The run
from the resets claims lock and steps its gear at the acquisition gains' resets and raises the
flag at the tracking gains: its det_jitter over the 16 cycles from 2 cycles after the flag is
2.0 to 2.9 ps; with the flag at the claim (the logic of c53c44a, the same run at tt) it was
43.64 ps (docs/failures/lock-flag-at-acquisition-gains.md).  The model's run of the same writes
starts from a first error of +20 ps, not from the transistors' (-44 / +164 / +25 ps: the FINE
reset, 16.0 units, runs the ring at another period than the step run's preset from the ring's
start to the divider's aligned release), so its lock time is a prediction of another start.
In the CI run on b4bb965, the loop deck powered up from all nodes at 0, model_agreement was
19.07 / 2.14 / 28.48 % (docs/failures/model-agreement-ff-cut-f.md).  The sections below are
earlier designs' runs (history).

### Earlier runs

The design of faa94e0: the loop bench in the sign-off run of .ci/run on a clean clone of faa94e0
(2026-12-22 10:58 to 12:24 UTC; the start at the lock word and the tracking gains with a 20 ps
phase error, the claim windows of the logic), schematic, noiseless (the jitter is
deterministic); the model of the same start beside it, placed at the transistors' settled word
(the model's figures are the model's, never the transistors').  The transistor runs are the
same to the printed digit as the design runs on de54368 (docs/failures/loop-model-agreement.md, attempt 4).

With the logic's reset synchroniser (the logic's cycle 0 two falling edges later, the bench's
PRE 4 and SYNC_EDGES 2): a design run of the loop bench at tt on 5f313e0 (`signoff sim
signoff/asrota.toml loop --corner tt_0p70_25c`, 2026-12-22 15:50 to 17:08 UTC, beside the CI
run on 2551c6d from 16:30), schematic, noiseless: locked 1, jitter_pp_ps 3.0484 (det_jitter),
settle_error_pct 4.4286 (model_agreement), start_error_ps +19.949, lock_ns 298.05,
hold_error_pp_ps 2.6447, loop_cycles 111, fab ratio 3.0005 before the change and 24.001 after;
79.1 CPU minutes for the bench (20 ngspice runs, 159284 time points), 4167 s for the loop run.
The figures are those of the table's run at tt to the third digit.
The CI run on a clean clone of 90ca9bf (2026-12-22 17:59 to 19:26 UTC, the synchroniser in the
logic; schematic, noiseless) gave at tt / ss / ff: locked 1 / 1 / 1, det_jitter 3.048 / 2.777 /
1.060 ps, model_agreement 4.43 / 6.17 / 6.38 %, start_error_ps +19.95 / +18.87 / +21.57,
lock_ns 298.05 / 314.10 / 298.02, loop_cycles 111 / 115 / 111.  The table below (faa94e0) gives the same locked, det_jitter,
start_error_ps and loop_cycles to the printed digit; its model_agreement at ss is 6.0 (6.015).

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|
| locked (lock_typical, lock_corners) | 1 | 1 | 1 | 1 |
| jitter_pp_ps (det_jitter), deterministic | 3.05 | 2.78 | 1.06 | at most 8 |
| settle_error_pct (model_agreement) | 4.4 | 6.0 | 6.4 | at most 20 |
| settle_transistor_ns / settle_model_ns | 85.27 / 81.50 | 81.74 / 76.83 | 88.47 / 94.12 |  |
| settle_model_block_ns (the model on the block runs' anchor alone) | 102.92 | 115.39 | 103.12 |  |
| settle_model_min_ns to _max_ns (16 starts, model only); spread | 80.97 to 82.82; +-1.1 % | 76.17 to 77.38; +-0.8 % | 93.49 to 94.65; +-0.6 % |  |
| jitter_model_pp_ps (model, noiseless); min to max over 16 starts | 2.73; 2.03 to 2.73 | 2.23; 2.08 to 3.10 | 1.44; 1.26 to 1.52 |  |
| start_error_ps (aimed at +20) | +19.95 | +18.83 | +21.57 |  |
| preset / settled word (units); preset_error_units | 10.2422 / 10.3128; -0.071 | 24.5430 / 24.6094; -0.066 | 19.2070 / 19.2659; -0.059 |  |
| model_word_offset_units | +0.0690 | +0.0847 | +0.0606 |  |
| limit cycle, transistors / model (cycles) | 5 / 6 | 4 / 5 | 4 / 6 |  |
| lock_ns; loop_cycles | 298.1; 111 | 314.1; 115 | 298.0; 111 |  |
| hold_error_pp_ps, last 32 cycles | 2.64 | 1.74 | 2.00 | within +-20 ps |
| fab_ratio_before / after | 3.001 / 24.00 | 3.000 / 24.00 | 3.000 / 24.00 | 3 / 24 |
| lock code (band, fine); div16 delay (ps) | 54, 10; 129.5 | 17, 25; 169.6 | 104, 19; 105.0 | |
| whole bench (cost note) | 20 ngspice runs, 157660 time points, 592397 iterations, 11 rejected, 76.5 CPU min | 24 ngspice runs, 176923 time points, 628144 iterations, 13 rejected, 76.0 CPU min | 20 ngspice runs, 156597 time points, 634296 iterations, 17 rejected, 82.8 CPU min | |

model_agreement is met at every corner (it left signoff/pending with faa94e0; docs/failures/loop-model-agreement.md,
attempt 4).  On the block runs' anchor alone the model takes 102.92 / 115.39 / 103.12 ns (20.7 /
41.2 / 16.6 %): the preset lies 0.06 to 0.07 unit below the word the transistor loop settles on,
a frequency error at the start that the block runs cannot place closer (docs/failures/loop-model-agreement.md).
The lock flag rises 298.1 / 314.1 / 298.0 ns after the enable write, at cycles 77 / 81 / 77;
the error takes the step up in about 21 cycles, undershoots by 3 to 4 ps for some 37 cycles while
the integral that gathered during the take-up unwinds, and then rides a limit cycle of 4 to 5
cycles.

Before the fourth attempt (the start three fine units above the lock code with the gear, a 20 ps
step at cycle 41 of 88, the settling read as a level crossing), the sign-off run of .ci/run on
01bb967:


| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|
| locked (lock_typical, lock_corners) | 1 | 1 | 1 | 1 |
| jitter_pp_ps (det_jitter), deterministic | 4.10 | 5.52 | 1.90 | at most 8 |
| settle_error_pct (model_agreement) | 56.3 (missed) | 253.1 (missed) | 18.0 | at most 20 |
| settle_transistor_ns / settle_model_ns | 10.15 / 15.86 | 1.66 / 5.87 | 23.02 / 18.86 | |
| lock_ns | 146.1 | 186.1 | 106.0 | |
| start_error_ps (aimed at +30) | +51.6 | +55.9 | +49.8 | |
| hold_error_pp_ps, last 32 cycles | 6.96 | 7.70 | 2.69 | within +-20 ps |
| fab_ratio_before / after | 3.000 / 24.00 | 3.000 / 24.00 | 3.000 / 24.00 | 3 / 24 |
| lock code (band, fine); div16 delay (ps) | 54, 10; 129.5 | 17, 25; 169.6 | 104, 19; 105.0 | |
| whole bench: ngspice runs, their CPU min (docs/ci_cost.md) | 20, 57.1 | 24, 56.8 | 20, 66.0 | |

model_agreement stands in signoff/pending (missed at tt and ss; attempt 3, ill-conditioned:
docs/failures/loop-model-agreement.md).  In the CI run on 2535326 (2026-12-20, from 23:52
UTC; the same DCO, div16 and gains, the phase divider before its repairs of 2026-12-21):
locked 1 / 1 / 1, jitter 2.62 / 2.90 / 1.81 ps, settling error 58.3 / 44.1 / 44.2 %, lock
146.1 / 146.1 / 106.0 ns, start error +51.4 / +55.6 / +49.6 ps, hold spread 3.80 / 5.25 /
2.42 ps at tt / ss / ff.

The previous design (the DCO before its band cells, div16 before its sizing, KP 5 / KI 4):
loop bench runs of 2026-12-20 11:10 to 12:22 on the merged tree of that stage (commit
f1518e5: the mended phase divider with its fc_req load, the logic with its frequency check on
fb and the fc handshake, the DCO with the half-unit dithered unit and the band nodes'
dividers; `signoff sim signoff/asrota.toml loop --corner CORNER --out
build/signoff/int_loop_CORNER`, ASROTA_JOBS=2, schematic, noiseless; the model of the same
start and step beside it).  The commits after f1518e5 that reached the sign-off run of that
day change no circuit and nothing the loop bench's run reads (LOCKWIN's reset value: the bench
writes its own window, W 10, M 2, before the loop closes).

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|
| locked (lock_typical, lock_corners) | 1 | 1 | 1 | 1 |
| jitter_pp_ps (det_jitter), deterministic | 1.866 | 2.847 | 1.917 | at most 8 |
| settle_error_pct (model_agreement), model started from the transistors' start | 50.4 (missed) | 16.0 | 24.6 (missed) | at most 20 |
| settle_transistor_ns / settle_model_ns | 21.68 / 10.74 | 10.63 / 8.92 | 27.70 / 34.52 | |
| lock_ns | 146.1 | 186.2 | 106.0 | |
| start_error_ps (aimed at +30 / +70 / +30) | +49.7 | +96.9 | +48.9 | |
| hold_error_pp_ps, last 32 cycles | 2.76 | 6.31 | 3.40 | within +-20 ps |
| fab_ratio_before / after | 3.000 / 24.001 | 3.000 / 23.998 | 3.000 / 23.999 | 3 / 24 |
| first clk_fab periods after enable (DCO periods) | 3.006 3.006 3.005 3.005 | 3.012 3.013 3.012 3.012 | 3.005 3.003 3.004 3.005 | |
| transistor loop run: time points, iterations, CPU min (child's rusage) | 73811, 303500, 58.7 | 73772, 285641, 55.6 | 73835, 336610, 63.5 | |
| whole bench: ngspice runs, CPU min | 21, 68.5 | 23, 65.8 | 21, 73.8 | |

What moved, against the runs on 14d2d6e below: det_jitter fell from 4.57 / 7.05 / 2.13 ps to
1.87 / 2.85 / 1.92 ps, because the dithered unit is now half a fine unit (each dithered cycle
moves the output phase half as far; docs/dco.md, the dithered half unit).  The transistor
loop costs about 60 % more CPU a time point than before (58.7 against about 37 CPU minutes at
tt): the phase divider grew from 399 to 556 transistors (docs/phdiv.md) and the runs shared
the machine with two to six others.  The detector's offset in the loop's drive moved from
-0.65 / -0.87 / -0.40 to +0.58 / +1.24 / +0.32 ps: fb now also drives the
logic's fb pin (0.5 fF) and fbb does not, a skew between the detector's two inputs; it shifts
the locked phase by about a picosecond and no row.  A matching dummy load on fbb came next
(docs/failures/detector-fb-pin-imbalance.md): in the sign-off run of .ci/run on 5116867
(2026-12-20 16:37, schematic, noiseless) the loop locks at every corner with det_jitter
1.79 / 3.68 / 2.32 ps, the flag 146.1 / 186.2 / 146.0 ns after enable and a settling error of
18.1 / 17.0 / 103.1 % (met at tt and ss, missed at ff; settling 12.02 / 9.50 / 7.17 ns on
transistors against 9.85 / 7.89 / 14.56 ns in the model).  Why the settling figure is
ill-conditioned: docs/failures/loop-model-agreement.md (attempt 3).  The loop at doubled wire
loads: docs/wire_loads.md.

The runs on 14d2d6e (2026-12-20 02:10 to 03:25, the tree before this stage, equal to the
sign-off run on 0168605): locked 1 / 1 / 1, jitter 4.57 / 7.05 / 2.13 ps, settling error 49.9 /
249.8 / 64.0 % (settling 11.26 / 2.73 / 15.84 ns on transistors, 5.64 / 9.56 / 25.98 ns in the
model), lock 146 / 186 / 146 ns, start error +52.7 / +103.6 / +49.0 ps, hold spread 4.90 / 8.61
/ 5.70 ps, transistor loop 73793 / 73834 / 73828 time points and 286856 / 302091 / 338665
iterations.

Earlier: the runs of 2026-12-19 on 2d37dfd (2.5 ps step, start aimed at +30 ps everywhere):
locked 1 / 0 / 1, jitter 5.06 / 8.37 / 2.59 ps, settling error 15.8 / 184223 / 36.6 %
(docs/failures/loop-start-error-wrap.md, loop-time-step-anchor.md); earlier still the logic
ran without its reset (docs/failures/loop-logic-never-reset.md).

![lock transient](plots/lock_transient.png) (tt, the loop bench in the CI run on a94fd10,
2026-12-23; schematic, noiseless; the +20.6 ps start, the lock flag's last rise and the ratio
change marked; made by benches/plot_loop.py)
## Standby and wake on transistors

`make wake-start` (benches/wake_start.py; not a sign-off bench, not in CI): the loop bench's
whole closed transistor loop (its deck: every analog block on transistors, the logic
asrota_ctrl under d_cosim from `make build`), started as the loop bench starts (a preset
start at the lock code, the tracking gains from the filter's first update, the loop bench's
claim window W 4, M 1 and losing window), locked, then CTRL.standby written 1 (HOLD: the
divider held with the ring running, then STANDBY: the ring parked), a short standby, and
CTRL.standby written 0 (the wake).  What differs from the loop bench's start: the fine preset
is the model's 4.000 GHz word at the block tables' lock code (0x0A3E at tt, the loop bench's
own preset in the CI run on 90ca9bf; this run makes no block runs), the start's error is
aimed at 0 ps instead of +20 (so that the first lock comes soon), and RATIO = 24 is written
at cycle 6 (the ratio at which the sequencer's HOLD is sized) in the place of the loop bench's
change after the lock.  The standby's writes are timed from the lock flag by the
co-simulation wrapper: CTRL = enable | preset | standby at the sixth falling edge after the
flag rose; in standby GAINACQ and LOCKCLAIM back at their resets (192 / 255 and 16 / 3: the
loop bench writes GAINACQ equal to GAIN and its own claim window for its start, and the wake
is to run as the logic's reset configuration does), two ignored writes (address 0xF), then
CTRL = enable | preset.  The run stops 10 cycles after a lock after the wake, or 6 ns into a
third park of the ring (a wake's fallback to a band search, whose trials are then not run),
or at a cap from the logic twin's schedule.

Run: `make wake-start CORNER=tt_0p70_25c` on a clean clone of 4a098f7 (the wake's gear
restart, rtl/lock_detect.sv `regear`), 2026-12-22 23:07 to 23:47 UTC, one ngspice thread on a
loaded machine; schematic, noiseless, stated wire loads; 64154 time points, 249685
iterations, 40.3 CPU minutes, 315.1 ns simulated (logic cycle 74).

| figure (tt_0p70_25c) | transistors (4a098f7) | the logic twin on the model (noiseless) | transistors, first run (d729d16) |
|---|---|---|---|
| start_error_ps (aimed at 0) | -0.74 | (started at 0) | -0.74 |
| lock flag first raised, cycle | 16 | 16 | 16 |
| entry (HOLD), park, wake's release (RELEASE), restart (START), ALIGN, release to RUN: cycles | 23, 25, 28, 29, 31, 32 | 23, 25, 28, 29, 31, 32 | the same |
| band before / after (wake_band_before, _after) | 54 / 54 | | 54 / 54 |
| fine units before / after (thermometer plus the dsm half) | 10.4998 / 10.4998 | | 10.4998 / 10.4998 |
| wake_codes_equal; wake_code_changes (entry to the release's edge) | 1; 0 | | 1; 0 |
| standby_park_cycles (park to the wake's release) | 3 | 3 | 3 |
| first clk_4g periods after the restart (ps) | 261.23 250.21 250.38 250.01 250.32 249.97 250.29 249.91 250.22 249.93 250.20 249.93 | | the same |
| wake_freq_err_pct (the period spanning the first reference edge after the restart) | +0.0355 (target within 0.1) | | +0.035 |
| clk_fab periods before the entry; first after the wake's release (DCO periods) | 24.001 23.994; 24.088 24.088 24.107 23.992 23.943 24.053 (the loop pulling the phase in) | | 24.001 23.994; 24.004 ... |
| fab_min_phase_entry_pct; fab_min_phase_wake_pct (shortest high or low phase, % of 24 DCO periods; at least 40) | 49.90; 49.80 | | 49.90; 49.91 |
| wake_first_error_ps (first comparison after the wake's release) | -58.28 | +52.1 | -58.28 |
| wake_lock_cycles, wake_lock_ns (from the edge that saw standby = 0) | 36, 144.0 (target within 178) | lock again at cycle 64 (36 after the wake's edge) | failed: no lock, the fallback at cycle 49 |
| wake_restarts, wake_parks after the release; wake_fallback | 0, 0; 0 | | 1, 1; 1 |

The detector's error a cycle from the wake (ps; nan: no feedback edge): nan (RELEASE, the ring
parked) -59.6 -59.0 (START: the divider released at RELEASE counts from the ring's restart)
nan (ALIGN) -58.3 -52.4 -37.3 -22.5 -7.2 10.9 16.5 8.1 -2.0 0.1 16.4 23.8 21.6 18.9 15.8
11.1 6.1 1.2 -4.8 -5.1 1.9 5.6 3.1 0.2 1.1 1.2 -2.4 -1.7 2.5 2.8 -0.1 -1.2 1.0 ... (the rest
in the run's log, build/wake_start.tt_0p70_25c.txt).

What it shows.  The standby keeps what it should: the band and the fine units (the dsm unit
held high) at the pins are the same from the entry to the edge at which the woken loop runs,
the ring restarts at them within 0.04 % of 4 GHz at the first reference edge (its first period
261 ps, then 250 +- 0.4 ps), and clk_fab at ratio 24 stops low and restarts with whole
phases (no phase under 49.8 % of its period, on the way in and out).  The restored point is a
frequency, not a phase: after the wake's ALIGN the first error is set by the divider's
restart, -58.3 ps here.  With the gear back at its first stage from the wake's edge (96 /
127) the loop takes it up within about 6 cycles, overshoots to +24 ps and settles within
+-5 ps by some 20 cycles, and the lock flag rises 36 cycles (144 ns) after the wake's edge,
the earliest the two reset claim windows allow, with no band search and no fallback.  The
first run (d729d16: the tracking gains kept through the wake and the loop bench's claim
window of 4) took the error up by only 0.5 ps a cycle and fell back to a band search 17 edges
after the release, as the model had predicted (docs/failures/wake-at-tracking-gains.md).

The model against the transistors at the wake: the model's first error (+52.1 ps) lies
110 ps from the transistors' (-58.3 ps), where at the first start it lies the start bias
(21.5 ps at tt) from them: the model's restart of a ring parked after running is not the
transistors' (its start delay is fitted at the first start).  Both wakes lock at +36 (the
gear's first stage pulls either sign in); the model's wake_first_error_ps is the model's own.

Not run: the wake at ss and ff on transistors, the fallback's band search to its lock, the
logic's standby power, and noise.
