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
  fine code nearest 4.0 GHz with the DCO loaded as in the loop, the band, fine and dsm steps,
  the detector's flip points in the loop's own drive (refbuf on ref, the real div16 on fb and
  fbb, docs/bbpd.md), div16's delay.  Benches share no results: the loop finds its own codes.
- The model (model/, anchored at the measured lock code's period) gives the error at the
  first comparison after the loop closes with the reference unshifted, and over 24 phases of
  the ring across one DCO period the lowest and highest error reachable (benches/loop.py
  aim_start); from cycle 6 on the reference is shifted so that the start error is START_ERROR
  = +30 ps (feedback late), or 60 ps above the lowest reachable error where that is higher
  (at ss: +71 ps).  After the preset start's divider restart the first feedback edge comes
  eight DCO edges after the release plus div16's delay d, so the start error can only lie in
  (d - T_dco, d]; near its lower end the release comes just before a q0 edge, and at ss the
  transistors' end lay 29 to 64 ps above the model's (two 12-cycle runs of 2026-12-20 01:42:
  a shift aimed at +30 ps gave 284.3 ps, one DCO period wrapped, as in the run of 2d37dfd;
  one aimed at +66 ps gave 70.0 ps).
- The supply ramps from 0 to vdd in 1 ns and the transient starts from all nodes at 0 (uic:
  docs/failures/loop-operating-point.md).  rst_n rises at 2.5 ns.
- The reference is a 250 MHz PWL source with 30 ps edges through 1 kOhm (times rscale) into
  refbuf; from cycle STEP_CYCLE = 41 on its edges come 20 ps later (the reference phase step
  of the settling figures).  Each logic output reaches its analog node through a dac_bridge
  with 15 ps edges and 2 kOhm (times rscale); each logic input carries a 0.5 fF pin load.
- Register writes, one a reference cycle (benches/loop.py register_writes): the band and fine
  presets (the measured lock code, the fine word FINE_OFF = 3 units above it), CTRL.enable
  with CTRL.preset (no band search) on cycle 2, a lock window of 10 cycles with 2
  transitions; the gains are the registers' reset values, tracking KP 5 / KI 4 and
  acquisition KP 96 / KI 128 (both scheduled by band, docs/loop_gains.md; after the first lock
  the gains halve at every lock window's end down to the tracking gains; the runs reported
  here wrote the same values to GAIN and GAINACQ); ratio 24 (fc 0x38) on cycle 78 of 88, inside the last 16
  reference cycles, which are the jitter window.  The sequencer releases the dividers while
  the ring is parked, starts the ring one edge later, restarts the dividers with the ring
  running two edges after that (div_rstb low for one cycle) and closes the loop at the
  release.  The logic's fb input reads div16's fb behind the same 0.5 fF pin load (its
  frequency check), and fc_req goes to the phase divider with fc (the fc handshake of the
  architecture document); no loop run has been made with them yet.
- Trap integration, time step at most 5 ps, the block runs' step, so that the model's anchor
  and the loop share the step's numerical lengthening of the period (benches/step_check.py:
  0.50 ps at 5 ps, 0.12 ps at 2.5 ps against 0.625 ps; the TIE's residual after a linear fit
  0.085 ps p-p at 5 ps; docs/failures/loop-time-step-anchor.md).  Until 2026-12-20 the loop
  ran at 2.5 ps and locked 1.9 to 3.9 units above the model's word.  Parallel transistor
  instances are merged for this nominal run (exact for BSIM-CMG: spice.merge_parallel).
- The model then runs the same writes, start and step (noiseless), and both traces give the
  settling time: from the step to the first time the detector's error, interpolated between
  cycles, has taken up 90 % of the step (asrota_bench.loop_measure.settle_ns).

## Gains

Chosen on the model (runs of 2026-12-19 evening with the block parameters of tests/cases,
noiseless, the transistor run's start and step, 18 starts: three corners, -3 and +3 units, 0,
30 and 60 ps): acquisition KP 96 / KI 128, then the gear's stages (48 / 64, 24 / 32, 12 / 16,
6 / 8, then the tracking KP 5 / KI 4), with a window of 10 cycles and 2 transitions, held
lock through the last 32 cycles from 17 of the 18 starts (13 with a window of 8; without the
stages fewer: docs/failures/loop-gear-shift-bias.md) and over 400 cycles from all 18.  The
tracking gains set the model's bandwidth, 14.8 / 9.2 / 17.2 MHz at tt / ss / ff, with
integrated jitter 2.82 ps at ss (docs/failures/loop-bandwidth-limit-cycle.md).  The last 32
cycles of the 88-cycle transistor run lie in the stages from 12 / 16 down to the tracking
gains, so the jitter window sees the last stages.  Before this (tracking KP 12 / KI 16 reached
in one step, a window of 8): at tt a TIE of about 6.7 ps over the last 16 cycles.  A window of 3 transitions in 8 cycles lost
the flag after the gear change: the tracking limit cycle's period is 6 to 8 cycles
(docs/failures/loop-lock-window-tracking.md).  Smaller tracking gains, which the bandwidth
row needs, slow that limit cycle further (docs/failures/loop-bandwidth-limit-cycle.md).
At ss the delta-sigma unit's step (0.27 ps of period, 16 periods a reference cycle) sets a
floor of about 8 ps on the noiseless TIE: every dithered cycle moves the phase by 4.4 ps.

## Results

Loop bench runs of 2026-12-20 02:10 to 03:25 on commit 14d2d6e (`signoff sim
signoff/asrota.toml loop --corner CORNER --out build/signoff/loop_CORNER` in a worktree,
schematic, noiseless; the model of the same start and step beside it).  The transistor runs
are deterministic, and the commits after 14d2d6e change only the model's side of the bench
(its start taken from the transistors', 9ae9547): the sign-off run of .ci/run on a clean
clone of 0168605 (2026-12-20 03:26 to 04:46) printed the same transistor figures, and the
model's settling below is that run's.

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|
| locked (lock_typical, lock_corners) | 1 | 1 | 1 | 1 |
| jitter_pp_ps (det_jitter), deterministic | 4.57 | 7.05 | 2.13 | at most 8 |
| settle_error_pct (model_agreement), model started from the transistors' start | 49.9 (missed) | 249.8 (missed) | 64.0 (missed) | at most 20 |
| settle_transistor_ns / settle_model_ns | 11.26 / 5.64 | 2.73 / 9.56 | 15.84 / 25.98 | |
| settle_model_ns with the model's own start (14d2d6e) | 20.9 | 6.9 | 27.3 | |
| lock_ns | 146 | 186 | 146 | |
| start_error_ps (aimed at +30 / +71 / +30) | +52.7 | +103.6 | +49.0 | |
| hold_error_pp_ps, last 32 cycles | 4.90 | 8.61 | 5.70 | within +-20 ps |
| fab_ratio_before / after | 3.001 / 24.00 | 3.001 / 24.00 | 2.999 / 24.00 | 3 / 24 |
| transistor loop run: time points, iterations, analysis s (ngspice's clock, counts waiting) | 73793, 286856, 2595 | 73834, 302091, 2727 | 73828, 338665, 3087 | |

Those seconds are ngspice's clock of runs made beside five to nine other ngspice runs (two loop runs a corner
and a divider bench at once).  The transistors' start errors lay 20 to 33 ps above the aim:
the model's prediction of the start after the divider restart is that far short at a 5 ps
step, which is why the model's run now starts from the transistors' start.  The lock words
agree within 0.2 unit (15.80 / 15.67 / 20.50 on transistors, 15.62 / 15.61 / 20.37 in the
model, the last 30 cycles).  Why the settling figure still misses and what was tried:
docs/failures/loop-model-agreement.md (attempt 3).

Earlier: the runs of 2026-12-19 on 2d37dfd (2.5 ps step, start aimed at +30 ps everywhere):
locked 1 / 0 / 1, jitter 5.06 / 8.37 / 2.59 ps, settling error 15.8 / 184223 / 36.6 %
(docs/failures/loop-start-error-wrap.md, loop-time-step-anchor.md); earlier still the logic
ran without its reset (docs/failures/loop-logic-never-reset.md).

![lock transient](plots/lock_transient.png) (tt, the run of 2026-12-20 on 14d2d6e, made by
benches/plot_loop.py)
