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
from simulated noise sources (.noise and the impulse sensitivity function).  Runs of
2026-12-19, each `signoff sim signoff/asrota.toml BENCH --corner CORNER` on the circuits of
this README unless said otherwise.

| row | figure | source | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|---|---|
| dco_reaches_low | dco.f_min_ghz (GHz) | schematic, DCO bench 13:28-13:46 | 3.242 | 3.232 | 3.315 | at most 3.6 |
| dco_reaches_high | dco.f_max_ghz (GHz) | schematic, same runs | 4.844 | 4.993 | 4.843 | at least 4.4 |
| band_overlap | dco.band_overlap_pct (%) | schematic, same runs | 46.4 | 50.1 | 40.6 | at least 20 |
| phase_spacing | dco.phase_error_ps (ps) | schematic, same runs, 30 seeds | 3.16 | 3.47 | 2.83 | at most 4 |
| mismatch_seeds | dco.mismatch_seeds | schematic | 30 | 30 | 30 | at least 30 |
| ratio_period | divider.period_error_pct (%) | schematic, divider bench in the .ci/run of 6db8332 (15:44-17:09) | 0.030 | 0.063 | 0.0049 | at most 0.5 |
| ratio_count | divider.ratios | schematic, same run | 33 | 33 | 33 | at least 33 |
| ratio_change_phase | divider.min_phase_pct (%) | schematic, same run | 48.8 | 48.4 | 49.0 | at least 40 |
| lock_typical | loop.locked | schematic, loop bench 14:31-15:33 | 1 | (tt only) | (tt only) | 1 |
| lock_corners | loop.locked | schematic, same runs | 1 | **0** | 1 | 1 |
| det_jitter | loop.jitter_pp_ps (ps) | schematic, same runs | **failed** | **failed** | **failed** | at most 8 |
| model_agreement | loop.settle_error_pct (%) | model and schematic, same runs | **49.2** | **70.7** | **38.7** | at most 20 |
| (no row) | loop.lock_ns (ns), enable to the lock flag's last rise | schematic, same runs | 118 | (lost) | 86 | |
| (no row) | loop.settle_transistor_ns, settle_model_ns (ns) | schematic; model | 52.5, 26.7 | 44.2, 75.5 | 53.8, 33.0 | |
| (no row) | loop.start_error_ps (ps), aimed at -30 | schematic | -13.6 | -5.5 | -20.0 | |
| (no row) | lock code (band, fine), model bench's block runs | schematic | 48, 15 | 15, 15 | 96, 20 | |
| (no row) | kfine_mhz (MHz a unit), dt_fine_ps (ps) | schematic, block runs | -2.72, 0.170 | -4.36, 0.272 | -1.66, 0.104 | |
| lock_time | model.lock_us (us) | model, worst of 24 starts with band search | 1.004 | 1.164 | 0.824 | at most 2 |
| loop_bandwidth | model.bandwidth_mhz (MHz) | model, tracking KP 12, KI 16 | **47.7** | **32.5** | **48.7** | at most 25 |
| jitter_rms | model.jitter_rms_ps (ps), 10 kHz to 125 MHz | model, estimate from simulated noise | 1.91 | 2.54 | 1.68 | at most 5 at ss (stretch 3.5) |
| logic_lock, logic_offrange, logic_unlock, logic_reset | logic.lock_us (us), offrange_flag, unlock_flag, reset_unknown | logic (cocotb and Icarus around the model's tables of all corners), 15:01 | 1.096, 1, 1, 0 | | | at most 2, 1, 1, 0 |
| power_analog | power.analog_mw (mW) | schematic, power bench 13:08, fabric clock 1.33 GHz | 0.337 | (tt only) | (tt only) | printed |
| power | power.total_mw (mW) | schematic and flow | **failed**: the flow is not built | | | at most 12 |

The divider's single runs of 15:00 to 15:41, before its deck started the DCO's switch nodes
at their settled level, gave 0.281 / 0.605 / 0.0096 % (docs/failures/divider-switch-node-drift.md).
Every other figure of this table was printed the same by the whole sign-off run of `.ci/run`
on a clean clone of 6db8332 (2026-12-19 15:44 to 17:09, 85 minutes, spec check 4813 s,
SIGNOFF FAIL only on the faults check: the planted logic fault's copy crashed on an import
path, mended in beb7f4a; the DCO bench there gave band overlaps of 44.3 / 48.6 / 36.8 %).
Bold: missed; it stands in `signoff/pending` with its reason.  det_jitter is printed as
failed because the phase divider stays at ratio 4 after the loop's parked start (code 0x05 is
ratio 3), so the run's change is 4 to 24, not the row's 3 to 24; the TIE over the same last
16 cycles at tt is 6.77 ps (not the row's figure).  At ss the loop locked, then lost its flag
after the step (signoff/pending).  The model rows come from the
block parameters of the model bench's runs at each corner (13:56 to 14:04, written to
tests/cases/blocks_*.json by `python3 benches/model.py --write-case`), with the model's
bandwidth and jitter at the tracking gains the transistor loop runs at; CI's model bench
makes its own runs.  Where the power goes (power bench, schematic): the DCO core with its
phase buffers 251 uW, phdiv 56, the two outbufs 26, div16 4, bbpd and refbuf 1
(docs/power.md).  Details: docs/dco.md, docs/phdiv.md, docs/loop.md, docs/model.md,
docs/logic.md, docs/power.md.  Plots: docs/plots/dco_tuning.png (tuning curves by band),
docs/plots/lock_transient.png (the transistor loop at tt), docs/plots/model_lock.png (the
model's lock with band search), docs/plots/phase_noise.png (phase noise by source at ss,
model, an estimate).

Cost of each bench at each corner, from the single runs named above (ngspice rusage where the
bench prints it; wall-clock with other runs on the cores):

| bench | corner | ngspice runs | time points | CPU min | wall min |
|---|---|---|---|---|---|
| loop (block runs, then the transistor loop) | tt / ss / ff | 32 / 29 / 32 | 253393 / 237165 / 243861 | 60.7 / 56.2 / 61.9 | 59 / 54 / 60 |
| model (block runs, then the model) | tt / ss / ff | 29 to 32 | (not summed) | 7.0 / 6.2 / 5.3 | 4.2 / 3.6 / 3.1 |
| dco | tt / ss / ff | (not summed) | (not summed) | 10.2 / 9.0 / 11.7 | 12 to 18 |
| divider (four chains, codes, pre-run) | tt / ss / ff | 4 chains | (not summed) | about 120 a corner (chains of 1650 to 1970 s at ss) | 41 |
| power | tt | 29 | 16709 in the power deck | 26.5 | 26 |
| logic (cocotb, Icarus) | none | none | | 0.15 | 0.2 |

The divider's four chains (about 120 CPU minutes a corner) and the three loop runs (about 60
each) are most of the sign-off run's cost; with every bench run started at once on 8 cores,
the loop runs set its length (about 60 minutes a corner): the whole `.ci/run` is expected
to take about 80 to 90 minutes, over the 45 aimed at.  Cutting it (the loop run's length,
the divider's chains) is open work.

What this stage built: the band search with the detector as frequency comparator and its
overflow flag, a one-way gear shift, gains scheduled by band so that the proportional kick
holds over the corners, sticky loss of lock, a restart of a start that finds the ring dead,
the register block (rtl/, docs/register_map.md); the logic's Python twin, held bit for bit to
the RTL; the phase-domain model (model/) with its parameters from block benches at the same
corner (benches/model.py, benches/asrota_bench/blocks.py); the cocotb logic bench; the power
bench; a DCO with sub-binary upper band bits and a fine span of two band steps (band overlap
and range met at every corner); the transistor loop with a 20 ps reference step and its
settling compared with the model; two planted faults (tests/faults/: a circuit slip caught
by the model's jitter row, a logic slip caught by the logic bench).  There is no layout on
this kit, so there is no layout fault.  Open (signoff/pending): the loop rows listed there,
the bandwidth, the phase divider's repairs (a measured candidate, not adopted), the ring's
latched state while running, the detector's regeneration, div16's retiming, the flow, the
power total, doubled wire loads, the bring-up code, the datasheet and standby.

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
