# Power: where it goes

Bench `power` (`python3 benches/power.py`), rows `power`, `power_stretch`, `power_analog` and
`power_logic` of the specification's limits, at `tt_0p70_25c` only.

## Standby power (since 2026-12-22)

The bench also prints the analog blocks' power in the sequencer's STANDBY (the register map's
"Standby": ring parked, both dividers held, the codes kept): `standby_uw` and, by block,
`refbuf_standby_uw`, `bbpd_standby_uw`, `dco_core_standby_uw`, `div16_standby_uw`,
`phdiv_standby_uw`, `outbuf_clk_4g_standby_uw` and `outbuf_clk_fab_standby_uw` (uW).  No
row of the specification's limits bounds them yet.  They come from the same ngspice run
after its running windows, entered as the logic enters standby: div_rstb low at the falling
reference edge of 43 ns with the ring running (HOLD; the running windows and a feedback
period after them end by 41 ns, which the bench checks), en_dco low two reference periods
later at 51 ns (STANDBY), the band and fine codes at the lock point, dsm 0, fc at ratio 3,
the reference running through refbuf into the detector (fb and fbb held low).  The figures
average each block's supply power over 2 whole reference periods from 8 ns after the park;
the bench checks that clk_4g, fb and clk_fab have no rising edge in that window (parked and
held) and that each block's power over the window's halves agrees within 1 % of the standby
sum (asrota_bench/power_measure.py `parked`, `standby_powers`).  The running figures are
unchanged by the longer run: they end before the entry, and the design run below gave
them as the CI run on 01bb967 did (below).

Bench run: `signoff sim signoff/asrota.toml power --corner tt_0p70_25c --out
build/signoff/power-standby` on 92ed340 (this branch: the standby's RTL of efe7107 and this
bench), 2026-12-22 22:39:30 to 23:01:35 UTC (22.1 min wall, 23.3 CPU minutes: user 1364 s,
sys 36 s, `time` of the whole command, beside a loaded machine); schematic (analog, noiseless,
nominal devices, stated wire loads) and flow (logic).  Standby, window 61.0 to 69.0 ns, halves
within 0.021 % of the sum: `standby_uw = 52.331` (`dco_core_standby_uw = 51.1009`,
`bbpd_standby_uw = 0.551958`, `refbuf_standby_uw = 0.360357`, `phdiv_standby_uw = 0.276328`,
`div16_standby_uw = 0.0230258`, `outbuf_clk_fab_standby_uw = 0.0099908`,
`outbuf_clk_4g_standby_uw = 0.00845773`).  Running: `analog_mw = 0.636036` (every block as
in the design run below), `logic_mw = 0.296774` (clock 0.1535, sequential 0.1201,
combinational 0.0231 mW; the logic with the standby's RTL, against 0.253212 on 8bf03a3's
tree below), `total_mw = 0.93281`; rows power and power_stretch met (at most 12 and 8).
Lock codes band 54, fine 10 (4.0008 GHz in find_lock_code's runs; the deck's DCO 4.0009 GHz,
ratio 3.0000).  Cost: find_lock_code 120 CPU s; the power deck to 69.4 ns 14117 time
points, 51851 iterations, 622.3 CPU s (the child's rusage), against 8427 time points and
378 s of analysis for the running deck alone (the 2026-12-21 run in the table below), so the
standby adds about 4 CPU minutes; the flow 10.9 CPU minutes, 8.6 min wall.

Design run (schematic, noiseless, nominal devices, stated wire loads, tt_0p70_25c,
2026-12-22 22:08:33 to 22:19:57 UTC, the deck of benches/power.py of b6d56ef at band 54, fine 10,
but over 4 reference periods from 61.0 to 77.0 ns instead of the bench's 2): `standby_uw =
52.3439`: dco_core 51.099, bbpd 0.552, refbuf 0.360, phdiv 0.291, div16 0.0229, outbuf
clk_fab 0.0100, outbuf clk_4g 0.0085 uW; halves within 0.057 % of the sum (worst phdiv).
The running figures of the same run: analog 0.636036 mW (dco_core 0.536758, phdiv
0.0664519, outbuf clk_4g 0.0167887, outbuf clk_fab 0.00889384, div16 0.00602396, bbpd
0.00075862, refbuf 0.000360357), those of the CI run on 01bb967 to the printed digit but
phdiv's (0.0664518 there: a difference in the seventh digit).  Cost: 15741 time points,
55260 iterations, 659.6 CPU s (the child's rusage) for the whole deck to 77.4 ns, against
8427 time points for the running deck alone (the run recorded in the table below); the
bench's 2 periods end it at 69.4 ns, about 1600 points fewer.

Where it goes: 98 % of it is dco_core, whose band and fine switch nodes' resistive
dividers and pull-ups (circuits/dco_stage.sp: every band cell Rb 595 k to vdd and Rd 1.19
MOhm to vss, every fine unit 1 MOhm to vdd) draw whether the ring runs or not; the parked
ring itself, the held dividers and the output buffers draw well under a microwatt each, and
the reference through refbuf and the detector 0.9 uW.  The standby power is about 8 % of
the running analog power (0.636 mW); the logic's standby power (its clock runs in standby)
is not in it.

First tried: the deck started parked from power-up (en_dco and div_rstb low from t = 0,
window 5 to 21 ns).  phdiv's held state came out of the supply ramp, not out of its reset
taken while running, and its current drifted through the whole window: 0.68 to 1.12 uW at a
5 ps step and 2.52 to 3.32 uW at 20 ps (design runs of 2026-12-22 22:03:14 to 22:07:34 and
22:01:40 to 22:03:07 UTC at band 54, fine 10; standby sums 53.04 and 55.107 uW, dco_core
51.20 uW in both).  Entered
from running, as the bench now does, phdiv draws a steady 0.29 uW.

## The logic's share through global routing (since 2026-12-21)

The bench now runs the logic's flow through global routing only (`flow/run_flow.py --through
grt`, docs/flow.md, "The power bench's flow"): the same synthesis, placement and clock tree,
the globally routed netlist in the same activity run, and report_power with the parasitics
estimated from the global routes instead of the routed design's extraction.  The detailed
route, fill and extraction are the flow bench's; here they cost about 20 of the bench's 40 CPU
minutes.  Run: `signoff sim signoff/asrota.toml power --corner tt_0p70_25c --out
build/signoff/power-grt` on 8bf03a3's tree with these scripts, 2026-12-21 18:41 to 19:31 UTC,
niced beside the whole doubled-wire sign-off run; schematic (analog) and flow (logic):
`analog_mw = 0.636036` (every block as in the CI run on 01bb967 below, to the printed digit),
`logic_mw = 0.253212` (clock 0.1294, sequential 0.1026, combinational 0.0212; every pin of
11756 annotated), `total_mw = 0.889248` (at most 12; stretch 8).  The estimate lies 11.3 uW
(4.6 %) above the extraction's 0.241873 to 0.242107 mW, all of it the clock nets' switching
power, so the total is 1.3 % above the routed figure below.  Cost: 19.9 CPU minutes (user
19.3, sys 0.6; bash `time`) against 39.6 with the whole flow: the code search 118 CPU s, the
power deck 8427 time points, 35608 iterations, the flow 10.6 CPU minutes and 9.2 min wall.

## In the sign-off run of .ci/run on 01bb967

The power bench in the sign-off run of `.ci/run` on a clean clone of 01bb967 (2026-12-21,
started 08:22 UTC; the phase divider with its repaired hand-over, synchroniser, reset take and
half keeper), schematic and flow: `analog_mw = 0.636036` (dco_core 0.536758, phdiv 0.0664518,
outbuf clk_4g 0.0167887, outbuf clk_fab 0.00889384, div16 0.00602396, bbpd 0.00075862,
refbuf 0.000360357), `logic_mw = 0.241873` (its own flow run: clock 0.1195, registers 0.1025,
combinational 0.0198), `total_mw = 0.877908` (at most 12; stretch 8).  Against the table
below (on 388eb31's circuits): the phase divider draws 5.0 uW more (66.45 against 61.42: the
mux's doubled pull-up and the faster rotator, the reset take, the half keeper), the DCO core
1.6 uW more (the mux's larger gate load on the phase bus); the logic is the same netlist and
the same figure.

## Table (the power bench run of 2026-12-21 06:17, on 388eb31's circuits)

Run: `signoff sim signoff/asrota.toml -D wires=1 power --corner tt_0p70_25c --out
build/signoff/flow-power`, 2026-12-21 06:17:35 to 06:46:35 UTC; benches/power.py of commit
03af56b, its flow step (flow/run_flow.py, started at about 06:26) on 60a4f38, whose flow
differs from 03af56b's only in a test-path fix of flow/activity.py.  Sources: the analog
blocks schematic (transistors, noiseless, nominal devices, stated wire loads); the logic
flow (OpenROAD's report_power of the routed asrota_ctrl, docs/flow.md).  Every row of the
bench met: `power` 0.871246 mW (at most 12), `power_stretch` (at most 8).

| block | power (uW) | share of the total |
|---|---:|---:|
| dco_core (ring and phase buffers) | 535.18 | 61.4 % |
| logic: clock tree (clk_ref and fb buffers, the registers' clock inverters) | 119.54 | 13.7 % |
| logic: registers (sequential) | 102.49 | 11.8 % |
| phdiv (phmux, div23, rotator, syncdiv) | 61.42 | 7.0 % |
| logic: combinational | 19.84 | 2.3 % |
| outbuf clk_4g (5 fF load) | 16.76 | 1.9 % |
| outbuf clk_fab (10 fF load) | 8.88 | 1.0 % |
| div16 | 6.02 | 0.7 % |
| bbpd | 0.76 | 0.1 % |
| refbuf | 0.36 | 0.04 % |
| analog in all (`analog_mw`) | 629.37 | 72.2 % |
| logic in all (`logic_mw`) | 241.87 | 27.8 % |
| total (`total_mw`) | 871.25 | 100 % |

Figures as printed: `analog_mw = 0.629374`, `dco_core_mw = 0.535176`, `phdiv_mw = 0.0614161`,
`outbuf_clk_4g_mw = 0.0167622`, `outbuf_clk_fab_mw = 0.00887729`, `div16_mw = 0.00602305`,
`bbpd_mw = 0.000758539`, `refbuf_mw = 0.000360355`, `logic_mw = 0.241873`,
`total_mw = 0.871246`.  Lock codes from find_lock_code: band 54, fine 10 (4.0004 GHz in its
runs); in the power deck the DCO ran at 4.0005 GHz, fabric ratio 3.0000.

The logic's power (the groups of report_power, at the typical library, asap7 TC: TT, 0.70 V,
RVT and LVT cells; clk_ref and fb at 250 MHz; the routed design's extracted parasitics): the
activity is that of a 4 us locked window of the routed netlist under Icarus, replaying a
logic bench lock case (the model's plant at the typical block table around the logic's twin,
the netlist checked against the twin every cycle), and 11756 of 11756 pins were annotated
from it (100.0 %).  Of the 241.87 uW, 166.92 are internal power, 74.14 switching and 0.82
leakage.  Half is the clock: 300 registers (297 on clk_ref's falling edge, behind the clock
inverters the flow places next to them; fb_count's 3 on fb) and the trees that drive them
at 250 MHz.  The simulation has no delays, so glitches are not in
the activity.  The power bench ran the flow itself, in its own folder; its timing reports
were the same as the flow bench's run (docs/flow.md).  That was the logic before its clock power work
(docs/flow.md, "Clock power"): since then one root clock inverter drives a tree of BUFx4
without dummy loads in place of the 297 per-flop inverters, and three integrated clock gates
hold the configuration registers, the fc handshake and the band search still while they
cannot change; the flow's design run on 2326fb4 gave 0.1076 mW for the logic (routed
extraction); the run above is kept as it was.

Cost of the run: find_lock_code's four DCO runs 105 CPU s (118 s wall); the power deck 8427
time points, 35458 iterations, 378 s of analysis; the flow 31.5 CPU minutes and 20.7 min wall
(ORFS 1193 s); about 39.6 CPU minutes and 29 min wall in all.

## What the bench runs

Every analog block on transistors (schematic, nominal devices, parallel fins merged), each on
a supply source of its own at the same vdd, instanced and loaded as in the loop bench
(`benches/loop.py`) but without the logic:

- refbuf, fed from a 250 MHz source with 30 ps edges through 1 kohm (times rscale); ref carries
  the bbpd's clock input, the logic's clock pin (0.5 fF) and its wire load;
- bbpd, clocked by ref, comparing fb and fbb from div16; up and upb carry the logic's input
  pin and their wire loads;
- dco_core: the ring of four dco_stage cells with their band, fine and dsm loads, the eight
  phbuf phase buffers, the phase bus and its dummy loads;
- div16 on q0, the clk_4g outbuf on q0 into its stated 5 fF, phdiv (phmux, div23, rotator,
  syncdiv) on all eight phases, and the clk_fab outbuf into its stated 10 fF, each clock
  output with its 8x wire load.

The logic's outputs are frozen bench inputs, each a source with the loop's logic-output
edges (15 ps) behind its 2 kohm (times rscale) and a wire load: band and fine at the lock
codes of the corner, found by the short DCO runs of `asrota_bench.blocks.find_lock_code` (the
code nearest 4.0 GHz; until 2026-12-20 `find_codes`, which also measures the model's steps),
dsm 0, fc 0x05 (ratio 3, fabric clock 1.33 GHz), then div_rstb and en_dco in the register
map's order (the divider released while the ring is parked, then the ring started).
Nothing ideal stands between the analog blocks.

Each block's power is the average of -vdd * i(V) of its own supply source, the current
integrated by the trapezoidal rule over the simulator's time points, over whole periods of
the clocks that drive it: refbuf and bbpd over 6 reference periods, dco_core, div16, phdiv
and the outbufs over 32 fabric periods, which the bench checks are also 96 DCO and 6 feedback
periods.  At frozen codes the DCO is near 4.0 GHz but not on it, so the two windows differ by
a fraction of a percent (`benches/asrota_bench/power_measure.py`).  Each window starts two
reference periods or more after en_dco; the power over its two halves agrees block by block
within 0.013 % of the analog sum (the bench requires 1 %).

After the ngspice run the bench runs the logic's flow itself (flow/run_flow.py, in its own
folder $SIGNOFF_DIR/flow: the routed asrota_ctrl, the activity of its locked run and
OpenROAD's report_power at the typical library, docs/flow.md) and prints `logic_mw` from
that report and `total_mw = analog_mw + logic_mw`; a flow that fails leaves the analog
figures standing and prints both as failed.

## Earlier runs

### Run of 2026-12-19 (before the DCO's band cells and the flow)

Run of 2026-12-19, 13:08 to 13:20 UTC, bench `power` at `tt_0p70_25c`, schematic
(transistors), noiseless, nominal devices; `signoff sim` of the same bench at the same corner
(13:20 to 13:31 UTC, signoff's header and netlist) printed the same figures to every digit and
judged `power_analog` at 0.337046 mW.  Lock codes from find_codes: band 47, fine 18
(3.9995 GHz in its runs); in the power deck the DCO ran at 4.0128 GHz with them, fabric ratio
3.0000.

| block | power (uW) | share of the analog power |
|---|---:|---:|
| dco_core (ring and phase buffers) | 250.54 | 74.3 % |
| phdiv (phmux, div23, rotator, syncdiv) | 56.03 | 16.6 % |
| outbuf clk_4g (5 fF load) | 16.71 | 5.0 % |
| outbuf clk_fab (10 fF load) | 8.87 | 2.6 % |
| div16 | 3.97 | 1.2 % |
| bbpd | 0.59 | 0.2 % |
| refbuf | 0.34 | 0.1 % |
| analog in all (`analog_mw`) | 337.05 | 100 % |
| logic (`logic_mw`) | not measured | |
| total (`total_mw`) | not measured | |

Figures as printed: `analog_mw = 0.337046`, `dco_core_mw = 0.250539`, `phdiv_mw = 0.0560307`,
`outbuf_clk_4g_mw = 0.0167072`, `outbuf_clk_fab_mw = 0.00887063`, `div16_mw = 0.00396649`,
`bbpd_mw = 0.000587206`, `refbuf_mw = 0.000344532`, `logic_mw = failed`, `total_mw = failed`.

The logic's power (the digital filter, delta-sigma modulator, lock detection, sequencer and
register block at 250 MHz) comes from the OpenROAD flow's power report, and the flow was not
built then, so `logic_mw` and `total_mw` were printed as failed and the row `power` (at most
12 mW) stayed pending.  The analog blocks alone used 0.34 mW, 2.8 % of that limit.

Cost of the run: find_codes' three DCO runs took 155 s of analysis; the power deck (41.4 ns
at a 2.5 ps step) 16713 time points (3 rejected), 60355 iterations, 533 s of one core
(ngspice rusage), niced, beside five to seven other ngspice runs; the whole bench took 11.5
minutes.  Under `signoff sim`: 147 s and 491 s, 10.7 minutes in all.

With find_lock_code (`signoff sim signoff/asrota.toml power --corner tt_0p70_25c`,
2026-12-20 15:17 to 15:25 UTC, schematic): the code search 3 runs, 5716 time points, 23966
iterations and 91 CPU s (the children's rusage of each run, deck.cpu.json), against 12 runs and
15175 points of find_codes at the same corner the same day (docs/phdiv.md, bench cost); the
same lock code, band 48, fine 20; the power deck 8427 time points, 35358 iterations, 385 CPU
s; `analog_mw = 0.363417`.

## Checks made on the deck

- From 2026-12-20 the deck runs at a 5 ps step, the loop's and the block runs' (benches/loop.py,
  T_STEP): the checks below were made at 1.25 and 2.5 ps.  The sign-off runs of .ci/run at
  2.5 ps (2d37dfd, 2026-12-19) and at 5 ps (0168605, 2026-12-20) gave an analog sum of 0.345
  and 0.3466 mW (+0.5 %); each found its lock codes anew (fine 16 at 5 ps), so this is not a
  comparison at one code.

- Time step: the same deck at 1.25 ps (at the loop's preset codes of benches/presets.toml,
  band 47, fine 17, runs of 2026-12-19 12:56 UTC at both steps) gave the analog sum 0.066 % below the 2.5 ps run (dco_core 0.07 %, outbuf clk_4g
  0.14 %, bbpd 1 % of its 0.59 uW) and the DCO 0.04 % faster; 847 s of analysis against 494 s.
- In the run of 2026-12-19 (the previous DCO and div16) the powers of div16 (3.97 uW) and
  bbpd (0.59 uW) agreed with their block benches' figures of then (docs/div16.md: 3.89 uW at
  4 GHz, the earlier bench of the previous cell; docs/bbpd.md: 0.56 uW with a steady
  decision).  In the CI run on 01bb967 div16 draws 6.02 uW, against 6.01 uW for the present
  cell in its block bench at tt (docs/div16.md, Figures); bbpd's 0.76 uW has no block figure
  of the present version to compare with (docs/bbpd.md, Not done).
- The power the reference source gives refbuf's input (0.01 uW) is the clock distribution's
  and is not counted.

## What is not in these figures

- In the analog deck the logic's outputs are frozen: its outputs' switching into the DCO's
  loads (the codes, dsm dithering in the locked loop) is in neither part; the logic's power
  counts its output pins' 2 fF loads of the SDC.  The codes are frozen and dsm is 0, so the
  fine loads don't switch.
  A dithered unit changes the ring's load by 0.1 fF of several fF a node.
- The bbpd's decision toggles about every cycle in the locked loop; here fb drifts slowly
  against the reference and the decision mostly holds: docs/bbpd.md measures 0.22 uW more
  when it toggles every cycle.
- Other ratios: the fabric clock is at ratio 3 (its fastest, 1.33 GHz), as the row says; at
  slower ratios syncdiv and the clk_fab outbuf switch less.
- Other corners and mismatch: not run (the rows are at typical only).  Doubled wire loads:
  not run on the present design; once on the previous DCO and div16, in the 2x sign-off run
  of 2026-12-20 (analog 0.3947 mW, against 0.3634 mW at 1x in the CI run on 5116867;
  docs/wire_loads.md).
- The frequency at the lock codes: in the run of 2026-12-19 the power deck's DCO ran 0.33 %
  above the 4.0 GHz that find_codes' own deck gave for the same codes (4.0128 against 3.9995
  GHz); power follows frequency about linearly, so that moved the analog sum by about 0.3 %.
  In the run of 2026-12-21 06:17 (Table) it ran at 4.0005 GHz against find_lock_code's 4.0004
  GHz; the CI run on 01bb967's bench notes (codes and frequency) are not recorded here.
