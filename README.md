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
                              ^ fb, fbb                          PI filter, delta-sigma on the fine word, lock detect,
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

Schematic figures (transistors with estimated wire loads) from the whole sign-off run of
`.ci/run` on a clean clone of commit 9795d17 (2026-12-19 07:20 to 08:37), at the circuits and
benches of this README; every figure there equals that of the single `signoff sim
signoff/asrota.toml BENCH --corner CORNER` runs made before it (2026-12-18 and 2026-12-19) where
such a run exists.  No figure here is from the model or from a layout.  The loop runs are noiseless: their jitter is
deterministic, never random jitter.  Bench times are wall-clock with other runs on the cores.

| row | figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|---|
| dco_reaches_low | dco.f_min_ghz (GHz) | 2.67 | 1.38 | **3.98** | at most 3.6 |
| dco_reaches_high | dco.f_max_ghz (GHz) | 7.42 | 5.22 | 9.86 | at least 4.4 |
| band_overlap | dco.band_overlap_pct (%) | **-4.6** | **4.7** | **-7.4** | at least 20 |
| phase_spacing | dco.phase_error_ps (ps) | 3.06 | 3.21 | 2.84 | at most 4 |
| mismatch_seeds | dco.mismatch_seeds | 30 | 30 | 30 | at least 30 |
| ratio_period | divider.period_error_pct (%) | 0.055 | 0.071 | 0.019 | at most 0.5 |
| ratio_count | divider.ratios | 33 | 33 | 33 | at least 33 |
| ratio_change_phase | divider.min_phase_pct (%) | 48.7 | 48.4 | 49.0 | at least 40 |
| lock_typical | loop.locked | 1 | (tt only) | (tt only) | 1 |
| lock_corners | loop.locked | 1 | 1 | **0** | 1 |
| det_jitter | loop.jitter_pp_ps (ps) | 7.76 | **10.58** | 4.23 | at most 8 |
| (no row) | loop.lock_ns (ns) | 182 | 182 | 246 | |
| (no row) | loop.start_error_ps (ps) | 83.9 | 174.5 | 32.0 | |
| (no row) | dco.kfine_mhz, dco.kband_mhz (MHz a code) | -1.89, -43.0 | -3.00, -59.4 | -1.21, -32.6 | |
| (no row) | dco.lock_band, dco.lock_fine | 47, 17 | 15, 14 | 95, 12 | |

Bold: missed; it stands in `signoff/pending` with its reason.  The divider bench now merges
parallel devices and runs four chains; its earlier form (unmerged, two chains, 2026-12-18) gave
0.064 / 0.083 / 0.022 % and 48.7 / 48.5 / 49.0 %.  Bench times in that CI run (wall-clock, a
fourth loop run beside CI's): the DCO bench 59 to 60 min a corner (niced), the divider chains
57 to 75 min (niced), the loop 64 to 75 min (a core each), the spec check 4521 s, the whole
`.ci/run` 76 min.  With fewer runs beside them: the DCO bench 8.8 min at tt, a divider chain 15
to 21 min.  The CI run before (111 min, spec check 6412 s) left the project's CI over its
7200 s; the cause and the fix (all nine bench runs started at once, side runs niced, the
divider merged and in four chains) are in docs/failures/ci-over-time.md.  Found and not yet
mended: the rotator of the phase divider goes two-hot at ff with a step of two, which no row
shows (docs/failures/phdiv-keeper-two-hot.md, signoff/pending phdiv_two_hot); a second loop
start, from a stored lock point, locked at ss and ff but lost lock at tt right after the gear
shift (docs/failures/loop-gear-exit-lock-lost.md).  The rows of the phase-domain model, the power bench, the logic bench
and the flow are not built yet (signoff/pending).  Plots: docs/plots/dco_tuning.png (tuning
curves by band, the three DCO bench runs) and docs/plots/lock_transient.png (the loop run at
tt_0p70_25c).  Details: docs/dco.md, docs/phdiv.md, docs/loop.md.

Each figure names the run that made it and whether it comes from the transistors (schematic
with estimated wire loads) or the model. Figures not met, and parts not built yet, stand in
`signoff/pending`, which CI prints.

## Commands

Set-up and main job (the closed transistor loop at the typical corner, writing the
lock-transient plot docs/plots/lock_transient.png):

    make build && make loop

Set-up and tests:

    python3 -m pip install numpy scipy matplotlib pytest && make test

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
SciPy, Matplotlib and pytest.

## Layout

`circuits/` one subcircuit a file; `rtl/` the logic; `benches/` the ngspice decks and bench
scripts (with the measurement library `benches/asrota_bench/`); `sizing/` kit sweeps and
sizing scripts; `signoff/` the configuration, the locked limits and the pending list;
`tests/` pytest (`tests/cases/` own inputs, `tests/fixtures/` outside files, `tests/faults/`
planted-bug patches); `docs/` design notes, register map, failure notes and plots.
