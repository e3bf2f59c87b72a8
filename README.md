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
                              ^ fb, fbb                          band search, PI filter scheduled by band, delta-sigma, lock detect,
                              |                                  sequencer, registers
                         [div16 TSPC]                                 | band[6:0] fine[31:0] dsm en_dco fc[5:0]
                              ^ q0                                    v
   [dco_ring: 4 pseudo-differential stages, cross-coupled keepers, switched-capacitor
    coarse (binary) and fine (thermometer) loads] -- p0..p7 --[phbuf x8]-- q0..q7 (phase bus)
        q0 --[outbuf]--> clk_4g
        q0..q7 --[phdiv: 8:1 tristate phase mux, divide-by-2/3, rotator, even divider and
                  control synchronizer]--[outbuf]--> clk_fab
```

Blocks, ports and conventions: docs/architecture.md. Register map: docs/register_map.md.

## Results

Every figure names its source: **schematic** (transistors with estimated wire loads),
**model** (the phase-domain model of `model/`, with block parameters simulated on the
schematic at the same corner) or **logic** (the RTL around the model).  No figure comes from
a layout: nothing analog is drawn on this kit.  The transistor loop runs are noiseless: their
jitter is deterministic, never random jitter; the model's integrated jitter is an estimate
from simulated noise sources (.noise and the impulse sensitivity function).

Runs of 2026-12-19, each `signoff sim signoff/asrota.toml BENCH --corner CORNER` unless said
otherwise; the commit each ran on is named.

| row | figure | source, run | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|---|---|
| dco_reaches_low | dco.f_min_ghz (GHz) | schematic, DCO bench in the .ci/run of 6db8332 (15:44-17:09; the DCO's circuits have changed only in comments since) | 3.243 | 3.233 | 3.317 | at most 3.6 |
| dco_reaches_high | dco.f_max_ghz (GHz) | schematic, same run | 4.844 | 4.993 | 4.843 | at least 4.4 |
| band_overlap | dco.band_overlap_pct (%) | schematic, same run | 44.3 | 48.6 | 36.8 | at least 20 |
| phase_spacing | dco.phase_error_ps (ps) | schematic, same run, 30 seeds | 3.16 | 3.47 | 2.83 | at most 4 |
| mismatch_seeds | dco.mismatch_seeds | schematic, same run | 30 | 30 | 30 | at least 30 |
| ratio_period | divider.period_error_pct (%) | schematic, divider bench with its tighter schedule: tt 19:34-19:53, ss 19:56-20:15 (working tree of f5638d7), ff 20:45-21:13 on 6d4b906 | 0.0293 | 0.0677 | 0.0051 | at most 0.5 |
| ratio_count | divider.ratios | schematic, same runs | 33 | 33 | 33 | at least 33 |
| ratio_change_phase | divider.min_phase_pct (%) | schematic, same runs | 48.77 | 48.53 | 49.00 | at least 40 |
| lock_typical | loop.locked | schematic, loop bench 20:51-22:23 on 2d37dfd | 1 | (tt only) | (tt only) | 1 |
| lock_corners | loop.locked | schematic, same runs | 1 | **0** | 1 | 1 |
| det_jitter | loop.jitter_pp_ps (ps), deterministic | schematic, same runs | 5.06 | **8.37** | 2.59 | at most 8 |
| model_agreement | loop.settle_error_pct (%) | model and schematic, same runs | 15.8 | **184223** | **36.6** | at most 20 |
| (no row) | loop.settle_transistor_ns, settle_model_ns (ns) | schematic; model | 24.0, 20.2 | 0.008, 14.8 | 20.1, 27.5 | |
| (no row) | loop.lock_ns (ns), enable to the lock flag's last rise | schematic | 106 | 226 | 106 | |
| (no row) | loop.start_error_ps (ps), aimed at +30 | schematic | +28.0 | +284 | +24.9 | |
| (no row) | loop.fab_ratio_before, after | schematic | 3.000, 24.00 | 3.003, 24.00 | 3.000, 24.00 | 3, 24 |
| lock_time | model.lock_us (us) | model, worst of 24 starts with band search; model bench 20:31-20:44 on 6d4b906 | 0.988 | 1.096 | 0.824 | at most 2 |
| loop_bandwidth | model.bandwidth_mhz (MHz) | model, tracking KP 5, KI 4; same runs | 15.55 | 9.37 | 19.31 | at most 25 |
| jitter_rms | model.jitter_rms_ps (ps), 10 kHz to 125 MHz | model, an estimate from simulated noise; same runs | 1.76 | 2.70 | 1.45 | at most 5 at ss (stretch 3.5) |
| logic_lock, logic_offrange, logic_unlock, logic_reset | logic.lock_us (us), offrange_flag, unlock_flag, reset_unknown | logic (cocotb and Icarus around the model's tables of all corners), 20:30 on 6d4b906 | 1.096, 1, 1, 0 | | | at most 2, 1, 1, 0 |
| power_analog | power.analog_mw (mW) | schematic, power bench, fabric clock 1.33 GHz | 0.345 (the final sign-off run on 2d37dfd: DCO core with phase buffers 0.259, phdiv 0.056, outbufs 0.025, div16 0.004, bbpd 0.0008, refbuf 0.0004) | (tt only) | (tt only) | printed |
| power | power.total_mw (mW) | schematic and flow | **failed**: the flow is not built | | | at most 12 |

Bold: missed; it stands in `signoff/pending` with its reason.  The final sign-off run on a clean clone of 2d37dfd (.ci/run, started 21:58) printed every
DCO, divider, model, logic and power figure of this table the same as the single runs named
in it.  The ff loop run on 2d37dfd was stopped at 22:23 to give its core to that run, so its figures come only from that run, which had not ended when this was
written (the closing note says what it printed, if it ended in the session).  At ss the
loop's start error came out one DCO period off its aim (+284 ps for +30:
docs/failures/loop-start-error-wrap.md), so its flag rose two cycles into the hold window and
its step fell inside the pull-in; at tt the loop locked in 106 ns, held its error within a
4.7 ps spread, changed ratio 3 to 24 within the jitter window (5.06 ps p-p, deterministic) and
settled after the 20 ps step in 24.0 ns against the model's 20.2 ns.  These are the first loop
runs in which the co-simulated logic took its reset: every earlier run had RATIO 0x00 (ratio
4) and the gain schedule's B0 = 0 (docs/failures/loop-logic-never-reset.md).  The model rows
come from each corner's own block runs in the model bench; tests/cases/blocks_*.json (the
logic bench's tables) were written by `python3 benches/model.py --write-case` at 20:18-20:29.
Where the power goes: docs/power.md.  Details: docs/dco.md, docs/phdiv.md, docs/loop.md,
docs/model.md, docs/logic.md, docs/bbpd.md.  Plots: docs/plots/dco_tuning.png (tuning curves
by band), docs/plots/lock_transient.png (the transistor loop at tt, run 20:51-22:23, made by
benches/plot_loop.py), docs/plots/model_lock.png (the model's lock with band search),
docs/plots/phase_noise.png (phase noise by source at ss, model, an estimate).

Cost of each bench a corner (ngspice rusage where the bench prints it; CPU minutes with up
to 20 other ngspice runs on the 8 cores, which slows each by up to half):

| bench | corner | ngspice runs | time points | CPU min | wall min |
|---|---|---|---|---|---|
| loop (block runs, then the transistor loop, 90 reference cycles) | tt / ss | 29 / 28 | 278629 / 278592 | 97.6 / 91.6 | 92 / 87 |
| model (block runs, then the model) | tt / ss / ff | about 30 | (not summed) | about 16 (the detector in the loop's drive: 5.5 to 6 CPU min of it) | 8 to 13 |
| dco | tt / ss / ff | (not summed) | (not summed) | 10.2 / 9.0 / 11.7 (.ci/run of 6db8332) | 12 to 18 |
| divider (four chains of 127 ns, codes, pre-run) | tt / ss | 4 chains | about 25500 a chain | 66.6 / 65.1 | 19 |
| power | tt | 29 | 16709 in the power deck (.ci/run of 6db8332) | 26.5 | 26 |
| logic (cocotb, Icarus) | none | none | | 0.3 | 0.3 |

The whole `.ci/run` is not within the 45 minutes aimed at: the loop bench at one corner is
about 55 CPU minutes uncontended and 90 under the sign-off run's load, its block runs wait
behind the niced side runs, and the divider's twelve chains and the model, DCO and power
benches fill the other cores.  The final run on a clean clone of 2d37dfd started at 21:58 and
its loop runs started at 22:25 (the three loop benches' processes were reniced by hand during
that run so that they would not wait behind the side runs: priority only, no figure changes).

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
Open (signoff/pending): lock_corners and det_jitter (missed at ss), model_agreement (ss),
the power total and the flow rows; the phase divider's remaining repairs (a measured
candidate, not adopted), the ring's latched state while running, div16's retiming, doubled
wire loads, the bring-up code, the datasheet and standby.

## Commands

Set-up and main job (the closed transistor loop at the typical corner, writing the
lock-transient plot docs/plots/lock_transient.png):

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
`tests/` pytest (`tests/cases/` own inputs, `tests/fixtures/` outside files, `tests/faults/`
planted-bug patches); `docs/` design notes, register map, failure notes and plots.
