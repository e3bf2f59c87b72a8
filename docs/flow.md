# The logic's flow: asrota_ctrl through OpenROAD-flow-scripts on asap7

Bench `flow` (`python3 benches/flow.py`, `make flow`), rows `route_clean`, `setup_slow`,
`hold_slow`, `setup_fast`, `hold_fast`, `flow_derate` and `logic_area` of the specification's
limits.  The power bench runs the same flow itself, through global routing only
(`flow/run_flow.py --through grt`, below), for its `logic_mw` (docs/power.md).

## What the flow does

`flow/run_flow.py --out DIR` (DIR outside the repository or under build/, emptied first):

1. The kit's stock OpenROAD-flow-scripts flow, unchanged in `$FLOW_HOME`:
   `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=DIR/orfs NUM_CORES=2`, from the
   RTL (rtl/*.sv, read by Yosys's slang front end) to the routed, filled design (6_final.odb,
   6_final.v, 6_final.spef from OpenRCX with the platform's rules).  Log: DIR/orfs.log and the
   flow's own logs under DIR/orfs/logs.
2. A timing session for each library corner, one corner loaded at a time (flow/sta.tcl):
   the corner's Liberty (the platform's WC list for `slow`: SS, 0.63 V, 100 C; its BC list for
   `fast`: FF, 0.77 V, 25 C; RVT and LVT), 6_final.odb, 6_final.spef, the SDC with the clock
   tree built (clocks propagated), `set_timing_derate -early 0.95` and `-late 1.05` on cells
   and on nets, with clk_ref's worst register-to-register setup path reported before and after
   the derate (the derate probe, "Constraints" below); `check_setup`, `report_worst_slack -max`
   and `-min` and the worst paths; the
   placed cell area of the routed design (every instance but fill, decap and tap cells).
   Reports DIR/sta_slow.rpt and DIR/sta_fast.rpt.
3. The activity of a locked run (flow/activity.py): a lock case of the logic bench closed in
   Python, the logic bench's plant (the model's DCO, divider and detector at the typical
   block table, tests/cases/blocks_tt_0p70_25c.json, with its noise, seed 1, reference phase
   1.3 ns, BAND preset 64, then CTRL.enable) around the logic's Python twin
   (model/logic_twin.py), the case starting three idle reference cycles (no write, no
   decision, no fb edge) after rst_n's release, so that with the reset synchroniser the case's
   first write comes at the fourth falling edge after the release, two after the logic
   leaves its reset (the idle edges leave the logic in its reset state without it, checked
   on the twin); its events (up at each rising reference edge, the register writes,
   fb's rising edges at the plant's times, high for n_div / 2 DCO periods) replayed by
   flow/tb_activity.v under Icarus into the routed netlist 6_final.v, with the platform's cell
   models (and run-time copies of them named for the LVT cells, in DIR/activity) and
   flow/sim_cells.v for the register cell (the platform's model takes its clock through the
   delayed nets of a specify block, which Icarus leaves undriven) and for the clock gate
   (ICGx1: a latch open while CLK is low, GCLK = CLK & latch, no delay).  The netlist's outputs at
   every falling edge of the 1500 cycles must equal the twin's, else the step fails.  The VCD
   spans cycles 500 to 1500 (4 us, whole reference cycles), all locked (lock at cycle 252 in
   the flow runs below, on the table as written).  Since d4befa6 the table is loaded with the
   DCO anchored at its recorded lock code (the logic bench's loader, docs/logic.md): the
   twin's run alone then locks at cycle 317 in band 53 and holds `locked` through the window
   (2026-12-22, flow/activity.py twin_run; the flow and its power were not run again).
   The simulation has no delays (1 ps clock-to-output in the register model): the activity is
   each pin's functional toggles, without glitches.
4. The power (flow/power.tcl): the typical library (the platform's TC list: TT, 0.70 V;
   RVT and LVT), 6_final.odb and its parasitics, the SDC (clk_ref and fb at 250 MHz),
   `read_vcd -scope tb_activity/dut`, `report_activity_annotation`, `report_power`.  Report
   DIR/power.rpt.

benches/asrota_bench/flow_measure.py reads the reports (tests/test_flow_measure.py): the
route's violations from the detailed route's DRC report (ORFS's 5_route_drc.rpt: one
`violation type:` entry each; an empty report is a clean route, a missing one fails), which
must agree with the router's last count in its log; each session's slack, checked to name its
corner and to load that corner's Liberty alone; the derate as the timing engine applied it
(the probe, "Constraints" below), the least of late and early, cells and nets, of both; the
power's total and groups, checked to add up, with the share of pins annotated from the VCD.

## Settings (flow/config.mk) and why

| setting | value | why |
|---|---|---|
| PLATFORM | asap7 | the kit |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNER | WC | synthesis at the slow library; the platform's default is the fast one |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES) | the repair sees both corners (setup at slow, hold at fast) |
| ASAP7_USE_VT | RVT LVT | RVT cells alone missed setup at slow on the detector's path (attempts 1 and 2); the repair swaps LVT cells onto it |
| HOLD_SLACK_MARGIN | 25 (ps) | above the timing session's derate on the clock tree (early 0.95 against late 1.05: at most 10 % of the tree's 137 ps at slow, less where the paths share buffers) |
| SETUP_SLACK_MARGIN | 50 (ps) | room for the derate on the up-to-fine path |
| TNS_END_PERCENT | 100 | repair every endpoint |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC read again with the tree built (`::clock_tree_built`, propagated clocks), then repair_timing_helper and detailed_placement, as the sign-off's closing notes give for port budgets; first the clock network as built is printed (`asrota_post_cts` lines) and the root inverter's dont-touch mark cleared |
| PRE_CTS_TCL | flow/pre_cts.tcl | the one root clock inverter marked dont-touch before the stock CTS step's `repair_clock_inverters`, which clones every clock inverter next to each register it drives ("Clock power" below); it fails unless clk_ref's network holds exactly one inverter |
| CTS_ARGS | -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list BUFx4_ASAP7_75t_R | the stock arguments, with the tree of BUFx4 only and no dummy loads: the stock step took BUFx16f leaf buffers and 27 dummy-load inverters ("Clock power") |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN | 40, 1, 1 | 3020 cells after synthesis (374 um2): a small square core with room for the repair's buffers and the tree |
| PLACE_DENSITY | 0.60 | |
| OR_SEED | 7 | one fixed seed for every placer and router step |
| NUM_CORES | 2 | the machine's share |

## Constraints (flow/asrota_ctrl.sdc) and why

- `clk_ref`: 4000 ps (250 MHz), rising at 0, source latency 0.  Every register of the RTL
  takes the falling edge (negedge clk_ref); the rising edge is the detector's decision
  instant.  In the netlist the falling edge is the rising edge of one root inverter's output
  (the kit's flop with an asynchronous reset takes the rising edge), through the tree and,
  for the gated flops, through one of three integrated clock gates (ICGx1); the timing
  propagates the clock through the inverter and through each gate's CLK to GCLK arc, and
  checks each gate's enable with the cell's own setup and hold arcs on ENA against CLK's
  rising edge (the Liberty's `clock_gating_integrated_cell`), so the SDC has no clock-gating
  check or generated clock of its own ("Clock power").
- Where the reference is: refbuf's output node `ref` drives the detector's ref pin and the
  logic's clk_ref port as one node (benches/loop.py: one net with its 2x wire load and the
  logic's 0.5 fF pin lumped on it, no resistance between the two pins; the detector's
  characterisation, benches/blocks/bbpd_char.py and the model bench's detector deck, drives
  it the same way).  So the port's edge is the detector's: refbuf's output to the detector
  minus to the port is 0 ps (`ref_skew_det` in the SDC, added to up's input delay, where a
  drawn wire between them would go).
- The clock tree is credited.  The detector launches `up` from the port's rising edge; the
  flops capture it at the port's falling edge plus the tree's latency (about 137 ps at the
  slow library in the CI run on b4c6185), which is inside this block and which the timing
  propagates (`::clock_tree_built`, below), at the early derate.  Both ends hang on the one
  node, so the tree is real time for this path, not a credit taken from an ideal clock.  On
  the CI run's routed design (b4c6185's, re-timed with this SDC at the slow library, 5 %
  derate, 2026-12-22, by hand) the path from `up` has 226 ps of setup slack to
  u_dsm.fine[18]; without the tree's 141 ps (early) it would have about 85 ps.
- `up`, against clk_ref's rising edge: max 180 ps = the detector's slowest clock-to-up,
  148 ps (docs/bbpd.md, "This version": ref at vdd/2 at the detector's pins to up at vdd/2,
  probes 0.1 ps from the flip, ss_0p665_100c, the specification's lowest supply, 0.7 V - 5 %;
  schematic, up loaded by the logic's pin and its wire), plus 32 ps for decisions closer to
  the flip (at the closest bisection points, within 9 fs at ss, the StrongARM's outputs split
  32 ps later than at the 0.1 ps probes: 129 against 97 ps), plus the wire (0 ps beyond the
  measurement: its capacitance is in the measured load; the routed wire from the port inward
  is extracted and timed), plus `ref_skew_det` (0 ps, above).  Min 0 ps: under the fastest
  clock-to-up (40.7 ps at ff) and half a period from any capturing edge.  The registers take
  `up` at the falling edge through the PI filter and the delta-sigma: 2000 ps plus the tree
  for the detector and this path together.  Until 2026-12-22 the SDC had 300 ps (twice 148
  ps, a share for refbuf and the wire) with no statement of where the detector's edge lies.
- The fb Gray count into clk_ref (rtl/fb_count.sv, g_fb[2:0] into the two synchroniser
  flops): `set_max_delay -ignore_clock_latency 1000` and `set_min_delay -ignore_clock_latency 0`
  from clock fb to clock clk_ref, in place of `set_clock_groups -asynchronous`, which left the
  crossing untimed.  A Gray code changes one bit an fb edge; that holds at the synchroniser
  only while the bits' skew there stays well under one fb period (3.6 ns at 275 MHz, the
  DCO's 4.4 GHz over 16).  Each bit's path from its flop's clock pin to the synchroniser's D,
  clock latencies left out, under 1000 ps (a quarter of the 4 ns period) bounds the skew to
  1000 ps plus the spread of fb's two-level tree at the three flops (a few ps).  OpenSTA has
  no `-datapath_only` (its `set_max_delay` takes `-ignore_clock_latency`, the same bound:
  `help set_max_delay` of the installed OpenROAD; the search of OpenROAD's and OpenSTA's
  issues and documentation found no `-datapath_only`).  The minimum replaces the edge relation
  that the two waveforms would imply (none holds between unrelated clocks) and checks the
  synchroniser's hold time against the path.  On the CI run's design re-timed as above: max
  path 138 ps (830 ps of slack at slow), min 104 ps (85 ps of slack).
- clk_ref to fb: false path.  Only the reset reaches fb's domain (the Gray counter's clear);
  its release is not timed against fb, since div_rstb is low while the reset is asserted and
  until the sequencer releases div16, so fb does not toggle when the clear is released.
- Register port `reg_addr`, `reg_wdata`, `reg_we`, against clk_ref's rising edge: max 500
  ps (an eighth of the period: a host's registers on the reference's rising edge, a
  clock-to-output and a wire), min 0 ps.  Driving cell BUFx2_ASAP7_75t_R on every input
  (for `up` its few ps come on top of the measured clock-to-up).
- `rst_n`: with the reset synchroniser (two flops `rst_meta`, `rst_sync_n` on the falling
  edge, cleared by rst_n, D = 1; every other flop cleared by rst_sync_n), rst_n reaches the
  synchroniser's two clear pins alone: its assertion clears them at any time, asynchronous
  to clk_ref, and its release is re-timed by them (the first may go metastable, the second
  takes it a cycle later), so the SDC sets `set_false_path -from [get_ports rst_n]`; the
  release into every other flop is then an ordinary clk_ref path from rst_sync_n, launched
  at a falling edge and timed as recovery and removal at the next.  Without it (the RTL as
  it stands, rst_n on every flop's clear), rst_n's release is timed from the port like the
  register port (500 ps, recovery and removal).  The SDC tells the two apart from the
  netlist, not from names (synthesis renames flops: two of fb_count's three g_fb flops are
  `_6270_` and `_6271_` in the CI run's netlist): the clear and set pins rst_n reaches through
  buffers and inverters; exactly two flops and no other load is the synchroniser, anything
  else keeps the release timed, so a netlist the test misreads is over-constrained, never
  left untimed.  It prints which it found (`asrota_sdc rst_n ...` in the flow's logs and the
  timing reports).  The run on 1a509a6, before the synchroniser was in the RTL, took the
  timed branch (333 flops); the run on f1fc6cf, with it, took the synchroniser branch
  (Figures).
- Outputs, against clk_ref's rising edge: max 1000 ps, min 0 ps, 2 fF each.  They are launched
  at the falling edge (2000 ps) and must be at the DCO's loads, the divider and the flags'
  receivers within a quarter period, before 3000 ps: 1000 ps ahead of the next decision.
- With `::clock_tree_built` set (flow/post_cts.tcl and the timing sessions), the clocks are
  propagated.

The derate (row flow_derate) is read from what the timing engine applied, not from the Tcl
variable that sets it: flow/sta.tcl reports clk_ref's worst register-to-register setup path
(launch clock, data, capture clock) before the derate and again after it, from the same start
to the same end, every pin with its delay (`-fields input_pin -digits 6`); flow_measure's
derate_probe takes each arc's delay after over before, late (launch clock and data) and early
(capture clock), cells (two pins of one instance) and wires (pins of two) apart.  The report's
times are single precision (about 0.0005 ps near 6000 ps), so arcs under 1 ps are left out,
each group's figure is the median of its arcs, every arc must agree with it within its own
reading (0.002 ps over its delay) plus 0.05 %, and the figure is given to 0.1 %; the least of
the four groups and of both sessions is the row's figure, and it must agree with the
session's own lines within 0.1 % (a derate declared and not applied fails).  A cell's late
delay over its early one (clkbuf_0_clk_ref: 36.42 against 32.46 ps at slow in the CI run on
b4c6185) is not the derate: the same arc has different delays on the two sides before any
derate (34.69 and 34.17 ps there, from its input's early and late slews), so that ratio,
1.122, would read 5.8 %.

## Clock power

The logic runs at 250 MHz, and most of its power was its clock: in the flow bench's run on
f1fc6cf (Figures, earlier runs) the clock tree drew 0.1314 mW and the flops (almost all of it
their clock pins' internal power) 0.1148 mW of the logic's 0.26674 mW.  Three changes, since
commit 962ca9e:

1. One clock inverter at the root.  Every flop of the RTL takes clk_ref's falling edge with
   an asynchronous reset; the kit's flop with an asynchronous reset (DFFASRHQNx1) takes the
   rising edge only (its falling-edge flops, DFFLQN*, have no reset), so synthesis puts an
   inverter in front of the flops: one, shared (the synthesised netlist of 962ca9e: one
   INVx1 from clk_ref to the ungated flops and the three clock gates).  The stock CTS step
   then ran `repair_clock_inverters`, which clones each clock inverter next to every register
   it drives: the 297 INVx1 of the runs before.  flow/pre_cts.tcl (PRE_CTS_TCL) marks the
   root inverter dont-touch, which that step skips; the tree is built from its output.  The
   RTL's modules keep `negedge clk` on their ungated flops (their own benches in
   tests/test_rtl.py and tests/test_register_table.py drive `clk` and expect the falling
   edge): the inversion is the one cell of the netlist.  flow/clock_net.tcl walks each
   clock's network from its port (through buffers, inverters and gates, by cell, not by net
   name) and prints the count before the tree, after it and in each timing session
   (`asrota_pre_cts`, `asrota_post_cts`, `asrota_clock` lines).
2. Clock gates on the registers that hold still while the loop is locked: the kit's
   integrated clock gate ICGx1_ASAP7_75t_R (asap7sc7p5t SEQ library,
   `clock_gating_integrated_cell : latch_posedge_precontrol`: a latch open while CLK is low
   takes ENA | SE, GCLK = CLK & latch; SE tied to 0), instantiated by the module `clk_gate`
   for synthesis (`ifdef SYNTHESIS`, which the flow's slang front end defines) and modelled
   as a latch and an AND for Icarus and Verilator.  The module sits at the end of
   rtl/regs.sv, not in a file of its own: every compile of the RTL (the tests, the cosim and
   logic benches, the flow) lists the eight files of rtl/ by name, and one of them compiles
   regs.sv alone.  Each gate's clock is clk inverted (so its rising edge is the falling
   edge), and each enable is the condition under which a flop of its block can change at
   that edge:

   | gate | flops | enable | in lock |
   |---|---:|---|---|
   | u_regs.u_cg_cfg | 118: the configuration registers (CTRL's enable, open_loop, preset, restart; RATIO, GAIN, LOCKWIN, BAND, FINE, GAINACQ, SCHED, SEARCH, LOCKCLAIM) | `reg_we \|\| restart` (a write, or restart's pulse to clear) | off |
   | u_regs.u_cg_fc | 12: fc, fc_req, fc_pend, fc_hold | `rstb_d ? (fc_pend \|\| fc_hold != 0 \|\| ratio_d != fc) : (fc_req \|\| fc_pend \|\| fc_hold != FC_HOLD)` | off |
   | u_bs.u_cg_bs | 47: the band search's state | `start \|\| corr \|\| adv \|\| pin \|\| (abort && (a flop away from 0 \|\| (clr_ovf && ovf)))` | off |

   155 flops stay on the ungated clock (pi_filter, dsm, lock_detect, the sequencer, fb_count's
   synchroniser, the reset synchroniser: they move every cycle in lock, or are the
   sequencer's), and fb_count's three Gray-counter flops on fb.  The enables are a little
   wider than "a flop changes" (a start, a step, a pin open the gate even where every flop
   would keep its value), never narrower: tests/test_clock_gating.py runs two copies of
   asrota_ctrl under Icarus on one stimulus (seed 7, 6000 cycles: 347 random register writes
   at every address, runs of `up` random, all 1, all 0, alternating and slow, fb mostly one
   edge a cycle, two resets), every gate held open in the first (the ungated design).  Each
   falling edge: in the ungated copy a gate's flops keep their values wherever its enable is
   0, and the gated copy's outputs and gated flops equal the ungated copy's.  On the RTL of
   962ca9e: the band search's gate off at 3038 edges and on at 2962 (flops changed at 2489),
   the configuration registers' off at 5628 and on at 372 (changed at 215), the fc
   handshake's off at 4320 and on at 1680 (changed at 1665); 0 flops changed under a closed
   gate, 0 differences between the copies; the search ran 2751 edges, the filter pinned at
   479, one band correction, 28 edges locked.  The gates, enables and flops are read from the
   RTL's text (every `clk_gate` instance, the always_ff block on its clock, the flops of that
   block's reset branch), so a flop added to a gated block is checked too.  Two faults, each
   an enable with one term left out in a copy of rtl/ (the band search's `adv`; the
   configuration registers' `restart`), are caught by both checks.  The twin
   (model/logic_twin.py) and tests/test_rtl.py, tests/test_logic_twin.py,
   tests/test_register_table.py and the cosim smoke deck pass unchanged; the activity run of
   each flow checks the routed netlist, with its gates, against the twin at every edge.
   Timing: each gate's enable is checked against its CLK's rising edge by the cell's own
   setup and hold arcs (the timing sessions' worst setup and hold cover them); the register
   port's writes reach cfg_en 500 ps after the rising edge, a half period before the gate's
   edge.
3. The clock tree of BUFx4 cells only, without dummy loads (CTS_ARGS: the stock arguments,
   `-buf_list BUFx4_ASAP7_75t_R` and `-dont_use_dummy_load`).  With the stock arguments the
   tree on the first design of 962ca9e had BUFx16f leaf buffers (16 of them for the 155
   ungated flops, about 3.4 uW each), BUFx8 and BUFx10 above them and 27 dummy-load inverters
   (INVx2 to INVx6, no output), for balancing: design runs of the CTS step alone in the
   flow bench's folder (2026-12-22 22:0x UTC, the placed design of the first bench run on
   962ca9e, which stopped in the post-CTS script, fixed in 2326fb4), each taken through
   flow/activity.py on its netlist (checked against the twin, 1500 cycles) and report_power
   at the typical library with placement-estimated parasitics (not the routed extraction):
   stock arguments 0.1556 mW (clock 0.0766, sequential 0.0583, combinational 0.0207 mW),
   BUFx4 without dummy loads 0.1092 mW (clock 0.0307, sequential 0.0578, combinational
   0.0207 mW).

The logic's power before and after, by report_power's groups (the typical library, asap7
TC: TT, 0.70 V, RVT and LVT; clk_ref and fb at 250 MHz; the routed design's extracted
parasitics; the activity of the routed netlist's locked window, every pin annotated):

| group | before: the flow bench on f1fc6cf (mW) | after: the flow bench on 2326fb4 (mW) |
|---|---:|---:|
| clock tree | 0.1314 | 0.0294 (internal 0.0123, switching 0.0171) |
| sequential | 0.1148 | 0.0578 (internal 0.0551) |
| combinational | 0.0205 | 0.0204 |
| leakage (in the groups above) | not in that run's notes (0.82 uW in the power bench's run of 2026-12-21 on 03af56b, docs/power.md) | 0.00088 |
| logic (`logic_mw`) | 0.26674 | 0.107649 |

Before: `signoff sim signoff/asrota.toml flow` on f1fc6cf, 2026-12-22 16:07 to 16:28 UTC
(Figures).  After: `signoff sim signoff/asrota.toml flow` on 2326fb4, 2026-12-22 22:09:10
to 22:48:59 UTC (Figures).  In the locked window the three gated clocks do not toggle (one
value change each from the window's first dump, in the VCD of the CTS-stage design run
above; the gated flops hold), so of the 335 flops 158 are clocked every cycle (155 on clk_ref,
3 on fb), and the tree's 49 buffers of clk_ref drive them and the three gates.

Inverters on the clock: the routed netlist of the run on 2326fb4 (6_final.v) has one
inverter on clk_ref's network, INVx1 `_5764_` (clk_ref to the tree: `asrota_clock clk_ref
inverters 1 buffers 49 gates 3 sinks 332 other 0` in both timing sessions), and none on fb's
(`inverters 0 buffers 3 sinks 3`); three ICGx1_ASAP7_75t_R (u_bs.u_cg_bs, u_regs.u_cg_cfg,
u_regs.u_cg_fc).  The runs before had 297 INVx1, one at each flop on clk_ref.

The CI run on f56649a (2026-12-22 23:48 to 2026-12-23 01:16 UTC; the tree with standby's RTL
merged: a 4-bit state, the wake's watch counter and flags, CTRL.standby and SCHED.wake_trk in
the gated configuration block; source flow, routed extraction, 12934 of 12934 pins annotated):
logic_mw 0.115198 (sequential 0.0620, combinational 0.0223, clock 0.0309 mW), at or below the
0.12 mW target (the bench's note: met); 3846 cells, 451.426 um2; setup_slow +0.11461, hold_slow
+0.046505, setup_fast +0.63226, hold_fast +0.021514 ns, no route violation, derate 5 %; the
clock network `asrota_clock clk_ref inverters 1 buffers 49 gates 3 sinks 349 other 0` in both
timing sessions; 42.8 CPU minutes, 29.6 min wall.  The power bench's flow through global
routing in that run: logic_mw 0.120039 (the global routes' estimate).

## Figures

Run: `signoff sim signoff/asrota.toml flow` (no corners), 2026-12-22 22:09:10 to 22:48:59
UTC, on the tree of commit 2326fb4 (the clock gates, the root inverter kept whole, the BUFx4
tree; "Clock power"), source flow (the routed design; the power with the activity of the
routed netlist's simulation).  Every row of the bench met.  Report folder
build/signoff/asrota-w1.sim.flow/spec/flow/tt_0p70_25c (not committed).

| row | figure | value | limit | the run on f1fc6cf (before the clock changes) |
|---|---|---:|---|---:|
| route_clean | flow.route_violations | 0 | at most 0 | 0 |
| setup_slow | flow.setup_slack_ss_ns (ns) | 0.122807 | at least 0 | 0.069331 |
| hold_slow | flow.hold_slack_ss_ns (ns) | 0.054537 | at least 0 | 0.059422 |
| setup_fast | flow.setup_slack_ff_ns (ns) | 0.592451 | at least 0 | 0.643532 |
| hold_fast | flow.hold_slack_ff_ns (ns) | 0.024923 | at least 0 | 0.027008 |
| flow_derate | flow.derate_pct (%) | 5 (from the probe) | at least 5 | 5 |
| logic_area | flow.cell_area_um2 (um2) | 430.11 | printed | 446.527 |
| (no row) | flow.logic_mw (mW), typical library, 250 MHz | 0.107649 | (the target 0.12) | 0.26674 |

Notes the bench printed: 3678 cells placed (3935 before); the logic's power by group:
sequential 0.0578, combinational 0.0204, clock 0.0294 mW; 12271 of 12271 pins annotated; the
activity run matched the twin on all 1500 cycles (lock at cycle 173, window 500 + 1000);
cost 65.1 CPU minutes (the flow's children) and 39.8 min wall, on two cores, with the
machine's load average at 36 to 45 (the detailed route the longest step).  The SDC took
rst_n's synchroniser branch.  The worst setup at slow is the derate probe's register path
(u_lock.gstage[0] to u_dsm.fine[17]: 312.0 ps before the derate, 122.8 ps after it); the
margins were not read path by path beyond that.  The clock tree is later than before (BUFx4
levels in place of BUFx16f), which the `up` path's capture is credited with ("Constraints").

Earlier run, before the clock changes:

Run: `signoff sim signoff/asrota.toml flow` (no corners), 2026-12-22 15:36:33 to 16:00:52
UTC, on the tree of commit 1a509a6 (these constraints, the derate probe and the activity run's
idle cycles; the RTL of b4c6185; the commits after it changed tests, docs and comments only),
source flow (the routed design; the power with the activity of the routed netlist's
simulation).  Every row of the bench met.  Report folder
build/signoff/asrota-w1.sim.flow/spec/flow/tt_0p70_25c (not committed).

| row | figure | value | limit | the CI run on b4c6185 (the SDC before) |
|---|---|---:|---|---:|
| route_clean | flow.route_violations | 0 | at most 0 | 0 |
| setup_slow | flow.setup_slack_ss_ns (ns) | 0.103514 | at least 0 | 0.0761 |
| hold_slow | flow.hold_slack_ss_ns (ns) | 0.058929 | at least 0 | 0.0593 |
| setup_fast | flow.setup_slack_ff_ns (ns) | 0.717996 | at least 0 | 0.7134 |
| hold_fast | flow.hold_slack_ff_ns (ns) | 0.026959 | at least 0 | 0.0273 |
| flow_derate | flow.derate_pct (%) | 5 (read from the probe: late and early, cells and nets, 5.0 at both libraries) | at least 5 | 5 (the Tcl variable) |
| logic_area | flow.cell_area_um2 (um2) | 443.363 | printed | 442.226 |
| (no row) | flow.logic_mw (mW), typical library, 250 MHz | 0.273873 | (the power bench's is the global routes' estimate, below) | 0.267075 |

Notes the bench printed: 3898 cells placed; the logic's power by group: sequential 0.1143,
combinational 0.0192, clock tree 0.1404 mW (the CI run's: 0.1142, 0.0194, 0.1335: the clock
tree of this run's netlist draws 7 uW more for the same cells placed; not looked into);
12630 of 12630 pins annotated from the VCD (100.0 %); the activity run matched the twin on
all 1500 cycles (lock at cycle 173, window 500 + 1000); cost 38.9 CPU minutes (the flow's
children's rusage) and 24.3 min wall, on two cores, beside other design runs.  The
router's last counts were 1, 1 and 0.  The SDC took rst_n's timed branch (333 flops on its
clear and set pins: the RTL has no synchroniser yet).

With the reset synchroniser: `signoff sim signoff/asrota.toml flow` on the merged tree of
f1fc6cf (the RTL with rst_meta and rst_sync_n, the fc hold and STATUS.fc_busy; these
constraints), 2026-12-22 16:07 to 16:28 UTC, source flow.  Every row met: route_clean 0,
setup_slow +0.069331 ns, hold_slow +0.059422 ns, setup_fast +0.643532 ns, hold_fast
+0.027008 ns, flow_derate 5 % (from the probe), logic_area 446.527 um2 (3935 cells), logic
0.26674 mW (sequential 0.1148, combinational 0.0205, clock tree 0.1314 mW); 33.1 CPU minutes,
21.1 min wall.  The SDC took rst_n's synchroniser branch: `asrota_sdc rst_n synchroniser
rst_meta$_DFF_NN0_ rst_sync_n$_DFF_NN0_` in each of its seven timing sessions' logs, so rst_n
is false from the port and the release from rst_sync_n is timed as recovery and removal.  The
margins below are the run on 1a509a6's; this run's were not read path by path.  The flow bench
of the CI run on 90ca9bf (2026-12-22 17:59 to 19:26 UTC) gave the same figures to the printed
digit (setup_slow +0.069331 ns, hold_slow +0.059422, setup_fast +0.643532, hold_fast
+0.027008, 446.527 um2).

Where the margins are:
- setup at slow, 104 ps: from `up` (180 ps input delay) to u_dsm.fine[6], 2030 ps of arrival
  against 2134 ps required, the capture flop's clock at 2140.8 ps (the tree's 140.8 ps, early,
  counted, as "Constraints" gives).  Without the tree the path would miss by about 37 ps: the
  credit is what meets it, and its reason is the one node refbuf drives.  The repair in this
  run worked to the new 180 ps (its margin 50 ps), so the path has less slack than the 226 ps
  the CI run's design had with the same SDC.  The worst register-to-register setup path at
  slow (the derate probe's: u_lock.gstage[1] to u_dsm.fine[6]) has 302 ps before the derate.
- hold at fast, 27 ps, and at slow, 59 ps, both on fb_count's synchroniser (u_fb.s1[0] to
  u_fb.s2[0]; HOLD_SLACK_MARGIN = 25 ps in the repair).
- the Gray crossing: max 137.8 ps at slow against 1000 ps (830 ps of slack; 923 ps at fast),
  min 83 ps of slack at slow and 38 ps at fast (the synchroniser's hold time against the
  path).
- rst_n's release (recovery, max): 1144 ps of slack at slow, 1328 ps at fast.
- the worst setup at fast is a register-port read (u_regs.sw[4] to reg_rdata[4]), 718 ps.
- fb's domain (the three Gray-counter flops) has 3.78 ns of setup slack at slow.

Earlier runs: the run of 2026-12-21 05:56 to 06:17 UTC on 03af56b and the sign-off run on
01bb967 (setup / hold 0.0592 / 0.0594 ns at slow, 0.7153 / 0.0269 ns at fast, 411.99 um2,
3661 cells, 0.2419 mW) and the CI run on b4c6185 (the table's last column) had the SDC before
this one: up at 300 ps, the fb crossing in clock groups, the derate read from the variable.

## Attempts

1. Input delays of a quarter period (1000 ps) on `up` and the register port, RVT cells only
   (design run of 2026-12-21 05:24 UTC in build/flowtry, stopped after the floorplan): the
   floorplan's repair left -1174 ps of setup slack at slow on 176 endpoints, all on the path
   from `up` to the fine-code registers (docs/failures/flow-detector-path-setup.md).
2. `up` at 300 ps and the register port at 500 ps (the reasons above), and
   ABC_CLOCK_PERIOD_IN_PS = 1500: the synthesised netlist was the same (3020 cells,
   374.108 um2; the setting was dropped) and missed by 530.6 ps at slow (OpenSTA on
   1_2_yosys.v, no wires); with RVT cells alone the floorplan's repair left -474 ps (design run
   of 05:29 UTC, stopped at placement).
3. ASAP7_USE_VT = RVT LVT (design run of 2026-12-21 05:29 to 05:56 UTC in build/flowlvt, on
   one core, the flow of commit 964fe57 with that setting on the make command line; the
   timing, activity and power steps run on it by hand with flow/run_flow.py's own functions):
   the floorplan's repair met setup with its margin (+52.3 ps), the repair after the tree found
   no setup or hold violation, the router ended with 0 violations (604, 43, 32, 0 over its
   iterations); setup / hold slack 0.0592 / 0.0594 ns at slow and 0.7153 / 0.0269 ns at fast
   with the 5 % derate; 3661 cells, 411.987 um2 (376 of them LVT); logic 0.2419 mW at typical,
   every pin annotated.  Its cost: 26.3 CPU minutes and 27.3 min wall for the ORFS part on one
   thread (detailed route 17.3 of them), beside another flow run for its first 4 minutes; the
   timing sessions 8 s each, the activity run 3 s, the power session 11 s.

The power bench's own flow run (docs/power.md, 2026-12-21 06:26 to 06:46 UTC) gave the same
timing reports, line for line, and the same power report.

## The power bench's flow: through global routing

Since 2026-12-21 the power bench runs `flow/run_flow.py --through grt`: ORFS's `grt` target
(synthesis, floorplan, placement, the clock tree, global route and its repair; the same
configuration, seed and steps as the whole flow up to there), the globally routed netlist
(5_1_grt.odb written by flow/grt_netlist.tcl without its tap cells), the same activity run on
it, and flow/power.tcl with the parasitics estimated from the global routes
(`estimate_parasitics -global_routing` with the platform's layer RC) in place of the routed
design's extraction.  No timing session runs there: slack and violations are this bench's.
The report names its parasitics (`asrota_power parasitics global_routing` or `extracted`);
flow_measure.read_run (this bench) fails on an estimated report and read_power_run (the power
bench) on an extracted one.

Why: the detailed route, fill and extraction are about two thirds of the flow's CPU time
(19.4 of ORFS's 29.6 CPU minutes were the detailed route in the sign-off run of .ci/run on
44ffad0), and CI is CPU-bound on this machine (docs/failures/ci-over-time.md).  The run
through global routing, `python3 flow/run_flow.py --out build/grt_try --through grt` on
8bf03a3's tree with these scripts, 2026-12-21 18:22 to 18:32 UTC beside the whole doubled-wire sign-off:
9.65 CPU minutes (user 9.24, sys 0.41) and 9.8 min wall, ORFS's part 569 s; the same
netlist as the routed run's (15571 lines, the same cells; the detailed route moves no cell);
logic 0.253212 mW (clock 0.1294, sequential 0.1026, combinational 0.0212 mW), every pin of
11756 annotated.  The routed design's extraction gave 0.242107 mW for the same netlist and
the same activity (the flow bench in the sign-off run on 44ffad0, whose 5_1_grt.odb gave
0.253212 mW too when flow/power.tcl was run on it by hand, 2026-12-21 18:21 UTC): the estimate lies
4.6 % above the extraction, all of it in the clock nets' switching power (71.3 against 61.6
uW), so the power bench's total is the higher of the two.

## What was not run

- Since the clock changes (2326fb4) the power bench's flow through global routing
  (`--through grt`) was not run: its `logic_mw` on this tree is not measured here.  The
  clock gates' own enable checks (the ICG's setup and hold on ENA) are within the sessions'
  worst setup and hold slack but were not listed gate by gate.  No gating of the flops that
  a standby state would hold (dsm, pi_filter, lock_detect) is in the RTL yet.
- The sign-off does not time this block itself (the configuration's kind is `cells`): the
  timing sessions above are the project's own, with the derate the specification asks for.
- No DRC deck beyond the router's own check (none for asap7 on this machine), no LVS, no
  antenna check beyond the flow's (its reports are empty).
- The activity has no glitches (a zero-delay simulation); the power is at the typical library
  with the one set of parasitics the platform has.
- The reset's release is timed into the clk_ref domain only: fb_count's Gray counter (clock
  fb) is cleared by rst_n too (by rst_sync_n once the synchroniser is in), and its release is
  not timed (false path from clk_ref to fb); while rst_n is low div_rstb is low and holds
  div16, so fb does not toggle when the reset is released.
- The reference's duty cycle at the port is taken as the source's (high 2000 ps): refbuf's
  rise and fall delays, which move the falling edge against the rising one, are not
  measured, and no jitter of the reference is budgeted.
- The detector's decisions closer to the flip than the runs' bisection (9 fs at ss) resolve
  later still (metastability); the input delay bounds them at the closest points measured.
