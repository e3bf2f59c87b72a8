# Phase-switching divider (phdiv)

The fabric clock: T_fab = T_dco * Nsync * (N23 - nsw * nstep / 8), after the cited
dissertation (Clock Generator Circuits for Low-Power Heterogeneous Multiprocessor
Systems-on-Chip), Section 5.1.2, Eq. 5.1 and Table 5.1, with the field coding of
docs/architecture.md: fc[5:4] = Nsync/2 - 1, fc[3] = N23 - 2, fc[2:1] = nsw, fc[0] = nstep - 1.
All figures here are schematic (transistors with estimated wire loads); each names its run.

## Blocks

| leaf | file | transistors (before) | what it does |
|---|---|---|---|
| phmux | circuits/phmux.sp | 32 (32) | eight tristate inverters on the mux node m = not p<k> |
| rotator | circuits/rotator.sp | 191 (154) | one-hot ring of eight TSPC flip-flops, each select held by a keeper fed from its own fast inverter, a wrap corrector (the bit that wraps round from slice 0 is nor(s1..s7)), step-1/step-2 pass-gate muxes, erot latch with a reset device, clock gate |
| div23 | circuits/div23.sp | 92 (53) | divide-by-2/3 on ck = not m, rotate enable erot, static reset synchronizer (two flip-flops on c23, cleared at once by rstb) |
| syncdiv | circuits/syncdiv.sp | 257 (160) | half-period counter and toggle on c23 (static flip-flops), fc_req synchronizer (two static flip-flops on tq's falling edge and the request last taken), six static code latches loaded at once, retiming flop on ck with a half keeper on ob, clk_fab = nor(ob, rsyncb), the reset take (rstb into the divider only in clk_fab's low phase) |
| phdiv | circuits/phdiv.sp | 572 (399) | the four leaves, rstb's 1x, rstgb's 3x and clk_fab's 8x wire loads |

"Before" is the divider of 7aa5a2c.  Where the 157 devices went: the rotator's keeper feed
inverters (16), the wrap detector with s0's matching gate load (20) and the latch's reset
device (1); div23's static reset synchronizer (two 20-device flip-flops with clear, their
clock pair c23n/c23r, rst and the rsyncb inverter: 48, against the 9-device TSPC flip-flop it
replaces); syncdiv's request synchronizer (three 20-device flip-flops, the xnor and the load
gate: 78 with the rst inverter), its static counter (three 16-device flip-flops and c23b: 50,
against 33 for the TSPC ones and their inverters) and the static latches with their output
inverters (56, against 64 for the dynamic registers, their reset devices and inverters); and
since 2026-12-21 syncdiv's reset take (14) and FO's half keeper (2).
The count misses the aim of 200 by a factor of 2.9; not done: a version with fewer devices
(pass-nmos step muxes, a cheaper compare, dynamic latches for the code, which the review
asked to be static).

Wire loads: a net carries one {cwire*cscale} for each leaf it reaches (circuits/phdiv.sp):
m and ck 3x, s<k>, sb<k>, erot, c23, rsyncb, n3, w1b, w0b, st1 and st1b 2x, rstgb 3x (the
reset as taken, to div23, the rotator and syncdiv); rstb 1x (it reaches syncdiv's reset take
alone; 3x until 2026-12-21); clk_fab 8x (a clock output); every other net 1x.  Before, the nets that reach two or three leaves
carried 1x (ck 2x).

## How it works

- **Mux and edges.**  m = not p<k>; the divide-by-2/3 and the output retiming flop are clocked
  by ck = not m, so every output edge comes from a phase rising edge through the same driver,
  inverter and flip-flop, and every period is a whole number of eighths of T_dco.
- **Switch (rotator).**  A switch from phase k to k - nstep starts at the old phase's rising
  edge (m falling; gck = nor(m, lb) rises), and is ordered: old nmos enable off (one stage),
  new nmos enable on (two stages), new pmos enable on (a fast inverter fall), old pmos enable off
  (a slow inverter rise).  In every part of the cycle, no pull-up and pull-down of two drivers
  whose phases differ are on together, and some pull-up is always enabled when m must rise.  The
  switch has to be over before the new phase's next rising edge, T - nstep*T/8 after it starts.
  **Departure from the stated rule:** the switch does not land inside the both-low window; the
  pull-up hand-over takes place while m is high, the pull-down hand-over while both phases are
  high.  Launching the switch at the start of the both-low window was measured too slow at the
  slow corner (docs/failures/phdiv-switch-window.md).
- **One hot select.**  Each select s<j> is held between switches by a keeper fed from its own
  fast inverter (not from sb<j>, whose rise is slow by design: a keeper fed from it restored
  an old select after a short gck pulse at ff and left two selects on for 90.7 % of the time,
  docs/failures/phdiv-keeper-two-hot.md).  The bit that wraps round from slice 0 is
  z = nor(s1..s7), so a second hot bit is dropped when it leaves slice 0 while another is on,
  and an empty ring gets a hot bit at its next enabled cycle; two odd hot bits at a step of two
  (which never pass slice 0) stay until a code with a step of one.  The reset sets s0 alone.
  The divider bench counts the output cycles with more than one select on (two_hot_cycles).
- **Divide-by-2/3.**  (A, B): 10 -> 01 -> 00 -> 10 (N23 = 3) or 10 -> 01 -> 10 (N23 = 2);
  A' = not(A + B*n3), B' = A.  erot = w1*(A + B + w0) + w0*B enables nsw of every N23 cycles;
  the rotator latches it while m is high and switches at the next m falling edge.
- **Output divider.**  tq toggles every K = Nsync/2 C23 cycles (Johnson counter compared with
  K - 1 = fc[5:4] held in Johnson code), in static flip-flops on c23.  The retiming flop delays
  tq by one mux cycle, which lines the output edge up with the first mux cycle whose rotate
  enable was made with the new code: the output period that starts there is made with the new
  code only, the one that ends there with the old code only, and each half period is K C23
  cycles of one code, so no ratio change leaves a short phase.
- **Code load (fc as one synchronised load).**  The logic sets fc, toggles fc_req one reference
  cycle (4 ns) later and holds both for 8 reference cycles (32 ns).  S1 takes fc_req at tq's
  falling edge; S2 takes S1 at the next falling edge, a whole output period later (750 ps at
  ratio 3, less S2's setup and S1's clock-to-q, for S1 to settle from a metastable capture:
  synchronizer resolution, below), and S3, the request last taken, takes S2 at the same edge.
  en = S2 xor S3 is static and changes only at tq's falling edges, so it is true for one output
  period after each toggle; ld = tq * en opens six static latches for that period's high
  phase, which take all six bits of fc at once at tq's rising edge (the start of an output
  high phase, the divider's safe state) and hold them through clocked feedback.  Every gate and
  pass gate downstream (the rotator's step-select pass gates, the rotate-enable gate, the
  compare) is driven by a static gate output.  **Latency** from the toggle to the load: S1's
  capture comes up to one output period after the toggle, S2's a period later, the load half a
  period after that, so one and a half to two and a half output periods plus the gate delays,
  and the new ratio's first output edge follows the load by one mux cycle (tq's rising edge to
  clk_out's: 0.19 to 0.26 ns in the design runs of 2026-12-20 09:41 to 09:56, tt and ss, fc
  changed 3 -> 4.5 -> 24 -> 3 -> 5.25 with toggles 4 ns after each, on the divider with S1 on
  the rising edge).  At ratio 24 (6 ns periods) that is at most about 15.3 ns, against the
  logic's 32 ns hold of fc and fc_req; fc must stay steady until the latches close, half a new
  period after the load (18.3 ns after the toggle at most, out of ratio 24 into 24).  Until
  2026-12-21 S1 took fc_req at tq's rising edge, half a period before S2 (one to two periods,
  12.3 ns at ratio 24; docs/failures/phdiv-sync-half-period.md); the divider bench's figures
  below are of that divider.
- **Reset, taken only in clk_fab's low phase.**  rstb (the logic's div_rstb, which div16
  shares: the band search pulls it low for one reference cycle at each trial, ALIGN restarts
  too) passes into the divider as rstgb only while clk_fab and tq are both low, and once taken
  holds until rstb rises (syncdiv's reset take: the flag rgi = not(not rstb * (rtk +
  nor(clk_fab, tq))), rtk = not rgi, rstgb = not rtk).  So a reset that comes in a high phase, or in the mux cycle before
  one (tq already high), waits until clk_fab has fallen: at most half a period and a mux cycle,
  3.25 ns at ratio 24 at 4 GHz.  A reset shorter than that wait is missed; for an open-loop
  divider that costs nothing (it runs on with the code it holds; the next reset that lasts is
  taken), and the logic's 4 ns pulse outlasts it at every ratio while the DCO runs at 4 GHz.
  Taken (rstgb low), with or without a clock: select on p0 and the rotator's clock gate held
  off, the request synchronizer cleared, the code latches open (they take fc, the logic's
  reset code 0x05), rsyncb high at once (div23's static synchronizer), which holds erot low and
  clk_fab low (clk_fab = nor(ob, rsyncb)) and clears the counter and the toggle at each c23
  edge.  With no clock (power-up with rstb low, the ring parked) the take needs no edge:
  while the supply ramps, rst = not rstb follows it, rgi's pull-ups are gated by rst, rtk
  and nor(clk_fab, tq), and rtk = not rgi follows the supply from rgi's 0, so the flag
  comes up taken, whatever clk_fab and tq power up at (a logic consequence of rstb being low,
  not a race of two equal nodes).  After the release rsyncb falls at the second c23 edge once
  the ring runs, and the first clk_fab rising edge follows: the first period is the code taken
  in reset.  A request already toggled at the release reloads the same code once.  Before
  2026-12-21 rstb cleared the divider at once and cut a high phase it fell in
  (docs/failures/phdiv-reset-cuts-clk-fab.md).  The runs: reset in the low phase, below.
- **Start in the loop's order.**  Rerun with this divider (the code latches, fc_req) on
  2026-12-20, schematic, nominal devices.  phdiv alone on the bench-only phase source, reset
  released with the phases parked and the phases started 1 ns later (`ASROTA_JOBS=2 python3
  sizing/size_phdiv.py --start`, 16:23 to 16:27, 2.1 to 2.4 CPU minutes a corner): clk_out
  stayed at or below 0.056 / 0.060 / 0.070 vdd (ss / tt / ff) until the phases ran, the select
  stayed on p0 alone while parked, and every period from the first was 3.0 T (2.999 T first at
  ss), the code the latches took in reset.  The ring (dco_core) with phdiv, q0 and clk_fab
  loaded as in the loop, in the loop's own order and times (supply ramp 0 -> vdd in 1 ns from
  all nodes at 0, uic; rstb up at 19.0 ns with the ring parked, en_dco at 23.0 ns, rstb low at
  31.0 ns and up at 35.0 ns; fc at 0x05 and fc_req at 0, each from 2 kohm at a fixed level, as
  the loop's dac_bridge drives them; 5 ps step; `SIGNOFF_CORNER=CORNER python3
  benches/blocks/phdiv_start.py --out start_CORNER --fc-fixed --shift 8.5e-9`, 15:33 to 15:42,
  band and fine the DCO's lock codes, docs/dco.md):

  | corner | band / fine | T_dco (ps) | first clk_fab periods after the release at 35 ns (T_dco) | its first edge after | periods after the parked release, from en_dco (T_dco) | first edge after en_dco | clk_fab before en_dco | CPU |
  |---|---|---|---|---|---|---|---|---|
  | tt_0p70_25c | 48 / 20 | 249.919 | 3.0000 3.0000 3.0001 3.0001 3.0001 3.0001 | 1.638 ns | 3.0010 3.0006 3.0004 3.0003 3.0001 3.0001 3.0000 3.0000 | 1.392 ns | at most 0.000 vdd | 258 s |
  | ss_0p665_100c | 15 / 21 | 250.124 | 2.9988 2.9999 3.0000 2.9999 3.0000 2.9999 | 1.188 ns | 3.0010 3.0013 3.0008 3.0005 3.0002 3.0002 3.0000 3.0000 | 1.431 ns | at most 0.001 vdd | 258 s |
  | ff_0p735_0c | 96 / 22 | 250.013 | 2.9999 2.9999 2.9999 2.9999 2.9999 2.9999 | 1.616 ns | 3.0002 3.0001 3.0000 3.0000 3.0000 3.0000 3.0000 3.0000 | 1.366 ns | at most 0.000 vdd | 283 s |

  Ratio 3 from the first period after either release, at every corner; while rstb is low the
  latches are open (ld high), the request synchronizer is cleared (S1 to S3 low) and the
  select is s0 alone.  The periods after the parked release are measured against the mean DCO
  period from en_dco to 31 ns; the ring's first periods are longer (251.3 ps at ss, settling to
  250.0 / 250.2 ps, alternating), and the excess of the first clk_fab periods (at most 0.0013
  T, 0.3 ps) fades within eight periods; not traced further.  With fc_req tied high instead
  (`--fc-req 1`, tt, 15:56 to 16:01, 315 s; a request toggled before the release) the
  synchronizer took it after each release (S1, S2 and S3 high at 30.8 ns; all low while
  rstb was low; at 37.0 ns S1 and S2 high and S3 low, a load pending; all three high at
  44.9 ns) and reloaded the same code: the periods were the same to the digit.  Earlier
  runs of the earlier divider: docs/failures/phdiv-loop-start-ratio.md,
  docs/failures/phdiv-reset-parked-clock.md.
- **Start at doubled wire loads (the divider bench's pre-run).**  At ss with `-D wires=2` the
  first switch out of reset left two selects on for a cycle and the first clk_fab period came
  out 1.109 times ratio 3: the rotator's gated clock was low for only 18 ps after that switch,
  too short for the slice just turned hot to precharge its stage-2 node.  The gck nor's
  pull-down on m is now four fins (docs/failures/phdiv-gck-low-phase.md, cause, fix and the
  figures).  The bench's own pre-run deck at block level (`SIGNOFF_CORNER=C python3
  benches/blocks/phdiv_start.py --out NAME --order divider --wires W --band B --fine F`, the
  band-cell DCO at the codes its search finds, 2026-12-20 21:14 to 21:33, schematic, nominal,
  49 to 67 s of CPU a run) gives, as a share of ratio 3 times T_dco, the first three periods
  after the release 1.0000 1.0000 1.0000 / 0.9998 1.0000 1.0000 (tt 1x / 2x), 0.9996 1.0000
  1.0000 / 1.0075 0.9997 1.0002 (ss), 1.0000 1.0000 1.0000 at ff at both loads; gck low for at
  least 55.6 ps before every enabled edge (ss 2x) and every hot slice's stage-2 node at 1.005
  vdd or more at its edge.

## Ratio codes

The 33 ratios and the code used for each (the output of `python3 benches/cosim/ratio_table.py`,
the same table as docs/register_map.md; where several codes give a ratio it takes the fewest
switchings, then the smallest Nsync, then nstep = 1):

| ratio (T_fab / T_dco) | f_fab at 4.0 GHz (MHz) | fc | Nsync | N23 | nsw | nstep |
|---|---|---|---|---|---|---|
| 3 | 1333.3 | 0x05 | 2 | 2 | 2 | 2 |
| 3.5 | 1142.9 | 0x03 | 2 | 2 | 1 | 2 |
| 3.75 | 1066.7 | 0x02 | 2 | 2 | 1 | 1 |
| 4 | 1000.0 | 0x00 | 2 | 2 | 0 | 1 |
| 4.5 | 888.9 | 0x0F | 2 | 3 | 3 | 2 |
| 5 | 800.0 | 0x0D | 2 | 3 | 2 | 2 |
| 5.25 | 761.9 | 0x0E | 2 | 3 | 3 | 1 |
| 5.5 | 727.3 | 0x0B | 2 | 3 | 1 | 2 |
| 5.75 | 695.7 | 0x0A | 2 | 3 | 1 | 1 |
| 6 | 666.7 | 0x08 | 2 | 3 | 0 | 1 |
| 7 | 571.4 | 0x13 | 4 | 2 | 1 | 2 |
| 7.5 | 533.3 | 0x12 | 4 | 2 | 1 | 1 |
| 8 | 500.0 | 0x10 | 4 | 2 | 0 | 1 |
| 9 | 444.4 | 0x25 | 6 | 2 | 2 | 2 |
| 10 | 400.0 | 0x1D | 4 | 3 | 2 | 2 |
| 10.5 | 381.0 | 0x23 | 6 | 2 | 1 | 2 |
| 11 | 363.6 | 0x1B | 4 | 3 | 1 | 2 |
| 11.25 | 355.6 | 0x22 | 6 | 2 | 1 | 1 |
| 11.5 | 347.8 | 0x1A | 4 | 3 | 1 | 1 |
| 12 | 333.3 | 0x18 | 4 | 3 | 0 | 1 |
| 13.5 | 296.3 | 0x2F | 6 | 3 | 3 | 2 |
| 14 | 285.7 | 0x33 | 8 | 2 | 1 | 2 |
| 15 | 266.7 | 0x32 | 8 | 2 | 1 | 1 |
| 15.75 | 254.0 | 0x2E | 6 | 3 | 3 | 1 |
| 16 | 250.0 | 0x30 | 8 | 2 | 0 | 1 |
| 16.5 | 242.4 | 0x2B | 6 | 3 | 1 | 2 |
| 17.25 | 231.9 | 0x2A | 6 | 3 | 1 | 1 |
| 18 | 222.2 | 0x28 | 6 | 3 | 0 | 1 |
| 20 | 200.0 | 0x3D | 8 | 3 | 2 | 2 |
| 21 | 190.5 | 0x3E | 8 | 3 | 3 | 1 |
| 22 | 181.8 | 0x3B | 8 | 3 | 1 | 2 |
| 23 | 173.9 | 0x3A | 8 | 3 | 1 | 1 |
| 24 | 166.7 | 0x38 | 8 | 3 | 0 | 1 |

## Sizing

Design runs with a bench-only eight-phase source (PULSE sources with 15 ps edges through a
resistor into a phbuf-like inverter, 4x wire load on each bus node):
- Mux node: with 2/2 and 4/4 fins in every driver the phase-to-m delay at ss_0p665_100c was 36
  and 34 ps (tt 26 and 24 ps), 10-90 % edge on m 47 ps at tt: m is limited by its own sixteen
  enable drains (about 0.06 fF a fin, from an AC run of single devices).  Chosen until
  2026-12-21: one-fin enable devices on m, two-fin input devices.  Now the pull-up is twice
  that (pmos enable two fins, pmos input four), so that m settles before its fall after a switch
  with a step of two as after no switch (the pull-down stays one-fin enable, two-fin input); it
  costs eight drain fins on m and 8 to 13 ps more phase-to-m delay (First period after a change,
  below).
- Rotator: a version with the clock gate two inverters behind m and a symmetric output
  inverter made a runt on m at the slow corner (docs/failures/phdiv-runt-at-slow-corner.md).
  Chosen: gck = nor(m, lb), stage-3 pmos two fins, output inverter nmos slvt two fins and pmos
  rvt one fin (since 2026-12-21: stage-2 nmos pair two fins, stage-3 pmos four, stage-3 nmos
  pair two, output nmos four, the nor's pmos on lb eight: the switch faster after the slower
  mux edge, First period after a change, below); the nor's pull-down on m four fins (two until 2026-12-20: gck's low phase after
  a switch with a step of two, m's short high phase less gck's fall, was 18 ps after the first
  switch at ss 2x, and the hot slice's stage-2 node did not precharge in it,
  docs/failures/phdiv-gck-low-phase.md).  With it, ratios 3, 4.5, 24 and back to 3 came out at 3.000, 4.500, 24.00 and
  3.000 T at ss_0p665_100c, tt_0p70_25c and ff_0p735_0c (transition periods within 2.5 ps).
- Code storage: static latches and flip-flops of one-fin slvt devices (until 7aa5a2c the code
  sat on dynamic stage-3 nodes of lvt registers, Ioff about 138 pA a fin against 1373 for slvt
  at tt, sizing/tables/devices.csv, for up to one output period; static storage has no such
  limit).  Each latch holds through a clocked feedback inverter that is off while it is
  written (docs/failures/phdiv-weak-keeper-flop.md).
- Load gate: ld = not((tqb + enb) * rstb), fed from tqb, the toggle flip-flop's static slave
  node, one inverter ahead of tq; 2 fins (12 latch gates).  The loaded code must reach div23's
  rotate-enable gate and aoi21 before the next mux falling edge, 187.5 ps after the one before
  the load at a step of two.  Code-load runs at ss_0p665_100c (phdiv alone on the bench-only
  phase source): with the gate fed from tqn, two inverters after tq, the last loaded bit (n3)
  settled 154 ps after that edge and 36 ps before the next (2026-12-20 09:41, a deck like
  `--load` with another sequence); fed from tqb (`ASROTA_JOBS=1 python3 sizing/size_phdiv.py
  --load ss_0p665_100c`, 11:12 to 11:19) the last loaded output settled 126 to 131 ps after it
  and 58 to 63 ps before the next, at each of the three loads (into 4.5, 3 and 5.25, periods
  as asked), with the toggle-to-edge latencies 1.61, 1.49 and 2.80 ns.  Reaching the gate is
  not enough: erot must also pass the rotator's latch to lb before that fall closes it, and
  at 7 -> 10 at ss on 434a2b2's circuits it did not (a missed switch; since d393748 lb is low
  19.6 ps before the fall: First period after a change, below).

## Switch timing

Design runs of `python3 sizing/size_phdiv.py` (schematic, phdiv alone, driven by the
bench-only eight-phase source above).  Times from the old phase's rising edge; a is the new
pmos enable's fall minus the old nmos enable's fall (pull-down hand-over before pull-up), b the
old pmos enable's rise minus the new one's fall (no gap in the pull-up), c and d the new
phase's next rising edge minus the old pmos enable's rise and minus the new nmos enable's rise
(the switch is over in time); smallest over all switches after T_SKIP (2.6 ns).  The shares are
of the time from T_SKIP on with one, two and no nmos enables high.  hold ab and hold ob: the
lowest level of FA's ab and the retiming flop FO's ob inside their high phases (40 ps after
each rise to 40 ps before the next fall, from T_SKIP on), as a share of vdd; c23 peak and
clk_fab peak: the highest level of the next stage's output (low while the held node is high)
in the same windows (TSPC holds, below).

**After the hand-over change of 2026-12-21 (commit 434a2b2; First period after a change,
below), nominal only.**  `ASROTA_JOBS=2 python3 sizing/size_phdiv.py --fc 05,0E ss_0p665_100c
tt_0p70_25c` (2026-12-21 06:21 to 06:26 UTC), `ASROTA_JOBS=1 python3 sizing/size_phdiv.py --fc
05,0E ff_0p735_0c` (06:24 to 06:28) and `ASROTA_JOBS=1 python3 sizing/size_phdiv.py --wires 2
--fc 05 ss_0p665_100c` (06:08 to 06:10, 99 s of CPU); 7 ns records, schematic; before: the runs
of 388eb31's circuits in docs/failures/phdiv-switch-margin-2x.md (Before):

| corner | wires | a (ps) | b (ps) | c (ps) | d (ps) | last event (ps) | two on | hold ab | hold ob | clk_fab peak | gck low (ps) | stage-2 (vdd) | periods / T | fc 0x0E: c / b (ps), two on | before: a, b, c, d (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_0p665_100c | 1x | 3.2 | 22.8 | **48.2** | 89.2 | 139.3 | 0.8 % | 0.708 | 0.584 | 0.072 | 119.8 | 1.007 | all 3.0 | 77.9 / 22.5, 0.1 % | -0.5, 27.6, 47.4, 97.1 |
| tt_0p70_25c | 1x | 0.7 | 17.3 | **83.8** | 113.9 | 103.7 | 1.1 % | 0.725 | 0.605 | 0.045 | 138.0 | 1.009 | all 3.0 | 114.6 / 17.5, 1.0 % | -5.5, 24.8, 75.9, 116.8 |
| ff_0p735_0c | 1x | -1.3 | 14.6 | **105.9** | 129.6 | 81.6 | 2.2 % | 0.755 | 0.638 | 0.033 | 147.8 | 1.010 | all 3.0 | 136.7 / 14.7, 1.8 % | -10.4, 25.0, 95.0, 131.6 |
| ss_0p665_100c | 2x | 5.9 | 31.7 | **16.5** | 69.4 | 171.0 | 0.2 % | 0.657 | 0.535 | 0.170 | 116.9 | 1.006 | all 3.0 | - | 3.7, 38.5, 14.6, 80.3 |

So the order margin a is now positive at ss and tt and -1.3 ps at ff (the new pmos enable's
fall and the old nmos enable's fall at vdd/2 1.3 ps apart; -10.4 ps before), the no-gap margin
b is smaller (14.6 ps at ff, 22.8 at ss; 25 to 28 before), c is kept or larger at every corner
and load (16.5 ps at ss 2x against 14.6), d is smaller (the new nmos enable comes on later
after the phase edge, 89 ps before the next at ss), two nmos enables are on for less of the
time and gck's low phase is longer (m rises sooner).  FO's held ob is lower at ss (0.584 against
0.597 vdd at 1x, 9 mV; 0.535 against 0.558 at 2x, 15 mV) and the same at tt and ff; not run: mismatch seeds, 12 ns records,
the code-load runs at 2x.

**After the erot latch change of 2026-12-21 (commit d393748; First period after a change,
below), nominal only.**  `ASROTA_JOBS=2 python3 sizing/size_phdiv.py --fc 05,0E,3E
ss_0p665_100c` (07:34 to 07:37 UTC; 0x3E gives the same switch figures as 0x0E), `ASROTA_JOBS=1
python3 sizing/size_phdiv.py --wires 2 --fc 05 ss_0p665_100c` (07:36 to 07:38) and
`ASROTA_JOBS=2 python3 sizing/size_phdiv.py --fc 05,0E tt_0p70_25c ff_0p735_0c` (07:38 to 07:41);
7 ns records, schematic; against 434a2b2 (the table above):

| corner | wires | a (ps) | b (ps) | c (ps) | d (ps) | last event (ps) | two on | hold ab | hold ob | clk_fab peak | gck low (ps) | periods / T | fc 0x0E: c / b (ps), two on |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_0p665_100c | 1x | 3.2 | 22.7 | **47.5** (48.2) | 88.5 | 140.0 | 0.0 % | 0.718 | 0.585 | 0.072 | 119.5 | all 3.0 | 77.1 / 22.4, 0.1 % |
| tt_0p70_25c | 1x | 0.7 | 17.3 | **83.0** (83.8) | 113.1 | 104.5 | 0.7 % | 0.733 | 0.603 | 0.046 | 137.8 | all 3.0 | 113.9 / 17.4, 0.6 % |
| ff_0p735_0c | 1x | -1.4 | 14.6 | **105.1** (105.9) | 128.9 | 82.4 | 2.2 % | 0.760 | 0.630 | 0.034 | 147.8 | all 3.0 | 136.0 / 14.7, 1.8 % |
| ss_0p665_100c | 2x | 5.9 | 31.8 | **15.7** (16.5) | 68.7 | 171.8 | 0.1 % | 0.667 | 0.537 | 0.171 | 117.1 | all 3.0 | - |

So the order and its margins are kept within 0.9 ps (c 0.7 to 0.8 ps smaller: the latch's
clock devices add a fin of gate load to m and to ck; a -1.3 to -1.4 ps at ff as before); FO's
held ob is 0.630 against 0.638 vdd at ff (6 mV lower) and within 2 mV elsewhere.  Two nmos
enables were on for 0.0 % of the ss 1x record against 0.8 % before (tt 0.7 % against 1.1 %,
ff 2.2 % as before); not traced.  Not run: mismatch seeds, 12 ns records.

The divider as it is, nominal and with mismatch (delvtrand with sigma sigvt = 15 mV on every
transistor, drawn from the header's seed, fixed seeds 1 to 3, at ss also 4 to 10), runs of
2026-12-20 (commands with ASROTA_JOBS=2, one ngspice thread each):
- ss, fc 0x05, seeds 1 to 3, 7 ns records: `python3 sizing/size_phdiv.py --seeds 3 --fc 05,3E
  ss_0p665_100c`, 14:55 to 14:59 (its 7 ns 0x3E records gave the same switch and ab figures
  as the 12 ns ones below, and no whole ob high phase at seeds 2 and 3); the peak columns from
  the same waves by `--reuse`;
- fc 0x3E, seeds 1 to 3, 12 ns records (a whole low half period of clk_fab, FO's longest hold,
  after T_SKIP): `--seeds 3 --fc 3E --stop 12e-9 ss_0p665_100c tt_0p70_25c ff_0p735_0c`,
  15:01 to 15:14;
- tt and ff, fc 0x05, seeds 1 to 3: `--seeds 3 --fc 05 tt_0p70_25c ff_0p735_0c`, 15:14 to
  15:19 (the ff rows repeat the runs of 10:23 to 11:15 to the digit);
- ss, fc 0x3E, seeds 4 to 10: `--seeds 4-10 --fc 3E --stop 12e-9 ss_0p665_100c`, 15:19 to 15:31;
- nominal, fc 0x05, 0x0E and 0x3E, 12 ns: `--fc 05,0E,3E --stop 12e-9`, 16:04 to 16:20.
The 37 runs took 92 CPU minutes (each run's own rusage, its run folder's cpu record: 1.5 to
1.9 minutes a 7 ns run, 2.3 to 3.5 a 12 ns run).  0x0E and 0x3E switch alike (N23 3, nsw 3,
step 1); they differ in Nsync only.  A ratio-21 record of 12 ns holds fewer than four output
periods, so no period is printed for 0x3E.

| corner | fc (step) | seed | record (ns) | switches | a (ps) | b (ps) | c (ps) | d (ps) | last event (ps) | one on | two on | none | hold ab | c23 peak | hold ob | clk_fab peak | periods / T |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_0p665_100c | 0x05 (2) | nom. | 12 | 50 | -0.2 | 27.5 | 51.9 | 101.4 | 135.6 | 96.7 % | 3.3 % | 0.0 % | 0.707 | 0.020 | 0.595 | 0.066 | all 3.0 |
| ss_0p665_100c | 0x05 (2) | 1 | 7 | 23 | 1.6 | 27.7 | 49.7 | 98.8 | 137.8 | 97.2 % | 2.8 % | 0.0 % | 0.709 | 0.016 | 0.591 | 0.081 | all 3.0 |
| ss_0p665_100c | 0x05 (2) | 2 | 7 | 23 | 0.1 | 25.5 | 48.3 | 100.4 | 139.2 | 96.5 % | 3.5 % | 0.0 % | 0.701 | 0.030 | 0.586 | 0.066 | all 3.0 |
| ss_0p665_100c | 0x05 (2) | 3 | 7 | 23 | -1.3 | 25.9 | 48.1 | 102.1 | 139.4 | 97.0 % | 3.0 % | 0.0 % | 0.709 | 0.016 | 0.603 | 0.052 | all 3.0 |
| ss_0p665_100c | 0x0E (1) | nom. | 12 | 43 | -0.1 | 26.9 | 78.7 | 128.5 | 140.1 | 97.0 % | 3.0 % | 0.0 % | 0.631 | 0.036 | 0.586 | 0.070 | 5.246 to 5.254 |
| ss_0p665_100c | 0x3E (1) | nom. | 12 | 43 | -0.1 | 26.9 | 78.7 | 128.5 | 140.1 | 97.0 % | 3.0 % | 0.0 % | 0.631 | 0.036 | 0.586 | 0.070 | - |
| ss_0p665_100c | 0x3E (1) | 1 | 12 | 43 | 1.6 | 27.5 | 75.3 | 122.4 | 143.5 | 97.6 % | 2.3 % | 0.1 % | 0.665 | 0.025 | 0.580 | 0.087 | - |
| ss_0p665_100c | 0x3E (1) | 2 | 12 | 42 | 0.7 | 20.3 | 71.5 | 123.4 | 147.3 | 97.3 % | 2.7 % | 0.0 % | 0.541 | 0.093 | 0.573 | 0.072 | - |
| ss_0p665_100c | 0x3E (1) | 3 | 12 | 43 | -0.4 | 26.9 | 72.5 | 127.6 | 146.3 | 97.1 % | 2.9 % | 0.0 % | 0.611 | 0.037 | 0.591 | 0.056 | - |
| ss_0p665_100c | 0x3E (1) | 4 | 12 | 43 | -0.9 | 29.5 | 77.5 | 128.7 | 141.3 | 97.0 % | 3.0 % | 0.0 % | 0.631 | 0.036 | 0.575 | 0.061 | - |
| ss_0p665_100c | 0x3E (1) | 5 | 12 | 43 | 1.7 | 25.3 | 76.9 | 125.5 | 141.8 | 97.4 % | 2.6 % | 0.0 % | 0.667 | 0.020 | 0.523 | 0.084 | - |
| ss_0p665_100c | 0x3E (1) | 6 | 12 | 43 | 2.7 | 28.8 | 71.2 | 124.7 | 147.5 | 97.1 % | 2.9 % | 0.0 % | 0.617 | 0.037 | 0.581 | 0.077 | - |
| ss_0p665_100c | 0x3E (1) | 7 | 12 | 43 | 0.7 | 29.3 | 79.9 | 127.5 | 138.9 | 97.4 % | 2.6 % | 0.0 % | 0.604 | 0.055 | 0.552 | 0.074 | - |
| ss_0p665_100c | 0x3E (1) | 8 | 12 | 43 | 1.1 | 24.8 | 74.0 | 127.5 | 144.7 | 97.3 % | 2.7 % | 0.0 % | 0.624 | 0.032 | 0.606 | 0.058 | - |
| ss_0p665_100c | 0x3E (1) | 9 | 12 | 43 | -1.8 | 18.6 | 73.3 | 123.8 | 145.5 | 97.3 % | 2.7 % | 0.0 % | 0.664 | 0.039 | 0.601 | 0.072 | - |
| ss_0p665_100c | 0x3E (1) | 10 | 12 | 43 | 0.1 | 22.6 | 68.7 | 123.0 | 150.0 | 97.5 % | 2.5 % | 0.0 % | 0.648 | 0.034 | 0.608 | 0.079 | - |
| tt_0p70_25c | 0x05 (2) | nom. | 12 | 50 | -5.2 | 24.4 | 79.8 | 120.4 | 107.7 | 95.6 % | 4.4 % | 0.0 % | 0.723 | 0.009 | 0.605 | 0.044 | all 3.0 |
| tt_0p70_25c | 0x05 (2) | 1 | 7 | 23 | -3.4 | 24.2 | 77.6 | 117.5 | 109.9 | 95.4 % | 4.6 % | 0.0 % | 0.720 | 0.008 | 0.600 | 0.054 | all 3.0 |
| tt_0p70_25c | 0x05 (2) | 2 | 7 | 23 | -5.2 | 22.1 | 76.0 | 119.3 | 111.6 | 95.1 % | 4.9 % | 0.0 % | 0.718 | 0.016 | 0.597 | 0.046 | all 3.0 |
| tt_0p70_25c | 0x05 (2) | 3 | 7 | 23 | -5.9 | 23.3 | 76.7 | 120.4 | 110.8 | 95.6 % | 4.4 % | 0.0 % | 0.724 | 0.007 | 0.608 | 0.034 | all 3.0 |
| tt_0p70_25c | 0x0E (1) | nom. | 12 | 43 | -5.2 | 24.3 | 110.6 | 151.3 | 108.2 | 96.2 % | 3.8 % | 0.0 % | 0.648 | 0.020 | 0.602 | 0.044 | all 5.25 |
| tt_0p70_25c | 0x3E (1) | nom. | 12 | 43 | -5.2 | 24.3 | 110.6 | 151.3 | 108.2 | 96.2 % | 3.8 % | 0.0 % | 0.648 | 0.020 | 0.601 | 0.045 | - |
| tt_0p70_25c | 0x3E (1) | 1 | 12 | 43 | -3.5 | 24.3 | 108.0 | 146.9 | 110.7 | 96.2 % | 3.8 % | 0.0 % | 0.679 | 0.013 | 0.597 | 0.055 | - |
| tt_0p70_25c | 0x3E (1) | 2 | 12 | 43 | -4.4 | 18.7 | 106.5 | 147.5 | 112.3 | 95.9 % | 4.1 % | 0.0 % | 0.571 | 0.058 | 0.588 | 0.049 | - |
| tt_0p70_25c | 0x3E (1) | 3 | 12 | 43 | -5.4 | 24.2 | 105.5 | 150.8 | 113.3 | 95.6 % | 4.4 % | 0.0 % | 0.629 | 0.020 | 0.605 | 0.034 | - |
| ff_0p735_0c | 0x05 (2) | nom. | 12 | 50 | -10.0 | 24.6 | 98.7 | 135.0 | 88.8 | 93.6 % | 6.4 % | 0.0 % | 0.752 | 0.005 | 0.639 | 0.033 | all 3.0 |
| ff_0p735_0c | 0x05 (2) | 1 | 7 | 24 | -8.6 | 24.2 | 97.0 | 132.8 | 90.5 | 93.8 % | 6.2 % | 0.0 % | 0.750 | 0.004 | 0.631 | 0.039 | all 3.0 |
| ff_0p735_0c | 0x05 (2) | 2 | 7 | 24 | -10.6 | 21.8 | 94.4 | 134.0 | 93.1 | 93.2 % | 6.8 % | 0.0 % | 0.746 | 0.010 | 0.628 | 0.035 | all 3.0 |
| ff_0p735_0c | 0x05 (2) | 3 | 7 | 24 | -10.7 | 23.9 | 95.9 | 134.9 | 91.6 | 93.7 % | 6.3 % | 0.0 % | 0.754 | 0.003 | 0.637 | 0.025 | all 3.0 |
| ff_0p735_0c | 0x0E (1) | nom. | 12 | 43 | -10.1 | 24.6 | 129.9 | 166.2 | 88.9 | 94.6 % | 5.4 % | 0.0 % | 0.682 | 0.013 | 0.636 | 0.033 | all 5.25 |
| ff_0p735_0c | 0x3E (1) | nom. | 12 | 43 | -10.1 | 24.6 | 129.9 | 166.2 | 88.9 | 94.6 % | 5.4 % | 0.0 % | 0.682 | 0.013 | 0.634 | 0.033 | - |
| ff_0p735_0c | 0x3E (1) | 1 | 12 | 43 | -8.2 | 24.2 | 127.7 | 163.1 | 91.0 | 94.9 % | 5.1 % | 0.0 % | 0.710 | 0.009 | 0.628 | 0.041 | - |
| ff_0p735_0c | 0x3E (1) | 2 | 12 | 43 | -9.5 | 19.3 | 125.7 | 163.5 | 93.1 | 94.6 % | 5.4 % | 0.0 % | 0.606 | 0.041 | 0.622 | 0.037 | - |
| ff_0p735_0c | 0x3E (1) | 3 | 12 | 43 | -10.7 | 24.5 | 124.9 | 165.8 | 93.8 | 94.3 % | 5.7 % | 0.0 % | 0.663 | 0.013 | 0.637 | 0.025 | - |

One select on apart from the hand-overs (two on at most 6.8 % of the time), every switch over
at least 48 ps before the new phase's next rising edge (c, ss with a step of two), no gap in
the pull-up (b at least 18.6 ps).  At ss with seed 1 and fc 0x3E no nmos enable was above
vdd/2 for 0.1 % of the record (about 9 ps in all, inside hand-overs): the pull-down is needed
only at the new phase's rising edge, at least 122 ps later (d).  The order margin a is
negative at ff (-10.7 ps): the new pmos enable turns
on before the old nmos enable turns off.  The new phase is then already high (it rose nstep
eighths of a period earlier), so its pmos input device is off and no current flows from one
driver to the other; the margin stands as the design rule's, not as a fight on m.

**At doubled wire loads.**  The same design runs of the divider of 03ed4dc at 1x and 2x
(`python3 sizing/size_phdiv.py --wires W --fc 05,0E CORNER` and `--wires W --load CORNER`,
ASROTA_JOBS=1, schematic, nominal devices, one corner a run, 2026-12-20 22:20 to 23:06 UTC;
the ss 2x switch row from the waves of the run of 22:09 to 22:16 on the same circuit, analysed
again by `--reuse`).  Columns as in the table above (fc 0x05, a step of two), with gck low
(the shortest low phase of the rotator's gated clock before an enabled edge, ps) and stage-2
(the lowest level of a hot slice's stage-2 node at such an edge, vdd), and for fc 0x0E
(a step of one) c, b and two on:

| corner | wires | a (ps) | b (ps) | c (ps) | d (ps) | last event (ps) | two on | hold ab | hold ob | clk_fab peak | gck low (ps) | stage-2 (vdd) | periods / T | fc 0x0E: c (ps) / b (ps) / two on |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70_25c | 1x | -5.5 | 24.8 | **75.9** | 116.8 | 111.6 | 4.4 % | 0.722 | 0.604 | 0.044 | 112.6 | 1.011 | all 3.0 | 106.4 / 24.7 / 4.0 % |
| ss_0p665_100c | 1x | -0.5 | 27.6 | **47.4** | 97.1 | 140.1 | 3.3 % | 0.708 | 0.597 | 0.065 | 81.0 | 1.009 | all 3.0 | 73.3 / 27.1 / 2.8 % |
| ff_0p735_0c | 1x | -10.4 | 25.0 | **95.0** | 131.6 | 92.5 | 7.0 % | 0.751 | 0.639 | 0.032 | 127.5 | 1.013 | all 3.0 | 126.2 / 24.9 / 5.8 % |
| tt_0p70_25c | 2x | -3.1 | 30.4 | **53.0** | 102.6 | 134.5 | 4.6 % | 0.672 | 0.564 | 0.063 | 92.4 | 1.009 | all 3.0 | 80.9 / 30.1 / 4.1 % |
| ss_0p665_100c | 2x | 3.7 | 38.5 | **14.6** | 80.3 | 172.9 | 4.0 % | 0.671 | 0.558 | 0.188 | 68.8 | 1.007 | all 3.0 | 36.0 / 37.5 / 2.0 % |
| ff_0p735_0c | 2x | -9.6 | 29.2 | **77.4** | 120.7 | 110.1 | 6.6 % | 0.701 | 0.587 | 0.049 | 116.9 | 1.011 | all 3.0 | 108.3 / 29.1 / 5.8 % |

The code load (loads into 4.5, 3 and 5.25 from ratio 3; times from the mux falling edge
before each load; the margin is the last loaded output to the next mux falling edge, at
least about 40 ps wanted; latency from each toggle to the new ratio's first output edge,
nan where no period came within 0.01 T of the new ratio, as for the alternating 4.5 periods
at 2x):

| corner | wires | ld after the mux edge (ps), three loads | last code output after it (ps) | margin to the next mux edge (ps) | latency toggle to the new ratio's first edge (ns) |
|---|---|---|---|---|---|
| tt_0p70_25c | 1x | 68 / 69 / 68 | 95 / 93 / 97 | **92 / 95 / 91** | 1.58 / 1.456 / 1.456 |
| ss_0p665_100c | 1x | 92 / 93 / 92 | 130 / 127 / 131 | **61 / 63 / 58** | 1.612 / 1.488 / 2.805 |
| ff_0p735_0c | 1x | 54 / 55 / 54 | 75 / 73 / 76 | **113 / 114 / 111** | 1.557 / 1.432 / 1.432 |
| tt_0p70_25c | 2x | 82 / 83 / 82 | 116 / 114 / 116 | **72 / 74 / 72** | 1.599 / 1.475 / 1.475 |
| ss_0p665_100c | 2x | 113 / 114 / 113 | 164 / 160 / 163 | **16 / 28 / 23** | nan / 1.575 / 2.898 |
| ff_0p735_0c | 2x | 63 / 64 / 63 | 88 / 86 / 89 | **99 / 101 / 99** | 1.572 / 1.447 / 1.447 |

The start from reset at each corner and load (the bench's own pre-run deck at block level,
`benches/blocks/phdiv_start.py --order divider`, on this divider): the first three periods
after the release 1.0000 1.0000 1.0000 / 0.9998 1.0000 1.0000 (tt 1x / 2x), 0.9996 1.0000
1.0000 / 1.0075 0.9997 1.0002 (ss), 1.0000 1.0000 1.0000 (ff, both) times ratio 3 (the table
in docs/failures/phdiv-gck-low-phase.md, runs of 21:14 to 21:33).  So at ss 2x the switch is
over only 14.6 ps before the new phase's next rising edge and the last code bit settles 16 to
28 ps before the next mux edge, against 47.4 and 58 to 63 ps at ss 1x; tt keeps c 53.0 ps
and 72 to 74 ps of code-load margin at 2x, ff 77.4 and 99 to 101 ps.  At ss 2x FO's held ob
also falls lower (0.558 vdd, clk_fab up to 0.188 vdd in its held windows, against 0.597 and
0.065 at ss 1x; not looked into), and the ratio-4.5 periods alternate 4.5249 / 4.4749 T
(4.5059 / 4.4941 at ss 1x).  Why it is not resized yet: docs/failures/phdiv-switch-margin-2x.md.

**TSPC holds.**  Two dynamic stage-3 nodes hold a high level over a clock edge: FA's ab (into
c23, the counter's clock) and FO's ob (into clk_fab); both have the data device on the output
side of stage 3, the clock device at the bottom and a two-fin stage-2 nmos pair, so no node
under the held output is discharged before the edge (docs/failures/phdiv-tspc-hold-dip.md).
The toggle and the counter, which held tqb, c0b and c1b the same way, are static flip-flops
now.  What is left of the dip comes about 10 ps after ck's rising edge (ss, seeds 2 and 5,
every window): stage 3's clocked pull-down opens while the precharged stage-2 node has not
yet fallen.  The next stages' DC switching thresholds (the input level at which the output
crosses vdd/2; `python3 sizing/size_phdiv.py --vm`, 2026-12-20 15:01, seconds of CPU: c23's
inverter and clk_fab's nor with rsyncb low, their device lines copied from the circuits,
nominal and over 20 copies with mismatch, seed 1):

| corner | c23 inverter: nominal (lowest to highest of 20) | clk_fab nor: nominal (lowest to highest of 20) |
|---|---|---|
| ss_0p665_100c | 0.477 vdd (0.442 to 0.500) | 0.508 vdd (0.473 to 0.538) |
| tt_0p70_25c | 0.473 vdd (0.442 to 0.495) | 0.499 vdd (0.464 to 0.527) |
| ff_0p735_0c | 0.472 vdd (0.443 to 0.493) | 0.494 vdd (0.461 to 0.521) |

Worst held levels (table above) and their margins against those thresholds:

| corner (seeds) | ab lowest | above the inverter's nominal / highest threshold | c23 peak | ob lowest | above the nor's nominal / highest threshold | clk_fab peak |
|---|---|---|---|---|---|---|
| ss (1 to 3) | 0.541 vdd (seed 2, 0x3E) | 43 mV / 27 mV | 0.093 vdd | 0.573 vdd (seed 2, 0x3E) | 43 mV / 23 mV | 0.087 vdd |
| ss (4 to 10, 0x3E) | 0.604 vdd (seed 7) | 84 mV / 69 mV | 0.055 vdd | 0.523 vdd (seed 5) | 10 mV / -10 mV | 0.084 vdd |
| tt (1 to 3) | 0.571 vdd (seed 2, 0x3E) | 69 mV / 53 mV | 0.058 vdd | 0.588 vdd (seed 2, 0x3E) | 62 mV / 43 mV | 0.055 vdd |
| ff (1 to 3) | 0.606 vdd (seed 2, 0x3E) | 98 mV / 83 mV | 0.041 vdd | 0.622 vdd (seed 2, 0x3E) | 94 mV / 74 mV | 0.041 vdd |
| nominal devices, worst corner (ss) | 0.631 vdd | 102 mV / - | 0.036 vdd | 0.586 vdd | 52 mV / - | 0.070 vdd |

So both holds held at every corner and every seed run (1 to 3 at each corner, 1 to 10 at ss): no
false edge, the next stage's output rose to at most 0.093 vdd, the c23 edges counted as the ck
edges divided by N23, the periods as asked.  The margin is thin at ss: against the nominal
thresholds 43 mV (ab) and 43 mV (ob) at seeds 1 to 3, and ob's 10 mV at seed 5 of 10, whose dip
(below 0.6 vdd for about 10 ps, below 0.7 vdd for 65 ps) went 10 mV below the highest of the 20
drawn nor thresholds; over the ten ss seeds (fc 0x3E) ob's lowest level spread from 0.523 to
0.608 vdd (mean 0.579, sample standard deviation 0.026 vdd, 17 mV; mean less three of them 0.501
vdd), ab's from 0.541 to 0.667 vdd (mean 0.627, 0.038 vdd; less three 0.512 vdd).  Ten seeds are
a small sample; on those figures a three-sigma FO would reach the nor's nominal DC threshold
(0.508 vdd) at the bottom of its dip, not yet a false edge (the nor must also pull clk_fab past
vdd/2 through its series pmos in that time), but the DC margin is not kept at ss (on the divider before 2026-12-21).  Not
changed then: the smallest repair proposed is a one-fin half keeper on each held node (a pmos from vdd
to ob gated by clk_fab, which is low exactly while ob is held high and rsyncb is low; a pmos to
ab gated by c23), which holds the node through the race but fights its intended fall (a slower
ob fall adds a fixed delay to every output edge, a slower ab fall delays c23): it has to be
measured on the switch timing, the holds and the code load at the three corners before it goes
in.  The other repair, clocking stage 3's bottom device from a delayed ck so that the stage-2
node has fallen first, costs more devices and output delay.  ob has its keeper since
2026-12-21 (below, with its switch margins at fc 0x3E at tt and ff; the code-load design
runs at tt and ff were not rerun with it, but the divider bench, whose every ratio change is a
code load, ran with it at every corner: the bench runs at the head of Bench figures and the CI
run on 01bb967); ab has none.

**Half keeper on ob (2026-12-21).**  FO's ob now has a half keeper: two pmos rvt of one fin at
40 nm in series from vdd, gated by clk_fab, which is low exactly while ob is held high (rsyncb
low); the circuit header gives its sizing.  The same design runs as the table above (`ASROTA_JOBS=1
python3 sizing/size_phdiv.py --seeds 1-10 --fc 3E --stop 12e-9 ss_0p665_100c`, 2026-12-21
05:44 to 06:22 UTC, 2.9 to 5.5 minutes a run on a machine at a load of about 9; the circuit of
commit ec9c3c3, the keeper and the reset take placed after every older device of syncdiv so
that each seed draws the same offsets for the devices that were there: ab's figures repeat
the table's within 1 mV, docs/failures/phdiv-mismatch-draw-order.md), fc 0x3E, 12 ns
records, mismatch seeds 1 to 10:

| seed | hold ob before (table above) | hold ob with the keeper | clk_fab peak before / with | hold ab (unchanged) | margin c (ps) |
|---|---|---|---|---|---|
| 1 | 0.580 | 0.842 | 0.087 / 0.059 | 0.665 | 70.3 |
| 2 | 0.573 | 0.854 | 0.072 / 0.043 | 0.541 | 65.3 |
| 3 | 0.591 | 0.854 | 0.056 / 0.047 | 0.611 | 66.7 |
| 4 | 0.575 | 0.847 | 0.061 / 0.039 | 0.631 | 72.1 |
| 5 | 0.523 | 0.851 | 0.084 / 0.053 | 0.667 | 71.4 |
| 6 | 0.581 | 0.849 | 0.077 / 0.048 | 0.617 | 65.5 |
| 7 | 0.552 | 0.839 | 0.074 / 0.054 | 0.603 | 74.5 |
| 8 | 0.606 | 0.854 | 0.058 / 0.059 | 0.624 | 69.1 |
| 9 | 0.601 | 0.848 | 0.072 / 0.050 | 0.665 | 67.5 |
| 10 | 0.608 | 0.853 | 0.079 / 0.064 | 0.649 | 63.8 |

(shares of vdd; the margins c of this run are of the rotator as it is now, with its 4-fin gck
pull-down; the table above has the rotator before it, which is why its c differs; the seed-5
run of the tree at commit 388eb31, before this change, gives c 71.4 ps and hold ob 0.524,
clk_fab peak 0.084: 2026-12-21 05:37 to 05:41, `--seeds 5-5` on a copy of that tree.)  ob's
lowest level over the ten seeds is 0.839 vdd (seed 7), against 0.523 before (seed 5): 220 mV
above the nor's nominal DC threshold at ss (0.508 vdd, the --vm run above; the nor is
unchanged) and 200 mV above the highest of its 20 mismatch copies (0.538 vdd), against 10 mV
and -10 mV before.  At tt and ff, nominal devices (`ASROTA_JOBS=1 python3 sizing/size_phdiv.py --fc 3E --stop
12e-9 tt_0p70_25c ff_0p735_0c`, 2026-12-21 06:22 to 06:29 UTC, same circuit): ob at least
0.868 vdd at tt and 0.888 at ff (0.601 and 0.634 before, the table above), clk_fab at most
0.008 and 0.002 vdd in its held windows (0.045 and 0.033 before); 258 mV and 290 mV above
the nor's nominal thresholds there (0.499 and 0.494 vdd); switch margins as before (c 106.4
and 126.2 ps, one select on apart from the hand-overs, c23's edges as expected).

The price: the keeper fights ob's intended fall until clk_fab rises.  From the seed-5 waves
before and after (ss, fc 0x3E, `edge_path` of sizing/size_phdiv.py on both run folders' waves),
ob falls 44.5 ps after the mux node's falling edge instead of 29.7 (+14.8 ps) and clk_out rises
64.7 ps after ob's fall instead of 59.9; clk_fab rises 19.1 ps later and falls 2.2 ps later,
so its high phase is 16.9 ps shorter in that sample (2.3 % of a ratio-3 period, 0.3 % of
ratio 21's).  With nominal devices at ratio 3 the reset runs below find no clk_fab phase under
49.7 % of the period at ss (the duty with the keeper); not traced further.  Every clk_fab
rising edge moves by the same delay, so no period changes; the divider bench's min_phase_pct
was not rerun then.  With the keeper it read 49.22 / 48.75 / 49.37 % at tt / ss / ff in the
bench runs of 2026-12-21 07:18 to 08:20 UTC and 49.26 / 48.75 / 49.37 % in the CI run on
01bb967 (Bench figures; at least 40).

Earlier rotators (runs of 2026-12-19, the divider of 7aa5a2c): with the keeper fed from
sb<j> the ring was two-hot at ff with a step of two (two nmos enables high 90.7 % of the time;
a = 558 ps and b = -509.5 ps, margins of no one-hot switch), one-hot elsewhere (two on at most
4.5 %, a -4.2 to 8.6 ps, b at least 44.5 ps, c at least 49.5 ps); with the keeper feed alone
(170 devices, no wrap corrector) one-hot at every corner (two on at most 5.3 %, a -4.4 to
7.4 ps, b at least 24.5 ps, c at least 66.9 ps).

## Synchronizer resolution

fc_req comes from the reference-clocked logic, asynchronous to the divider's tq, and only
fc_req is synchronized; S1 is the flip-flop that can go metastable.  Since 2026-12-21 S1, S2
and S3 all take their inputs at tq's falling edge, so S1 has a whole output period to resolve
before S2 samples it (less S2's setup and S1's clock-to-q): its master latch while tq is low,
its slave latch while tq is high (docs/failures/phdiv-sync-half-period.md).

**Method** (benches/blocks/sync_tau.py, a design script, not a sign-off bench; its measures
are tested in tests/test_sync_tau.py, on a synthetic exponential with a known tau and on
garbled inputs).  Eight copies of syncdiv's S1 and S2 (their device and wire-load lines copied
from the circuit; S2 is S1's load as in the divider), each with its own tq and tqn inverters
(2 fins, as syncdiv's) from one bench-only clock source (750 ps period, ratio 3 at 4 GHz) and
its own fc_req from a PWL source through 1 kohm * rscale with a 20 ps edge, the copies
differing only in that edge's time; nominal devices, trap, 0.5 ps step limit, reltol 1e-5,
abstol 1e-14 A, vntol 1e-8 V, 0.75 ns records from 0 (uic) with S1 and S2 held cleared for
the first 100 ps.  Eight rounds of one deck each (limits by count): round 0 spreads the data
edges from -60 to +60 ps about tq's falling edge; each later round spreads them inside the
one interval where the outcome (q1 high 300 ps after the edge) flips, nine times narrower, so
the last bracket is 3.6e-18 s wide.  Resolution time: on the side where q1 rises, from tq's
falling edge (vdd/2) to q1's rising edge (vdd/2); on the other side, to the last time before
tq's rise (the master's hold) that the master's nodes sa_mi and sa_mo are less than vdd/2
apart.  Fit: t = a - tau ln|d|, d the edge's offset from the metastable point, over the points
25 to 400 ps above S1's nominal clock-to-q (q1 side) or above 0 (master side), each side on
its own; T_w = sum over the sides of exp((a - t_cq) / tau) (an edge within T_w exp(-t_r / tau)
of the metastable point leaves q1 later than t_cq + t_r), the master side's a moved by q1's
delay after the master once it resolves late (-0.20 ps, the median over the q1 side's points
resolving 100 ps or more after the edge); t_cq S1's clock-to-q for an edge 60 ps early; t_su
the offset at the pin where t_q1 is 10 % above t_cq (the same flop as S2).

**Runs** (`SIGNOFF_CORNER=ss_0p665_100c python3 benches/blocks/sync_tau.py --edge rise`,
rising fc_req, 2026-12-21 05:49 to 06:09 UTC, on the circuit of commit ec9c3c3, schematic,
nominal; the eight rounds took 63, 213, 44, 349, 29, 251, 100 and 25 s of CPU, the rounds with
copies near the metastable point the dearer; figures printed again from the same waves by
`--reuse`):

| figure (ss_0p665_100c, rising fc_req) | value |
|---|---|
| metastable point (fc_req at vdd/2 before tq's fall at vdd/2, at the pin) | 14.15 ps |
| tau, q1 side (23 points, \|d\| 1.8e-18 to 7.8e-14 s, rms 1.11 ps) | 12.47 ps |
| tau, master side (28 points, \|d\| 1.8e-18 to 6.8e-12 s, rms 3.44 ps) | 13.68 ps |
| local slope of t_q1 a decade at a time (\|d\| 7.8e-14 down to 1.8e-18 s) | 12.59, 12.87, 12.90, 11.09 ps |
| S1's nominal clock-to-q t_cq (data 60 ps early) | 36.40 ps |
| setup t_su (10 % push-out of t_cq) | 22.90 ps |
| T_w (both sides, with the larger tau, 13.68 ps) | 6.11e-12 s |
| t_r = 750 ps - t_su - t_cq | 690.7 ps (50.5 tau) |
| MTBF at the fastest request rate (27.78 MHz: a toggle per 9 reference cycles, rtl/regs.sv FC_HOLD), f_clk 1.333 GHz | 3.78e16 s = 1.2e9 years |
| MTBF at 1 kHz of requests | 1.05e21 s = 3.3e13 years |
| the same with the master's hold alone (t_r = 375 ps - t_cq = 338.6 ps): fastest rate / 1 kHz | 2.5e5 s (2.9 days) / 6.9e9 s (220 years) |
| tau of S1's slave latch (its own run, below): the two sides | 13.17 ps, 12.94 ps |
| MTBF with the master's hold at 13.68 ps and the slave's at 13.17 ps: fastest rate / 1 kHz | 1.03e17 s (3.3e9 years) / 2.9e21 s (9.1e13 years) |

The fit is one exponential over four decades of the offset (the local slopes agree within 2 ps;
the deepest decade, 11.1 ps, is where the solver's tolerance begins to show).  The MTBF with
the whole period uses the master's tau for the slave's hold too (tq's rise to S2's edge); the
last row shows why that matters: with the master's half period alone (as S1 on tq's rising
edge had before, less its setup) the synchronizer would not reach the target of 1000 years at
the fastest rate.  So the slave's own regeneration was measured
too (`SIGNOFF_CORNER=ss_0p665_100c python3 benches/blocks/sync_tau.py --edge rise --latch slave`,
2026-12-21 06:28 to 06:31 UTC, rounds 0 to 6 at 14 to 26 CPU s each; the same deck with S1's
slave latch alone, its input driven by a one-fin inverter from the data source as the
master's gate drives it, S2 its load, closing at tq's rising edge; round 7, with its data
edges 3e-18 s apart, stopped with "Timestep too small" at a data edge's breakpoints, so the
figures are of rounds 0 to 6, `--rounds 7 --reuse`; docs/failures/phdiv-sync-tau-deck.md):
tau 13.17 ps on the side where q1 goes high (26 points, rms 1.74 ps) and 12.94 ps on the other
(24 points, rms 0.76 ps), against the master's 13.68.  With the master's hold (tq's fall to
its rise, less t_cq) at the master's tau and the slave's hold (tq's rise to S2's edge, less
t_su) at the slave's, the exponent is 24.76 + 26.74 = 51.50 and the MTBF 1.03e17 s (3.3e9
years) at the fastest request rate and 2.9e21 s (9.1e13 years) at 1 kHz (`--reuse
--tau-slave 13.165e-12` on the master's waves): the target of 1000 years at the fastest rate
is met by a factor of about 3e6, and it needs the slave's hold (the master's half alone gives
2.9 days).  Where the master is still undecided at tq's rise, the slave takes its level and
regenerates from it; the slave's trip point need not be the master's metastable level, which
can only shorten that.

Not run: falling fc_req (the same flop, the other polarity of its master), tt and ff, and
mismatch; the MTBF is per instance (one synchronizer in the IP).

## Reset in the low phase

Design runs of phdiv alone on the bench-only phase source (`python3 sizing/size_phdiv.py
--reset FC CORNER`, schematic, nominal devices, one corner a run; rstb from 1 kohm * rscale
with 20 ps edges; the circuit of commit ec9c3c3 and later, the same circuits).  After the first
release at 0.32 ns, rstb pulses fall at instants spread over the output period: at ratio 3
(fc 0x05) eight pulses of 1 ns, each falling at a phase k/8 + 1/16 of the period after the
restart before it (guessed from the first output edge's delay after a release, 1.28 ns); at
ratio 24 (fc 0x38) four pulses of 4 ns (the logic's), at the guessed phases 0.1, 0.25, 0.4 and
0.75 (4.64 ns to the first edge after a release).  Every release is on the phase source's
grid, so each restart is alike; the phase at which each pulse really fell is measured (from
clk_fab's last rising edge before it; below 0.5 is the high phase).  Measures
(sizing/size_phdiv.py, tests in tests/test_size_phdiv.py): the shortest whole clk_fab phase
after the first release, as a share of the period (shortest_phase); for each pulse whether
and when rstgb fell (the take), clk_fab's highest level from the take to the release, and the
first period after the release (pulse_rows).

| corner | ratio | circuit | each pulse: phase of the period at rstb's fall (delay to the take, ps) | shortest clk_fab phase (share of the period) | clk_fab highest while held (vdd) | first period after the releases (ratio) | run (UTC, 2026-12-21) |
|---|---|---|---|---|---|---|---|
| ss_0p665_100c | 3 | ec9c3c3 | 0.385 (137.1), 0.510 (39.0), 0.635 (33.7), 0.760 (606.6), 0.885 (512.8), 0.010 (419.0), 0.802 (575.3), 0.260 (231.3) | 49.71 % | 0.028 | 0.9996 after each of the seven | 06:07 to 06:16 |
| tt_0p70_25c | 3 | ec9c3c3 | 0.119 (319.6), 0.911 (475.9), 0.369 (131.8), 0.494 (34.2), 0.619 (26.0), 0.744 (an 8 ps dip at 26.5, then 601.0), 0.869 (507.2), 0.994 (413.4) | 49.45 % | 0.005 (from the real take) | 1.0000 after each | 06:30 to 06:39 |
| ff_0p735_0c | 3 | ec9c3c3 | 0.142 (293.5), 0.934 (449.8), 0.392 (105.8), 0.517 (21.7), 0.642 (21.5), 0.767 (574.9), 0.892 (481.1), 0.017 (387.3) | 49.39 % | 0.006 | 1.0000 after each | 06:39 to 06:48 |
| tt_0p70_25c | 24 | ec9c3c3 | 0.146 (2156.4), 0.338 (1006.3), 0.446 (356.1), 0.796 (26.0) | 49.93 % | 0.005 | 1.0000 after the last (the others' next pulse falls in the first period) | 06:31 to 06:45 |
| ss_0p665_100c | 24 | ec9c3c3 | three before the first edge after a release (33.8 each: d0 guessed 1.5 ns), 0.277 (1388.7) | 49.93 % | 0.007 | 1.0000 after the last | 06:16 to 06:25 |
| ff_0p735_0c | 24 | 3e57dae | 0.191 (1887.6), 0.258 (1487.6), 0.491 (87.2), 0.841 (29.5) | 49.92 % | 0.006 | 1.0000 after the last | 06:45 to 07:02 |
| ss_0p665_100c | 24 | 3e57dae | 0.184 (1962.8), 0.250 (1562.8), 0.484 (162.1), 0.834 (48.1) | 49.93 % | 0.005 | 1.0000 after the last | 06:48 to 07:04 |
| tt_0p70_25c | 3 | 3e57dae | 0.119 (329.8), 0.911 (486.2), 0.369 (142.1), 0.494 (44.7), 0.619 (36.3), 0.744 (36.3), 0.869 (517.4), 0.994 (423.7) | 49.45 % | 0.027 | 1.0000 after each | 07:05 to 07:12 |

The tt run at ratio 3 on the first circuit found a race (docs/failures/phdiv-reset-take-race.md):
rstb fell at 19.876 ns, 19 ps before tq rose, and the take's oai output, which then drove the
divider, dipped below vdd/2 for 8 ps and came back; the reset was taken at the next fall
(601 ps later), no phase was cut, every period whole.  Since commit 3e57dae the flag drives
the divider through rtk and an inverter; the same schedule at tt (last row) took that pulse at
once and cleanly: rstgb fell once (19.912 ns) and stayed low, rsyncb rose at 19.937 ns, FO took
the tq that had risen at the next ck edge (ob down to 0.157 vdd), and clk_fab stayed at or
below 0.027 vdd.  The other runs on ec9c3c3 (ss and ff at ratio 3, tt and the first ss at
ratio 24) had no pulse within a gate delay of tq's rise.  In these decks, which start at a full
supply from all nodes at 0 (a step, not a ramp), rstgb rose for about 75 ps at t = 0 before
rtk was up and then stayed low until the release; the ramp of the loop's order is below.

So no clk_fab phase around a reset is shorter than 49.39 % of the period (ff, ratio 3) at any corner or
ratio run: a pulse that falls in a high phase (or in the mux cycle before one, tq already
high) is taken just after clk_fab's fall (the take delay: the time left to the fall and about
30 to 50 ps of gates), one that falls in a low phase at once (the gate delay alone); clk_fab
stays low while the reset is held, and the first period after every release is the code taken
in reset (ratio 3 from the first period, ratio 24 from the first period).  The ratio-24 run of
06:16 at ss had guessed 1.5 ns to the first edge after a release and put three of its pulses
before it (all taken in 33.8 ps, clk_fab low, no phase under 49.9 %); the run was repeated
with the measured 4.64 ns.

**Start in the loop's order, with the take.**  The ring (dco_core) with phdiv in the loop's
order and times, as under start in the loop's order above (supply ramp 0 -> vdd in 1 ns from
all nodes at 0, uic; rstb low from the start, up at 19.0 ns with the ring parked, en_dco at
23.0 ns, rstb low at 31.0 ns and up at 35.0 ns; `SIGNOFF_CORNER=CORNER python3
benches/blocks/phdiv_start.py --out start_CORNER --fc-fixed --shift 8.5e-9`; band and fine
the CODES of that script):

| corner | circuit | band / fine | T_dco (ps) | first clk_fab periods after the release at 35 ns (T_dco) | its first edge after | periods after the parked release, from en_dco (T_dco) | first edge after en_dco | clk_fab before en_dco | CPU | run (UTC, 2026-12-21) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_0p665_100c | ec9c3c3 | 15 / 21 | 244.514 | 2.9984 3.0001 3.0000 2.9999 3.0001 3.0001 | 1.518 ns | 2.9969 2.9990 2.9987 2.9990 2.9991 2.9991 2.9990 2.9993 | 1.293 ns | at most 0.001 vdd | 315 s | 06:25 to 06:31 |
| ff_0p735_0c | 3e57dae | 96 / 22 | 237.258 | 2.9996 3.0001 3.0004 2.9996 3.0002 3.0002 | 1.416 ns | 3.0003 3.0003 2.9996 3.0003 3.0000 2.9997 3.0003 2.9996 | 1.553 ns | at most 0.000 vdd | 339 s | 07:02 to 07:08 |
| tt_0p70_25c | 3e57dae | 48 / 20 | 236.910 | 3.0002 3.0001 2.9999 2.9997 2.9996 3.0000 | 1.299 ns | 2.9995 2.9995 2.9994 2.9993 2.9992 2.9995 2.9998 2.9999 | 1.454 ns | at most 0.000 vdd | 283 s | 07:12 to 07:17 |

Ratio 3 from the first period after both releases at every corner (within 0.0031 T_dco, the
first period at ss after the parked release).  With no clock and rstb low from the supply
ramp, the take came up taken at every corner: at 18.8 ns rsyncb
was high, tq low, the latches open (ld high), S1 to S3 low and the select s0 alone, and
clk_fab stayed at or below 0.001 vdd until the ring ran.  At ss the reset of 31.0 ns fell in a
clk_fab high phase (it rose at 30.894 ns): rsyncb rose at 31.310 ns, 55 ps after clk_fab's fall
at 31.255 ns, so that high phase was whole (361 ps); before, rsyncb rose at once and would have
ended it after about 150 ps.  The T_dco of these runs (244.5 ps at ss) is not that of the
earlier table (250.1 ps; the DCO has changed since), so the release instants against the
ring's phase differ and the first edges' delays are not compared one for one.

## Bench figures

**A reset on a pending ratio change (from 2026-12-22, the bench of commit 4826a12).**  The
logic's fc handshake now clears fc_req to 0 at the edge at which div_rstb falls, holds fc
while div_rstb is low and for FC_HOLD (32 ns) after it rises, and loads a RATIO write made
meanwhile by a normal handshake after the hold (the specification's fc handshake).  The bench's
sources do the same (benches/divider.py request_levels(): each toggle flips fc_req, each rstb
fall clears it with an edge of its own at the same instant, fc holds its code through the reset
and the release, later toggles start from 0), and the fixed chain (chain 3) has two resets of
one reference cycle (4 ns) at instants taken from the schedule's bounds only:
- on a pending change: its change 7 -> 10 (fc 0x13 -> 0x1D, the chain's eleventh, a toggle
  0 -> 1): fc takes the new code, fc_req toggles 1 ns later, and rstb falls 1.25 old nominal
  periods (2.19 ns) after the toggle, so that S1 has surely taken the toggle (at the first tq
  falling edge after it, at most a period later) and the earliest load (1.5 periods after the
  toggle, for a toggle just before S1's edge) has not come, at any phase of the divider's
  edges (pending_ok()); a take that waits for clk_fab's fall then still comes before the load,
  since the high phase it waits for ends before the load's own tq rise.  The divider's latches
  take the code at the pins in reset, so it must run at 10 from the first period after the
  release; the change after it (10 -> 3) is made by the handshake from fc_req = 0.  Where rstb
  fell is measured against clk_fab's period and against the request path from the divider's
  own nodes (S1's output, rstgb, the latches' ld: divider_measure.pending_load); a load before
  rstb's fall fails the measure (the reset would not have landed on a pending change).
- plain, as before: after the chain's last code (ratio 3) has held two periods at their
  latest, no change pending.
Each reset's four periods after the release are read against the code held at the pins (the
new code at the pending reset; before, the reset code 3 was assumed): a period of another count
(the old code back, or neither) is a torn change in torn_changes, not a failed measure; the
codes after a torn pending reset are not measured and named.  reset_min_phase_pct is the worst
over both resets.  Known-answer tests: tests/test_divider_measure.py (a pending reset loaded
whole, the old code back first or after the held one, a period of neither code, missing
records; the schedule against an ideal divider with the resets, whose check of the take
against the load catches rstb at 1.6 old periods).  Cost in the schedule at a 250 ps DCO
period: chain 3 from 107.03 to 112.54 ns (4 ns low and the first edge's bound after the release
against the handshake's latency, and the old code's fourth period before the reset), chain 2
from 114.77 to 115.27 ns (chains() now deals it 10.5 and chain 3 10), the longest chain
unchanged (chain 1, 115.77 ns); 458.6 ns in all against 452.6.

The bench at tt on 4826a12 (`signoff sim signoff/asrota.toml divider --corner tt_0p70_25c`,
2026-12-22 15:47 to 16:08 UTC, 21.3 min wall, schematic with estimated wire loads, nominal
devices, four chains side by side beside other runs at a load average of 5 to 9 on the 8
cores; DCO code band 54 fine 10, 4.0008 GHz, T_dco 249.95 ps), against the run of 00:33 on the
tree then (below, Bench cost):

| figure | tt_0p70_25c, 4826a12 | tt_0p70_25c, 2026-12-22 00:33 | bound |
|---|---|---|---|
| period_error_pct | 0.0407 (ratio 3) | 0.0407 | at most 0.5 (row ratio_period) |
| ratios | 33 | 33 | at least 33 (row ratio_count) |
| min_phase_pct | 49.26 | 49.27 | at least 40 (row ratio_change_phase) |
| two_hot_cycles | 0 (194 cycles sampled, none with no select) | 0 | goal 0 |
| torn_changes | 0 (36 changes and 2 resets) | 0 | goal 0 |
| first_period_error_ps | 0.20 (3 -> 24) | 0.20 | goal at most 2 |
| reset_min_phase_pct | 49.27 (the plain reset; the pending one 49.68) | 49.27 (the plain one, the only reset) | goal at least 40 |
| worst latency, toggle to the new ratio's first edge | 12.20 ns (24 -> 3) | | the logic's 32 ns hold |
| cost: ngspice runs, time points, iterations, CPU min (children's rusage) | 9, 99544, 428317, 72.6 | 9, 98330, 423148, 64.5 | |

The pending reset: fc 0x13 -> 0x1D at 76.1875 ns, fc_req 0 -> 1 at 77.1875 ns; S1 took the
toggle at 77.4722 ns; rstb fell (and fc_req to 0) at 79.3755 ns, 2.188 ns after the toggle,
0.491 of clk_fab's 1749.6 ps period after its last rising edge, in its high phase; the divider
took the reset at 79.4127 ns, 37 ps after rstb's fall (just after clk_fab's fall: the high
phase was held whole), with no load of the new code before it; after the release the periods
were 10 10 10 10 DCO periods (the held code, whole), the first 2499.5 ps; its shortest phase
49.68 % (reanalysed from the run's chain-3 waveform with the same analyse(): the bench of
4826a12 printed the worst of the two only; each reset's note prints its own since).  The plain reset: rstb
low at 103.3135 ns, 0.319 of the period after its last rising edge, in the high phase; 749.7 /
749.9 ps either side; 3 3 3 3 after the release, whole.  Both fell in a high phase, so both show
the take holding a high phase whole.  The chains: 114.8, 115.5, 115.0 and 112.5 ns simulated,
23090, 23226, 23126 and 22731 time points (chain 3 with both resets).  The cost: 1214 time
points (1.2 %) and 5169 iterations (1.2 %) more than the run of 00:33; its 64.5 CPU minutes
were on an otherwise idle machine, these 72.6 beside other runs (the cost note, with the
bench's Python, 74.8), so the CPU minutes do not compare one for one.  Not run: ss and ff with
this bench, and the logic's own handshake (its RTL is another block's): the bench's sources
stand for it.

**On the repaired divider (2026-12-21).**  The divider with S1 on tq's falling edge, the reset
take and ob's half keeper (merge b2eaf5d), the bench's schedule moved to that timing (09ac596:
a toggle is taken at the first tq falling edge after it and loaded 1.5 periods later, so the
predicted toggles go 2 periods and DELTA before the chosen edge, and the fixed toggles' bounds
are 1.5 and 2.5 periods), and, at ss and ff, the mux hand-over fix with the erot repair
(434a2b2 and h-mux2, merge 8faaa8d).  `signoff sim signoff/asrota.toml -D wires=1 divider
--corner CORNER --out build/signoff/...`, schematic, nominal devices; tt on 09ac596 (before the
mux merges; 2026-12-21 07:18 to 07:42 UTC), ss and ff on 8faaa8d (07:52 to 08:20, side by
side with a loop bench run):

| figure | tt_0p70_25c (09ac596) | ss_0p665_100c (8faaa8d) | ff_0p735_0c (8faaa8d) | bound |
|---|---|---|---|---|
| period_error_pct | 0.0383 | 0.0742 | 0.0397 | at most 0.5 (row ratio_period) |
| ratios | 33 | 33 | 33 | at least 33 (row ratio_count) |
| min_phase_pct | 49.22 | 48.75 | 49.37 | at least 40 (row ratio_change_phase) |
| first_period_error_ps | 0.84 (7 -> 10) | 3.39 (4 -> 4.5) | 0.25 (15 -> 17.25) | goal at most 2 |
| reset_min_phase_pct | 49.32 | 48.90 | 49.38 | goal at least 40 |
| where the reset fell (share of the clk_fab period after its rising edge) | 0.824, low phase | 0.585, low phase | 0.848, low phase | |
| two_hot_cycles, torn_changes | 0, 0 | 0, 0 | 0, 0 | goals 0 |
| worst latency, toggle to the new ratio's first edge | 12.20 ns (24 -> 3) | 12.20 ns | 12.20 ns | the logic's 32 ns hold |
| cost: ngspice runs, time points, CPU min (the bench's cost note) | 9, 108055, 77.6 | 11, 110039, 78.8 | 8, 107033, 88.9 | |

The three rows are met at every corner.  At ss the first period after a change is 3.39 ps off
at worst (4 -> 4.5), over the 2 ps goal and under the quarter-eighth margin (7.8 ps) of the
measure; it was up to 8.72 ps on 388eb31's circuits.  The chains are 123.7 to 126.9 ns long
(120.1 ns before the schedule's move).  In all three runs the bench's one reset fell in the
low phase of clk_fab, so none of them shows the take holding a high phase whole; that is
shown by the reset-pulse design runs above (Reset in the low phase: three or four pulses at each
corner and ratio fell inside a high phase, and every one was taken just after clk_fab fell).
tt was not rerun on the mux fix in these bench runs.  The sign-off run of .ci/run on a clean
clone of 01bb967 (2026-12-21 08:22 to 09:50 UTC, schematic, the divider of 8faaa8d at every
corner) gave period_error_pct 0.0409 / 0.0742 / 0.0397 %, 33 ratios, min_phase_pct 49.26 /
48.75 / 49.37 %, first_period_error_ps 0.30 / 3.39 (4 -> 4.5) / 0.25, reset_min_phase_pct
49.25 / 48.90 / 49.37 %, two_hot_cycles and torn_changes 0 at tt / ss / ff (the README's
results table; the goals judged then by benches/divider_goals.py, since removed: signoff's rows divider_two_hot, divider_torn, divider_reset_phase and divider_first_period judge them now).  The CI run on ba8b560
(2026-12-22 01:02 to 02:19 UTC, the same circuits, the bench's fc 1 ns ahead of its request
instead of 4 and the KLU solver; Bench cost): period_error_pct 0.0407 / 0.0750 / 0.0376 %, 33
ratios, min_phase_pct 49.27 / 48.79 / 49.39 %, first_period_error_ps 0.20 / 3.72 / 0.31 (at ss
6 -> 7 in the fixed chain, whose toggles the shorter lead moved to other phases of the old
period), reset_min_phase_pct 49.27 / 48.78 / 49.35 %, two_hot_cycles and torn_changes 0.  The
CI run on 2551c6d (2026-12-22 16:30 UTC, the bench with the reset on a pending change; the same
circuits but syncdiv's header comment): period_error_pct 0.0407 / 0.0750 / 0.0376 %, 33
ratios, min_phase_pct 49.26 / 48.76 / 49.37 %, first_period_error_ps 0.204 / 3.716 / 0.306,
reset_min_phase_pct 49.27 / 48.89 / 49.40 % (the plain reset the worst at each corner; the
pending one 49.68 / 49.61 / 49.74 %), two_hot_cycles and torn_changes 0 at tt / ss / ff; the
reset on the pending change 7 -> 10 fell 0.491 / 0.463 / 0.504 of clk_fab's period after its
last rising edge and the divider ran 10, 10, 10, 10 DCO periods after the release at every
corner (whole, at the held code).  The figures below are of the divider before.

Divider bench (`signoff sim signoff/asrota.toml divider --corner CORNER --out
build/signoff/divider_CORNER`; schematic with estimated wire loads, nominal devices; the ring
and the divider with div16 on q0 and the clk_fab outbuf, as in the loop; 33 ratios, four
chains of changes, time step at most 5 ps; benches/divider.py).  fc and fc_req come from bench
sources with 20 ps edges behind 1 kohm: fc changes, fc_req toggles 4 ns later, fc holds until
the divider's latches have surely closed after the load.  Chains 0 to 2 place each toggle in
the middle of the window that loads the code at a predicted output edge; chain 3 (ratios 3.5
to 7 and 10, twelve changes) toggles at fixed instants, on the grid of the old ratio's nominal
period counted from reset release plus i/8 of it for its i-th change, whatever the divider's
edges.  Every change counts in every figure; the edge from which a code is in force is found in
the waveform.

**How the bench reads a period (from 2026-12-21).**  Each clk_fab period is read as a whole
count of eighths of the DCO period of the same run (benches/divider_measure.py eighths():
period / (T_dco / 8) rounded), since every output edge of this divider is a phase edge: a
period is of ratio r when its count is 8 r; a change is in force from the first period whose
count is the new ratio's; a period of the old count after the new one, or of a count neither
old nor new, makes the change torn; a period more than a quarter of an eighth (7.8 ps at a
250 ps DCO period) off a whole count fails the measure.  Before, a period was of a listed ratio
within 0.7 % of it (divider_measure.TOL, whose comment assumed a 1 to 2 ps hand-over error):
the first ratio-3 period after 23 -> 3 at ss, 0.79 % (5.9 ps) short from the mux's pull-up
hand-over (below, first period after a change), read as no ratio, so the bench measured nothing
at ss in the CI run on 2535326 (2026-12-20 23:52 UTC; docs/failures/divider-ss-last-change.md).  Eighths are 31 ps apart
(4.2 % at ratio 3), so that period reads 24 eighths and is counted.  Its size is a figure of its
own now, first_period_error_ps (worst over every change of |first period - ratio x T_dco|, the
change named in a note), with a [[goal]] of 2 ps.  Every code is held for at least two output
periods before the next request (the last code of each chain had one; the measured codes keep
four).  And the fixed chain (chain 3) ends with a reset at an instant the bench does not take
from the divider's edges: after its last code's two periods at their latest bound, rstb (phdiv's
and div16's, as div_rstb drives both) goes low for one reference cycle (4 ns, as the logic's
band-search trials, rtl/sequencer.sv) from its 1 kohm source with 20 ps edges, and the record
runs on for the reset code's four periods after the release; reset_min_phase_pct is the
shortest high or low phase of clk_fab from the last rising edge before the assertion to the end
of the fourth period after the release, as a share of the shorter of the last full period
before the assertion and the first after the release ([[goal]] at least 40), and a note says
where in the clk_fab period the assertion fell.  A single reset at a fixed instant falls
wherever the divider's phase puts it: it shows a runt only where it falls in clk_fab's high
phase.  two_hot_cycles and torn_changes are [[goal]] entries too (at most 0).  The
specification's figures are as before.  Cost: the reset adds about 10 ns to chain 3 (4 ns low,
up to 2 ns to the first edge, four ratio-3 periods, margins) and the second period of the last
code about 0.75 ns to every chain; the dealing of chains() counts both, the fixed chain now
holds ratios 3.5 to 8 (8 instead of 10), and the longest chain goes from 119.76 to 120.14 ns at
a 250 ps DCO period (chain 0, by the last code's second period), 468.1 to 478.5 ns in all.

The bench with this measure on the circuits of then (before the hand-over fix and the reset
take) at ss (`signoff sim signoff/asrota.toml
-D wires=1 divider --corner ss_0p665_100c --out build/signoff/bench-ss`, 2026-12-21 05:40 to
06:11 UTC, the bench of commit 6e18f37, schematic, nominal devices, beside other runs at a load
of 6 to 10 on the 8 cores): no figure.  Chains 0 to 2 were measured; chain 3 failed the measure
at its change 4 -> 4.5 (toggle at 30.88 ns): the first period of ratio 4.5, from 32.170 ns, is
1.11626 ns, 35.721 eighths of T_dco (249.994 ps), 8.72 ps short of 36 eighths and so more than a
quarter of an eighth off a whole count; the bench printed every figure as failed and exited 1.
Read after the run from the four chains' waves with the bench's own functions (analyse(),
eighths(), reset_phase_share(); a look at the record, not figures of the bench): chains 0 to 2
give period errors up to 0.1996 % (chain 0), min phase 48.61 %, no torn change, no two-hot
cycle; the first period of a new ratio is off by -8.72 (4 -> 4.5), +7.55 (7 -> 8), -7.31 (7.5
-> 10.5), +6.92 (3.5 -> 3.75), -6.92 (6 -> 7), +6.48 (4.5 -> 5), +6.27 (3 -> 7.5), +6.16 (3 ->
24), -6.02 (24 -> 3), -5.96 (8 -> 3), -5.91 (23 -> 3) ps and under 6 ps elsewhere, so the
hand-over error at ss was up to 8.7 ps on those circuits, not the 4.7 to 5.9 ps of the
changes into ratio 3 alone; and ratios 3.5 and 4.5 alternate by about 4.5 ps from period to
period inside the ratio (27.93 / 28.07 and 35.92 / 36.08 eighths), under the margin.  The reset
(chain 3, rstb low at 110.355 ns) fell 0.841 of a clk_fab period after its last rising edge, in
the low phase, so it cut no high phase: reset_min_phase_pct would read 48.71 % (periods either
side 749.98 / 749.67 ps; first rising edge 1.62 ns after the release, then four periods of
24.000 eighths).  The runt that reset path made (rsyncb forced clk_fab low at once) did
not show, because this one instant fell in the low phase; the bench's tests show the figure
catching one that falls in the high phase.  Cost: 11 ngspice runs, 105822 time points, 67.6
CPU minutes (each run's own rusage, deck.cpu.json), the four chains 23979 to 24169 time points
each (chain 3, with the reset, 24154; chain 0, the longest, 24169 for 120.2 ns).

At tt on the same circuits (`... --corner tt_0p70_25c --out build/signoff/bench-tt`,
2026-12-21 06:12 to 06:42 UTC, commit 77d2aba, whose changes after 6e18f37 are the failure
messages only; load 8 to 9 on the 8 cores): period_error_pct 0.0355 % (at ratio 3), ratios 33,
min_phase_pct 48.94 %, two_hot_cycles 0 of 222 sampled cycles, torn_changes 0 of 37,
first_period_error_ps 0.734 (+0.73 ps, 3 -> 24, chain 0), reset_min_phase_pct 15.98 %: rstb
went low at 110.3545 ns, 0.063 of a clk_fab period (47 ps) after its rising edge at 110.3075
ns, in the high phase, and clk_fab fell at 110.4273 ns, a 119.8 ps high phase against periods
of 749.8 / 749.9 ps either side: the runt of that reset path, before the reset take (rsyncb
forced clk_fab low at once), under the goal's 40 %; the first rising edge came 1.33 ns after the release, then
four periods of ratio 3.  Fixed toggles' phases 0.024 to 0.988 of the old period (12); worst
latency 9.200 ns (24 -> 3).  Cost: 9 ngspice runs, 103687 time points, 445032 iterations,
75.2 CPU minutes (the children's rusage), chains of 23974 to 24161 time points (chain 3 with
the reset 24157, 1471 s wall; chain 0 24161, 1514 s).  ff was not run.

The divider of 2026-12-20 (before S1 on tq's falling edge, the reset take, the half keeper and
the hand-over fix; the bench before its eighths measure and its reset): runs of 2026-12-20,
one corner at a time, of the circuits and the bench of commit ae9fda7 (the commits after it
up to the runs changed comments of the circuits only):

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|
| period_error_pct (worst over 33 ratios, the worse of the first and the last four periods) | 0.0351 (at 3) | 0.1633 (at 3) | 0.0415 (at 3) | at most 0.5 |
| ratios | 33 | 33 | 33 | at least 33 |
| min_phase_pct (shortest phase across a change, share of the shorter period) | 48.97 | 48.67 | 49.12 | at least 40 |
| two_hot_cycles (output cycles with two selects on, sampled 20 ps before the last mux falling edge before each output edge) | 0 of 213 | 0 of 213 | 0 of 214 | 0 |
| torn_changes (changes with an output period of neither the old nor the new ratio) | 0 of 37 | 0 of 37 | 0 of 37 | 0 |
| latency, toggle to the new ratio's first clk_out edge: worst; out of ratio 24 | 9.198 ns (24 -> 3); 9.198 ns | 9.201 ns (24 -> 3); 9.201 ns | 9.198 ns (24 -> 3); 9.198 ns | load within 32 ns |
| fixed toggles' phases in the old period (12 changes) | 0.038 to 0.997 | 0.022 to 0.988 | 0.061 to 0.892 | |
| run folder | build/signoff/divider_tt_0p70_25c, 10:22 to 10:47 | build/signoff/divider_ss_0p665_100c, 10:48 to 11:12 | build/signoff/divider_ff_0p735_0c, 11:12 to 11:40 | |

**At ss on the hand-over fix (commit 434a2b2), 2026-12-21.**  `signoff sim signoff/asrota.toml
-D wires=1 divider --corner ss_0p665_100c --out build/signoff/mux-ss` (06:28 to 06:55 UTC,
schematic, nominal, the bench of 388eb31; 75.4 CPU minutes of ngspice, 93.7 by the bench's own
count with the code search; band 18 fine 13, T_dco 249.96 ps): period_error_pct **11.664 %**
(at ratio 7; missed, at most 0.5), ratios 33 (met), min_phase_pct 48.785 % (met), two_hot_cycles
0 of 211, torn_changes **1** of 37, latency 9.200 ns at worst (24 -> 3).  Read from the four
chains' waves with the bench's own functions (measure.edges at vdd/2 on clk_out, the chain's DCO
period from q0, divider_measure.ratio_of; a look at the record, not a figure of the bench):
the first period of every one of the 36 other changes lies within 2.52 ps of its ratio (the
largest: 6 -> 7 at -2.52 ps, out of a ratio with no switch into one with a step of two on every
other mux cycle; then 7.5 -> 10.5 at -1.75, 24 -> 3 at -1.58, 4 -> 4.5 at -1.54, 4.5 -> 5 at
+1.53, 23 -> 3 at -1.42; before the fix the same bench at ss saw 23 -> 3 at -5.9 ps and ended there,
docs/failures/divider-ss-last-change.md), and the last old period before each within 1.45 ps.
The one torn change is chain 3's 7 -> 10 (fixed toggles): its first period came out 10.2654
T_dco, 66 ps long, and the next ones 10.0000.  A design run of phdiv alone on ideal phases with
3 -> 7 -> 10 (after the bench, docs/failures/phdiv-torn-7-to-10-ss.md) gives the same, 10.2604
T, with every later output edge timed by phase 6 instead of 4: one switch of the new code's
first C23 cycles is missed; on 388eb31's circuits the same period is 10.0296 T (+7.4 ps).  So
this is a regression of the fix, open (not the gck nor's pmos on lb: at four fins the same).
So the row ratio_period was still missed at ss on 434a2b2; ratio_count and ratio_change_phase
met there in that run.  The missed switch is repaired since (erot's path, h-mux2) and the bench
meets the three rows at every corner on the repaired divider (the table at the head of this
section).
The same bench at ss with doubled wire loads (`-D wires=2`, --out build/signoff/mux-ss-w2,
06:55 to 07:15) passed its start check and measured nothing (first switches after a load a mux
cycle out, as before; docs/failures/phdiv-switch-margin-2x.md, third attempt).

At ss with doubled wire loads (`-D wires=2`), on the band-cell DCO and the rotator's 4-fin gck
pull-down (2026-12-20 21:33 to 22:05, 70.3 CPU minutes, build/signoff/divstart_w2_ss): the
pre-run start check passed, but no figure could be measured (every figure `failed`): in
chains 0 to 2 the change back into ratio 3 was not in force before the record's end, and
chain 3 had 5 torn changes; the first switches after a ratio change miss their mux cycle at
ss 2x (docs/failures/phdiv-gck-low-phase.md, the bench after the fix).  Open: the second
attempt (docs/failures/phdiv-switch-margin-2x.md) found that each sizing tried that brought
the switch margin c back to 40 ps at ss 2x broke the first switch out of a static select, and
changed nothing; its design runs of this divider at 1x and 2x are under Switch timing, at doubled
wire loads.
In the runs on ae9fda7 (the table above), every change of the 37 (33 ratios entered, and each
chain's change back to 3 at its end) came out whole: each output period from a toggle to the next is the old ratio or the new one.  The latency out of ratio 24 is that of a
predicted toggle, placed in the middle of its one-period window: 1.5 periods and the mux
cycle; a toggle just after tq's rising edge waits up to two periods and the mux cycle (12.3 ns
at ratio 24), still within the 32 ns hold.  The fixed toggles' phases are measured from the
last clk_out rising edge before each toggle, as a share of the old period: they cover the
period, so the synchronizer's sampling edge (tq's rising edge, about 0.2 ns before clk_out's)
was met at every phase of it.  The worst period error at ss is ratio 3 after 24 (chain 0):
the first period after that change read 2.9803 DCO periods (5 ps short) and the first four
0.163 % short; the first period after 3 -> 24 read 24.0231 (6 ps long).  At tt the same
change read 0.0351 %.  Such a first period lay within divider_measure.TOL (0.7 %) of its
ratio, but not by much at ss (0.66 % against 0.7 %), and in the CI run on 2535326 it did not
(0.79 %, 23 -> 3; the bench reads eighths since, above); where it comes from is below (first
period after a change).  Before (the divider of 7aa5a2c, the bench that placed every
change in a safe window with fc straight into dynamic registers, runs of 2026-12-20 01:44 to
02:35): 0.0498 / 0.1056 / 0.0369 %, 33 ratios, 48.67 / 48.51 / 48.90 % at tt / ss / ff, with
no count of selects or of torn changes (the two-hot ring at ff did not show in those figures:
the two selects rotated together).

**First period after a change between a switching and a non-switching ratio.**  It is the
divider's, not the DCO's, and it is not a first switch after a long idle: the mux node's
falling edge comes later after a phase edge when no switch came before it.  Shown in design
runs of phdiv alone on the bench-only phase source (ideal 250 ps PULSE phases, no DCO; `python3
sizing/size_phdiv.py --load --seq 2e-9:38,22e-9:05 --stop 42e-9 CORNER`, one corner a run,
2026-12-20 15:37 to 16:03, 10.6 / 9.4 / 11.7 CPU minutes at tt / ss / ff; fc 3 -> 24 -> 3
with toggles 4 ns after each change; every output edge traced back to the phase in use,
sizing/size_phdiv.py edge_path):

| corner | first period 3 -> 24 (T) | first period 24 -> 3 (T) | phase to m fall, ratio 3 edges | ratio 24 edges | m at the phase edge, ratio 3 / 24 | m's high phase, ratio 3 / 24 |
|---|---|---|---|---|---|---|
| ss_0p665_100c | 24.0185 (+4.6 ps) | 2.9811 (-4.7 ps) | 28.44 ps | 32.38 ps | 0.862 / 0.952 vdd | 82.1 / 114.9 ps |
| tt_0p70_25c | 24.0014 (+0.4 ps) | 2.9987 (-0.3 ps) | 25.46 ps | 25.00 ps | 0.985 / 0.995 vdd | 108.0 / 120.5 ps |
| ff_0p735_0c | 24.0003 (+0.1 ps) | 3.0000 | 20.18 ps | 19.37 ps | 1.000 / 1.000 vdd | 122.1 / 122.8 ps |

The delays after m (m to ob's fall, ob to clk_out) differ by at most 0.4 ps between the two
kinds of edge.  At ratio 3 (a step of two every mux cycle) the mux node rises after each switch
only once the new pull-up is enabled (the new pmos enable, last but one in the hand-over's
order, crossed vdd/2 about 35 ps after the new phase's fall at ss), so m rose 29 ps later after
the phase's fall than at ratio 24 (no switch: m rises at the phase's fall), its high phase was
33 ps shorter and, at ss, where m's 10-90 % rise takes about 95 ps, it started its fall from
0.86 vdd instead of 0.95 and crossed vdd/2 3.9 ps sooner.  A change's first period starts at an
edge of the old code's kind and ends at one of the new code's: 24 -> 3 is short by that
difference (4.7 ps with the load's own edge 0.8 ps later still), 3 -> 24 long by it (4.6 ps),
every later period is whole.  At tt and ff m settles within its high phase either way and the
difference is under 1 ps.  The divider bench's 2.9803 / 24.0231 at ss (4.9 ps short, 5.8 ps long
against the chain's mean DCO period) are the same effect; a drift of the DCO period would
lengthen or shorten the four periods alike, not the first alone.  Within a ratio the rising
edges all come from the same kind of mux cycle (every Nsync C23 cycles), so no period inside a
ratio alternates by it; the 0x0E design run at ss shows 5.246 to 5.254 T, a 1 ps alternation of
another cause, not traced.  The hand-over moves an edge by up to 4.9 ps here, more than the 1 to
2 ps that divider_measure.TOL's comment allowed for; with TOL at 0.7 % (5.25 ps of a 750 ps
period) the measure still told the ratios apart, but at ss the first period of 24 -> 3 was 0.66
% off, and in the CI run on 2535326 the first period of 23 -> 3 0.79 % (5.9 ps), outside it.  The
bench now reads periods in eighths and prints this error as first_period_error_ps (above).

**Fixed on 2026-12-21 (commit 434a2b2): the pull-up settles m whatever the switch.**  The
mux's pull-up is twice as strong (pmos enable two fins, pmos input four), so that m reaches the
rail in the 87.5 ps a step-two switch leaves it as in the 125 ps after no switch; the eight
more drain fins on m make every phase-to-m delay 8 to 13 ps longer, and the rotator's switch,
which starts at m's fall, is made faster to pay that back and keep the order: stage-2 nmos pair
two fins, stage-3 pmos four, stage-3 nmos pair two, output inverter nmos four, the gck nor's
pmos on lb eight (each size's reason in the circuit headers).  Fins only: no device added
or removed (phmux 24 fins more, rotator 68 more).  Design runs of phdiv alone on the bench-only
phase source, the same command at each corner (`ASROTA_JOBS=1 python3 sizing/size_phdiv.py
--load --seq 2e-9:38,22e-9:05 --stop 42e-9 CORNER`, schematic, nominal, one ngspice thread;
before: 388eb31, 2026-12-21 05:24 to 05:50 UTC; after: 434a2b2's circuits, 06:08 to 06:24, 9.6
to 10.7 CPU minutes a run); periods in T_dco (250 ps), the error in ps:

| corner | first period 3 -> 24: before / after | first period 24 -> 3: before / after | last old period, ending at the load (3, then 24): before / after | phase to m, ratio-3 / ratio-24 edges (ps): before / after |
|---|---|---|---|---|
| ss_0p665_100c | 24.0238 (+5.95) / **24.0007 (+0.18)** | 2.9766 (-5.85) / **2.9942 (-1.45)** | 2.9957 (-1.08), 24.0040 (+1.00) / 2.9994 (-0.15), 24.0056 (+1.40) | 28.16 / 33.24; 46.15 / 46.50 |
| tt_0p70_25c | 24.0026 (+0.65) / **23.9996 (-0.10)** | 2.9975 (-0.63) / **2.9999 (-0.03)** | 2.9958 (-1.05), 24.0041 (+1.03) / 2.9957 (-1.08), 24.0048 (+1.20) | 26.32 / 26.13; 35.14 / 34.21 |
| ff_0p735_0c | 24.0005 (+0.13) / **24.0002 (+0.05)** | 2.9999 (-0.03) / **3.0000 (0.00)** | 2.9956 (-1.10), 24.0040 (+1.00) / 2.9954 (-1.15), 24.0044 (+1.10) | 21.34 / 20.54; 27.57 / 26.63 |

So the first period after either change is within 1.5 ps at every corner (5.9 ps at ss before),
as are all the other periods of these records (every later period 3.0000 / 24.0000 T within
0.0001).  What is left at ss (-1.45 ps after 24 -> 3) is the first ratio-3 period's start: the
first switch out of a static select starts m's fall from the rail (phase to m 47.62 ps) and the
later ones from 0.97 vdd.  The last period of the old code, which ends at the load's edge (an
edge of the new code's kind), is 1.0 to 1.4 ps off before and after alike: at tt and ff a
switching edge now comes 0.9 ps after a non-switching one (m settles either way, and the
switching edges add something of their own, perhaps gck's rise at the same instant; not
traced), at ss the two effects nearly cancel.  The step-two and step-one switches against no
switch in 5 ns records (fc 0x05, 0x0E and 0x38, mean phase-to-m delay over every mux falling
edge after 1.6 ns; a throwaway analysis, not in the project, of decks that sizing/size_phdiv.py's
deck() built from trial copies of the circuits, ss 1x, 05:25 to 06:07 UTC) chose the sizes:

| trial | changed from 388eb31 | step 2 - none (ps) | step 1 - none (ps) | phase to m, no switch (ps) | m at its fall, step 2 / none (vdd) | c at ss 1x (ps) |
|---|---|---|---|---|---|---|
| 388eb31 | - | -5.35 | +0.08 | 33.2 | 0.833 / 0.944 | 47.4 |
| pmos enable 2 fins | Npe<k> | -3.82 | +0.79 | 43.1 | 0.910 / 0.977 | 33.0 |
| pull-up 2x | Npe<k> 2, Npi<k> 4 | -0.64 | +1.01 | 46.5 | 0.974 / 0.999 | 25.0 |
| faster rotator alone | stage-3 nmos pair 2, stage-3 pmos 4, output nmos 4 | -4.16 | +0.42 | 33.2 | 0.854 / 0.944 | 64.5 (b 14.6) |
| pull-up windowed | a third series pmos in each pull-up, gated by p<k+1> (m rises T/8 after the phase's fall in every cycle), 2/2/1 fins | -1.05 | +2.31 | 24.4 | 0.716 / 0.741 | 49.9 |
| both | pull-up 2x and faster rotator | -1.78 | +0.72 | 46.5 | 0.960 / 0.999 | 45.6 (b 14.1) |
| both, stage-2 nmos 2 | the above and Nf<j>2a, Nf<j>2b 2 fins | -0.80 | +0.95 | 46.5 | 0.974 / 0.999 | 42.0 (7.2 at 2x) |
| chosen | the above and the gck nor's Ngp1 8 fins | (the --load runs above) | | 46.5 (the --load runs) | | 48.2 (16.5 at 2x) |

The windowed pull-up makes every rise start at a phase edge, but after a step-two switch the
new pmos enable still comes later than that edge and the old driver no longer helps m up, so m
stood at only 0.72 to 0.76 vdd at ss; not taken.  At ss with doubled wire loads the pull-up
does not quite settle m after a step-two switch (in the trial "both": step 2 - none -4.8 ps,
m at 0.91 vdd; the chosen circuit's step-two edges at 2x came 51.4 to 55.9 ps after the phase
against 56.6 ps for no switch in that trial, so up to about 5 ps): the goal here is the
stated loads.

**The first cycle after a load: a missed switch at 7 -> 10 at ss, fixed on 2026-12-21 (commit
d393748).**  On 434a2b2's circuits the change 7 -> 10 (fc 0x13 -> 0x1D) lost the switch of
the first cycle after the load at ss: the new code's rotate enable (in div23's state 10, erot
= w1) rose only 20 ps before the mux fall that closes the rotator's latch, lb barely moved and
gck was a runt (docs/failures/phdiv-torn-7-to-10-ss.md, with the trials).  Fix: the erot
latch two fins with its clock devices at the rails and its erot devices on lb, and the erot
gate's pull-up path on w1b two fins (reasons in circuits/rotator.sp and circuits/div23.sp).
Design runs of phdiv alone on the bench-only phase source (`python3 sizing/size_phdiv.py
--load --seq 2e-9:13,12e-9:1D --stop 26e-9 CORNER` and, at ss, `--load --seq
2e-9:38,22e-9:05 --stop 42e-9`; schematic, nominal, one ngspice thread; 434a2b2: 07:00 to
07:06 UTC; d393748's circuits: ss 07:22 to 07:28 (run from a copy of the worktree with the
same circuits), tt and ff 07:29 to 07:34, 3 -> 24 -> 3 at ss 07:29 to 07:37, 5.1 to 5.3 CPU
minutes a 7 -> 10 run and 7.5 for 3 -> 24 -> 3); periods in T_dco (250 ps), error in ps:

| corner | first period 7 -> 10: before / d393748 | first period 3 -> 7 (d393748) | last old period, ending at the load (3, then 7) (d393748) | lb low before the first new cycle's mux fall (ss) |
|---|---|---|---|---|
| ss_0p665_100c | 10.2604 (+65.1, a missed switch) / **10.0070 (+1.75)** | 6.9990 (-0.25) | 2.9945 (-1.38), 7.0058 (+1.45) | 19.6 ps (gck's rise 29.7 ps after that fall, 29.3 to 29.4 on the other enabled cycles) |
| tt_0p70_25c | 10.0025 (+0.63) / **10.0003 (+0.08)** | 7.0000 | 2.9955 (-1.13), 7.0044 (+1.10) | - |
| ff_0p735_0c | 10.0000 / **9.9999 (-0.03)** | 7.0000 | 2.9961 (-0.98), 7.0039 (+0.98) | - |

(The tt and ff figures before the fix are not 434a2b2's, which was not run there with this
change, but those of the first trial, 434a2b2 with the latch at two fins alone, 07:15 to 07:20,
which still missed the switch at ss: 10.2620.)  Every later period of these
records is 7.0000 / 10.0000 T.  At ss 3 -> 24 -> 3 on d393748's circuits: first period 3 -> 24
**24.0048 (+1.20 ps)** (434a2b2: 24.0007), 24 -> 3 **2.9931 (-1.73 ps)** (434a2b2: 2.9942), the
last old periods 2.9964 and 24.0057, every other period 3.0000 / 24.0000; after 3 -> 24 (erot
falls in the first new cycle) lb rose 18 ps before the mux fall and stood at 0.92 vdd at it,
gck at most 0.024 vdd in every disabled cycle.  At tt and ff (`--load --seq 2e-9:38,22e-9:05 --stop 42e-9
tt_0p70_25c ff_0p735_0c`, 07:42 to 07:52): 3 -> 24 24.0004 (+0.10 ps) and 24.0002 (+0.05), 24 -> 3
2.9999 (-0.03) and 3.0001 (+0.03), every other period 3.0000 / 24.0000 but the last old ones
(2.9956, 24.0041 at tt; 2.9961, 24.0036 at ff).  So the first period after these changes is
within 1.75 ps at every corner run.  With doubled wire loads (`--wires 2`, the 7 -> 10 run at
ss, 07:38 to 07:43) the switch is still missed, 10.2638 T: the last code output settles only 14
ps before the mux fall there (ld 120 ps after the fall before), so erot rises after it; open,
in syncdiv's load timing (docs/failures/phdiv-torn-7-to-10-ss.md).  It is older than
434a2b2: the same 2x run on 388eb31's circuits (07:45 to 07:51) settled the code 13 ps before
that fall and took a wrong code (12.2988 T, then 12.0000 instead of 10; 6.7686 after 3 -> 7).
Not run on d393748's circuits: the code-load runs with mismatch.  The divider bench ran on them
merged with the repaired synchroniser and reset take (8faaa8d: ss and ff, 2026-12-21 07:52 to
08:20 UTC) and in the CI run on 01bb967 at every corner (Bench figures).

## Bench cost

In the CI run on 01bb967: 9 / 11 / 8 ngspice runs and 79.1 / 77.5 / 88.4 CPU minutes at tt /
ss / ff (docs/ci_cost.md).  The table below is of the bench runs on ae9fda7 of 2026-12-20
10:22 to 11:40 (Bench figures, the divider of that day): children's rusage of the bench's
ngspice runs (resource.getrusage(RUSAGE_CHILDREN), the code search and the pre-run included),
with ngspice's rusage of the same runs for the time points and iterations; one corner at a time, the shared 8-core machine at a load average of 4
to 5 (at ff a code-load design run of this block overlapped the chains' first two minutes):

| corner | ngspice runs | time points | iterations | CPU min | chains (ns simulated) |
|---|---|---|---|---|---|
| tt_0p70_25c | 17 | 113491 | 486071 | 69.6 | 119.4, 117.6, 119.8, 111.5 |
| ss_0p665_100c | 17 | 114077 | 460206 | 68.8 | 119.5, 117.6, 119.9, 111.5 |
| ff_0p735_0c | 17 | 112506 | 532613 | 90.5 | 119.3, 117.5, 119.7, 111.5 |

Against the bench of 7aa5a2c (about 101000 time points, 430000 iterations and 37 core-minutes
a corner): 11 to 13 % more time points, 7 to 24 % more iterations, and 8.6 to 10.2 ms of CPU
an iteration against 5 to 7 ms, so 69 to 91 CPU minutes a corner: the bench is not kept at its
cost.  Where it went:
- the divider: 556 transistors against 399, about 780 BSIM-CMG instances in the deck against
  622 (25 % more work an iteration);
- the simulated time: 468 ns a corner against 407 (benches/divider.py chains() and schedule()
  at a 250 ps DCO period): every chain's first change waits for fc's 4 ns advance after reset
  release (about 4.5 ns a chain), and the ratios up to 8 hold five to eight periods instead of
  four, since the next fc may change only 4 ns before its toggle and after the latches close
  (about 25 ns); the fixed toggles cost about 1.5 ns more a change than predicted ones (the
  latest take is two periods after the toggle, not one and a half);
- the code search (asrota_bench.blocks.find_codes, unchanged, not this block's file): 19172
  time points and 80852 iterations at tt with the pre-run, 17 % of the bench, most of it the
  verifying runs' 12 ns settling hold, which serves the model's anchor, not this bench.
Not done: a shorter reset start (T_RST 1.5 ns, the first change at about 7 ns).

From 2026-12-22 fc comes 1 ns ahead of its toggle instead of the logic's 4 ns (benches/divider.py,
T_LEAD: the divider takes fc at its load, one and a half output periods or more after the
toggle, so the code has at least 2.1 ns of set-up there against the logic's 5.1 ns at ratio 3),
and every transient deck takes the KLU solver (asrota_bench.spice.TRAN_OPTIONS, the same
equations and tolerances; docs/failures/ci-over-time.md).  A predicted chain now holds every ratio but 3 and
3.5 for its four measured periods only: 453 ns simulated a corner at a 250 ps DCO period
against 500 with the 4 ns advance.  The bench alone at tt (`signoff sim signoff/asrota.toml
divider --corner tt_0p70_25c` on this tree, 2026-12-22 00:33 to 00:52 UTC, this machine
otherwise idle, schematic): 9 ngspice runs, 98330 time points, 423148 iterations, 64.5 CPU
minutes (children's rusage); chains of 114.8, 115.5, 114.5 and 107.0 ns; period_error_pct
0.0407 % (0.0410 in the CI run on 1f7fba9), ratios 33, min_phase_pct 49.27 % (49.26),
first_period_error_ps 0.20, reset_min_phase_pct 49.27 %, two_hot_cycles 0, torn_changes 0.

A cheaper code search: the bench needs a code near 4 GHz only (every figure is relative to
the DCO period of the same run), so from 2026-12-20 it finds it with
asrota_bench.blocks.find_lock_code (a calibration run, one or two probe runs, find_codes'
verifying run), not find_codes.  The code search alone
(`signoff sim signoff/asrota.toml divider --corner C` in a design-run mode of the bench that
stopped after the codes, with either search, since removed from the bench; schematic, 2026-12-20 14:55 to 15:17
UTC, CPU seconds from each run's deck.cpu.json):

| corner | find_codes: runs, points, iterations, CPU s, code | find_lock_code: the same |
|---|---|---|
| tt_0p70_25c | 12, 15175, 63752, 257.3, band 48 fine 20 (249.9205 ps) | 3, 5716, 23966, 73.8, band 48 fine 20 (249.9202 ps) |
| ss_0p665_100c | 12, 16124, 63551, 260.2, band 15 fine 21 (250.1241 ps) | 5, 9175, 36183, 132.2, band 16 fine 14 (250.0820 ps) |
| ff_0p735_0c | 12, 14732, 69031, 271.7, band 96 fine 22 (250.0130 ps) | 3, 5311, 25309, 95.2, band 96 fine 22 (250.0129 ps) |

The bench's figures were not rerun with it then: the chains and the pre-run are as before, at
the same codes at tt and ff.  Every divider bench run since (3d5e271, 2026-12-20 15:33 UTC)
finds its code with it: the runs of 2026-12-21 under Bench figures and the CI runs on 2535326
and 01bb967 among them.

With the reset on a pending change (the bench of 4826a12; Bench figures): at tt, 2026-12-22
15:47 to 16:08 UTC beside other runs at a load average of 5 to 9, 9 ngspice runs, 99544 time
points, 428317 iterations, 72.6 CPU minutes (children's rusage; 74.8 in the cost note with the
bench's Python), 21.3 min wall; chains of 114.8, 115.5, 115.0 and 112.5 ns (23090, 23226, 23126
and 22731 time points).  Against the run of 00:33 on the tree then: 1214 time points and 5169
iterations more (1.2 % each), the longest chain the same (chain 1); the CPU minutes (64.5 then,
on an idle machine) do not compare one for one under this load.  Not run at ss or ff.
