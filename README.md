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

The columns tt, ss and ff are the sign-off run of `.ci/run` on a clean clone of 2535326
with an empty HOME (2026-12-20, started 23:52 UTC), every bench at every corner at the stated wire loads (the
variant asrota-w1); the commits after 2535326 change docs, plots, README and comments
(no circuit, bench, deck or limit).  The column "2x" is every wire load doubled on the
present design: the DCO bench's rows come from the same CI run, which runs the DCO bench at
2x at every corner and fails on a missed row; the loop at ss from a bench run (`signoff sim
signoff/asrota.toml -D wires=2 loop --corner ss_0p665_100c`, 2026-12-20 21:31, on 9fe48c5:
the present circuits with the previous tracking gain KP 5); the divider at ss from a bench run
(21:33, the present circuits); "-" is not run at 2x on the present design
(docs/wire_loads_bench_runs.md).  The whole sign-off at 2x ran once, on the previous DCO and
div16 (docs/wire_loads.md, generated from it and the 1x CI run on 5116867).  The column
"before" is the CI run on 5116867, on the previous DCO, div16 and KP 5.

| row | figure | source | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit | 2x (tt / ss / ff) | before (tt / ss / ff) |
|---|---|---|---|---|---|---|---|---|
| dco_reaches_low | dco.f_min_ghz (GHz) | schematic | 3.234 | 3.229 | 3.461 | at most 3.6 | 3.268 / 3.243 / 3.434 | 3.249 / 3.209 / 3.321 |
| dco_reaches_high | dco.f_max_ghz (GHz) | schematic | 4.881 | 4.982 | 4.839 | at least 4.4 | 4.873 / 4.548 / 4.832 | 4.868 / 4.937 / 4.851 |
| band_overlap | dco.band_overlap_pct (%) | schematic | 54.9 | 59.6 | 52.2 | at least 20 | 42.3 / 48.5 / 38.5 | 45.4 / 48.5 / 38.0 |
| phase_spacing | dco.phase_error_ps (ps) | schematic, 30 seeds | 3.23 | 3.35 | 3.00 | at most 4 | 3.27 / 3.34 / 3.05 | 3.05 / 3.21 / 2.81 |
| mismatch_seeds | dco.mismatch_seeds | schematic | 30 | 30 | 30 | at least 30 | 30 / 30 / 30 | 30 / 30 / 30 |
| (no row) | dco lock code (band, fine); kfine_unit_mhz | schematic | 54, 10; -3.062 | 18, 13; -4.892 | 104, 19; -2.013 |  | 48, 23; -2.268 / 9, 18; -3.331 / 101, 24; -1.294 | 48, 20; -2.740 / 16, 13; -4.359 / 96, 21; -1.669 |
| ratio_period | divider.period_error_pct (%), four periods a ratio | schematic | 0.0354 | **failed** | 0.0426 | at most 0.5 | - / **no figure** / - | 0.0304 / 0.1604 / 0.0421 |
| ratio_count | divider.ratios | schematic | 33 | **failed** | 33 | at least 33 | - / **no figure** / - | 33 / 33 / 33 |
| ratio_change_phase | divider.min_phase_pct (%), every change counted, 12 at fixed instants | schematic | 48.94 | **failed** | 49.08 | at least 40 | - / **no figure** / - | 48.94 / 48.67 / 49.12 |
| (no row) | divider.two_hot_cycles, torn_changes | schematic | 0, 0 | failed, failed | 0, 0 | 0, 0 | - / no figure (5 torn in chain 3) / - | 0, 0 / 0, 0 / 0, 0 |
| lock_typical | loop.locked | schematic | 1 | (tt only) | (tt only) | 1 | - | 1 |
| lock_corners | loop.locked | schematic | 1 | 1 | 1 | 1 | - / 1 (KP 5) / - | 1 / 1 / 1 |
| det_jitter | loop.jitter_pp_ps (ps), deterministic | schematic | 2.62 | 2.90 | 1.81 | at most 8 | - / 2.64 (KP 5) / - | 1.79 / 3.68 / 2.32 |
| model_agreement | loop.settle_error_pct (%) | model and schematic | **58.3** | **44.1** | **44.2** | at most 20 | - / **51.3** (KP 5) / - | 18.1 / 17.0 / 103.1 |
| (no row) | loop.settle_transistor_ns, settle_model_ns (ns) | schematic; model | 8.05, 12.74 | 10.72, 15.44 | 26.16, 14.61 |  | - / 26.7, 13.0 / - | 12.02, 9.85 / 9.50, 7.89 / 7.17, 14.56 |
| (no row) | loop.lock_ns (ns), enable to the lock flag's last rise | schematic | 146.1 | 146.1 | 106.0 |  | - / 146.1 / - | 146.1 / 186.2 / 146.0 |
| (no row) | loop.start_error_ps (ps), aimed at +30 | schematic | +51.4 | +55.6 | +49.6 |  | - / +54.5 / - | +48.5 / +98.3 / +48.3 |
| (no row) | loop.hold_error_pp_ps (ps), last 32 cycles | schematic | 3.80 | 5.25 | 2.42 | within +-20 ps | - | 3.75 / 6.65 / 4.92 |
| (no row) | loop.fab_ratio_before, after | schematic | 3.001, 24.00 | 3.002, 24.00 | 3.001, 24.00 | 3, 24 | - | 3.000, 24.00 / 2.998, 24.00 / 3.000, 24.00 |
| (no row) | loop lock code (band, fine); div16 delay (ps) | schematic | 54, 10; 129.4 | 17, 24; 169.6 | 104, 19; 104.9 |  | - / 9, 18; 203.5 / - | 48, 20; 170.2 / 15, 21; 253.4 / 96, 22; 121.9 |
| lock_time | model.lock_us (us) | model, worst of 24 starts with band search, reset registers | 1.008 | 0.960 | 1.268 | at most 2 | - | 1.444 / 1.200 / 1.272 |
| loop_bandwidth | model.bandwidth_mhz (MHz) | model, the reset gains KP 3, KI 4 (before: KP 5) | 14.73 | 7.82 | 21.10 | at most 25 | - | 16.12 / 8.74 / 22.38 |
| jitter_rms | model.jitter_rms_ps (ps), 10 kHz to 125 MHz | model, an estimate from simulated noise | 1.37 | 2.31 | 0.99 | at most 5 at ss (stretch 3.5) | - | 1.75 / 2.92 / 1.31 |
| logic_lock, logic_offrange, logic_unlock, logic_reset | logic.lock_us (us), offrange_flag, unlock_flag, reset_unknown | logic (cocotb and Icarus around the model's tables of all corners in tests/cases; unlock: steps of 3, 8, 20 % up and down and a wrong band) | 1.272, 1, 1, 0 |  |  | at most 2, 1, 1, 0 | - | 1.444, 1, 1, 0 |
| power_analog | power.analog_mw (mW) | schematic, power bench, fabric clock 1.33 GHz | 0.6294 (DCO core with phase buffers 0.5352, phdiv 0.0614, outbufs 0.0256, div16 0.0060, bbpd 0.0008, refbuf 0.0004) | (tt only) | (tt only) | printed | - | 0.3634 |
| power | power.total_mw (mW) | schematic and flow | **failed**: the flow is not built |  |  | at most 12 | - | failed |

Bold: missed; it stands in `signoff/pending` with its reason (at 2x in the row
wire_loads_doubled).  The 1x sign-off run of that CI judged 15 of the 26 specification rows met
(spec check 3647 s) and caught all three planted faults (506 s); its verdict was **SIGNOFF
FAIL**: the divider's three rows at ss gave no figure (the first ratio-3 period after
23 -> 3 came 0.79 % short, over the measure's 0.7 % tolerance: the mux's pull-up hand-over,
docs/failures/divider-ss-last-change.md) and were not on the pending
list.  They are now, with that reason; no run has yet shown the verdict with them pending.
The hand-over is fixed since (commit 434a2b2: the mux's pull-up twice as strong, the rotator's
switch faster; docs/failures/phdiv-handover-first-period.md): in a bench run at ss (2026-12-21
06:28, schematic, docs/phdiv.md, Bench figures) every first period came within 2.52 ps of its
ratio but one change, 7 -> 10, was torn by a missed switch (a regression of the fix) (period_error_pct 11.664
%, ratios 33, min_phase_pct 48.785 %, torn_changes 1; open,
docs/failures/phdiv-torn-7-to-10-ss.md).
The other rows open: model_agreement (missed at every corner, attempt 3, ill-conditioned),
the power total (no flow yet) and the six flow rows.

What moved, and why:
- The DCO's band units are built of cells, each with its own capacitor, switch, switch node,
  divider and wire load, and a drawn node capacitor on the smaller cells so that every cell
  has the same capacitance on its switch node (docs/dco-band-cells.md, the header of
  circuits/dco_stage.sp): doubling the wire loads then takes the same share from every
  cell's step, and the carries stay put (at most 0.06 band step from 1x to 2x at tt, against up
  to 4.97 steps with one switch node a unit).  The ring's main inverters are 13 fins a side
  (6 before), for 4.4 GHz at ss 2x with the cells' larger off capacitance; the DCO meets every
  row at every corner at both loads.  It costs ring power: the analog blocks draw 0.6294 mW at tt (0.3634 before), the DCO core with its phase buffers 0.5352 mW (0.2728).
- The model's bandwidth about doubled at the old tracking gains (34.2 / 20.3 / 44.8 MHz): the
  fine unit is 1.21 times as large in frequency, and the quieter ring raises the detector's
  gain linearised at the simulated jitter about 1.7 times.  GAIN.KP resets to 3 (5 before)
  and the bandwidth is back under 25 MHz (docs/loop_gains.md,
  docs/failures/loop-bandwidth-band-cells.md).
- div16's ripple path is slvt and its delay is 103 to 203 ps at every corner at both loads
  (120 to 345 before; docs/div16.md): at ss 2x it had been more than a DCO period, and the
  loop's start there came 192 ps late.  Its lower bound (about 91 ps) comes from the loop
  bench's start aim, not from the loop, and an output delay holds it (pending div16_retiming).
- The model and loop benches' lock code search (find_codes) moves one band when the fine code
  it finds lies within four codes of an end of the fine range: at ss the band-cell DCO's
  sub-binary carries put it at band 16, fine 32, where the loop could not lock
  (docs/failures/loop-lock-code-at-fine-end.md).
- The rotator's clock gate is sized for the first switch after reset at ss 2x
  (docs/failures/phdiv-gck-low-phase.md).  At ss 2x the phase divider's switch after a ratio
  change still misses its mux cycle (three attempts, docs/failures/phdiv-switch-margin-2x.md;
  the third, the hand-over fix of 434a2b2, kept the switch margin, 16.5 ps at ss 2x, but the
  bench there, 2026-12-21 06:55, still measured nothing: the first switches after a load).

Judged at 2x in CI: the DCO bench's five rows at every corner.  Judged at 2x only in recorded
runs: the loop at ss (a bench run, above) and the divider at ss (missed); not run at 2x on the
present design: the model and power benches, the loop at tt and ff, the divider at tt and ff.
Why the rows move with the wire loads (ring frequency, DCO gain, bandwidth, lock time, jitter,
power): docs/wire_loads_notes.md (written for the previous cell; the band cells change the
DCO's part: the plain band step falls to 0.94 to 0.98 of itself from 1x to 2x instead of 0.73,
docs/dco-band-cells.md).

Plots: docs/plots/dco_tuning.png (tuning curves by band at the three corners, from the DCO bench's band tables of the CI run on 2535326, made by benches/plot_dco.py), docs/plots/lock_transient.png (the transistor
loop at tt, the loop bench run of 2026-12-20 22:47 on the present circuits and gains, made by
benches/plot_loop.py), docs/plots/model_lock.png (the model's lock with band search at tt) and
docs/plots/phase_noise.png (phase noise by source at ss, model, an estimate from simulated
noise), both made by `make model-plots` on 2026-12-20 23:52 from tests/cases (the model
bench's block tables of the band-cell DCO, written 22:23 to 22:58).  Details: docs/dco.md,
docs/phdiv.md, docs/loop.md, docs/model.md, docs/logic.md, docs/bbpd.md, docs/power.md.

Cost of each bench a corner in that run: docs/ci_cost.md (generated by `python3
benches/ci_cost.py` from the run folder; CPU minutes are each ngspice run's own from the
operating system, not ngspice's analysis clock, which counts waiting).  The 1x benches took
469.8 CPU minutes (4.65 million ngspice iterations; 4.72 million in the CI run on 5116867): the
divider 216.5 (66.7 to 79.6 a corner), the loop 170.5 (54.0 to 61.2 a corner), the DCO 46.8,
the model 28.8, power 7.3.  The whole `.ci/run` (23:52 to 01:11 UTC, a clean clone, empty HOME)
took 79.3 minutes of wall time and 568.2 CPU core-minutes (user 566.9, sys 1.3, from
`/usr/bin/time -v`), the new DCO bench at 2x at three corners included (about 6 minutes of wall
time after the sign-off run); the CI runs on 85876ce and 5116867 took 53.3 and 82.5 minutes and
386.3 and 586.6 core-minutes.  A 2-core machine would need at least 235 minutes for the 1x
benches alone, beyond CI's 120: the floor of this design's sign-off is about 400 CPU minutes
however its benches are arranged (docs/failures/ci-over-time.md: the four periods at each of the
33 ratios the divider's rows need, and the 32 held cycles after the ss lock the loop's rows
need, on decks of which the 556-transistor phase divider is two thirds).

What this stage built (every corner again with doubled wire loads):
- The wire-load scale (docs/wire_scale.md): one scale for every wire load, the variant `-D
  wires=2`, the test that every wire load carries it and every net has one.
- The whole sign-off at 2x on the previous design and its generated 1x/2x table
  (docs/wire_loads.md, benches/wire_loads_table.py), with why each figure moves
  (docs/wire_loads_notes.md).
- DCO band cells (above); sizing/size_dco.py reads the cell bank and its tests hold the first-
  order model to the file (the previous cell kept as a history fixture).
- div16 sized for both loads; the loop's tracking gain; the lock code's band move; the
  rotator's clock gate (above).
- CI runs the DCO bench at 2x at every corner.
- Planted faults (tests/faults/): the dithered half unit's capacitor ten times too large
  (caught by jitter_rms at ss) and, new, the ring's stage 1 given the dsm pin of stage 0 (a
  copied instance line: the dither steps a whole fine unit; caught by lock_time at ss, where
  the model finds no lock); the logic's swapped band-search decision (logic_lock).

Open (signoff/pending): the divider's three rows at ss (no figure on the present design: the
short first period after a change into ratio 3); model_agreement (missed at every corner on the present design, attempt
3, ill-conditioned), the power total and the flow rows; the doubled wire loads (the divider's
switch at ss 2x; the whole 2x sign-off on the present design); the phase divider's remaining
items (the retiming flop's hold margin at ss, its size and cost); the latched ring's restart
(built in the logic, not run on transistors); div16's retiming or a start aim without its
padded delay; the bring-up code; the datasheet; standby.

## Commands

Set-up and main job (the loop bench at the typical corner: its block runs, then the closed
transistor loop, about an hour of one core; it prints the co-simulated logic's cycle every
minute, then the bench's figures, writes the lock-transient plot docs/plots/lock_transient.png
and prints its verdict whatever the rows say; its exit status is non-zero when a row of the
bench is missed):

    make build && make loop

Set-up and tests:

    python3 -m pip install numpy scipy matplotlib pytest cocotb && make test

`make help` lists the other targets (`make dco`, `make divider`, `make flow`, `make signoff`,
`make signoff-w2`, `make behav`).
CI is `.ci/run`: it installs what it uses, builds everything from source, runs `make test`,
then `signoff run -D wires=1` on each configuration in signoff/ (report build/signoff/asrota-w1)
and, beside it, the DCO bench with every wire load doubled at every corner (`signoff sim
signoff/asrota.toml -D wires=2 dco --corner C`; the whole doubled-wire run, `make signoff-w2`,
is not in CI); then it judges the divider bench's own figures on the report
(benches/divider_goals.py: two_hot_cycles and torn_changes 0, reset_min_phase_pct at least 40
at every corner; first_period_error_ps printed against its 2 ps target), prints
`signoff/pending`, and fails on SIGNOFF FAIL or ERROR, on a DCO row missed at 2x or on a
divider figure missed.

## Tools

The project needs the `signoff` command installed on the machine (read `signoff help`); it is
the project's sign-off and judges every row of the specification. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF OPEN means everything that failed
stands on the pending list. Also needed: ngspice 45 with the ASAP7 models under `PDK_ROOT`,
Verilator 5 (through ngspice's `vlnggen` for d_cosim), Icarus Verilog, OpenROAD-flow-scripts
in `FLOW_HOME` with its asap7 platform (the logic's flow, flow/), Python 3.11 with NumPy, SciPy,
Matplotlib, pytest and cocotb.

## Layout

`circuits/` one subcircuit a file; `rtl/` the logic; `flow/` the logic's OpenROAD flow (ORFS
config, SDC, one script, the activity and power runs); `model/` the phase-domain model; `benches/` the ngspice decks and bench
scripts (with the measurement library `benches/asrota_bench/`); `sizing/` kit sweeps and
sizing scripts; `signoff/` the configuration, the locked limits and the pending list;
`tests/` pytest (`tests/cases/` the project's own inputs, `tests/faults/` planted-bug
patches; every test input is the project's own, so there is no `tests/fixtures/` of outside
files); `docs/` design notes, register map, failure notes and plots.
