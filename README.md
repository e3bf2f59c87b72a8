# Asrota

Asrota is a per-router clock generator IP for the network on chip of a many-tile switch chip,
on the ASAP7 predictive FinFET kit: a bang-bang all-digital PLL at 4.0 GHz from a 250 MHz
reference (feedback by 16), with an open-loop phase-switching divider that gives each router
its fabric clock at 33 ratios from 3 to 24 (1.33 GHz down to 167 MHz) and changes ratio at
once, without relocking. Supply 0.7 V +-5 %, 0 to 100 C, typical, slow and fast corners.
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
Blocks, ports and conventions: docs/architecture.md. Register map: docs/register_map.md.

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
every capacitor is the stated one and at 2 exactly the wire loads double.

## Results

Every figure names its source: **schematic** (transistors with estimated wire loads),
**model** (the phase-domain model of `model/`, with block parameters simulated on the
schematic at the same corner) or **logic** (the RTL around the model).  No figure comes from
a layout: nothing analog is drawn on this kit.  The transistor loop runs are noiseless: their
jitter is deterministic, never random jitter; the model's integrated jitter is an estimate
from simulated noise sources (.noise and the impulse sensitivity function).

All figures below are those of the sign-off run of `.ci/run` on a clean clone of 5116867 with
an empty HOME (2026-12-20, started 16:37), which ran every bench at every corner at the stated
wire loads (the variant asrota-w1); the commits after 5116867 change docs, the wire-load table's
generator and its tests (no circuit, bench deck or limit).  The column "2x" is the whole
sign-off run with every wire load doubled (`make signoff-w2` on a clone of d64f701, 2026-12-20
15:15 to 16:33; d64f701 differs from 5116867 only in the divider's and power bench's code
search, which finds the same codes at tt and ff): docs/wire_loads.md has every row at every
corner at both loads, with the change and the margin left, generated from the two reports by
benches/wire_loads_table.py.  The column "before" is the sign-off run on b3e6d39, this
stage's start.

| row | figure | source | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit | 2x (tt / ss / ff) | before (tt / ss / ff) |
|---|---|---|---|---|---|---|---|---|
| dco_reaches_low | dco.f_min_ghz (GHz) | schematic | 3.249 | 3.209 | 3.321 | at most 3.6 | **3.780 / 3.940 / 3.898** | 3.249 / 3.209 / 3.321 |
| dco_reaches_high | dco.f_max_ghz (GHz) | schematic | 4.868 | 4.937 | 4.851 | at least 4.4 | **4.055 / 4.387 / 4.082** | 4.868 / 4.937 / 4.851 |
| band_overlap | dco.band_overlap_pct (%) | schematic | 45.4 | 48.5 | 38.0 | at least 20 | **-100.5 / -27.7 / -177.2** | 45.4 / 48.5 / 38.0 |
| phase_spacing | dco.phase_error_ps (ps) | schematic, 30 seeds | 3.05 | 3.21 | 2.81 | at most 4 | 3.06 / 3.22 / 2.79 | 3.05 / 3.21 / 2.81 |
| mismatch_seeds | dco.mismatch_seeds | schematic | 30 | 30 | 30 | at least 30 | 30 / 30 / 30 | 30 |
| ratio_period | divider.period_error_pct (%), four periods a ratio | schematic | 0.0304 | 0.1604 | 0.0421 | at most 0.5 | 0.0905 / **no figure** / 0.0345 | 0.0304 / 0.1601 / 0.0421 |
| ratio_count | divider.ratios | schematic | 33 | 33 | 33 | at least 33 | 33 / **no figure** / 33 | 33 |
| ratio_change_phase | divider.min_phase_pct (%), every change counted, 12 at fixed instants | schematic | 48.94 | 48.67 | 49.12 | at least 40 | 48.46 / **no figure** / 48.84 | 48.94 / 48.66 / 49.12 |
| (no row) | divider.two_hot_cycles, torn_changes | schematic | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 / no figure / 0, 0 | 0, 0 |
| lock_typical | loop.locked | schematic | 1 | (tt only) | (tt only) | 1 | 1 | 1 |
| lock_corners | loop.locked | schematic | 1 | 1 | 1 | 1 | 1 / **0** / 1 | 1 / 1 / 1 |
| det_jitter | loop.jitter_pp_ps (ps), deterministic | schematic | 1.79 | 3.68 | 2.32 | at most 8 | 2.70 / **17.3** / 1.39 | 1.87 / 2.85 / 1.92 |
| model_agreement | loop.settle_error_pct (%) | model and schematic | 18.1 | 17.0 | **103.1** | at most 20 | 18.2 / **no figure** / 19.2 | 50.4 / 16.0 / 24.6 |
| (no row) | loop.settle_transistor_ns, settle_model_ns (ns) | schematic; model | 12.02, 9.85 | 9.50, 7.89 | 7.17, 14.56 |  | 16.81, 19.88 / - / 22.43, 18.13 | 21.68, 10.74 / 10.63, 8.92 / 27.70, 34.52 |
| (no row) | loop.lock_ns (ns), enable to the lock flag's last rise | schematic | 146.1 | 186.2 | 146.0 |  | 186.1 / 306.2 / 146.1 | 146.1 / 186.2 / 106.0 |
| (no row) | loop.start_error_ps (ps), aimed at +30 / +70 / +30 | schematic | +48.5 | +98.3 | +48.3 |  | +64.7 / +191.7 / +50.0 | +49.7 / +96.9 / +48.9 |
| (no row) | loop.hold_error_pp_ps (ps), last 32 cycles | schematic | 3.75 | 6.65 | 4.92 | within +-20 ps | 3.96 / 25.4 / 2.48 | 2.76 / 6.31 / 3.40 |
| (no row) | loop.fab_ratio_before, after | schematic | 3.000, 24.00 | 2.998, 24.00 | 3.000, 24.00 | 3, 24 | 3.000, 24.00 / 3.004, 24.00 / 3.000, 24.00 | 3.000, 24.00 |
| lock_time | model.lock_us (us) | model, worst of 24 starts with band search, reset registers | 1.444 | 1.200 | 1.272 | at most 2 | 1.48 / **no lock** (rerun alone) / 1.32 | 1.444 / 0.964 / 1.272 |
| loop_bandwidth | model.bandwidth_mhz (MHz) | model, the reset gains KP 5, KI 4 | 16.12 | 8.74 | 22.38 | at most 25 | 7.30 / 3.77 (rerun alone) / 11.82 | 16.37 / 8.57 / 22.70 |
| jitter_rms | model.jitter_rms_ps (ps), 10 kHz to 125 MHz | model, an estimate from simulated noise | 1.75 | 2.92 | 1.31 | at most 5 at ss (stretch 3.5) | 2.36 / 4.84 (rerun alone) / 1.45 | 1.74 / 2.91 / 1.32 |
| logic_lock, logic_offrange, logic_unlock, logic_reset | logic.lock_us (us), offrange_flag, unlock_flag, reset_unknown | logic (cocotb and Icarus around the model's tables of all corners in tests/cases; unlock: steps of 3, 8, 20 % up and down and a wrong band) | 1.444, 1, 1, 0 |  |  | at most 2, 1, 1, 0 | the same tables (1x) | 1.272, 1, 1, 0 |
| power_analog | power.analog_mw (mW) | schematic, power bench, fabric clock 1.33 GHz | 0.3634 (DCO core with phase buffers 0.2728, phdiv 0.0597, outbufs 0.0257, div16 0.0041, bbpd 0.0008, refbuf 0.0004) | (tt only) | (tt only) | printed | 0.3947 | 0.3634 |
| power | power.total_mw (mW) | schematic and flow | **failed**: the flow is not built |  |  | at most 12 | failed | failed |

Bold: missed; at 1x it stands in `signoff/pending` with its reason, at 2x in the row
wire_loads_doubled.  "no figure": the bench stopped or timed out at that corner in the 2x run
(docs/wire_loads.md); "rerun alone": the model bench at ss with doubled wires timed out in the
loaded sign-off run and was rerun by itself (`signoff sim signoff/asrota.toml -D wires=2 model
--corner ss_0p665_100c`, 16:33 to 16:44).  The 1x sign-off run judged 18 of the 26
specification rows met (spec check 4514 s) and caught both planted faults (367 s): SIGNOFF OPEN,
the 8 open being model_agreement (met at tt and ss, missed at ff by 103 %; attempt 3, an
ill-conditioned figure for this loop: docs/failures/loop-model-agreement.md), the power total
(no flow yet) and the six flow rows.  Every row met at b3e6d39 is met.  What moved at 1x, and
why: the detector's inputs are balanced by a dummy load on fbb equal to the logic's fb pin
(docs/failures/detector-fb-pin-imbalance.md); the block tables moved with it (the detector's
offset against fb's mid-swing -2.00 / -2.92 / -1.18 ps, div16's delay +2.0 / +3.5 / +1.2 ps),
and so did the loop's lock point: det_jitter 1.79 / 3.68 / 2.32 ps (was 1.87 / 2.85 / 1.92),
settling 12.0 / 9.5 / 7.2 ns on transistors against 9.8 / 7.9 / 14.6 ns in the model, the flag
at ff 40 ns later, and the model's lock time at ss 1.20 us (0.96); the logic bench, on the
tables written again at each corner (`python3 benches/model.py --write-case`, 2026-12-20 14:50
to 14:57), locks in 1.444 us (1.272).  The DCO and divider rows moved by their measurement
noise or not at all.

At twice the wire loads (the layout step on this kit; docs/wire_loads.md, with why each figure
moves): the ring runs 13 to 17 % slower at every code and its gain per fine unit falls 30 to
36 %; the band code's upper carries, sized at 1x, open gaps, so range and overlap are missed
at every corner, and at ss the fastest code is 4.39 GHz (docs/failures/dco-band-gaps-at-2x.md:
no sizing of the present one-unit-one-switch-node loads holds both scales); at ss the loop
starts 192 ps late (div16's 346 ps delay is more than a DCO period, so the bench's start aim is
out of reach), and its lock flag comes at 306 ns, too late to hold; the model's band search
finds no lock at ss; the divider bench stopped at ss on the first period after reset release
(1.110 times ratio 3 against its 1 % start check).  Phase spacing, the divider at tt and ff,
the loop at tt and ff (model_agreement met there), the bandwidth and jitter rows are met at 2x.
Power rises 8.6 % (0.3947 mW).  CI runs the 1x variant only: its sign-off run alone takes 60
to 80 minutes on this machine, so the two would not end within 80 minutes, and no 2x bench is
in CI yet; every 2x figure above comes from the recorded run of `make signoff-w2`.

Plots: docs/plots/dco_tuning.png (tuning curves by band at the three corners, from the DCO
bench's band tables of the sign-off run on b3e6d39, made by benches/plot_dco.py; the DCO bench
gives the same figures at 5116867), docs/plots/lock_transient.png (the transistor loop at tt,
the loop bench run of 2026-12-20 11:10 on f1518e5, before the dummy load on fbb, made by
benches/plot_loop.py), docs/plots/model_lock.png (the model's lock with band search at tt) and
docs/plots/phase_noise.png (phase noise by source at ss, model, an estimate from simulated
noise), both made by `make model-plots` on 2026-12-20 13:28 from the block tables of 10:47 to
10:52, before the dummy load on fbb.  Details: docs/dco.md, docs/phdiv.md, docs/loop.md,
docs/model.md, docs/logic.md, docs/bbpd.md, docs/power.md.

Cost of each bench a corner in the 1x sign-off run: docs/ci_cost.md (generated by `python3
benches/ci_cost.py build/signoff/asrota-w1 --doc docs/ci_cost.md` from the run folder; CPU
minutes are each ngspice run's own from the operating system, not ngspice's analysis clock,
which counts waiting).  The benches took 570 CPU minutes: the divider 257 (81 to 92 a corner),
the loop 217 (the transistor loop 59 to 69 of it a corner), the DCO 44, the model 42, power
9.8.  The whole `.ci/run` (16:37 to 18:00, a clean clone, empty HOME) took 82.5 minutes of
wall time and 586.6 CPU core-minutes (user 584.6, sys 2.1, from `/usr/bin/time`), against 62.6
and 457.2 at b3e6d39.  The work was about the same: 4.72 million iterations against 4.66 (the lean
code search of the divider and power benches, 3 to 5 runs instead of 12, took out about 0.16
million; the model and loop benches' detector searches, two runs more a corner with the
balanced inputs, added about 0.22 million; the transistor loops' iterations are unchanged to
0.1 %), but every
iteration cost about a third more CPU time on this machine during this run (the transistor loop at ff 12.4 ms an
iteration against 9.3 ms at b3e6d39, the divider's chains at tt 12.0 against 8.2 ms), so the CPU minutes of one
sign-off run are not a stable measure of its work here; iterations and time points are.  A
2-core machine would need at least 285 minutes for the benches alone at this run's speed, 224
at b3e6d39's, beyond CI's 120.  The floor of this design's sign-off is about 400 CPU minutes
however its benches are arranged (docs/failures/ci-over-time.md: the four periods at each of
the 33 ratios the divider's row needs, and the 32 held cycles after the ss lock the loop's
rows need, on decks of which the 556-transistor phase divider is two thirds); 300 needs a
phase divider of about half its devices.

What the last two stages built (the phase divider mended, loss of lock that sees any step, the
dithered half unit and the cost of the sign-off; then the wire-load scale and the first run at
doubled wire loads):
- Phase divider (circuits/phmux, rotator, div23, syncdiv, phdiv; docs/phdiv.md): the rotator's
  keeper fed by its own fast inverter, a wrap corrector that brings the ring of selects back to
  one-hot and a latch reset device; div23's static reset synchroniser; fc loaded whole: the
  logic toggles `fc_req` one reference cycle after it sets `fc` and holds both for 8 reference
  cycles, the divider takes the request through static flops on its own clock and loads all
  six bits into static latches at the start of a high phase (9.2 ns from a toggle out of ratio
  24 to the new ratio's first edge, at every corner); every net that reaches several leaves
  carries its fanout's wire load; 556 transistors (399 before).  The divider bench changes
  ratio at 12 fixed instants spread over an output period besides its 25 predicted ones, and
  counts two-hot cycles and torn loads (0 and 0 at every corner).  The TSPC holds of div23's
  FA and the retiming flop are now run with mismatch at tt, ss and ff (no false edge at any of
  16 seeds; at ss one seed of ten leaves the retiming flop's held node 10 mV above the next
  gate's threshold, so its DC margin is not kept: a half keeper is proposed, not measured); the
  start-order deck runs with the code latches (ratio 3 from the first period at every corner);
  the short first period after 24 -> 3 at ss is the mux's pull-up hand-over, not the DCO.
- Logic (rtl/, docs/logic.md, docs/register_map.md): a frequency check on the feedback clock
  (`fb` into the logic: a Gray counter on fb read on the reference clock, a slip count that
  trips at two feedback periods gained or lost), beside the transition count: lol rises for
  steps of 3, 8 and 20 % up and down and for a wrong band; a ring that stops is restarted;
  GAIN resets to the tracking gains KP 3 / KI 4 since the DCO's band cells (KP 5 / KI 4 before;
  the bandwidth row holds at the reset values),
  GAINACQ to KP 96 / KI 128, LOCKWIN to W 64 / M 4; the fc handshake; one register-map table
  (model/register_map.py); known-answer tests of the twin.
- DCO (circuits/dco_stage.sp, docs/dco.md): the dithered unit is half a fine unit; band switch
  nodes held by dividers that settle within 2.3 ns, their peak voltage stated; at twice the
  wire loads the band code's carries open gaps, measured and analysed at every corner
  (docs/failures/dco-band-gaps-at-2x.md), not yet mended.
- Detector drive: a dummy load on fbb equal to the logic's fb pin in every deck that has the
  pin (fbb's edge now 0.93 ps from fb's at the detector, 3.25 before).
- Wire loads (docs/wire_scale.md, docs/wire_loads.md): one scale for every wire load, the
  variant `-D wires=2`, the test that every wire load carries it and every net has one, the
  whole sign-off run at 2x and the generated 1x/2x table.
- Cost (docs/ci_cost.md, docs/failures/ci-over-time.md): each ngspice run's CPU time from the
  child's rusage; the detector's flip points by a bracketing search; the divider and power
  benches' lock code by a lean search (3 to 5 runs instead of 12); the floor of this design's
  sign-off, about 400 CPU minutes, and what 300 would need.
- Main job: `make loop` prints the loop's progress every minute (the co-simulated logic's cycle),
  writes the lock-transient plot and prints its verdict whatever the rows say.

Open (signoff/pending): model_agreement (met at tt and ss, missed at ff, attempt 3), the power
total and the flow rows; the phase divider's remaining items (the retiming flop's hold margin
at ss, its size and cost); the latched ring's restart (built in the logic, not run on
transistors); div16's retiming; the doubled wire loads (the DCO's band code, the loop's start
at ss and the divider's start check at 2x; above); the bring-up code; the datasheet;
standby.  The sign-off's cost: 586.6 CPU core-minutes in the last run
(the same work as 457.2 before, on a slower machine), not the 300 aimed at; its floor with this
phase divider is about 400 (above).

## Commands

Set-up and main job (the loop bench at the typical corner: its block runs, then the closed
transistor loop, about an hour of one core; it prints the co-simulated logic's cycle every
minute, then the bench's figures, writes the lock-transient plot docs/plots/lock_transient.png
and prints its verdict whatever the rows say; its exit status is non-zero when a row of the
bench is missed):

    make build && make loop

Set-up and tests:

    python3 -m pip install numpy scipy matplotlib pytest cocotb && make test

`make help` lists the other targets (`make dco`, `make divider`, `make signoff`,
`make signoff-w2`, `make behav`).
CI is `.ci/run`: it installs what it uses, builds everything from source, runs `make test`,
then `signoff run -D wires=1` on each configuration in signoff/ (report build/signoff/asrota-w1;
the doubled-wire run is not in CI), prints `signoff/pending`, and fails on SIGNOFF FAIL.

## Tools

The project needs the `signoff` command installed on the machine (read `signoff help`); it is
the project's sign-off and judges every row of the specification. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF OPEN means everything that failed
stands on the pending list. Also needed: ngspice 45 with the ASAP7 models under `PDK_ROOT`,
Verilator 5 (through ngspice's `vlnggen` for d_cosim), Icarus Verilog, Python 3.11 with NumPy,
SciPy, Matplotlib, pytest and cocotb.

## Layout

`circuits/` one subcircuit a file; `rtl/` the logic; `model/` the phase-domain model; `benches/` the ngspice decks and bench
scripts (with the measurement library `benches/asrota_bench/`); `sizing/` kit sweeps and
sizing scripts; `signoff/` the configuration, the locked limits and the pending list;
`tests/` pytest (`tests/cases/` the project's own inputs, `tests/faults/` planted-bug
patches; every test input is the project's own, so there is no `tests/fixtures/` of outside
files); `docs/` design notes, register map, failure notes and plots.
