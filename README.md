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

All figures below are those of the sign-off run of `.ci/run` on a clean clone of b3e6d39 with
an empty HOME (2026-12-20, started 12:23), which ran every bench at every corner; the commits
after b3e6d39 change docs, comments and one refactor of a measurement helper whose tests
pass (no circuit, bench deck or limit).  The column "before" is the sign-off run on 0168605
(docs/ci_cost.md has every figure before and after).  The wire-load scale came later
(docs/wire_scale.md): it rewrote every wire load as its multiple of `{wires*cwire*cscale}`,
which gives every capacitor of every deck the same value to the bit at wires = 1 (checked on
the decks of each bench, no bench rerun), so these are the figures of the variant asrota-w1.

| row | figure | source | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit | before (tt / ss / ff) |
|---|---|---|---|---|---|---|---|
| dco_reaches_low | dco.f_min_ghz (GHz) | schematic | 3.249 | 3.209 | 3.321 | at most 3.6 | 3.243 / 3.233 / 3.317 |
| dco_reaches_high | dco.f_max_ghz (GHz) | schematic | 4.868 | 4.937 | 4.851 | at least 4.4 | 4.844 / 4.993 / 4.843 |
| band_overlap | dco.band_overlap_pct (%) | schematic | 45.4 | 48.5 | 38.0 | at least 20 | 44.3 / 48.6 / 36.8 |
| phase_spacing | dco.phase_error_ps (ps) | schematic, 30 seeds | 3.05 | 3.21 | 2.81 | at most 4 | 3.16 / 3.47 / 2.83 |
| mismatch_seeds | dco.mismatch_seeds | schematic | 30 | 30 | 30 | at least 30 | 30 |
| ratio_period | divider.period_error_pct (%), four periods a ratio | schematic | 0.0304 | 0.1601 | 0.0421 | at most 0.5 | 0.0516 / 0.1062 / 0.0369 |
| ratio_count | divider.ratios | schematic | 33 | 33 | 33 | at least 33 | 33 |
| ratio_change_phase | divider.min_phase_pct (%), every change counted, 12 at fixed instants | schematic | 48.94 | 48.66 | 49.12 | at least 40 | 48.66 / 48.49 / 48.90 |
| (no row) | divider.two_hot_cycles, torn_changes | schematic | 0, 0 | 0, 0 | 0, 0 | 0, 0 | not measured |
| lock_typical | loop.locked | schematic | 1 | (tt only) | (tt only) | 1 | 1 |
| lock_corners | loop.locked | schematic | 1 | 1 | 1 | 1 | 1 / 1 / 1 |
| det_jitter | loop.jitter_pp_ps (ps), deterministic | schematic | 1.87 | 2.85 | 1.92 | at most 8 | 4.57 / 7.05 / 2.13 |
| model_agreement | loop.settle_error_pct (%) | model and schematic | **50.4** | 16.0 | **24.6** | at most 20 | 49.9 / 249.8 / 64.0 |
| (no row) | loop.settle_transistor_ns, settle_model_ns (ns) | schematic; model | 21.68, 10.74 | 10.63, 8.92 | 27.70, 34.52 |  | 11.26, 5.64 / 2.73, 9.56 / 15.84, 25.98 |
| (no row) | loop.lock_ns (ns), enable to the lock flag's last rise | schematic | 146.1 | 186.2 | 106.0 |  | 146 / 186 / 146 |
| (no row) | loop.start_error_ps (ps), aimed at +30 / +70 / +30 | schematic | +49.7 | +96.9 | +48.9 |  | +52.7 / +103.6 / +49.0 |
| (no row) | loop.hold_error_pp_ps (ps), last 32 cycles | schematic | 2.76 | 6.31 | 3.40 | within +-20 ps | 4.90 / 8.61 / 5.70 |
| (no row) | loop.fab_ratio_before, after | schematic | 3.000, 24.00 | 3.000, 24.00 | 3.000, 24.00 | 3, 24 | 3.00, 24.00 |
| lock_time | model.lock_us (us) | model, worst of 24 starts with band search, reset registers | 1.444 | 0.964 | 1.272 | at most 2 | 0.988 / 1.096 / 0.824 |
| loop_bandwidth | model.bandwidth_mhz (MHz) | model, the reset gains KP 5, KI 4 | 16.37 | 8.57 | 22.70 | at most 25 | 16.08 / 8.80 / 18.62 |
| jitter_rms | model.jitter_rms_ps (ps), 10 kHz to 125 MHz | model, an estimate from simulated noise | 1.74 | 2.91 | 1.32 | at most 5 at ss (stretch 3.5) | 1.75 / 2.79 / 1.45 |
| logic_lock, logic_offrange, logic_unlock, logic_reset | logic.lock_us (us), offrange_flag, unlock_flag, reset_unknown | logic (cocotb and Icarus around the model's tables of all corners; unlock: steps of 3, 8, 20 % up and down and a wrong band) | 1.272, 1, 1, 0 |  |  | at most 2, 1, 1, 0 | 1.096, 1, 1, 0 (unlock: one 3 % step) |
| power_analog | power.analog_mw (mW) | schematic, power bench, fabric clock 1.33 GHz | 0.3634 (DCO core with phase buffers 0.2728, phdiv 0.0597, outbufs 0.0257, div16 0.0040, bbpd 0.0008, refbuf 0.0004) | (tt only) | (tt only) | printed | 0.3466 |
| power | power.total_mw (mW) | schematic and flow | **failed**: the flow is not built |  |  | at most 12 | failed |

Bold: missed; it stands in `signoff/pending` with its reason.  The sign-off run judged 18 of
the 26 specification rows met (spec check 3486 s) and caught both planted faults (191 s):
SIGNOFF OPEN, the 8 open being model_agreement (missed at tt and ff, met at ss; attempt 3,
docs/failures/loop-model-agreement.md), the power total (no flow yet) and the six flow rows.
Every row met before is met.  What moved and why: det_jitter fell by 2.7 / 4.2 / 0.2 ps because
the dithered unit is half a fine unit (a dithered cycle moves the output phase half as far);
lock_time rose at tt and ff and fell at ss because the registers' reset values now hold the
tracking gains and a lock window of 64 cycles (the flag after two good windows; at W 32 the
tracking gains' wander lost it, docs/failures/rtl-lock-window-tracking-gains.md); the bandwidth
at ff rose 4.1 MHz with the new DCO's fine gain there (-1.69 MHz a unit against -1.21), leaving
2.3 MHz of margin; the DCO's range and overlap moved by under 0.06 GHz and 1.2 points with the
band nodes' dividers; the divider's period error at ss rose 0.054 points (its worst at ratio 3
in the mended divider) and stays a third of the limit; power rose 0.017 mW (the band dividers'
current and the larger divider).  The loop locks and holds at every corner with its start 30
(tt, ff) or 70 (ss) ps late aimed and 49 to 97 ps seen; the fabric ratio is 3.000 before and
24.00 after the change in every jitter window; the divider's first periods after enable are
3.003 to 3.013 DCO periods.  The model rows come from each corner's own block runs in the model
bench; tests/cases/blocks_*.json (the logic bench's tables) were written by `python3
benches/model.py --write-case` on 2026-12-20 10:47 to 10:52 on this stage's DCO.  Where the
power goes: docs/power.md.  Details: docs/dco.md, docs/phdiv.md, docs/loop.md, docs/model.md,
docs/logic.md, docs/bbpd.md.  Plots: docs/plots/dco_tuning.png (tuning curves by band at the
three corners, from the DCO bench's band tables of the sign-off run on b3e6d39, made by
benches/plot_dco.py), docs/plots/lock_transient.png (the transistor loop at tt, the loop bench
run of 2026-12-20 11:10 on f1518e5, made by benches/plot_loop.py), docs/plots/model_lock.png
(the model's lock with band search at tt) and docs/plots/phase_noise.png (phase noise by source
at ss, model, an estimate from simulated noise: the delta-sigma share 0.48 ps, 1.15 before the
half unit), both made by `make model-plots` on 2026-12-20 13:28 from tests/cases/blocks_*.json
of 10:47 to 10:52.


Cost of each bench a corner in that sign-off run: docs/ci_cost.md (generated by `python3
benches/ci_cost.py build/signoff/asrota --doc docs/ci_cost.md` from the run folder, named
build/signoff/asrota before the wire-load variants; a run now writes build/signoff/asrota-w1,
benches/ci_cost.py's default; CPU
minutes are each ngspice run's own from the operating system, not ngspice's analysis clock,
which counts waiting).  The benches took 447 CPU minutes: the divider 186.5 (42 %; 58 to 67
a corner, its 556-transistor phase divider in four chains of 111000 time points a corner), the
loop 172.8 (39 %; the transistor loop 45 to 52 of it a corner, 73800 time points), the DCO
38.6, the model 37.7, power 10.7.  The whole `.ci/run` (12:23 to 13:26, a clean clone, empty
HOME) took 62.6 minutes of wall time and 457.2 CPU core-minutes (user 455.6, sys 1.5, from
`/usr/bin/time`), against 67 and 456 before: the cheaper detector search and the loop bench's
block runs (about 21 core-minutes less) were spent again by the larger phase divider (the
divider bench 186 CPU minutes against some 110 estimated from its iterations before, the
transistor loops 45 to 52 CPU minutes against about 37, a third more a time point).  It is not the 300 core-minutes aimed at: a 2-core machine would need at least 224 minutes for
the benches alone, beyond CI's 120.  Where the rest must come from: the phase divider's device
count (phdiv is 556 of the loop deck's 876 device instances, 63 %, and most of the divider
bench's), the divider's
time points (its four chains) and the transistor loop's length.

What this stage built (the phase divider mended, loss of lock that sees any step, the
dithered half unit, and the cost of the sign-off measured by the operating system):
- Phase divider (circuits/phmux, rotator, div23, syncdiv, phdiv; docs/phdiv.md): the rotator's
  keeper fed by its own fast inverter, a wrap corrector that brings the ring of selects back to
  one-hot and a latch reset device; div23's static reset synchroniser; fc loaded whole: the
  logic toggles `fc_req` one reference cycle after it sets `fc` and holds both for 8 reference
  cycles, the divider takes the request through static flops on its own clock and loads all
  six bits into static latches at the start of a high phase (9.2 ns from a toggle out of ratio
  24 to the new ratio's first edge, at every corner); every net that reaches several leaves
  carries its fanout's wire load; 556 transistors (399 before).  The divider bench changes
  ratio at 12 fixed instants spread over an output period besides its 25 predicted ones, and
  counts two-hot cycles and torn loads (0 and 0 at every corner).
- Logic (rtl/, docs/logic.md, docs/register_map.md): a frequency check on the feedback clock
  (`fb` into the logic: a Gray counter on fb read on the reference clock, a slip count that
  trips at two feedback periods gained or lost), beside the transition count: lol rises for
  steps of 3, 8 and 20 % up and down and for a wrong band; a ring that stops is restarted;
  GAIN resets to the tracking gains KP 5 / KI 4 (the bandwidth row holds at the reset values),
  GAINACQ to KP 96 / KI 128, LOCKWIN to W 64 / M 4 (at W 32 the tracking gains' noise-driven
  wander lost the flag in 10 of 80 model starts at ss: docs/failures/rtl-lock-window-tracking-gains.md);
  the fc handshake; one register-map table (model/register_map.py) for the model, the benches
  and the logic bench; known-answer tests of the twin (the gear's stages, the thermometer bit
  by bit, every register address, the handshake, the frequency check).
- DCO (circuits/dco_stage.sp, docs/dco.md): the dithered unit is half a fine unit, with a
  modulator in half units (thermometer L >> 1, dsm L & 1), so each dithered cycle moves the
  output phase half as far; band switch nodes held by dividers at 2/3 vdd that settle within
  2.3 ns (the 1 MOhm pull-ups drifted for 15 to 40 ns), with their peak voltage stated
  (0.78 / 0.75 / 0.82 V at tt / ss / ff); the lock code's settling hold cut from 12 to 6 ns.
- Cost (benches/asrota_bench/spice.py, benches/ci_cost.py, docs/ci_cost.md): each ngspice run's
  CPU time from the child's rusage; the detector's flip points by a bracketing search (7 to 9
  runs instead of 13), no metastable probes in the loop bench; the cost table and the
  before-and-after figures generated from the sign-off run folder.
- Main job: `make loop` prints the loop's progress every minute (the co-simulated logic's cycle),
  writes the lock-transient plot and prints its verdict whatever the rows say.

Open (signoff/pending): model_agreement (missed at tt and ff, attempt 3), the power total and
the flow rows; the phase divider's remaining checks (TSPC holds with mismatch at ss, its
start-order deck with the code latches, its size and cost); the latched ring's restart (built
in the logic, not run on transistors); div16's retiming; the rerun of every corner with
wire loads doubled and its table (the scale is built; only the DCO bench at tt has run at 2x,
where the band table opens gaps at the carries into bits 3 to 5: docs/wire_scale.md); the
bring-up
code; the datasheet; standby.  Also open, with no row: the detector's offset moved by about a
picosecond because fb drives the logic's fb pin and fbb drives no such load (a matching dummy
on fbb is next, docs/loop.md); the sign-off's cost (above).

## Commands

Set-up and main job (the loop bench at the typical corner: its block runs, then the closed
transistor loop, about an hour of one core; it prints the co-simulated logic's cycle every
minute, then the bench's figures, writes the lock-transient plot docs/plots/lock_transient.png
and prints its verdict whatever the rows say; its exit status is non-zero when a row of the
bench is missed, as model_agreement is at tt today):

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
