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

## Results

Every figure names its source: **schematic** (transistors with estimated wire loads),
**model** (the phase-domain model of `model/`, with block parameters simulated on the
schematic at the same corner) or **logic** (the RTL around the model).  No figure comes from
a layout: nothing analog is drawn on this kit.  The transistor loop runs are noiseless: their
jitter is deterministic, never random jitter; the model's integrated jitter is an estimate
from simulated noise sources (.noise and the impulse sensitivity function).

All figures below are those of the sign-off run of `.ci/run` on a clean clone of 0168605
with an empty HOME (2026-12-20, started 03:26), which ran every bench at every corner; the
loop figures equal the single loop runs on 14d2d6e (02:10 to 03:25, deterministic, the same
transistor decks) with the model's settling of 9ae9547.

| row | figure | source | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|---|---|
| dco_reaches_low | dco.f_min_ghz (GHz) | schematic | 3.243 | 3.233 | 3.317 | at most 3.6 |
| dco_reaches_high | dco.f_max_ghz (GHz) | schematic | 4.844 | 4.993 | 4.843 | at least 4.4 |
| band_overlap | dco.band_overlap_pct (%) | schematic | 44.3 | 48.6 | 36.8 | at least 20 |
| phase_spacing | dco.phase_error_ps (ps) | schematic, 30 seeds | 3.16 | 3.47 | 2.83 | at most 4 |
| mismatch_seeds | dco.mismatch_seeds | schematic | 30 | 30 | 30 | at least 30 |
| ratio_period | divider.period_error_pct (%), four periods a ratio, the next code applied in the fourth | schematic | 0.0516 | 0.1062 | 0.0369 | at most 0.5 |
| ratio_count | divider.ratios | schematic | 33 | 33 | 33 | at least 33 |
| ratio_change_phase | divider.min_phase_pct (%) | schematic | 48.66 | 48.49 | 48.90 | at least 40 |
| lock_typical | loop.locked | schematic | 1 | (tt only) | (tt only) | 1 |
| lock_corners | loop.locked | schematic | 1 | 1 | 1 | 1 |
| det_jitter | loop.jitter_pp_ps (ps), deterministic | schematic | 4.57 | 7.05 | 2.13 | at most 8 |
| model_agreement | loop.settle_error_pct (%) | model and schematic | **49.9** | **249.8** | **64.0** | at most 20 |
| (no row) | loop.settle_transistor_ns, settle_model_ns (ns) | schematic; model | 11.26, 5.64 | 2.73, 9.56 | 15.84, 25.98 | |
| (no row) | loop.lock_ns (ns), enable to the lock flag's last rise | schematic | 146 | 186 | 146 | |
| (no row) | loop.start_error_ps (ps), aimed at +30 / +70 / +30 | schematic | +52.7 | +103.6 | +49.0 | |
| (no row) | loop.hold_error_pp_ps (ps), last 32 cycles | schematic | 4.90 | 8.61 | 5.70 | within +-20 ps |
| (no row) | loop.fab_ratio_before, after | schematic | 3.001, 24.00 | 3.001, 24.00 | 2.999, 24.00 | 3, 24 |
| lock_time | model.lock_us (us) | model, worst of 24 starts with band search | 0.988 | 1.096 | 0.824 | at most 2 |
| loop_bandwidth | model.bandwidth_mhz (MHz) | model, tracking KP 5, KI 4 | 16.08 | 8.80 | 18.62 | at most 25 |
| jitter_rms | model.jitter_rms_ps (ps), 10 kHz to 125 MHz | model, an estimate from simulated noise | 1.75 | 2.79 | 1.45 | at most 5 at ss (stretch 3.5) |
| logic_lock, logic_offrange, logic_unlock, logic_reset | logic.lock_us (us), offrange_flag, unlock_flag, reset_unknown | logic (cocotb and Icarus around the model's tables of all corners) | 1.096, 1, 1, 0 | | | at most 2, 1, 1, 0 |
| power_analog | power.analog_mw (mW) | schematic, power bench, fabric clock 1.33 GHz, 5 ps step | 0.347 (DCO core with phase buffers 0.260, phdiv 0.056, outbufs 0.026, div16 0.004, bbpd 0.0008, refbuf 0.0004) | (tt only) | (tt only) | printed |
| power | power.total_mw (mW) | schematic and flow | **failed**: the flow is not built | | | at most 12 |

Bold: missed; it stands in `signoff/pending` with its reason.  The sign-off run judged 18 of
the 26 specification rows met (its spec check 4370 s); the 8 open are model_agreement, the
power total (no flow yet) and the six flow rows.  The loop locks and holds at every corner
with its start 30 (tt, ff) or 70 (ss) ps late aimed and 49 to 104 ps seen; the 3-to-24 ratio
change lies in every jitter window.  The model's settling after the 20 ps step disagrees with
the transistors' at every corner: the figure is ill-conditioned for this loop's windowed gear
(docs/failures/loop-model-agreement.md, attempt 3, with the sensitivity runs of
benches/agreement_sensitivity.py).  The model rows come from each corner's own block runs in
the model bench; tests/cases/blocks_*.json (the logic bench's tables) were written by `python3
benches/model.py --write-case` on 2026-12-19 20:18-20:29.  Where the power goes:
docs/power.md (at the 5 ps step of 2026-12-20 the analog sum is 0.3466 mW against 0.345 at
2.5 ps in the sign-off run of 2026-12-19).  Details: docs/dco.md, docs/phdiv.md, docs/loop.md,
docs/model.md, docs/logic.md, docs/bbpd.md.  Plots: docs/plots/dco_tuning.png (tuning curves
by band), docs/plots/lock_transient.png (the transistor loop at tt, the run of 2026-12-20 on
14d2d6e, made by benches/plot_loop.py), docs/plots/model_lock.png (the model's lock with band
search), docs/plots/phase_noise.png (phase noise by source at ss, model, an estimate).

Cost of each bench a corner in that sign-off run (made by `python3 benches/ci_cost.py` from
its run folder; every bench at every corner ran at once on the 8 cores).  The analysis time
is ngspice's own clock of each run, which counts the time a run waits for a core (all runs'
times add up to more than 8 cores could give in the run's 73 minutes), so it is no CPU time;
the time points and Newton iterations are the work whatever the load.

| bench | corner | ngspice runs | time points | iterations | analysis min (ngspice's clock) | wall min |
|---|---|---|---|---|---|---|
| dco | ff_0p735_0c | 34 | 38421 | 156896 | 36.1 | 20.0 |
| dco | ss_0p665_100c | 34 | 30083 | 107462 | 26.5 | 15.0 |
| dco | tt_0p70_25c | 34 | 33545 | 129298 | 30.9 | 17.3 |
| divider | ff_0p735_0c | 17 | 100075 | 475839 | 158.6 | 50.7 |
| divider | ss_0p665_100c | 17 | 101659 | 410075 | 149.9 | 47.3 |
| divider | tt_0p70_25c | 17 | 100994 | 431955 | 153.5 | 48.7 |
| logic | tt_0p70_25c | 0 | 0 | 0 | 0.0 | 0.3 |
| loop | ff_0p735_0c | 26 | 203933 | 774049 | 91.4 | 72.8 |
| loop | ss_0p665_100c | 26 | 206240 | 695927 | 83.2 | 65.9 |
| loop | tt_0p70_25c | 26 | 205162 | 714460 | 85.3 | 67.3 |
| model | ff_0p735_0c | 28 | 135895 | 466911 | 45.0 | 21.0 |
| model | ss_0p665_100c | 28 | 138237 | 436450 | 41.5 | 19.7 |
| model | tt_0p70_25c | 28 | 137118 | 441446 | 41.7 | 19.3 |
| power | tt_0p70_25c | 13 | 26398 | 111098 | 33.4 | 28.9 |
| all | | | | 5351866 | | |

The whole `.ci/run` took 79 (03:26:33 to 04:45:55, a clean clone, empty HOME; install, lock check, build and tests about 4, the spec check 73, the faults 5.4) minutes, not the 45 aimed at.  It is bound by the work:
5.35 million iterations at about 6.5 ms each fill the 8 cores for the 73 minutes of the spec
check.  Of the work, the block runs of the model and loop benches (the same measurements at
each corner in both benches, which share no results; the detector's bisection in the loop's
drive, eleven runs one after the other at a 2 ps step, is most of it) are about half, the
divider's chains a quarter, the three transistor loops (73800 time points each at the 5 ps
step, 287000 to 339000 iterations) a sixth.  Cut this stage: the loop at the block runs' 5 ps
step (half its points; docs/failures/loop-time-step-anchor.md), no noise runs in the loop
bench, four periods a ratio in the divider (17 % fewer points).  Next: a detector search with
fewer runs (a bracket from the first run's measured edges, then a secant search).  In
0b209e2 the loop bench's block runs are no longer niced (benches/model.py: they lie on the
critical path; priority only): the second sign-off run, .ci/run on a clean clone of 0b209e2
(2026-12-20 04:50:41 to 05:51:06, empty HOME), took 60 minutes with the same work and the same
verdict (SIGNOFF OPEN, 18 of 26 rows, spec check 3153 s, faults 404 s), the loop benches 46 to
53 minutes of wall time against 66 to 73.

What this stage built: the band search with the detector as frequency comparator and its
overflow flag, a one-way gear whose gains halve at every lock window's end after the first
lock down to the tracking gains, gains scheduled by band so that the proportional kick holds
over the corners, sticky loss of lock, a restart of a start that finds the ring dead, a preset
start that restarts the divider once with the ring running, the register block (rtl/,
docs/register_map.md); the logic's Python twin, held bit for bit to the RTL; the phase-domain
model (model/) with its parameters from block benches at the same corner (benches/model.py,
benches/asrota_bench/blocks.py), the detector measured in the loop's own drive; the cocotb
logic bench; the power bench; a DCO with sub-binary upper band bits and a fine span of two
band steps (band overlap and range met at every corner); a detector with regeneration devices,
a buffered NOR latch and equal output loads (docs/bbpd.md); the transistor loop with a 20 ps
reference step and its settling compared with the model, its logic now reset at a clock edge
(docs/failures/loop-logic-never-reset.md); two planted faults (tests/faults/: a circuit slip
caught by the model's jitter row, a logic slip caught by the logic bench).  There is no layout
on this kit, so there is no layout fault.
Open (signoff/pending): model_agreement (missed at every corner, attempt 3), the power total
and the flow rows; the phase divider's remaining repairs (a measured candidate, not adopted),
the ring's latched state while running, div16's retiming, doubled wire loads, the bring-up
code, the datasheet and standby.  Met since the last stage: lock_corners and det_jitter at
every corner.

## Commands

Set-up and main job (the loop bench at the typical corner: its block runs, then the closed
transistor loop, about an hour of one core; it prints the co-simulated logic's cycle every
minute, then the bench's figures, writes the lock-transient plot docs/plots/lock_transient.png
and prints its verdict whatever the rows say; its exit status is non-zero when a row of the
bench is missed, as model_agreement is at tt today):

    make build && make loop

Set-up and tests:

    python3 -m pip install numpy scipy matplotlib pytest cocotb && make test

`make help` lists the other targets (`make dco`, `make divider`, `make signoff`, `make behav`).
CI is `.ci/run`: it installs what it uses, builds everything from source, runs `make test`,
then `signoff run` on each configuration in signoff/, prints `signoff/pending`, and fails on
SIGNOFF FAIL.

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
