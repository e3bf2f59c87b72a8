# Asrota: the stages' history

This is the record of earlier stages: the README's results notes, verdicts, stage notes, cost,
open items and release run from below its results table, moved here whole from the README as
it stood at 0665827 (2026-12-22), so that the README can open with what Asrota is.  Every
figure keeps the run it was written with; "above" and "the table" in it mean the README's
results table of that day (the CI run on faa94e0's, docs/datasheet.md).  The present results,
commands and open items are the README's.

Verdicts.  1x (the CI run on faa94e0): `.ci/run` red (exit 1, 85.8 min); **SIGNOFF FAIL**:
spec 25 of 26 rows met (spec check 4727 s): setup_slow missed, -0.0175 ns at the slow library
(the path from the detector's `up` through the filter's sums and the delta-sigma to fine[5],
which the claim windows' extra logic pushed over; it was met at +0.059 ns before), every
other row met, model_agreement among them (4.43 / 6.01 / 6.38 % at tt / ss / ff, off
signoff/pending); goals OPEN (the 'tool:' row; benches/divider_goals.py met every gating bound
on the same report); faults 3 of 3 caught (388 s; ring_dsm_on_two_stages by jitter_rms 9.615
ps at word 13.875, dsm_unit_decimal_slip 10.63 ps, band_search_swapped_decision by the logic
bench); the DCO bench at 2x beside it met every row at every corner; `make test` passed (791
tests).  The repair, b4c6185 (rtl/pi_filter.sv: both updates computed from the registers and
`up` only selecting between them), changes no function (the RTL and twin tests pass
unchanged); its own `.ci/run` on a clean clone was started at 12:27 UTC, and its flow bench
(finished 12:52 UTC) gives setup_slow +0.0761 ns, hold_slow +0.0593, setup_fast +0.7134,
hold_fast +0.0273, no route violation, 442.2 um2 and 0.2671 mW of logic (flow, routed
extraction); that run ended green (exit 0, 82.2 min wall, 608.0 CPU core-minutes: user 605.0 + sys
3.0; SIGNOFF OPEN, spec 26 of 26 rows met in 4486 s, faults 3 of 3 in 422 s, make test passed,
the DCO bench at 2x met), and the table keeps the run on faa94e0's flow figures.  2x
(the run on 8bf03a3, carried over): SIGNOFF OPEN, 21 of 26 rows met; the divider at ss (no
figure: two first periods 8.9 and 9.4 ps off a whole count of eighths, three attempts
recorded).  Bold or "missed" in the table: pending in signoff/pending with its reason, or
missed.

Since the last stage's CI (44ffad0):
- The model's jitter_rms_ps is the worst over eight lock words across one fine unit
  (model.figures.jitter_over_words; docs/model.md, The figures): the logic dithers the fine
  word in half units, so the DCO's mean period against the word is a staircase whose local
  slope is 2 dt_dsm on the lower half of each unit and 2 (dt_fine - dt_dsm) on the upper,
  and the loop locks at whatever word its corner needs.  At each word t0 is moved so that the
  lock falls there (band kept), and the linearised breakdown takes the local slope as the DCO
  gain.  The model bench prints jitter_rms_worst_word and jitter_rms_best_ps beside it.  At ss
  (the model bench, `signoff sim ... model --corner ss_0p665_100c` on 0c5da5e, 2026-12-22
  09:20 UTC, model with block parameters from the schematic, an estimate from simulated
  noise): 2.261 ps at word 13.875, best 2.116 (2.261 at the same word in the CI run on
  faa94e0, the table's; 2.268 at one anchored word in the CI run on ba8b560).  With the fault ring_dsm_on_two_stages (the same bench on a patched
  copy, 09:10 UTC): 9.609 ps at word 13.0, best 1.985, over the 5 ps limit, so it is no longer
  listed in signoff/pending; the faults check of the CI run on faa94e0 caught it (9.615 ps).  The eight words cost
  about 71 CPU s more a model bench run (82 s against 11 s for one word at ss).  The
  bandwidth row stays at the anchored word with the mean fine step (at the local slope over
  the words the committed tables give 8.06 to 9.16 MHz at ss and up to 24.17 MHz at ff).
- The transistor loop bench starts at the lock word at the tracking gains with a 20 ps phase
  error, and that start is the step model_agreement reads (docs/loop.md, "What the run does";
  attempt 4 in docs/failures/loop-model-agreement.md): the fine preset is the word of 4.000
  GHz from the verifying runs' periods, fraction included; GAINACQ is written equal to GAIN,
  so the filter runs at the tracking gains from its first update with no gear; the reference
  is shifted so that the first error is +20 ps (+19.95 / +18.83 / +21.57 ps in the CI run on
  faa94e0).  The figure is the time to take up 90 % of the step on the error averaged over the
  limit cycle's period (asrota_bench.loop_measure.take_up_ns): 85.27 / 81.74 / 88.47 ns on
  transistors against 81.50 / 76.83 / 94.12 ns in the model, **4.43 / 6.01 / 6.38 %** at tt /
  ss / ff (met, off signoff/pending), the model over 16 starts across one tracking kick within
  +-1.1 / +-0.8 / +-0.6 %.  The model runs the same start with the same frequency error: the
  block runs put the preset 0.06 to 0.07 unit below the word the transistor loop settles on
  (printed as preset_error_units), half the tracking kick's phase a cycle, so the model is
  placed at the transistors' settled word; on the block runs' anchor alone it takes 102.92 /
  115.39 / 103.12 ns (printed, settle_model_block_ns).  The run goes on until the lock flag is
  claimed (LOCKCLAIM written 4 / 1) and stops 34 cycles later (ngspice `stop when` on the flag's
  age), with the 3-to-24 ratio change timed from the claim by the co-simulation wrapper:
  111 / 115 / 111 cycles, 77 to 83 CPU minutes a corner for the bench (55 to 62 before), the
  CI's longest path.  det_jitter, now at the settled gains: 3.05 / 2.78 / 1.06 ps (the model's
  over the same 16 starts, noiseless: 2.03 to 2.73 / 2.08 to 3.10 / 1.26 to 1.52 ps).
- Lock claimed sooner (docs/logic.md, "Lock, loss of lock and the gear"; e7e5dc8): a claim
  window of its own, LOCKCLAIM (0xC, reset 16 cycles with 3 transitions), claims lock on two
  good claim windows in a row, while LOCKWIN (64 / 4) keeps losing lock, pacing the gear and
  the empty-window count; GAINACQ resets to KP 192, KI 255.  The model's lock_time (the
  logic's twin, now 24 distinct starts) is 0.700 / 0.748 / 0.712 us at tt / ss / ff at the
  stated wire loads (`python3 -m model.figures` on tests/cases, 2026-12-22; under the 1 us
  target at every corner) and 0.876 / 0.968 / 0.712 us with every wire load doubled (the model
  bench at each corner, `signoff sim signoff/asrota.toml -D wires=2 model --corner C` on
  e7e5dc8, 2026-12-22 09:32 to 09:55 UTC, schematic block runs): lock_time at 2x ss is met
  (attempt 2, docs/failures/model-lock-2x.md) and no longer pending; in the CI run on faa94e0
  lock_time is 0.700 / 0.748 / 0.712 us at 1x.  The logic bench on the
  merged tree (claim windows and anchored tables, 2026-12-22 10:03 UTC): lock_us 1.188 us (the
  dead start; 0.604 to 0.688 us of the other starts).
- The CI's time (docs/failures/ci-over-time.md, 2026-12-22): every transient deck takes the KLU
  solver (`.option method=trap klu`, asrota_bench.spice.TRAN_OPTIONS; the same time points,
  iterations and waveforms as Sparse, 4 to 7 % less CPU; the .noise decks keep Sparse); the
  divider bench's fc comes 1 ns ahead of its request, so its chains simulate 453 instead of 500 ns a
  corner; the block runs' DCO steps go four at a time.  No bench measures less.
- The logic bench, the bring-up code's tests and the flow's activity run take the block
  tables with the DCO anchored at the lock code each records (benches/logic/logic_loop.py
  load_table calls model.dco.at_lock_code, as the model bench's figures do), since d4befa6;
  before it they ran the tables' unanchored t0.  The logic bench on d4befa6 (`signoff sim
  signoff/asrota.toml logic`, 2026-12-22 09:06 UTC, source logic and model with the block
  tables of tests/cases): lock_us 1.572 us (1.568 on f56fcfe, the tables as written),
  offrange_flag 1, unlock_flag 1, reset_unknown 0, its lock bands the recorded ones or a
  neighbour (docs/logic.md).  The rows' table above is the CI run's, before it; the flow's
  power was not run again on the anchored activity.
- The power bench runs the logic's flow through global routing only (`flow/run_flow.py
  --through grt`, flow/grt_netlist.tcl; docs/flow.md, "The power bench's flow"): the same
  synthesis, placement and clock tree, the same activity run on the globally routed netlist, and
  report_power with the parasitics estimated from the global routes.  The detailed route, fill
  and extraction stay the flow bench's.  The power report names its parasitics, and each reader
  fails on the other kind.  The estimate is 4.6 % above the extraction (0.2532 against 0.2421
  mW, all of it the clock nets), so power.total_mw is 0.8892 mW, 1.3 % above the routed figure.
  The power bench's flow took 9.9 CPU minutes in the CI run on 1f7fba9 (31.5 with the whole
  flow before).
- The whole sign-off with every wire load doubled ran again, on the final design (8bf03a3):
  the 2x columns above, docs/wire_loads.md (generated from it and the CI run on 1f7fba9) and
  the datasheet's 2x columns come from it.

What moved, and why (this stage: one register table, the bring-up code, the logic's slips,
the doubled wire loads on the present design, the datasheet):
- One register table, model/register_map.py: every register and field (address, bits, access,
  reset, meaning), the sequencer's state codes, FC_HOLD and the 33 ratio codes, checked on
  import against the divider equation.  `make registers` generates docs/register_map.md, the
  bring-up code's header firmware/asrota_regs.h and the twin's decode model/register_decode.py,
  each saying so.  tests/test_register_table.py reads the RTL's decode itself (rtl/regs.sv in
  Icarus, one bit written at a time at every address and one status input driven at a time,
  then asrota_ctrl read at every address after reset) and fails on the table's STATUS.lol and
  STATUS.ovf swapped (a deliberate-test-bug patch on a copy).
- The bring-up code, firmware/ (C99, gcc -std=c99 -Wall -Wextra -Werror, built by `make
  build`; docs/firmware.md): through a ctypes shim each register access advances the model
  closed around the logic's twin by one reference cycle, and an error raised in a callback is
  re-raised by the shim.  On all three corners' block tables (model and logic twin,
  tests/test_firmware.py, the DCO anchored at each table's lock code): lock claimed 1.18 to
  1.22 us after enable (`python3 firmware/report.py` on the merged tree, 2026-12-22 10:03 UTC:
  the flag high over a claim window, then two lock windows; 1.50 to 1.54 us with the single
  lock window on 18008f7, 1.47 to 1.66 us on the tables as written, f56fcfe); all 33 ratios, each fabric period checked against the divider
  equation; a write inside the hold taken after it; a 3 % frequency step: lol seen, cleared,
  relocked; a ring that does not start: restarted (by the logic's retry, or by the firmware
  after two dead starts); a DCO table whose range misses 4.0 GHz: ASROTA_ERR_CAL, no lock
  claimed.
- Logic (docs/logic.md): two slow ramps, tracked until the fine word pins, then lol the edge
  after ovf; known answers for the pinned ramp, a lock dropped by ovf, a beat taken for lock
  and the gear after a lost lock, each failing on its deliberate-test-bug patch of both the RTL
  and the twin; every lock case fails on lol; the dead-start case asserts its two starts and
  counts in lock_us (1.188 us, the worst, and 0.688 us of the normal starts, in the logic
  bench's run on the merged tree with the claim windows and the tables anchored, 2026-12-22
  10:03 UTC; 1.568 and 1.272 us before either, as in the CI run on ba8b560); the reset test
  asserts zero unknown bits.  The block tables of tests/cases were written again from the
  present blocks (div16's delay 129.5 / 169.6 / 105.0 ps at tt / ss / ff) and record a digest
  of the circuits (their netlist lines) and bench scripts they came from; a test fails when
  they no longer match.
- The DCO bench prints node_peak_v, the highest voltage on any node of the DCO over its
  nominal code runs: a fine unit's switch node, 0.195 V over the supply at tt and 0.210 V at
  ff in the bench runs of 2026-12-21 (schematic; at every corner and both loads in the
  datasheet); bringing it under the supply is later work.
- The latched ring's restart on transistors (`make latched-start`, not in CI; at tt on
  6cd4694, 2026-12-21, schematic, noiseless): the ring held in its common-mode state, the
  logic's retry parked it at reference cycle 20 and restarted it at 23, and the loop locked
  (flag high for good from cycle 47, hold error 4.6 ps p-p; docs/failures/dco-ring-latched-start.md).
- The model's DCO is anchored at the measured lock code (model.dco.at_lock_code): from band
  0's period and the measured band steps it lay 8.7 to 11.6 ps slow there, which at ff with
  doubled wire loads ran the model's band search off its range (docs/failures/model-lock-2x.md).
  The fault ring_dsm_on_two_stages, caught by jitter_rms only with the unanchored model, was
  then no longer caught and was listed as a miss in signoff/pending, until jitter_rms became
  the worst over the lock word (above).
- The whole sign-off with every wire load doubled ran on d01d7a1 (`make signoff-w2`, 2026-12-21
  11:47 to 13:38 UTC, 111 min wall beside other runs, 619 CPU minutes): 21 of its 26 rows met;
  missed: the divider at ss (its three rows, the hand-over's first periods 9 ps off; three
  attempts recorded), lock_time at ss and ff (the unanchored model; 1.444 / 2.020 / 1.272 us
  with the anchor on that run's block parameters), model_agreement.  It was run again on the
  final design since (above).
- The datasheet, docs/datasheet.md, generated by benches/datasheet.py from the two runs.
- CI: the DCO, divider and model benches' time-outs are 110 minutes (in the CI run on 39f3c5f
  the DCO bench at 2x, niced beside the sign-off, had not finished after 60); `make test` runs
  beside the sign-off; `.ci/deps` installs the packages for CI and both README commands;
  `make loop` ends as signoff does with open items.

The stage before (the phase divider at every corner, the logic's flow, the total power), as its
CI run on 01bb967 gave it:
- The phase divider's hand-over (docs/failures/phdiv-handover-first-period.md): at ss the mux
  node m, after a switch of two phases, began its fall from 0.86 vdd instead of the rail, so
  the first clk_fab period after a change came up to 8.7 ps off (the bench then measured no
  figure at ss).  The mux's pull-up is twice as strong (pmos enable 2 fins, input 4) and the
  rotator's switch faster to keep the hand-over order; the first fix lost a rotate enable on
  the first cycle after 7 -> 10 at ss (the faster rotator closed its clock gate's latch before
  the new code's erot arrived), repaired by erot's pull-up on w1b at 2 fins and the latch at 2
  fins with its clock devices at the rails (docs/failures/phdiv-torn-7-to-10-ss.md).  The
  divider bench meets its three rows at every corner; the first period after a change is within
  3.39 ps at ss (goal 2 ps, printed only), 0.84 at tt and 0.25 at ff (bench runs of
  2026-12-21, docs/phdiv.md, bench figures); 0.20 / 3.72 / 0.31 ps at tt / ss / ff in the CI
  run on ba8b560, whose shorter fc advance moved the fixed chain's toggles (the worst, 6 -> 7 at
  ss, -3.72 ps, in that chain).
- The divider bench reads each output period as a whole count of eighths of the DCO period,
  since every output edge is a phase edge (benches/divider_measure.py): the 0.7 % tolerance that
  had read a 6 ps short first period at ss as no ratio is gone, and a period more than a quarter
  of an eighth (7.8 ps) off a whole count fails the measure.  It prints first_period_error_ps,
  holds every code at least two output periods, and ends its fixed chain with a 4 ns reset at an
  instant it does not take from the divider's edges (reset_min_phase_pct).
- The fc_req synchroniser's first flop S1 takes the toggle on tq's falling edge, so it has a
  whole output period to resolve (no devices added): tau 13.7 ps at ss, T_w 6.11 ps
  (6.11e-12 s), MTBF per instance 1.2e9 years at the logic's fastest request rate and 3.3e13
  years at 1 kHz (a design script's runs at ss, docs/phdiv.md, Synchronizer resolution); a
  ratio change now lands half a period later (worst 12.2 ns from the toggle, against the
  logic's 32 ns hold).
- A reset is taken only in clk_fab's low phase (syncdiv's reset take, 14 devices): band-search
  trials and restarts (div_rstb, shared with div16) no longer cut a clk_fab high phase; a reset
  shorter than the rest of a high phase is missed, harmless for an open-loop divider.  Design
  runs with reset pulses across high phases at ratio 3 and 24: shortest phase 49.4 to 49.9 %
  at every corner (docs/phdiv.md, Reset in the low phase).  In the divider bench's own run the
  one reset fell in a low phase at every corner.
- The retiming flop's held node ob has a half keeper (two 1-fin pmos at 40 nm in series, gated
  by clk_fab): its lowest level at ss over mismatch seeds 1 to 10 is 0.839 vdd (0.523 before).
- The logic goes through the kit's stock OpenROAD-flow-scripts flow on asap7 (flow/,
  docs/flow.md): synthesis at the slow library, repair at slow and fast, routed, then one timing
  session a library with a 5 % derate, and the logic's power at the typical library with the
  activity of a locked run that the flow script simulates itself (the routed netlist in Icarus,
  replaying a locked loop against the logic's twin, every output checked each cycle; every pin
  annotated).  The detector's decision has half a reference period to reach the fine code
  registers (every register on clk_ref's falling edge), so the flow may use LVT cells
  (docs/failures/flow-detector-path-setup.md).
- The power bench adds the logic's power from its own flow run, through global routing with
  the global routes' parasitics (4.6 % above the routed extraction, docs/flow.md): power.total_mw
  is measured.
- signoff's goals check sees only the specification rows' figures, so the divider bench's goals
  stand pending with a 'tool:' reason and benches/divider_goals.py judges them in CI.

Judged at 2x in CI: the DCO bench's five rows at every corner (met in the CI run on ba8b560).
Every bench at every corner at 2x: the run on 8bf03a3 above (the 2x columns); why the rows
move with the wire loads: docs/wire_loads_notes.md, carried into docs/wire_loads.md.

Plots, each from the CI run on faa94e0 and naming it in its title: docs/plots/dco_tuning.png
(tuning curves by band at the three corners, the DCO bench's band tables, benches/plot_dco.py),
docs/plots/lock_transient.png (the transistor loop at tt with the +19.9 ps start, the lock
flag's rise and the ratio change marked, benches/plot_loop.py), docs/plots/model_lock.png (the
model's lock with band search at tt) and docs/plots/phase_noise.png (phase noise by source at
ss, at the anchored lock word; an estimate from simulated noise), both `python3 -m model.plots`
on the model bench's block parameters of that run (block_params.json at tt and ss).  Details: docs/dco.md, docs/phdiv.md, docs/loop.md,
docs/model.md, docs/logic.md, docs/bbpd.md, docs/power.md, docs/flow.md.

Cost: docs/ci_cost.md (generated by `python3 benches/ci_cost.py` from the run folders of the CI
run on faa94e0, quoting the one on ba8b560; CPU minutes are each ngspice run's own from the
operating system).  The benches' ngspice runs made 4.83 million iterations in 514.7 CPU minutes
(4.58 million and 463.8 on ba8b560): the loop's runs from the lock word are 111 to 115 cycles
against 88, 221.7 CPU minutes for the loop bench against 172.5.  The whole `.ci/run` (2026-12-22
10:58 to 12:24 UTC, a clean clone, empty HOME, this machine otherwise idle) took **85.8
minutes** of wall time and 644.5 CPU core-minutes (user 640.7, sys 3.9, `/usr/bin/time -v`),
the DCO bench at 2x beside the sign-off run, `make test` beside it and the three faults (388 s,
after the spec check) included, against 76.9 minutes and 576.8 core-minutes on ba8b560: within
the 90 this machine allows before CI's 120, with less margin.  A 2-core machine would need at
least about 320 minutes for this run (644.5 core-minutes over two), beyond CI's 120.

Open (signoff/pending): the divider bench's goals (tool: the goals check can't see them; judged
by benches/divider_goals.py); at 2x, the divider at ss (three attempts); div16's retiming or a
start aim without its padded delay; standby (later work).  model_agreement, lock_time at 2x ss
and the fault ring_dsm_on_two_stages left the list in this stage.

Release: `signoff run --release -j 16 signoff/asrota.toml -D wires=1` on a clean clone of
40748dd (the tree of the CI run on ba8b560 but for a note's wording and the block tables'
digests; 2026-12-22 02:28 to 03:36 UTC, 67.8 min, user 497.1 + sys 2.4 CPU minutes) ended
**SIGNOFF FAIL** (exit 1), as its bars (nothing may be open) must while items stand in
signoff/pending.  Every one of its 57 figures equals the CI run's on ba8b560.  What failed,
and why it stays open:
- spec, 25 of 26 rows met: model_agreement (56.3 / 253.1 % at tt / ss, 18.0 % at ff; at most
  20): three attempts recorded; the figure is ill-conditioned for this loop (its gear meets the
  step in an unknown phase of the limit cycle), and a step response that does not hinge on it
  is the next step.
- goals, ERROR: the divider bench's four goals ("this run measured no figure
  divider.first_period_error_ps", and the same for the other three): signoff's goals check sees
  only the rows' figures (the 'tool:' row); benches/divider_goals.py judges them in CI instead
  (every gating bound met; first_period_error_ps, printed only, is 3.72 ps at ss against its
  2 ps target).
- faults, 2 of 3 caught: ring_dsm_on_two_stages (jitter_rms 2.03 ps with it, under the 5 ps
  limit): not caught since the model's DCO anchor; since then jitter_rms is the worst over the
  lock word, which gives 9.609 ps with it (above), and the row is off signoff/pending.
Not judged by that run, and open too: the 2x rows (the divider at ss, three attempts;
lock_time at ss, attempt 1, since met in the model bench's run at 2x ss with the claim windows,
attempt 2), div16's padded delay, and standby (later work).

## The logic's edges with the analog blocks (the README's stage notes at b4a63b9)

Moved here whole from the README at the next stage (standby and the logic's clock power); the
figures keep their runs.

- Reset: rst_n (from the host) goes through a reset synchroniser in the logic (rst_meta,
  rst_sync_n: two flops on the falling clk_ref edge, cleared by rst_n at once); the logic's
  first edge is the third falling edge after rst_n rises (rtl/asrota_ctrl.sv).  The loop
  bench, the cocotb cases, the twin, the bring-up tests and the flow's activity run count from
  there.
- The fc load and the divider's reset: fc holds while div_rstb is low and for FC_HOLD = 8
  reference cycles after it rises, and fc_req is cleared where div_rstb falls (a taken reset
  clears the divider's request synchroniser), so the code latches close on a steady code and no
  reload follows a release; a RATIO write meanwhile waits and goes out whole by a normal
  handshake.  STATUS[10] fc_busy (STATUS resets to 0x0400) says a handshake or hold is pending;
  the bring-up code writes a ratio only when it reads 0 (at most 36 reads, else
  ASROTA_ERR_RATIO).  Known answers on the RTL and the twin: a RATIO write on the edge that
  releases div_rstb, and one during a band-search trial, each loaded once, whole
  (tests/test_logic_twin.py).  The divider bench's chain 3 has a reset on a pending change
  (7 -> 10: rstb 1.25 old periods after the toggle, after the request synchroniser's first take
  and before the earliest load) besides the plain one; after it the divider ran whole at the
  held code (docs/phdiv.md).
- The detector's timing (flow/asrota_ctrl.sdc, docs/flow.md "Constraints"): `up` arrives 180 ps
  after the reference edge at the port it shares with the detector (the detector's slowest
  clock-to-up, 148 ps at ss, and 32 ps for decisions nearer the flip), the clock tree inside the
  logic credited; the fb Gray crossing bounded (max 1000 ps, min 0, clock latency ignored) in
  place of clock groups; rst_n false from the port once the synchroniser is in the netlist;
  flow_derate read from a path reported before and after the derate.
- The divider bench's own figures judged by signoff (signoff/asrota.toml): the rows
  divider_two_hot and divider_torn (at most 0) and divider_reset_phase (at least 40) gate at
  every corner; divider_first_period is a stretch row bounded by a goal of 2 ps.
- Tests: each test runs under a time-out that fails it (tests/timeouts.py, 10 minutes unless
  marked), and .ci/run stops make test after 60 minutes as a failure; the twin test's search
  loop is bounded; the lol-recovery case needs lol low at the restart write.
- The DCO bench prints node_min_v beside node_peak_v: at tt (design run on a00c88a, 2026-12-22
  15:31 UTC, schematic) the DCO's nodes span -0.467 to 0.895 V against rails at 0 and 0.70 V,
  467 mV below vss (stage 3's band5 cell on outn as band 32 goes to 64) and 195 mV above vdd (a
  fine unit's switch node); the datasheet states both against the rails at each corner.
  Bringing them within the rails is later work.
- The stages' history moved to docs/history.md.

## Standby, and the logic's clock power (the README's stage notes at 6e062ba)

- Standby (the specification's later work: "a standby state that keeps its codes and restarts
  at the stored lock point"; rtl/sequencer.sv's header, docs/logic.md "Standby", the register
  map's "Standby").  CTRL[4] standby, taken in the running state: the divider held in reset for
  two reference cycles with the ring running (phdiv takes its reset in clk_fab's low phase, so
  clk_fab stops low with no short phase), then the ring parked (en_dco low); band, fine word,
  integrator, delta-sigma state, gear and ratio kept.  CTRL.standby = 0 wakes it: the preset
  start's release, ring start and divider restart, no load and no band search, the loop
  closed at the stored codes four reference cycles after the edge that sees the wake.  At the
  wake's edge the gear goes back to its first stage (the gains of a first lock, halving a lock
  window at a time to the tracking gains; SCHED[9] wake_trk keeps the stored gear): the
  restart leaves a phase error of the ring's restart phase against the reference (+23 to
  +105 ps in the model), which the tracking gains alone did not claim within the watch (every
  wake fell back; with a watch 16 times longer they took 464 to 1808 ns,
  docs/failures/wake-at-tracking-gains.md).  A watch falls back to a band search by itself
  (STATUS[13] fallback) when lol is set, ovf, the integrator pins, or four claim windows pass
  without the lock.  STATUS.state is 4 bits ([7:4]; HOLD 8, STANDBY 9), the gear moved to
  STATUS[11], STATUS[12] says standby; the twin follows the RTL edge for edge (known answers on
  both); the bring-up code has asrota_standby and asrota_wake (docs/firmware.md; one listed
  miss: at ss, case 9, the wake's claim window holds 20.1 ps of detector error against the
  checks' 20 ps, in the gear's first stage).
- Standby's rows (signoff/asrota.toml, project rows): the model bench's wake at every corner
  (model_wake_lock at most 178 ns, 50 ns plus the two claim windows; model_wake_freq within
  0.1 %; no trial and no fallback) and the logic bench's standby cases (logic_wake_lock at most
  44 cycles, no trial, no fallback; after the DCO's table moved by more than a band in standby
  the wake falls back and locks).  The rows standby and sequencer_stored_codes left
  signoff/pending.
- Standby power: the power bench prints the analog blocks' standby power at tt (the ring
  parked, both dividers held, the reference running), 52.3 uW in the CI run on f56649a (dco_core 51.1, bbpd 0.55,
  refbuf 0.36, phdiv 0.28 uW; schematic).  98 % of it is the DCO's
  switch-node bias dividers, which draw whether the ring runs or not.
- The transistor wake run (`make wake-start`, not in CI; docs/loop.md "Standby and wake on
  transistors"): on 4a098f7 at tt (schematic, noiseless) the codes were kept (band 54, 10.4998 fine
  units either side), the ring restarted 0.035 % off 4 GHz at the first reference edge,
  clk_fab's shortest phase was 49.9 % of its period on the way in and 49.8 % on the way out
  (ratio 24), the first error -58.3 ps, and the lock flag rose 36 cycles (144.0 ns) after the
  wake with no band search and no fallback (40.3 CPU minutes); its printed log is
  docs/runs/wake_start.tt_0p70_25c.txt, which the datasheet reads.  The first run, at the
  stored tracking gains and the loop bench's claim window, fell back to a band search.
- The logic's clock power (docs/flow.md "Clock power"): one root clock inverter instead of 297
  per-flop copies (the kit's asynchronous-reset flop takes the rising edge; flow/pre_cts.tcl
  keeps the one inverter whole through the stock step's repair_clock_inverters), the clock
  tree of BUFx4 only without dummy loads, and three integrated clock gates (ICGx1: the
  configuration registers by their write enable, the fc handshake by its change condition,
  the band search by its activity; tests/test_clock_gating.py shows the gated logic equal to
  the ungated edge for edge on a random stimulus).  In the flow's design run on 2326fb4 (before
  standby's RTL was merged; routed extraction, typical library, 250 MHz) the logic drew
  0.1076 mW against 0.2667 before (clock tree 0.0294 against 0.1314, sequential 0.0578 against
  0.1148); the CI run's figure: the flow bench 0.1152 mW (sequential 0.0620, combinational 0.0223, clock
  0.0309; routed extraction, 3846 cells, 451.4 um2; every slack at least 0: setup +0.1146 /
  +0.6323 ns, hold +0.0465 / +0.0215 ns at the slow / fast library), the power bench's
  global-route estimate 0.1200 mW, in the CI run on f56649a.  Target, printed by the flow bench: at or below
  0.12 mW.

## the DCO's switch nodes, its area and power, supply pushing, and div16's delay (the README's stage notes at 79ed7c3)

**CI green, SIGNOFF OPEN; issue's switch-node bound not met.**  The CI run on a clean clone of
a94fd10 (2026-12-23 19:45 to 21:09 UTC, empty HOME, alone on the machine: 83.6 min wall, 630.1
CPU core-minutes, user 626.7 + sys 3.4) ended green (exit 0) with **SIGNOFF OPEN**: spec 38 of
38 items met (4651 s), goals open only on the pending divider_first_period (3.7007 ps at ss
against 2), faults 3 of 3 caught (336 s), make test passed (955 tests, 2 listed misses), and
its DCO bench at 2x met every DCO row at every corner.  The transistor loop locked and held at
every corner (lock flag for good at 293.1 / 213.1 / 293.0 ns; det_jitter 2.209 / 2.347 / 2.065
ps, noiseless, deterministic), model_agreement 13.93 / 1.99 / 9.81 % at tt / ss / ff (28.48 %
at ff in the CI run on b4bb965), with start errors of +20.59 / +20.31 / +19.86 ps against the
20 ps step; the model on the block runs' anchor alone, not placed at the transistors' word,
took 108.40 / 117.66 / 102.56 ns against the transistors' 103.95 / 124.17 / 92.49 ns (4.3 /
5.2 / 10.9 %; a figure the bench prints, not the row).  The results table above,
docs/datasheet.md, docs/wire_loads.md's 1x column and docs/ci_cost.md are generated from that
run.  What the issue asks and is not met: the DCO's lowest node, -0.312 / -0.325 / -0.308 V at
1x and -0.329 / -0.313 / -0.306 V at 2x, lies more than 50 mV below vss (below); the whole run
with every wire load doubled was not made on this design.  The CI run on 493699f before it
(the loop's new start, the earlier START_BIAS; 2026-12-23 18:12 to 19:42 UTC, alone) was green
too, SIGNOFF OPEN with spec 38 of 38, but took 90.1 min wall (684.0 CPU core-minutes): its
start errors came out 30.3 / 26.7 / 19.4 ps, the longer take-up at tt delayed the lock claim
to 389 ns, and that run was too near the time limit to submit.

- The transistor loop's DCO now starts as the block runs start it (benches/loop.py, deck's
  settled_start; docs/loop.md "What the run does"; docs/failures/model-agreement-ff-cut-f.md):
  the supply at vdd from t = 0, the ring and phase bus parked by .ic, every switch node at its
  settled level at the preset's codes.  The loop deck had powered up from all nodes at 0 with a
  1 ns supply ramp, and that start left the ring 0.02 to 0.03 ps a period faster than the
  block runs' start for its first 100 to 200 ns: the block runs' own deck of the ff loop bench,
  held at band 99 and fine 15 for 250 ns (2026-12-23 18:25 to 19:05 UTC, schematic), gave
  249.962 ps at 30 to 50 ns from the loop's power-up against 249.980 from the block runs'
  start, and the loop's own trace 249.949 to 249.964 ps at 52 to 68 ns at level 15.0 where the
  model has 249.981.  The step's descent fell in that window, so the transistors took it up
  faster than the model: the CI run on b4bb965's miss at ff (28.48 %).  Which nodes besides the
  switch nodes settle that slowly is not traced (at tt the block runs' start itself drifts by
  0.012 ps over its first 150 ns).  With the new start the first errors came out 30.3 / 26.7 /
  19.4 ps at tt / ss / ff against the 20 ps step in the CI run on 493699f, so START_BIAS, the
  bench's aim of its reference shift (a figure of the closed loop), was set from that run to
  31.8 / 32.5 / 19.1 ps, and div16's delay bounds rerun for it (sizing/div16_bounds.py: d of
  at least 59.4 / 58.7 / 72.0 ps and at most 168.6 / 167.9 / 181.1 ps at tt / ss / ff, model).
- A slow turn-off of the switches' gates was tried against the switch node's first-cycle dip
  (`python3 sizing/size_dco.py turnoff`, new: one cell on an ideal ring-like square wave, a
  sizing run; 2026-12-23 17:46 to 17:54 UTC): no fall time from 0.3 to 10 ns, nor a two-step
  fall, keeps any cell within 50 mV of vss at any corner (-94 to -334 mV with slow ramps,
  against -224 to -457 mV with a 20 ps fall); over a band of gate levels of about 125 to 300 mV
  the node sits below -50 mV even when settled there (docs/failures/dco-switch-node-bias.md).
  Not built.
- Switch nodes held by their own switches (cut F; circuits/dco_stage.sp, "Switch nodes held by
  their own switches"; docs/dco.md "Band switch nodes"; docs/failures/dco-switch-node-bias.md,
  docs/failures/loop-clamp-creep-preset.md).  Every switch of the band cells, fine units and
  dsm unit is an slvt nmos from its node to vss, and nothing else holds the node: off, with its
  gate at vss, the switch leaks the node down while it lies above vss and conducts it back up
  where it falls below, so the node's lowest point settles at -28 to -34 mV within 50 to 200 ns
  at every corner (`python3 sizing/size_dco.py nodelevel CORNER CELL`: one cell on a ring-like
  square wave) and its highest point k vdd above that, under vdd.  The 216 resistors of the
  dividers (197 MOhm, about 1970 um^2, 46 uW at tt) went in the stage's first cut (cut E), which
  held each node with an slvt clamp from vdd; that clamp leaked 80 times the rvt switch, so an
  off node's level crept up for microseconds after the ring started, the DCO's period with it,
  and the transistor loop at tt and ss started half a fine unit from the word it needed and did
  not lock within its 140 cycles (the CI run on ebc9da7).  With cut F the benches start every
  off node at its settled level (asrota_bench.blocks.SWITCH_NODE_LOW_V, -30 mV), the drift
  after the start is about a fiftieth of cut E's (the cell runs), and the loop's preset lies
  within 0.05 unit of the word it settles on.  128 devices fewer in every deck with the ring
  (the loop runs 33 CPU s a reference cycle, against 45 with the clamps).
- Node voltages (DCO bench, the CI run on a94fd10 at 1x and its DCO bench at 2x, schematic; the same to the printed digit in the CI runs on b4bb965 and 493699f): node_peak_v 0.7235 / 0.6843 / 0.7749 V at tt / ss / ff at 1x and 0.7095 / 0.6738 / 0.7622 V at 2x, 9 to 39 mV
  over each corner's vdd (a bus dummy's net or the enable inverter's output): within 50 mV of
  vdd at every corner and wire load.  node_min_v -0.312 / -0.325 / -0.308 V at 1x and -0.329 / -0.313 / -0.306 V at 2x: **not within 50 mV of vss**.  In every
  run it is a band cell's node 54 to 74 ps after its switch opened while its ring node was high:
  the node leaves vss and follows its ring node down by up to k v_ring until the switch,
  conducting from vss, stops it near -0.3 V; the steady levels are within the rails.  Three
  designs measured (dividers -0.47 V, cut E -0.33 to -0.39 V, cut F -0.31 to -0.33 V); only a
  switch opened during its ring node's low phase (a latch a code bit a ring node, about 900
  devices, 2 fF on every ring node and some 35 uW, an estimate) or a coupling under 0.57 with
  the on node held at vdd / 2 would keep the first cycle within 50 mV: neither built
  (docs/failures/dco-switch-node-bias.md).
- The fine unit 0.1950 fF and the dsm unit 0.1255 fF: cut F's slvt switch held an on unit's
  node closer to vss at ss, so 0.2000 fF stepped the period 3.8 % more there and three of the
  bring-up code's cases claimed lock over windows with 20.0 to 22.5 ps of detector error; on
  the tables with 0.1950 fF two remain (21.1 and 20.6 ps, both at ss at the first gear stage),
  listed misses of tests/test_firmware.py (docs/firmware.md, "Results").
- Power and area: the power bench in the CI run on a94fd10 gave 0.4691 mW of analog power at tt (the 0.5 mW target met; 0.636 mW before the stage, 0.4733 mW with cut E), the DCO core 0.3703 mW, and 0.5874 mW in all with the logic's 0.1183 mW.  The area estimate, counted from the netlists by the datasheet
  (docs/datasheet.md, "Area"): 1138 transistors (10.7 um^2 of fins), 239.5 fF of capacitors (119.8 um^2) and no resistor, 130.4 um^2 of analog, about 589 um^2 with the logic's 458.3 um^2 of the CI run on a94fd10: within the 800 um^2 target (2563 um^2 before the stage).
- Supply pushing (benches/asrota_bench/supply.py): the DCO bench prints supply_pushing_per_v at
  its lock code at every corner from its own runs at vdd -+ 10 mV, 1.49 / 1.59 / 1.29 per volt in the CI
  run on a94fd10 at 1x; the model bench measures the pushing in its own block runs, takes a white supply
  noise of a stated density through it and the loop's high-pass, and prints jitter_supply_ps
  (1 mV rms over 10 kHz to 125 MHz, a stated budget) and supply_noise_max_nv (the density at
  which jitter_rms, device and supply noise together, reaches 5 ps): jitter_supply_ps 10.84 / 14.45 / 9.40 ps and supply_noise_max_nv 39.4 / 26.8 / 46.0 nV/sqrt(Hz) at tt / ss / ff in the CI run on a94fd10 (model; estimates from the simulated pushing and device noise, the kit's default noise parameters); the datasheet's
  "Supply" section states both.  The DCO needs a quieter supply than 1 mV rms (a regulator or
  filter ahead of it, not part of this IP).
- div16's delay is kept (docs/div16.md "Delay", sizing/div16_bounds.py,
  docs/failures/div16-without-delay-no-start.md): with the loop started at the lock word and
  aimed at +20 ps less its start bias, d must lie in about 59 to 72 ps up to 168 to 181 ps
  (model); the cell without its delay stage gives 59.9 ps at ff 1x, under the bound; with its
  gate capacitor cut from 44 to 8 fins a side d is 74.5 / 96.0 / 130.2 ps at ff / tt / ss.
  div16_retiming stays in signoff/pending with that reason.
- Standby power: not measured on cut F.  The power bench's standby window found the phase
  divider's supply current rising about twice every 2 ns from 8 ns after the park (0.27 to
  2.0 uW at tt; a node it holds with nothing driving it drifting towards a gate's threshold),
  so standby_uw prints failed (docs/failures/power-standby-phdiv-drift.md); the running power
  rows are not affected.  Not traced.

## The lock flag at the gear's end (the README's stage notes at 6218edc)

**CI green, SIGNOFF OPEN; every row met, the new row det_jitter_resets included; CI at its
90-minute line (89.6 min on the final code, 93.4 on the run before).**  The CI run on a clean clone of a98b306 (2026-12-24 09:52 to 11:25
UTC, empty HOME, alone on the machine: 93.4 min wall, 709.1 CPU core-minutes) ended green (exit
0) with **SIGNOFF OPEN**: spec 39 of 39 items met (5252 s), goals open only on the pending
divider_first_period (3.7007 ps at ss against 2), faults 3 of 3 caught (331 s), `make test`
passed (961 tests, 1 listed miss), its DCO bench at 2x met every DCO row at every corner.  The
results table above, docs/datasheet.md, docs/wire_loads.md's 1x column, docs/ci_cost.md and the
plots are generated from that run.

- The loop bench makes a second transistor run a corner, the run from the register resets
  (benches/loop.py register_writes_resets; docs/loop.md, "What the run does"): a user's preset
  start, BAND and CTRL (enable, preset) written and every gain, claim-window, lock-window and
  FINE register at its reset, side by side with the step run in a run folder and an ngspice
  run of its own; ratio 24 written 8 cycles after the lock flag, the run stopped 18 cycles
  after it, det_jitter's figure over its last 16 cycles.  The project's row det_jitter_resets
  (signoff/asrota.toml, at most 8 ps at every corner) judges it.  On the logic before this
  stage (a clean clone of c53c44a, the loop bench at tt, 2026-12-24, schematic, noiseless) it
  gave 43.64 ps: the lock flag rose at the claim while the gear still ran the acquisition
  gains, and GAIN's came 1.5 us later; the step run writes GAINACQ equal to GAIN and never
  showed it (docs/failures/lock-flag-at-acquisition-gains.md).
- The logic (rtl/lock_detect.sv, rtl/asrota_ctrl.sv, rtl/sequencer.sv; the twin
  model/logic_twin.py; the register map): the claim is its own register, and STATUS.locked is
  the claim with the gear at its end (the filter at GAIN's gains, or the gear's last stage);
  the gear steps at every second change of the detector's decision after the first claim
  instead of once a lock window (19 to 56 cycles from the claim to the flag in the model); a
  wake from standby stages the proportional gain alone, the integral at GAIN.KI (with both
  staged the logic bench's wake case missed logic_wake_lock by a cycle, 45 against 44).  In the
  CI run: det_jitter_resets 2.124 / 2.878 / 2.008 ps at tt / ss / ff (the flag 250.0 / 330.1 /
  250.0 ns after enable); the step run as before but its flag one edge later, det_jitter 2.105
  / 2.346 / 2.067 ps and model_agreement 13.64 / 3.32 / 9.71 %; lock_time 0.816 / 0.772 / 0.908
  us (model; 0.684 / 0.608 / 0.804 with the flag at the claim); model_wake_lock 144 / 148 / 144
  ns; the logic bench's rows met (logic_lock 1.284 us, logic_wake_lock 36 cycles); the flow's
  slack +0.1044 / +0.0584 / +0.6498 / +0.0288 ns (setup and hold, slow and fast), 454.2 um^2.
- The bring-up code's lock claim (firmware/, docs/firmware.md): the flag now means the claim
  at the tracking gains, so the skip of its first claim window is gone; the claim rests on
  the flag read high over two lock windows from its first high read.  The two listed misses at
  ss (claims over windows of 20.6 and 21.1 ps of detector error) now pass; one new listed miss,
  a wake at ff (seed 121 of the shim's cases) that falls back to a band search while locked.
- Tests: the twin's and the RTL benches' known answers of the claim, the flag and the gear; the
  logic slips re-based, with two of the wake's proportional gear; the model's wake stand-in
  re-scanned; the datasheet's carried 2x columns take the run from the resets' figures as not
  run at 2x.
