# Asrota

Asrota is a per-router clock generator IP for the network on chip of a many-tile switch chip,
on the ASAP7 predictive FinFET kit: a bang-bang all-digital PLL at 4.0 GHz from a 250 MHz
reference (feedback by 16), with an open-loop phase-switching divider that gives each router
its fabric clock at 33 ratios from 3 to 24 (1.33 GHz down to 167 MHz) and changes ratio at
once, without relocking. Supply 0.7 V +-5 %, 0 to 100 C, typical, slow and fast corners.
The band is found at start-up and then held: how far temperature and supply may drift after
the band search before the fine word pins and the bring-up code searches again is
docs/datasheet.md, "Drift after the band search".
This is a pre-layout design: every analog block is a hand-written transistor subcircuit,
simulated with estimated wire loads; nothing analog is drawn on this kit.

```
 ref_in -[refbuf]- ref --> [bbpd: StrongARM + SR latch] -- up --> logic (SystemVerilog, clocked at the reference):
                              ^ fb, fbb         fb (frequency check) --> band search, PI filter scheduled by band,
                              |                                  delta-sigma in half units, lock and loss of lock,
                         [div16 TSPC]                            sequencer, registers
                              ^ q0                                    | band[6:0] fine[31:0] dsm en_dco fc[5:0] fc_req
                              |                                       v
   [dco_ring: 4 pseudo-differential stages, cross-coupled keepers, switched-capacitor
    coarse (sub-binary upper bits) and fine (thermometer, half-unit dsm) loads] -- p0..p7 --[phbuf x8]-- q0..q7
        q0 --[outbuf]--> clk_4g
        q0..q7 --[phdiv: 8:1 tristate phase mux, divide-by-2/3, rotator, even divider, fc loaded
                  whole on a synchronised request]--[outbuf]--> clk_fab
```

## Results

Every figure names its source: **schematic** (transistors with estimated wire loads),
**model** (the phase-domain model of `model/`, with block parameters simulated on the
schematic at the same corner), **logic** (the RTL around the model) or **flow** (the logic
through the kit's stock OpenROAD flow).  No analog figure comes from a layout: nothing analog
is drawn on this kit.  The transistor loop runs are noiseless: their jitter is deterministic,
never random jitter; the model's integrated jitter is an estimate from simulated noise sources
(.noise and the impulse sensitivity function).

The table's run.  The 1x columns are the sign-off run of `.ci/run` on a clean clone of dcb638c
with an empty HOME, alone on the machine (2026-12-24 19:24 to 21:07 UTC), every bench at every
corner at the stated wire loads (the variant asrota-w1); every 1x figure is the same to the
printed digit as in the CI runs on 6218edc and a98b306 before it (the same design).  The 2x
columns are the whole sign-off with every wire load doubled (`make signoff-w2`) on a clean
clone of 53fb0e0, the same circuits, model, logic and benches, alone on the machine
(2026-12-24 21:12 to 22:53 UTC, the variant asrota-w2): **SIGNOFF FAIL**, spec 30 of 39 items.
At 2x the loop bench's step run at ff raised its lock flag only at cycle 128 of its 140-cycle
cap (lock_corners 0 and det_jitter no figure at ff), model_wake_lock missed at tt and ss (224
ns against 178), and the divider at ss gave no figure (the known cause); each stands in
signoff/pending with its reason, and docs/wire_loads.md gives every row's change and margin.
The project's row det_jitter_resets (the loop bench's run from the register resets, at most
8 ps) is not in this table of the specification's rows: 2.124 / 2.878 / 2.008 ps at tt / ss /
ff at 1x and 1.52 / 1.96 / 1.32 ps at 2x (schematic, noiseless; docs/datasheet.md's figures table and
docs/loop.md, "Results").  What each loop run writes stands once, beside the loop rows in
docs/datasheet.md.
The whole datasheet (the benches' figures beyond the rows, the power by block, the area
estimate, FOM_J, the start-up sequence and the drift after the band search, standby and the
wake, the ratio change's latency) is docs/datasheet.md, generated from the same two runs; the 2x table with each row's change and margin, and why each
figure moves, is docs/wire_loads.md.

<!-- generated: the rows' table of docs/datasheet.md (benches/datasheet.py); do not edit here -->
| row | source | limit | tt 1x | ss 1x | ff 1x | tt 2x | ss 2x | ff 2x | state 1x | state 2x |
|---|---|---|---|---|---|---|---|---|---|---|
| dco_reaches_low | schematic | at most 3.6 GHz | 3.258 | 3.203 | 3.32 | 3.27 | 3.286 | 3.288 | met | met |
| dco_reaches_high | schematic | at least 4.4 GHz | 4.931 | 5.074 | 4.827 | 4.894 | 4.812 | 4.832 | met | met |
| band_overlap | schematic | at least 20 % | 48.12 | 50.75 | 42.72 | 28.94 | 33.26 | 25.27 | met | met |
| phase_spacing | schematic | at most 4 ps | 3.059 | 3.209 | 2.874 | 2.96 | 2.926 | 2.832 | met | met |
| mismatch_seeds | schematic | at least 30 | 30 | 30 | 30 | 30 | 30 | 30 | met | met |
| ratio_period | schematic | at most 0.5 % | 0.04365 | 0.07313 | 0.03753 | 0.03897 | not run | 0.03625 | met | met; not run, pending (P1) |
| ratio_count | schematic | at least 33 | 33 | 33 | 33 | 33 | not run | 33 | met | met; not run, pending (P2) |
| ratio_change_phase | schematic | at least 40 % | 49.25 | 48.77 | 49.39 | 48.96 | not run | 49.17 | met | met; not run, pending (P3) |
| lock_typical | schematic | at least 1 | 1 | - | - | 1 | - | - | met | met |
| lock_corners | schematic | at least 1 | 1 | 1 | 1 | 1 | 1 | 0 (missed) | met | met; missed, pending (P4) |
| det_jitter | schematic | at most 8 ps | 2.105 | 2.346 | 2.067 | 1.745 | 2.527 | not run | met | met; not run, pending (P5) |
| model_agreement | model and schematic | at most 20 % | 13.64 | 3.323 | 9.705 | 10.04 | 3.275 | 18.51 | met | met |
| power | schematic and flow | at most 12 mW | 0.5886 | - | - | 0.6217 | - | - | met | met |
| power_stretch | schematic and flow | at most 8 mW (stretch) | 0.5886 | - | - | 0.6217 | - | - | met (stretch) | met (stretch) |
| power_analog | schematic | no limit (mW) (stretch) | 0.4691 | - | - | 0.5022 | - | - | measured (no limit) (stretch) | measured (no limit) (stretch) |
| power_logic | flow | no limit (mW) (stretch) | 0.1194 | - | - | 0.1194 | - | - | measured (no limit) (stretch) | measured (no limit) (stretch) |
| lock_time | model | at most 2 us | 0.816 | 0.772 | 0.908 | 0.876 | 0.98 | 0.96 | met | met |
| loop_bandwidth | model | at most 25 MHz | 12.83 | 8.296 | 14.88 | 7.863 | 4.273 | 10.51 | met | met |
| jitter_rms | model | at most 5 ps | - | 2.533 | - | - | 3.847 | - | met | met |
| jitter_stretch | model | at most 3.5 ps (stretch) | - | 2.533 | - | - | 3.847 (missed) | - | met (stretch) | missed (stretch) |
| logic_lock | logic | at most 2 us | 1.284 | - | - | 1.284 | - | - | met | met |
| logic_offrange | logic | at least 1 | 1 | - | - | 1 | - | - | met | met |
| logic_unlock | logic | at least 1 | 1 | - | - | 1 | - | - | met | met |
| logic_reset | logic | at most 0 | 0 | - | - | 0 | - | - | met | met |
| route_clean | flow | at most 0 | 0 | - | - | 0 | - | - | met | met |
| setup_slow | flow | at least 0 ns | 0.1044 | - | - | 0.1044 | - | - | met | met |
| hold_slow | flow | at least 0 ns | 0.05838 | - | - | 0.05838 | - | - | met | met |
| setup_fast | flow | at least 0 ns | 0.6498 | - | - | 0.6498 | - | - | met | met |
| hold_fast | flow | at least 0 ns | 0.02876 | - | - | 0.02876 | - | - | met | met |
| flow_derate | flow | at least 5 % | 5 | - | - | 5 | - | - | met | met |
| logic_area | flow | no limit (um2) (stretch) | 454.2 | - | - | 454.2 | - | - | measured (no limit) (stretch) | measured (no limit) (stretch) |
<!-- end of the generated table -->

## Commands

Set-up and main job (`.ci/deps` installs the Debian and Python packages the project uses where
the machine lacks them; then the loop bench at the typical corner: its block runs, then its two
closed transistor loops side by side, the step run and the run from the register resets, one
ngspice run and one core each, about 60 and 50 CPU minutes (56.7 and 45.6 at tt in the CI run
on a98b306, 58.5 and 46.1 for the same runs in the CI run on 6218edc); it prints the co-simulated logic's cycle every minute, then the bench's figures,
writes the lock-transient plot docs/plots/lock_transient.png, and ends as a whole sign-off run
does with open items: exit 0 with the open rows named when every row it missed stands in
signoff/pending, and non-zero when a row is missed that is not pending or the run failed):

    bash .ci/deps && make build && make loop

Set-up and tests:

    bash .ci/deps && make test

What they need.  The `signoff` command, installed on the machine (read `signoff help`): it is
the project's sign-off tool and judges every row of the specification.  Its last line is the
verdict, SIGNOFF PASS, SIGNOFF OPEN or SIGNOFF FAIL, and only **SIGNOFF PASS** is signed off:
SIGNOFF OPEN means that everything that failed stands on the pending list (signoff/pending),
SIGNOFF FAIL that something failed that does not.  Also ngspice 45 with the ASAP7 models under
`PDK_ROOT`, Verilator 5 (through ngspice's `vlnggen` for d_cosim), Icarus Verilog,
OpenROAD-flow-scripts in `FLOW_HOME` with its asap7 platform (the logic's flow, flow/), Python
3.11 with NumPy, SciPy, Matplotlib, pytest and cocotb, and gcc (the bring-up code, C99).
`.ci/deps` installs the Debian and Python packages among these where the machine lacks them.

`make help` lists the other targets (`make dco`, `make divider`, `make flow`, `make signoff`,
`make signoff-w2`, `make behav`, ...).  CI is `.ci/run`: it installs what it uses
(`.ci/deps`), checks the locked files (`signoff lock`), builds everything from source, starts
`make test` (its output printed and judged after the sign-off), and runs `signoff run -D
wires=1` on each configuration in signoff/ (report build/signoff/asrota-w1) and, beside it, the
DCO bench with every wire load doubled at every corner (`signoff sim signoff/asrota.toml -D
wires=2 dco --corner C`; the whole doubled-wire run, `make signoff-w2`, is not in CI); it prints
`signoff/pending`, and fails on SIGNOFF FAIL or ERROR, on a DCO row missed at 2x, or on a
failed `make test`.

CI's time.  The specification's aim for CI is 30 minutes; the last CI run, on 6218edc (green,
2026-12-24 17:36 to 19:16 UTC; `/usr/bin/time -v .ci/run` on a clean clone with HOME empty,
alone on the machine), took **99.9 min** of wall time on this machine's 8 cores and 760.9 CPU
core-minutes (user 757.2 + sys 3.8): within the 120 minutes CI allows, not within the aim, and
**over the 90 minutes** above which a run is too near that limit.  It did the same work as the
runs on a98b306 (93.4 min, 709.1 core-minutes) and 2426ad2 (89.6 min, 677.0): the same ngspice
runs, time points and iterations, bench by bench and corner by corner (docs/ci_cost.md), with
the benches' CPU at 626.0 minutes against 583.8 on a98b306 (7.2 % more for the same runs), so
the machine's speed moved it, not the design; there is no margin left on any machine seen
here.  The run on dcb638c after it (this stage's final code, the same work) took 102.7 min and
788.5 core-minutes.  The spec check took 5625 s and the faults check after it 318 s; the spec check is bound
by the cores, and its last benches to end were the divider's, niced, 92 to 94 min of wall time
for 60 to 68 CPU minutes.  A 2-core machine would need at least about 380 minutes for it
(760.9 core-minutes over two).  The loop bench's run from the register resets added 146.8 CPU
minutes (45.6 / 51.7 / 49.5 at tt / ss / ff in the run on a98b306, 83 / 103 / 83 reference
cycles); the CI run on a94fd10 before it took 83.6 min and 630.1 core-minutes.  Where the time
goes: docs/ci_cost.md (generated by `python3 benches/ci_cost.py` from the run folders of the CI
run on 6218edc, with the run on a98b306 as the one before); what was done to shorten it before:
docs/failures/ci-over-time.md.  Not cut: the ways seen to cut the run from the resets are its
start at the block runs' fine preset instead of FINE's reset (at ss its start error of +164 ps
took some 20 cycles more) and its window from the flag's rise (2 cycles), about 14 CPU minutes,
under 2 minutes of wall time; the rest needs a cut of the divider or the loop bench.

## This stage: the datasheet's drift, the DCO's 2x rows and the loop runs' writes

**Documents and their generators alone: no circuit, logic, bench or model changed.**  The
datasheet states, beside its conditions and its start-up sequence, how far temperature and
supply may drift after the band search (the fine word's span of 32 units: 96.3 / 154.1 /
57.5 MHz, 2.18 / 2.25 / 1.93 band steps and 16.1 / 24.2 / 11.1 mV of supply through the pushing
at tt / ss / ff, from the DCO bench's kfine, kband and supply pushing of the 1x run; the
temperature case in words, as failing at the slow and fast corners, no run giving it a
figure); the rows' 2x columns of the DCO bench are this design's (CI's DCO bench at 2x beside
the 1x run, `--dco-2x` in benches/datasheet.py and benches/wire_loads_table.py) instead of
8bf03a3's earlier cell; and beside the loop rows it states once what the loop bench's two runs
write, read from benches/loop.py.  docs/architecture.md and docs/logic.md already gave the
step run's writes as the bench makes them (GAINACQ equal to GAIN, LOCKCLAIM 4 / 1, LOCKWIN
10 / 2; the run from the resets BAND and CTRL alone) and were left as they stand.  The whole run with every wire load doubled on this design (`make signoff-w2`
on 53fb0e0) fails at ff's loop lock, the wake's lock at tt and ss and the divider at ss
(Verdicts below); the datasheet and the wire-load table are generated from it and the CI run
on dcb638c, with no column carried.

## Verdicts of the last runs

Verdicts, 1x.
- The CI run on dcb638c (this stage's final code and documents; the commit after it changes
  the README alone; `.ci/run` on a clean clone, empty HOME, alone, 2026-12-24 19:24 to 21:07
  UTC): green (exit 0, **102.7 min wall**, 788.5 CPU core-minutes: user 784.9 + sys 3.6);
  **SIGNOFF OPEN**: spec 39 of 39 items met (5828 s), every row's figure at every corner, 1x
  and the DCO bench's at 2x, the same as the documents' (the wire-load table written again
  from its run differs from docs/wire_loads.md in the run's name and path alone), goals open
  only on the pending divider_first_period, faults 3 of 3 caught (309 s), `make test` passed
  (973 tests, 1 listed miss), the DCO bench at 2x met every row at every corner.  Over the
  90-minute line, as the run before it.
- The CI run on 6218edc (the stage before's final tree; `.ci/run` on a clean clone, empty HOME,
  alone, 2026-12-24 17:36 to 19:16 UTC): green (exit 0, **99.9 min wall**, 760.9 CPU
  core-minutes: user 757.2 + sys 3.8); **SIGNOFF OPEN**: spec 39 of 39 items met (5625 s),
  every figure of the rows and the benches as in the run on a98b306 (the same design),
  goals open only on the pending divider_first_period (3.7007 ps at ss), faults 3 of 3 caught
  (318 s), `make test` passed (961 tests, 1 listed miss), the DCO bench at 2x met every row at
  every corner.  The table above and the documents are generated from it.  Over the 90-minute
  line: the same work as the run on a98b306 (Commands, "CI's time").
- The CI run on 2426ad2 (the lock flag's stage, its final code; the commits after it change the
  README alone; `.ci/run` on a clean clone, empty HOME, alone, 2026-12-24 11:34 to 13:04 UTC): green
  (exit 0, 89.6 min wall, 677.0 CPU core-minutes: user 673.8 + sys 3.2); **SIGNOFF OPEN**: spec
  39 of 39 items met (4984 s), every figure of the loop bench as in the run on a98b306 below
  (det_jitter_resets 2.124 / 2.878 / 2.008 ps, det_jitter 2.105 / 2.346 / 2.067 ps,
  model_agreement 13.64 / 3.32 / 9.71 %), goals open only on the pending divider_first_period,
  faults 3 of 3 caught (370 s), `make test` passed (961 tests, 1 listed miss), the DCO bench at
  2x met every row at every corner.  Under the 90-minute line by 0.4 min: the same work as the
  run on a98b306 took 32.1 fewer core-minutes.
- The CI run on a98b306 (the lock flag's stage, its first; `.ci/run` on a clean clone, empty HOME, alone,
  2026-12-24 09:52 to 11:25 UTC): green (exit 0, **93.4 min wall**, 709.1 CPU core-minutes: user
  705.9 + sys 3.2); **SIGNOFF OPEN**: spec 39 of 39 items met (5252 s), goals open only on the
  pending divider_first_period (3.7007 ps at ss), faults 3 of 3 caught (331 s), `make test`
  passed (961 tests, 1 listed miss), the DCO bench at 2x met every row at every corner.  The
  table above was this run's until the run on 6218edc.  Over the 90 minutes above which a run is too near CI's limit
  (Commands, "CI's time").
- The CI run on a94fd10 (the stage before's last; `.ci/run` on a clean clone, empty HOME, alone,
  2026-12-23 19:45 to 21:09 UTC): green (exit 0, 83.6 min wall, 630.1 CPU core-minutes: user
  626.7 + sys 3.4); **SIGNOFF OPEN**: spec 38 of 38 items met (4651 s), goals open only on the
  pending divider_first_period (3.7007 ps at ss), faults 3 of 3 caught (336 s), `make test`
  passed (955 tests, 2 listed misses), the DCO bench at 2x met every row at every corner.
- The CI run on 493699f (a clean clone, empty HOME, alone, 2026-12-23 18:12 to 19:42 UTC): green
  (exit 0, 90.1 min wall, 684.0 CPU core-minutes: user 680.7 + sys 3.3); SIGNOFF OPEN, spec 38
  of 38 (5043 s; model_agreement 13.08 / 1.59 / 12.22 %), goals as above, faults 3 of 3 (341 s),
  `make test` passed (955 tests, 2 listed misses).  Over 90 minutes, so START_BIAS was set from
  it and the run was made again (a94fd10).
- The CI run on b4bb965 (`.ci/run` on a clean clone, empty HOME, alone,
  2026-12-23 13:55 to 15:23 UTC): red (exit 1, 87.7 min wall, 658.3 CPU core-minutes: user 655.0
  + sys 3.4); **SIGNOFF FAIL**: spec 37 of 38 items (model_agreement 28.48 % at ff against at
  most 20; 4816 s), goals open only on the pending divider_first_period (3.7007 ps at ss), faults
  3 of 3 caught (422 s), `make test` passed (953 tests, 2 listed misses), the DCO bench at 2x met
  every row at every corner.  The stage before (docs/history.md).
- The CI run on ebc9da7 (the stage before's first; a clean clone, empty HOME, alone, 2026-12-23 09:12
  to 10:54 UTC): red (101.7 min wall, 745.6 CPU core-minutes); SIGNOFF FAIL, spec 28 of 38 items:
  the transistor loop at tt and ss did not lock within 140 cycles (cut E's clamped switch nodes
  crept, docs/failures/loop-clamp-creep-preset.md) and the divider bench at ss stopped on
  "Timestep too small"; every DCO row met at 1x and 2x, the model and power rows met.
- The CI run on f56649a (the stage before's; `.ci/run` on a clean clone, empty HOME, 2026-12-22 23:48
  to 2026-12-23 01:16 UTC): green (exit 0, 87.7 min wall, 654.0 CPU core-minutes: user 650.7 +
  sys 3.4); **SIGNOFF OPEN**: spec 38 of 38 items met (the 26 rows, the divider bench's three
  gating rows and standby's nine; 4814 s), goals open only on the pending divider_first_period
  goal (3.7163 ps at ss, at most 2), faults 3 of 3 caught (422 s), `make test` passed (904
  tests, 2 listed misses), the DCO bench at 2x met every row at every corner.  The wake: 144 ns
  to the lock at every corner in the model (no trial, no fallback), 36 cycles on the logic
  bench; the logic 0.1152 mW (flow).
- The CI run on 90ca9bf (the stage before; `.ci/run` on a clean clone, empty HOME, from 17:59 UTC):
  green (exit 0, 87.3 min wall, 645.7 CPU core-minutes); **SIGNOFF OPEN**: spec 29 of 29
  items met (the 26 rows and the divider bench's three gating rows; 4833 s), goals open only on
  the pending divider_first_period goal (3.7163 ps at ss, at most 2), faults 3 of 3 caught
  (377 s), `make test` passed (833 tests), the DCO bench at 2x met every row at every corner.
- The CI run on 2551c6d (this stage's first; a clean clone, empty HOME, 16:30 UTC): **SIGNOFF
  FAIL** on the goals check alone: spec 29 of 29 items met (the 26 rows and the divider bench's
  three gating rows; 5120 s), but the stretch row divider_first_period had no bound, so the
  goal on it judged the typical corner's 0.2037 ps (ss gave 3.7163 ps) and its pending row
  covered nothing (docs/failures/divider-goal-typical-corner.md; the row now has max = 2).
  `make test` passed (833 tests), the DCO bench at 2x met every row at every corner.  The run
  was stopped during its faults check at 18:20 UTC, once its verdict could not change and the
  repair's run had started; its wall time was lengthened by a design run of the loop bench and
  a flow run beside it (so no time or cost is given for it).
- The CI run on b4c6185 (the stage before; 2026-12-22 12:27 to 13:49 UTC): green (exit 0, 82.2
  min wall, 608.0 CPU core-minutes); SIGNOFF OPEN: spec 26 of 26 rows met (4486 s), goals open
  (the divider's goals then stood on figures the goals check does not see), faults 3 of 3
  caught (422 s), `make test` passed (791 tests), the DCO bench at 2x met every row.  The runs
  before it, faa94e0 (red on setup_slow, -0.0175 ns, repaired in b4c6185) and earlier:
  docs/history.md.

Verdict, 2x (`make signoff-w2` on a clean clone of 53fb0e0, 2026-12-24 21:12 to 22:53 UTC,
alone: 100.2 min wall, 758.7 CPU core-minutes): **SIGNOFF FAIL**, spec 30 of 39 items, faults
3 of 3; missed lock_corners and det_jitter at ff, model_wake_lock at tt and ss, and the
divider's rows at ss (no figure, as on 8bf03a3: first periods -8.80 and -9.78 ps off a whole
count of eighths); each now stands in signoff/pending.  The run before, on 8bf03a3: SIGNOFF
OPEN, 21 of 26 rows.  Bold or "missed" in the table: pending in signoff/pending with its
reason, or missed.

The divider bench's goals.  signoff judges the divider bench's own figures through the
project's `[[spec]]` rows on that bench in signoff/asrota.toml: divider_two_hot
(two_hot_cycles) and divider_torn (torn_changes, resets with a change pending included) at most
0 and divider_reset_phase (reset_min_phase_pct) at least 40, at every corner, gating like every
row; divider_first_period (first_period_error_ps: the first period of a new ratio against
ratio times T_dco, worst over every change) is a stretch row bounded at 2 ps, with a `[[goal]]`
of at most 2 ps on its worst corner, which stands in signoff/pending with its figure: 3.7007 ps
at ss in the CI runs on b4bb965 and a94fd10 (0.2613 ps at tt, 0.3380 at ff; schematic; the DCO's cut F),
3.7163 ps in the CI runs on 2551c6d, 90ca9bf and f56649a (0.2037 ps at tt, 0.3058 at ff;
two_hot_cycles and torn_changes 0 and reset_min_phase_pct 49.27 / 48.89 / 49.40 % at tt / ss /
ff, the reset on a pending change landing whole at every corner).  benches/divider_goals.py,
the script that judged them before, is removed.

## Open items

signoff/pending holds every row not yet met and every part not yet built, each with its
reason: the divider bench's first-period goal (3.7007 ps at ss against its 2 ps in the CI run
on b4bb965 and a94fd10, above); at 2x, the divider at ss (ratio_period, ratio_count and
ratio_change_phase gave no figure at ss with every wire load doubled, three attempts
recorded); div16's retiming (its output delay, a gate capacitor of 8 fins a side, is there
for the loop bench's start aim alone).  Standby and the start
from stored codes are built (docs/history.md, the stage before) and left the list.  While any stands there, no release is
cut.

Open beside the list (not rows): the DCO's lowest node, -0.31 to -0.33 V in the CI run on
a94fd10, is more than 50 mV below vss (a band cell's node in the first cycle after its switch
opens: no bias removes it, nor a slow turn-off of the switch's gate, sizing runs of this
stage; docs/failures/dco-switch-node-bias.md; a code retimed to each ring node's low phase,
or a smaller coupling with the on node at vdd / 2, would, not built); the band is held
after its search and nothing re-centres it while the loop runs, so a temperature change within
0 to 100 C can take the DCO past the fine word's span at the slow and fast corners and the
supply's +-5 % is wider than that span at every corner (docs/datasheet.md, "Drift after the
band search"): the word pins, lol rises and the bring-up code searches the band again (a band
step under lock, with the fine word moved by the band's worth, is not built); the whole run
with every wire load doubled (`make signoff-w2` on 53fb0e0, above) fails: lock_corners and
det_jitter at ff (the step run's flag at cycle 128 of its 140-cycle cap), model_wake_lock at
tt and ss, and the divider at ss, each pending with its reason and not traced (it is not in
CI, whose DCO bench at 2x met every DCO row).
The loop bench's model start and reference-shift aim still take START_BIAS, a figure of the
closed transistor loop (benches/loop.py), not mended in this stage.  Beside it, on clean
clones of 2e9868a (the stage before's design), the model bench at 2x
(`make model-w2 CORNER=...`, the three corners side by side, 2026-12-23 21:35 to 21:42 UTC,
6.5 to 6.8 min wall and 12.0 to 12.7 CPU minutes each; model on 2x block runs): lock_time
0.752 / 0.868 / 0.812 us, loop_bandwidth 7.59 / 4.38 / 10.96 MHz, jitter_rms 3.896 ps at ss
(an estimate; within 5, over the 3.5 ps stretch), model_wake_lock 144 / **208** / 144 ns (ss
missed against at most 178, as on 6e062ba), wake trials and fallbacks 0; and the transistor
loop at 2x at the three corners (`make loop-w2`) was started at 21:15 and stopped at 21:35 at
cycle 16 of its run, since it could not end within the stage (no figure); the loop bench aims its start with START_BIAS, a figure of the transistor
loop (set from the CI run on 493699f), and starts and places the model from the transistor
loop's own first error and settled word (benches/loop.py), which the model should not take
from the loop it is compared with (on the block runs' anchor alone it came within 4.3 / 5.2
/ 10.9 % of the transistors in the CI run on a94fd10, printed beside the row); at 2x the DCO
rows' least margin as a share of the limit is f_min at ff (3.288 GHz against at most 3.6, 8.7 %),
and the band overlap at ff keeps 5.27 points (25.27 % against at least 20; docs/wire_loads.md);
the standby power was
not measured on cut F (the phase divider's current rising after the park,
docs/failures/power-standby-phdiv-drift.md); one of the bring-up code's wakes is a listed miss
(tests/test_firmware.py: at ff, seed 121, the wake's gear reached the tracking gains before
its claim, the claim windows at those gains held 2 and 1 changes against M = 3, and the wake
fell back to a band search while locked; 1 of 108 wakes in the shim's sweep of 2026-12-24);
the model's wake at ss spans 144 to 244 ns over seeds 1 to 40 (5 over model_wake_lock's 178;
the row's seed 1 gives 148), and the logic bench's wake case 36 to 54 cycles over seeds 100
to 131 at the ss table (the row runs the typical table: 36); the model's run of the loop
bench's run from the resets starts from a first error of +20 ps, not from the transistors'
(-44 / +164 / +25 ps); CI took 89.6, 93.4 and 99.9 min in its last three runs of the same
work, at and over its 90-minute line (Commands, "CI's time"), and its work is not cut;
a loss of lock can set lol once more at the next lock window's end, counted as a beat taken
for lock (the window that held the loss's own slip ends while the claim is low: in the
shim's sweep on this logic, 14 of 372 relocks with the bring-up code's claim before this
stage's, none with the present one), and after a
wake whose fallback lol started `asrota_wake` returns with STATUS.lol still 1 (4 of 6 drift
cases), not traced or mended; the behavioural loop (`make behav`) was not run on this logic
(its harness stopped with fewer than two DCO edges; docs/loop_gains.md's table is of
2026-12-19); the
supply noise the DCO tolerates (about 27 nV/sqrt(Hz) at ss, model) asks for a regulator ahead
of it; the ring's latched start with the weaker keepers (make latched-start) and the
transistor wake were not run on the present cell; the
model's restart of a ring parked after running put the wake's first error at +52.1 ps where
the transistors gave -58.3 ps at tt on the earlier cell (docs/model.md, "Standby and wake";
both wakes locked at +36); the logic's own standby power is not measured (its flops that
hold in standby, the filter's, the lock detector's and the delta-sigma's, are not
clock-gated).

The release run.  `signoff run --release -j 16 signoff/asrota.toml -D wires=1` on a clean clone
of b4a63b9, the final tree of the stage before this one (the logic's edges with the analog
blocks, docs/history.md), 2026-12-22 21:38 to 23:34 UTC (116.5 min wall, 433.5 CPU
core-minutes: user 430.6 + sys 2.9): **SIGNOFF FAIL**.  Spec 23 of 29 items: every row it
measured was met (the DCO, loop, model, power, logic and flow rows, with the figures of the CI
run on 90ca9bf), but the divider bench's six rows (ratio_period, ratio_count,
ratio_change_phase, divider_two_hot, divider_torn, divider_reset_phase) gave no value: at each
corner the bench had not finished within its 110-minute time-out, because its runs, niced, were
starved on a machine that this stage's design runs loaded beside it (a transistor wake run,
the block tables' runs, model, logic and flow benches); goals 0 of 1 (divider_first_period not
measured, for the same reason); faults 3 of 3 caught (385 s).  So that run's verdict is one of
its conditions, not of a figure.  Had the divider bench finished, the release bars would still
fail: they allow nothing open, and the divider's first-period goal is open (3.7163 ps at ss
against 2 ps in the CI runs), as are the rows at 2x and div16's retiming (below).  It was not
run again: a whole sign-off takes about 80 minutes of this machine alone, and this stage's CI
run took it.

## Layout

`circuits/` one subcircuit a file; `rtl/` the logic; `flow/` the logic's OpenROAD flow (ORFS
config, SDC, one script, the activity and power runs); `firmware/` the C99 bring-up code and
its ctypes shim; `model/` the phase-domain model and the register table; `benches/` the ngspice
decks and bench scripts (with the measurement library `benches/asrota_bench/`); `sizing/` kit
sweeps and sizing scripts; `signoff/` the configuration, the locked limits and the pending
list; `tests/` pytest (`tests/cases/` the project's own inputs, `tests/faults/` planted-bug
patches; every test input is the project's own, so there is no `tests/fixtures/` of outside
files); `docs/` the datasheet (generated by benches/datasheet.py), design notes, register map,
failure notes and plots.

## Documents

- Blocks, ports and conventions: docs/architecture.md.  Design notes by block: docs/dco.md,
  docs/dco-band-cells.md, docs/phdiv.md, docs/div16.md, docs/bbpd.md, docs/loop.md,
  docs/loop_gains.md, docs/model.md, docs/logic.md, docs/flow.md, docs/power.md; the wire-load
  scale and its runs: docs/wire_scale.md, docs/wire_loads_bench_runs.md; design failures and
  what was tried: docs/failures/.
- Register map: docs/register_map.md, generated with the bring-up code's C header
  (firmware/asrota_regs.h) and the logic twin's decode (model/register_decode.py) from the one
  register table, model/register_map.py (`make registers`; `make registers-check` says whether
  they are up to date, and tests/test_register_table.py holds the table to the RTL's decode,
  simulated in Icarus).
- Bring-up code: firmware/ (C99, built by `make build`; docs/firmware.md): it powers up,
  searches bands, waits for lock, walks all 33 ratios, recovers from a loss of lock, restarts a
  ring that does not start and reports a failed calibration, each case run by
  tests/test_firmware.py against the model closed around the logic's twin (model.loop.Plant)
  through a ctypes shim, on the block tables of all three corners.
- The datasheet, docs/datasheet.md (benches/datasheet.py), and the wire-load table,
  docs/wire_loads.md (benches/wire_loads_table.py), are generated from the 1x and the 2x
  reports; docs/wire_loads_notes.md says why the rows move with the wire loads.
- docs/runs/wake_start.tt_0p70_25c.txt: the printed log of the transistor wake run
  (`make wake-start`, generated, with a header naming its run), which the datasheet reads.
- Plots, each from the CI run on a94fd10 and naming it in its title: docs/plots/dco_tuning.png
  (tuning curves by band at the three corners, the DCO bench's band tables, benches/plot_dco.py),
  docs/plots/lock_transient.png (the transistor loop at tt with the +20.6 ps start, the lock
  flag's rise and the ratio change marked, benches/plot_loop.py), docs/plots/model_lock.png (the
  model's lock with band search at tt) and docs/plots/phase_noise.png (phase noise by source at
  ss, at the anchored lock word; an estimate from simulated noise), both `python3 -m
  model.plots` on the model bench's block parameters of that run (block_params.json at tt and
  ss).
- The cost of a sign-off run: docs/ci_cost.md.  The stages' history, with every figure of the
  earlier runs as it was written: docs/history.md.

### Wire loads

Wire loads stand in for the layout: every net carries a stated wire load to vss, its multiple
of `{wires*cwire*cscale}` (cwire the corner's 0.15 fF: 1x on a local net, 2x on the ring's
loop wires, 4x on the phase bus, 8x on the clock outputs, in the phase divider one for each
leaf a net reaches).  `wires` is the wire-load scale, and it lives in one place: the header
code of benches/asrota_bench/spice.py defines `.param wires` once in every deck, from the
bench's `--wires N`, which signoff/asrota.toml passes from its `[vars] wires` (1 by default).
A deck that uses a wire load without it stops ngspice.  `make signoff` (`-D wires=1`) writes
its report to build/signoff/asrota-w1; `make signoff-w2` (`signoff run -j 16
signoff/asrota.toml -D wires=2`) reruns every bench at every corner with every wire load
doubled into build/signoff/asrota-w2, and `make dco-w2` (`divider-w2`, `model-w2`, `loop-w2`,
`power-w2`) one bench at CORNER.  Pin loads (the logic's 0.5 fF pins and the dummy on fbb),
the stated output loads (5 and 10 fF) and the cells' own capacitors do not scale.
tests/test_wire_loads.py checks that every wire load of circuits/ and of the decks the benches
write carries the scale, that every net of every circuit has a wire load, and that at scale 1
every capacitor is the stated one and at 2 exactly the wire loads double.  When the 2x run is
not run again, the datasheet and the wire-load table take the 2x columns from the committed
documents instead (`--carry-2x docs/wire_loads.md`): every 2x figure and the 2x run's name are
copied unchanged, and the documents say that the 2x columns were carried over, not run again;
`--stale-2x ROW` marks a row whose bench changed since the 2x run ("2x from the earlier bench,
not comparable", no change or margin).  `--dco-2x FOLDER` (one a corner: CI's runs of the DCO bench at 2x,
build/signoff/asrota-w2.ci.dco.CORNER) puts the DCO bench's rows at 2x from those runs beside
the 1x run instead of the carried run, marked as such in both documents.
