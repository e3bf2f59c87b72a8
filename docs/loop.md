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
  minutes): the band and fine code nearest 4.0 GHz with the DCO loaded as in the loop, the
  band, fine and dsm steps, the detector's flip points in the loop's own drive (refbuf on ref,
  the real div16 on fb and fbb, docs/bbpd.md), div16's delay.  Benches share no results: the
  loop finds its own codes.
- The model (model/, anchored at the measured lock code's period) gives the error at the
  first comparison after the loop closes with the reference unshifted; from cycle 6 on the
  reference is shifted so that this start error is about START_ERROR = +30 ps (feedback
  late).  After the preset start's divider restart the first feedback edge comes eight DCO
  edges after the release plus div16's delay d, so the start error can only lie in (d - T_dco,
  d]: with d of 120 to 250 ps over the corners, an early start (the earlier -30 ps) is out of
  reach at ss, a late one of 30 ps is in reach at all three.
- The supply ramps from 0 to vdd in 1 ns and the transient starts from all nodes at 0 (uic:
  docs/failures/loop-operating-point.md).  rst_n rises at 2.5 ns.
- The reference is a 250 MHz PWL source with 30 ps edges through 1 kOhm (times rscale) into
  refbuf; from cycle STEP_CYCLE = 41 on its edges come 20 ps later (the reference phase step
  of the settling figures).  Each logic output reaches its analog node through a dac_bridge
  with 15 ps edges and 2 kOhm (times rscale); each logic input carries a 0.5 fF pin load.
- Register writes, one a reference cycle (benches/loop.py register_writes): the band and fine
  presets (the measured lock code, the fine word FINE_OFF = 3 units above it), CTRL.enable
  with CTRL.preset (no band search) on cycle 2, tracking gains KP 5 / KI 4, acquisition
  gains KP 96 / KI 128 (both scheduled by band, docs/loop_gains.md; after the first lock the
  gains halve at every lock window's end down to the tracking gains), a lock window of 10
  cycles with 2 transitions; ratio 24 (fc 0x38) on cycle 78 of 88, inside the last 16
  reference cycles, which are the jitter window.  The sequencer releases the dividers while
  the ring is parked, starts the ring one edge later, restarts the dividers with the ring
  running two edges after that (div_rstb low for one cycle) and closes the loop at the
  release.
- Trap integration, time step at most 2.5 ps (benches/step_check.py).  Parallel transistor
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

Loop bench runs of 2026-12-19 14:31 to 15:33 (`signoff sim signoff/asrota.toml loop --corner
CORNER`, schematic, noiseless; the model of the same start and step beside it):

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|
| locked (lock_typical, lock_corners) | 1 | 0 (missed) | 1 | 1 |
| jitter_pp_ps (det_jitter) | failed: ratio 4 before the change | failed | failed | at most 8 |
| settle_error_pct (model_agreement) | 49.2 (missed) | 70.7 (missed) | 38.7 (missed) | at most 20 |
| settle_transistor_ns / settle_model_ns | 52.5 / 26.7 | 44.2 / 75.5 | 53.8 / 33.0 | |
| lock_ns | 118 | flag lost | 86 | |
| start_error_ps (aimed at -30) | -13.6 | -5.5 | -20.0 | |
| hold_error_pp_ps, last 32 cycles | 6.78 | 9.11 | 4.73 | within +-20 ps |
| fab_ratio_before / after | 4.00 / 24.00 | 4.00 / 24.00 | 4.00 / 24.00 | 3 / 24 |
| first clk_fab periods after enable (DCO periods) | 4.00 | 4.01 | 4.00 | |
| ngspice runs, time points, CPU min (block runs and loop) | 32, 253393, 60.7 | 29, 237165, 56.2 | 32, 243861, 61.9 | |

The phase divider takes its reset code (ratio 4) after the parked start and keeps it with
code 0x05 (ratio 3) until the code changes; the change to 24 is taken.  So the jitter window
holds a 4-to-24 change and the bench prints jitter_pp_ps as failed; the TIE of clk_4g over
the same 16 cycles at tt is 6.77 ps (not the row's figure).  The divider's reset path is one
of the repairs of docs/failures/phdiv-repairs.md.

At ss the flag rose 40 cycles after reset and fell after the step: the error sat near +12 ps,
the detector's flip point in the loop (its block run gives an offset of 2.6 ps), with runs
of one decision long enough to leave windows without a transition.  At tt and ff the loop
locked before the step and held lock through the last 32 cycles (error spread 6.8 and 4.7 ps).
The model of the same run held lock at all three corners and settled faster at tt and ff
(docs/failures/loop-model-agreement.md).

An earlier set of runs (13:26 to 14:40, the logic with a window of 3 transitions in 8 cycles,
tracking KP 18 / KI 36, acquisition KP 48 / KI 96, no start shift) locked at no corner
(docs/failures/loop-lock-window-tracking.md).

![lock transient](plots/lock_transient.png)
