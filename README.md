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
Blocks, ports and conventions: docs/architecture.md. Register map: docs/register_map.md,
generated with the bring-up code's C header (firmware/asrota_regs.h) and the logic twin's
decode (model/register_decode.py) from the one register table, model/register_map.py
(`make registers`; `make registers-check` says whether they are up to date, and
tests/test_register_table.py holds the table to the RTL's decode, simulated in Icarus).
Bring-up code: firmware/ (C99, built by `make build`; docs/firmware.md): it powers up,
searches bands, waits for lock, walks all 33 ratios, recovers from a loss of lock, restarts a
ring that does not start and reports a failed calibration, each case run by
tests/test_firmware.py against the model closed around the logic's twin (model.loop.Plant)
through a ctypes shim, on the block tables of all three corners.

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
schematic at the same corner), **logic** (the RTL around the model) or **flow** (the logic
through the kit's stock OpenROAD flow).  No analog figure comes from a layout: nothing analog
is drawn on this kit.  The transistor loop runs are noiseless: their jitter is deterministic,
never random jitter; the model's integrated jitter is an estimate from simulated noise sources
(.noise and the impulse sensitivity function).

The columns tt, ss and ff are the sign-off run of `.ci/run` on a clean clone of 01bb967 with
an empty HOME (2026-12-21, started 08:22 UTC), every bench at every corner at the stated wire
loads (the variant asrota-w1); the commits after 01bb967 change docs and README only.  The
column "2x" is every wire load doubled on the present design: the DCO bench's rows come from
the same CI run, which runs the DCO bench at 2x at every corner beside the sign-off run and
fails on a missed row; "-" is not run at 2x on the present design.  The whole sign-off at 2x
ran once, on an earlier DCO and div16 (docs/wire_loads.md).  The column "before" is the CI run
on 2535326 (2026-12-20, started 23:52 UTC), before this stage's phase divider, flow and power.

| row | figure | source | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit | 2x (tt / ss / ff) | before (tt / ss / ff) |
|---|---|---|---|---|---|---|---|---|
| dco_reaches_low | dco.f_min_ghz (GHz) | schematic | 3.234 | 3.230 | 3.463 | at most 3.6 | 3.269 / 3.243 / 3.435 | 3.234 / 3.229 / 3.461 |
| dco_reaches_high | dco.f_max_ghz (GHz) | schematic | 4.882 | 4.982 | 4.839 | at least 4.4 | 4.873 / 4.549 / 4.833 | 4.881 / 4.982 / 4.839 |
| band_overlap | dco.band_overlap_pct (%) | schematic | 54.8 | 59.8 | 53.6 | at least 20 | 41.9 / 48.3 / 39.3 | 54.9 / 59.6 / 52.2 |
| phase_spacing | dco.phase_error_ps (ps) | schematic, 30 seeds | 3.24 | 3.37 | 3.02 | at most 4 | 3.29 / 3.36 / 3.06 | 3.23 / 3.35 / 3.00 |
| mismatch_seeds | dco.mismatch_seeds | schematic | 30 | 30 | 30 | at least 30 | 30 / 30 / 30 | 30 / 30 / 30 |
| (no row) | dco lock code (band, fine); kfine_unit_mhz | schematic | 54, 10; -3.096 | 18, 13; -4.895 | 104, 19; -2.038 |  | 48, 23; -2.275 / 9, 18; -3.329 / 101, 24; -1.244 | 54, 10; -3.062 / 18, 13; -4.892 / 104, 19; -2.013 |
| ratio_period | divider.period_error_pct (%), four periods a ratio | schematic | 0.0409 | 0.0742 | 0.0397 | at most 0.5 | - | 0.0354 / failed / 0.0426 |
| ratio_count | divider.ratios | schematic | 33 | 33 | 33 | at least 33 | - | 33 / failed / 33 |
| ratio_change_phase | divider.min_phase_pct (%), every change counted, 12 at fixed instants | schematic | 49.26 | 48.75 | 49.37 | at least 40 | - | 48.94 / failed / 49.08 |
| (no row) | divider.first_period_error_ps (ps), worst change | schematic | 0.30 | **3.39** (4 -> 4.5) | 0.25 | goal at most 2 (printed) | - | (not printed) |
| (no row) | divider.reset_min_phase_pct (%), one reset at a fixed instant | schematic | 49.25 | 48.90 | 49.37 | goal at least 40 (gates CI) | - | (not printed) |
| (no row) | divider.two_hot_cycles, torn_changes | schematic | 0, 0 | 0, 0 | 0, 0 | 0, 0 (gate CI) | - | 0, 0 / failed / 0, 0 |
| lock_typical | loop.locked | schematic | 1 | (tt only) | (tt only) | 1 | - | 1 |
| lock_corners | loop.locked | schematic | 1 | 1 | 1 | 1 | - | 1 / 1 / 1 |
| det_jitter | loop.jitter_pp_ps (ps), deterministic | schematic | 4.10 | 5.52 | 1.90 | at most 8 | - | 2.62 / 2.90 / 1.81 |
| model_agreement | loop.settle_error_pct (%) | model and schematic | **56.3** | **253.1** | 18.0 | at most 20 | - | 58.3 / 44.1 / 44.2 |
| (no row) | loop.settle_transistor_ns, settle_model_ns (ns) | schematic; model | 10.15, 15.86 | 1.66, 5.87 | 23.02, 18.86 |  | - | 8.05, 12.74 / 10.72, 15.44 / 26.16, 14.61 |
| (no row) | loop.lock_ns (ns), enable to the lock flag's last rise | schematic | 146.1 | 186.1 | 106.0 |  | - | 146.1 / 146.1 / 106.0 |
| (no row) | loop.start_error_ps (ps), aimed at +30 | schematic | +51.6 | +55.9 | +49.8 |  | - | +51.4 / +55.6 / +49.6 |
| (no row) | loop.hold_error_pp_ps (ps), last 32 cycles | schematic | 6.96 | 7.70 | 2.69 | within +-20 ps | - | 3.80 / 5.25 / 2.42 |
| (no row) | loop.fab_ratio_before, after | schematic | 3.000, 24.00 | 3.000, 24.00 | 3.000, 24.00 | 3, 24 | - | 3.001, 24.00 / 3.002, 24.00 / 3.001, 24.00 |
| (no row) | loop lock code (band, fine); div16 delay (ps) | schematic | 54, 10; 129.5 | 17, 25; 169.6 | 104, 19; 105.0 |  | - | 54, 10; 129.4 / 17, 24; 169.6 / 104, 19; 104.9 |
| lock_time | model.lock_us (us) | model, worst of 24 starts with band search, reset registers | 1.008 | 0.964 | 1.152 | at most 2 | - | 1.008 / 0.960 / 1.268 |
| loop_bandwidth | model.bandwidth_mhz (MHz) | model, the reset gains KP 3, KI 4 | 14.61 | 7.82 | 20.78 | at most 25 | - | 14.73 / 7.82 / 21.10 |
| jitter_rms | model.jitter_rms_ps (ps), 10 kHz to 125 MHz | model, an estimate from simulated noise | 1.39 | 2.27 | 1.00 | at most 5 at ss (stretch 3.5) | - | 1.37 / 2.31 / 0.99 |
| logic_lock, logic_offrange, logic_unlock, logic_reset | logic.lock_us (us), offrange_flag, unlock_flag, reset_unknown | logic (cocotb and Icarus around the model's tables of all corners in tests/cases) | 1.272, 1, 1, 0 |  |  | at most 2, 1, 1, 0 | - | 1.272, 1, 1, 0 |
| route_clean | flow.route_violations | flow | 0 | (one run) | | 0 | - | not built |
| setup_slow, hold_slow | flow.setup_slack_ss_ns, hold_slack_ss_ns (ns), slow library, 5 % derate | flow | 0.0592, 0.0594 | | | at least 0 | - | not built |
| setup_fast, hold_fast | flow.setup_slack_ff_ns, hold_slack_ff_ns (ns), fast library, 5 % derate | flow | 0.7153, 0.0269 | | | at least 0 | - | not built |
| flow_derate | flow.derate_pct (%) | flow | 5 | | | at least 5 | - | not built |
| logic_area | flow.cell_area_um2 (um2), 3661 cells | flow | 411.99 | | | printed | - | not built |
| power_analog | power.analog_mw (mW) | schematic, power bench, fabric clock 1.33 GHz | 0.6360 (DCO core with phase buffers 0.5368, phdiv 0.0665, outbufs 0.0257, div16 0.0060, bbpd 0.0008, refbuf 0.0004) | (tt only) | (tt only) | printed | - | 0.6294 |
| power_logic | power.logic_mw (mW) | flow: report_power of the routed logic at the typical library, activity of a locked run simulated by the flow script, every pin annotated | 0.2419 (clock 0.1195, registers 0.1025, combinational 0.0198) | (tt only) | (tt only) | printed | - | not built |
| power | power.total_mw (mW) | schematic and flow | 0.878 | (tt only) | (tt only) | at most 12 (stretch 8) | - | failed (no flow) |

Bold: missed; it stands in `signoff/pending` with its reason (at 2x in the row
wire_loads_doubled).  The 1x sign-off run of that CI judged 25 of the 26 specification rows met (spec check 4786 s; model_agreement open), the divider's three rows at every corner among them, and its verdict was **SIGNOFF FAIL**: the faults check (432 s) caught two of the three planted faults, and the third, ring_dsm_on_two_stages, aimed at lock_time, no longer failed it (the model locks with it in 0.964 us at ss on this design).  The same run's figures with that patch show that it moves the model's integrated jitter instead (jitter_rms_ps 8.509 at ss against 2.274 without, at most 5), so the fault is aimed at jitter_rms since (signoff/asrota.toml, the patch's header); in a `signoff run --only faults` on the commit after (2026-12-21 09:51 UTC) each patched copy failed its row (ring_dsm_on_two_stages: jitter_rms_ps 8.509 at ss; dsm_unit_decimal_slip: 10.509; band_search_swapped_decision: logic_lock with no value), but that run's clean rerun of the whole specification was stopped before its end (it reruns every bench, about as long as CI), so the faults check itself has not judged the new aim; no whole CI has run since.  The divider bench's own figures, judged by benches/divider_goals.py on the same report: two_hot_cycles and torn_changes 0 and reset_min_phase_pct 48.90 % at worst (ss), every gating bound met; first_period_error_ps 3.39 ps at ss, over its 2 ps target (printed only).  The DCO bench at 2x met every row at every corner.

What moved, and why (this stage: the phase divider at every corner, the logic's flow, the
total power):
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
  2026-12-21, docs/phdiv.md, bench figures).
- The divider bench reads each output period as a whole count of eighths of the DCO period,
  since every output edge is a phase edge (benches/divider_measure.py): the 0.7 % tolerance that
  had read a 6 ps short first period at ss as no ratio is gone, and a period more than a quarter
  of an eighth (7.8 ps) off a whole count fails the measure.  It prints first_period_error_ps,
  holds every code at least two output periods, and ends its fixed chain with a 4 ns reset at an
  instant it does not take from the divider's edges (reset_min_phase_pct).
- The fc_req synchroniser's first flop S1 takes the toggle on tq's falling edge, so it has a
  whole output period to resolve (no devices added): tau 13.7 ps at ss, T_w 6.1 fs, MTBF per
  instance 1.2e9 years at the logic's fastest request rate and 3.3e13 years at 1 kHz (a design
  script's runs at ss, docs/phdiv.md, Synchronizer resolution); a ratio change now lands half
  a period later (worst 12.2 ns from the toggle, against the logic's 32 ns hold).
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
- The power bench adds the logic's power from its own flow run: power.total_mw is measured.
- signoff's goals check sees only the specification rows' figures, so the divider bench's goals
  stand pending with a 'tool:' reason and benches/divider_goals.py judges them in CI.

Judged at 2x in CI: the DCO bench's five rows at every corner.  Judged at 2x only in recorded
runs: the divider at ss (three attempts recorded, missed: docs/failures/phdiv-switch-margin-2x.md;
the loaded code settles too late for the first cycle after a load at ss 2x,
docs/failures/phdiv-torn-7-to-10-ss.md) and the loop at ss (2026-12-20, before this stage's
divider); not run at 2x on the present design: the model and power benches, the loop at tt and
ff, the divider at tt and ff.  Why the rows move with the wire loads: docs/wire_loads_notes.md.

Plots: docs/plots/dco_tuning.png (tuning curves by band at the three corners, from the DCO
bench's band tables of the CI run on 2535326, made by benches/plot_dco.py; the DCO bench's
figures have moved by the phase bus's larger mux load since, by at most 0.002 GHz in f_min and f_max in the CI run on 01bb967),
docs/plots/lock_transient.png (the transistor loop at tt, the loop bench run of 2026-12-20
22:47, made by benches/plot_loop.py), docs/plots/model_lock.png (the model's lock with band
search at tt) and docs/plots/phase_noise.png (phase noise by source at ss, model, an estimate
from simulated noise), both made by `make model-plots` on 2026-12-20 23:52 from tests/cases.
The plots were not made again in this stage.  Details: docs/dco.md, docs/phdiv.md, docs/loop.md,
docs/model.md, docs/logic.md, docs/bbpd.md, docs/power.md, docs/flow.md.

Cost: docs/ci_cost.md (generated by `python3 benches/ci_cost.py` from the run folder of the CI run on 01bb967, with the CI run on 2535326 quoted as before; CPU minutes are each ngspice run's own from the operating system, not ngspice's analysis clock).  The benches' ngspice runs took 513.8 CPU minutes (469.8 in the CI run on 2535326): the divider 245.0 (77.5 to 88.4 a corner; its chains are about 6 % longer with the request window that follows S1's falling edge and the reset), the loop 180.3, the DCO 49.6, the model 31.0, power 7.9.  Not in that table: the flow's own CPU, 28.4 minutes in the flow bench and about as much again in the power bench's flow run (their notes; ci_cost.py reads ngspice's records and bench.cpu.json only).  The whole `.ci/run` (08:22 to 09:50 UTC, a clean clone, empty HOME) took **88.4 minutes** of wall time and 669.8 CPU core-minutes (user 666.0, sys 3.8, `/usr/bin/time -v`), the DCO bench at 2x beside the sign-off run and the three faults included (79.3 minutes and 568.2 core-minutes on 2535326): under the 90 minutes, without margin.  The divider's niced chains were the last to end (77 to 80 min wall), behind the three loop runs and the two flow runs that keep a core each.  The fault now aimed at jitter_rms runs the model bench once instead of three times (about 20 CPU minutes less); the next cut named is the power bench's flow stopped after global routing (its detailed route is about 19 of its CPU minutes).  A 2-core machine would need at least 335 minutes for this run, beyond CI's 120 (docs/failures/ci-over-time.md).

Open (signoff/pending): model_agreement (missed at tt and ss, met at ff in the CI run on 01bb967; attempt 3, ill-conditioned);
the divider bench's goals (tool: the goals check can't see them; judged by
benches/divider_goals.py); the doubled wire loads (the divider at ss 2x after three attempts;
the whole 2x sign-off on the present design); div16's retiming or a start aim without its padded delay; the
datasheet; standby.

## Commands

Set-up and main job (`.ci/deps` installs the Debian and Python packages the project uses where
the machine lacks them; then the loop bench at the typical corner: its block runs, then the
closed transistor loop, about an hour of one core; it prints the co-simulated logic's cycle
every minute, then the bench's figures, writes the lock-transient plot
docs/plots/lock_transient.png, and ends as a whole sign-off run does with open items: exit 0
with the open rows named when every row it missed stands in signoff/pending, such as
model_agreement, and non-zero when a row is missed that is not pending or the run failed):

    bash .ci/deps && make build && make loop

Set-up and tests:

    bash .ci/deps && make test

`make help` lists the other targets (`make dco`, `make divider`, `make flow`, `make signoff`,
`make signoff-w2`, `make behav`).
CI is `.ci/run`: it installs what it uses (`.ci/deps`), builds everything from source, starts
`make test` (its output printed and judged after the sign-off), and runs `signoff run -D
wires=1` on each configuration in signoff/ (report build/signoff/asrota-w1) and, beside it,
the DCO bench with every wire load doubled at every corner (`signoff sim
signoff/asrota.toml -D wires=2 dco --corner C`; the whole doubled-wire run, `make signoff-w2`,
is not in CI); then it judges the divider bench's own figures on the report
(benches/divider_goals.py: two_hot_cycles and torn_changes 0, reset_min_phase_pct at least 40
at every corner; first_period_error_ps printed against its 2 ps target), prints
`signoff/pending`, and fails on SIGNOFF FAIL or ERROR, on a DCO row missed at 2x or on a
divider figure missed, or on a failed `make test`.

## Tools

The project needs the `signoff` command installed on the machine (read `signoff help`); it is
the project's sign-off and judges every row of the specification. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF OPEN means everything that failed
stands on the pending list. Also needed: ngspice 45 with the ASAP7 models under `PDK_ROOT`,
Verilator 5 (through ngspice's `vlnggen` for d_cosim), Icarus Verilog, OpenROAD-flow-scripts
in `FLOW_HOME` with its asap7 platform (the logic's flow, flow/), Python 3.11 with NumPy, SciPy,
Matplotlib, pytest and cocotb, and gcc (the bring-up code, C99).  `.ci/deps` installs the
Debian and Python packages among these where the machine lacks them.

## Layout

`circuits/` one subcircuit a file; `rtl/` the logic; `flow/` the logic's OpenROAD flow (ORFS
config, SDC, one script, the activity and power runs); `firmware/` the C99 bring-up code and
its ctypes shim; `model/` the phase-domain model and the register table; `benches/` the ngspice decks and bench
scripts (with the measurement library `benches/asrota_bench/`); `sizing/` kit sweeps and
sizing scripts; `signoff/` the configuration, the locked limits and the pending list;
`tests/` pytest (`tests/cases/` the project's own inputs, `tests/faults/` planted-bug
patches; every test input is the project's own, so there is no `tests/fixtures/` of outside
files); `docs/` the datasheet (generated by benches/datasheet.py), design notes, register map,
failure notes and plots.
