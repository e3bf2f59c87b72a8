# Asrota architecture: the contract between blocks

This page fixes what every block file, bench and the logic agree on. Figures here are design
targets; the measured ones are in the datasheet, each with the run that made it.

## Frequency plan and loop
- Reference 250 MHz, DCO 4.0 GHz, feedback by 16 (div16 from phase-bus node `q0`).
- Bang-bang loop: the StrongARM detector `bbpd` samples `fb` (against `fbb`) on the rising edge
  of `ref`; its SR latch holds `up` = 1 when `fb` was still low (late), i.e. the DCO must speed up.
- The logic `asrota_ctrl` is clocked on the falling edge of the reference (its flops are
  `negedge clk_ref`, with `clk_ref` = `ref`): it takes the detector's decision half a reference
  cycle after the detector made it, which halves the loop latency.
- Tuning word: proportional-integral filter on the decision, fine word in fine LSBs with 8
  fraction bits; a first-order delta-sigma modulator of the word in half units (rtl/dsm.sv)
  gives a level L = 2 x word dithered to whole half units, split as the thermometer
  `fine[31:0]` = L >> 1 and the dithered half unit `dsm` = L & 1.
- Fine step: 3.10 / 4.90 / 2.04 MHz a fine unit at the lock band at tt / ss / ff (the DCO
  bench's kfine_unit_mhz in the CI run on 01bb967, schematic), about 0.19 / 0.31 / 0.13 ps of
  DCO period; the fine span 2.4 to 3.0 band steps at tt and ss 1x and 1.7 to 2.0 at tt and ff
  2x (DCO bench runs of 2026-12-20, docs/dco.md).  On the previous DCO cell: 0.17 / 0.27 /
  0.10 ps (2.8 / 4.1 / 1.7 MHz), a span of about two band steps.  The filter's gains are
  scheduled by band (kick and step times band + B0, docs/loop_gains.md) so that the kick's
  frequency step holds over the corners; acquisition gains until the first claim of lock,
  then halved at every second change of the detector's decision down to the tracking gains
  (one way), and the lock flag only at the tracking gains.  Register defaults:
  docs/register_map.md.  The transistor loop bench (benches/loop.py) makes two runs a corner:
  the step run writes GAINACQ equal to GAIN (the tracking gains from the first update),
  LOCKCLAIM 4 / 1 and LOCKWIN 10 / 2; the run from the resets writes BAND and CTRL alone
  (docs/loop.md, "What the run does").

## Widths
- `NB = 7`: coarse band on every ring node (128 bands): bits 0 to 3 binary, bits 4 to 6
  slightly under binary, so that every code step is a step down in frequency: 0.22 to 1.13
  plain band steps at every corner and both wire loads in the DCO bench runs of 2026-12-20
  (schematic; docs/dco.md, circuits/dco_stage.sp).
- `NF = 32`: fine thermometer units, one unit per node in turn: `fine[i]` loads ring node
  `p(i mod 8)`, as its unit number `i div 8` (0..3) on that node. A unit on one node moves the
  period about an eighth as much as the same unit on every node.
- `dsm`: the dithered unit, half a fine unit (circuits/dco_stage.sp), on node `p0`.
- Vectors are listed MSB first in every port list: `band6 ... band0`, `fine31 ... fine0`,
  `fc5 ... fc0`.

## Ring (dco_stage, dco_ring)
- Four pseudo-differential stages. Stage k: `outn = inv(inp)`, `outp = inv(inn)` (main
  inverters), plus two cross-coupled keeper inverters between `outp` and `outn`.
- Ring nodes: stage k's `outp` is `p(k)`, its `outn` is `p(k+4)`, k = 0..3. Stage k > 0 takes
  `inp = p(k-1)`, `inn = p(k+3)`; stage 0 takes `inp = p7`, `inn = p3` (the twist).
  Phases `p0..p7` are then spaced T/8 in order.
- `dco_stage` ports: `inp inn outp outn en band6 .. band0 fp3 fp2 fp1 fp0 fn3 fn2 fn1 fn0 dsm vdd vss`
  (`fp*` fine units on `outp`, `fn*` on `outn`, `dsm` unit on `outp`). In the ring, stage 0
  gets `en` and `dsm`; stages 1..3 get `en` = vdd and `dsm` = vss, so that all stages are the
  same cell.
- `dco_ring` ports: `en band6 .. band0 fine31 .. fine0 dsm p0 p1 p2 p3 p4 p5 p6 p7 vdd vss`.
- `en` low parks the ring in a defined differential state; rising `en` starts it.

## Phase bus (dco_core)
- `circuits/dco_core.sp` (a level above the leaves): the ring, eight equal `phbuf` from ring
  node `p(k)` to phase-bus node `q(k)`, the bus wire loads, and dummy loads on `q1..q7`
  equal to what `q0` drives besides the multiplexer (div16's clock input and the `clk_4g`
  outbuf's input), so that all eight buses carry the same load.
- Ports: `en band6 .. band0 fine31 .. fine0 dsm q0 q1 q2 q3 q4 q5 q6 q7 vdd vss`.

## Phase-switching divider (phdiv)
- Ports: `p0 p1 p2 p3 p4 p5 p6 p7 fc5 fc4 fc3 fc2 fc1 fc0 fc_req rstb clk_fab vdd vss` (its `p` inputs
  are the phase bus `q`).
- `fc` fields: `fc[5:4]` = Nsync/2 - 1 (Nsync 2, 4, 6, 8); `fc[3]` = N23 - 2; `fc[2:1]` = nsw
  (0..3, at most N23); `fc[0]` = nstep - 1.
- T_fab = T_dco * Nsync * (N23 - nsw * nstep / 8) (the cited dissertation, Section 5.1.2,
  Eq. 5.1). 33 distinct ratios from 3 to 24; the register map lists one `fc` for each.
  Ratio 3 is `fc = 0x05`, ratio 24 is `fc = 0x38`.
- Each phase switch moves the multiplexer to the phase `nstep` eighths earlier, which shortens
  one multiplexer period by `nstep/8` T.  The switch starts at the old phase's rising edge and
  is over before the new phase's next rising edge: the pull-down enables hand over while both
  phases are high and the pull-up enables while the mux node is high, not inside the window
  where both phases are low (docs/phdiv.md, How it works; a switch launched in that window was
  too slow at the slow corner, docs/failures/phdiv-switch-window.md).
- `fc` crosses from the reference clock as one word: the logic sets `fc`, toggles `fc_req` one
  reference cycle later and holds both for 8 reference cycles (32 ns); the divider synchronises
  `fc_req` through two static flip-flops on its own clock and loads all six bits of `fc` at
  once into static latches at its own safe state, the start of an output high phase (latency
  and figures: docs/phdiv.md).

## Logic and co-simulation
- `asrota_ctrl` ports: `clk_ref rst_n up fb en_dco div_rstb band[6:0] fine[31:0] dsm fc[5:0]
  fc_req locked lol ovf reg_addr[3:0] reg_wdata[15:0] reg_we reg_rdata[15:0]`.  `fb` is
  div16's feedback clock (about 250 MHz), for the logic's frequency check: the logic counts its
  rising edges in a 3-bit Gray counter on fb and synchronises the count into clk_ref's domain
  by two flops (docs/logic.md).
- In ngspice the logic runs under `d_cosim` (Verilator), with one input vector and one output
  vector, through a bench-only wrapper (benches/cosim/asrota_cosim.sv): inputs
  `[rst_n fb up clk_ref]` (MSB first), 52 outputs `en_dco div_rstb band6 .. band0 fine31 ..
  fine0 dsm fc5 .. fc0 fc_req locked lol ovf`, split over two Verilog ports of 26 bits; each
  output bit goes through a `dac_bridge` with real edges and a source resistance into the
  analog node, and each input (fb included) is read by an `adc_bridge` behind a stated pin load.
- Standby is a register field, not a port (CTRL.standby [4]; STATUS.state [7:4], gear [11],
  standby [12], fallback [13]; states HOLD = 8 and STANDBY = 9; WAKE_CLAIMS = 4; the register
  map's "Standby"): at its entry `div_rstb` falls with `en_dco` still high, `en_dco` falls two
  reference edges later (the divider held 8 ns with the ring running, so the phase divider
  takes its reset in clk_fab's low phase and clk_fab stops low); `band`, `fine`, `dsm` and `fc`
  hold through it; the wake raises `div_rstb` with the ring parked, `en_dco` one edge later,
  restarts the divider once with the ring running (as a preset start) and closes the loop at
  the stored codes, with no band search unless the wake fails to lock (a fallback to a band
  search).

## fc handshake (logic to phase divider)
`fc[5:0]` crosses from the reference's clock to the divider's as one synchronised load.  All
logic edges are falling `clk_ref` edges (T_ref = 4 ns):
- reset: `rst_n` (asynchronous, from the host) is asserted at once and released through the
  logic's reset synchroniser (two flops on the falling `clk_ref` edge, `rst_meta` and
  `rst_sync_n`): the two falling edges after `rst_n` rises are still in reset, a register
  write there is lost, and the third is the logic's first edge;
- after reset: `fc` = 0x05 (RATIO's reset, ratio 3), `fc_req` = 0;
- cycle n: a new RATIO value reaches `fc` (at the write's own edge when no handshake runs and
  the divider is not held, below);
- cycle n + 1: `fc_req` toggles, so `fc` has been steady for a whole 4 ns before the toggle;
- cycles n + 1 to n + 9: `fc` and `fc_req` hold for FC_HOLD = 8 reference cycles (32 ns) after
  the toggle; the earliest next change of `fc` is at n + 9;
- a RATIO write inside that time is kept in the register (it reads back at once) and taken to
  `fc` when the hold ends: the last value written always gets through, never a torn one.
- the divider's reset: at the edge where `div_rstb` falls (a start, each band-search trial, the
  band correction, a retry, a disable, a standby entry) `fc_req` is cleared to 0 and a handshake under way ends;
  `fc` holds while `div_rstb` is low and for FC_HOLD = 8 cycles after the edge r where it rises
  (its earliest change at r + 8, its toggle at r + 9); a RATIO write in that time (at r too) is
  kept and goes out by the handshake above when the hold ends.  STATUS.fc_busy reads 1 while a
  handshake, a hold or a divider reset is pending.
- The divider passes `fc_req` through two static flops on its own clock; an edge of the
  synchronised request (against a flop holding the last request taken) loads all six `fc`
  bits at once into static storage at the divider's own safe state, within FC_HOLD (32 ns) of
  the toggle at the slowest ratio (24: 6 ns output periods).  `rstb` low, once taken, clears
  the synchroniser and opens the code latches, which take `fc` at the pins; its release is
  asynchronous.  With `fc_req` 0 from the edge `rstb` falls and `fc` steady from then through
  FC_HOLD cycles after the release, the latches close on a steady code and no reload follows
  the release; a reset too short for the divider to take it leaves it running on its code,
  and the `fc_req` edge the logic's clear makes then reloads the same, steady `fc`.
- Benches that freeze `fc` tie `fc_req` to a static level through the same kind of source as
  `fc` (a real source resistance), and say so.

## Loads
- Every net carries a wire load to `vss`: `{wires*cwire*cscale}` on a local net (cwire is the
  corner's 0.15 fF), and a stated multiple on the ring's loop wires (2x), the phase bus (4x)
  and the clock outputs (8x), written `{K*wires*cwire*cscale}`. `wires` is the wire-load
  scale: defined once in every deck by the header code of benches/asrota_bench/spice.py from
  the bench's `--wires N` (signoff/asrota.toml: `[vars] wires`, 1; `-D wires=2` doubles every
  wire load, the variant asrota-w2). Pin loads (`Cpin_*`, `Cdum_fbb`), stated output loads
  (`Cl_*`) and the cells' own capacitors carry no `wires`. Each cell's header states, in a line
  `* Wire-loaded ports: ...` just before its `.subckt`, the ports whose net it loads (itself
  or through a cell it instantiates); a bench or parent loads every other port's net.
  tests/test_wire_loads.py checks all of this. Ideal capacitors take `cscale`, ideal
  resistors `rscale`.
- Transistors: `N` prefix, `l=20n` (or 40n where stated), `nfin=K`; junction areas are given
  per device: `adej = asej = K*1.458e-15` (m^2: one fin pitch of 27 nm by one contacted poly
  pitch of 54 nm of diffusion per fin) and `pdej = psej = K*1.08e-7` (m: two poly pitches of
  perimeter per fin). The kit's model card sets no junction parameters, so BSIM-CMG's
  defaults apply to these areas.
