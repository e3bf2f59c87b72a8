# Phase-switching divider (phdiv)

The fabric clock: T_fab = T_dco * Nsync * (N23 - nsw * nstep / 8), after the cited
dissertation (Clock Generator Circuits for Low-Power Heterogeneous Multiprocessor
Systems-on-Chip), Section 5.1.2, Eq. 5.1 and Table 5.1, with the field coding of
docs/architecture.md: fc[5:4] = Nsync/2 - 1, fc[3] = N23 - 2, fc[2:1] = nsw, fc[0] = nstep - 1.
All figures here are schematic (transistors with estimated wire loads); each names its run.

## Blocks

| leaf | file | transistors | what it does |
|---|---|---|---|
| phmux | circuits/phmux.sp | 32 | eight tristate inverters on the mux node m = not p<k> |
| rotator | circuits/rotator.sp | 154 | one-hot ring of eight TSPC flip-flops with keepers, step-1/step-2 pass-gate muxes, erot latch and clock gate |
| div23 | circuits/div23.sp | 53 | divide-by-2/3 on ck = not m, rotate enable erot, reset synchronizer |
| syncdiv | circuits/syncdiv.sp | 160 | half-period counter and toggle on C23 (Nsync 2, 4, 6, 8, 50 % duty), six code registers taken once per output period, retiming flop on ck |
| phdiv | circuits/phdiv.sp | 399 | the four leaves and the 8x clk_fab wire load |

The device count misses the aim of 200 by a factor of two.  Where it goes: the rotator's eight
slices need 18 devices each (a 9-device TSPC flip-flop, an output inverter for the
complementary enable, a 2-device keeper so the select holds while the clock is gated off at
nsw = 0, a reset device and a 4-device step mux), 144 in all; the control synchronizer needs
six code registers (60 with their reset devices) plus the counter and compare.  Not done: a
second version with fewer devices (for example pass-nmos step muxes, or a cheaper compare).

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
- **Divide-by-2/3.**  (A, B): 10 -> 01 -> 00 -> 10 (N23 = 3) or 10 -> 01 -> 10 (N23 = 2);
  A' = not(A + B*n3), B' = A.  erot = w1*(A + B + w0) + w0*B enables nsw of every N23 cycles;
  the rotator latches it while m is high and switches at the next m falling edge.
- **Output divider and control synchronizer (syncdiv).**  tq toggles every K = Nsync/2 C23
  cycles (Johnson counter compared with K - 1 = fc[5:4] held in Johnson code).  The six code
  registers are clocked by tq's rising edge, so the whole code is taken at one instant, at the
  start of a high phase.  The retiming flop delays tq by one mux cycle, which lines the output
  edge up with the first mux cycle whose rotate enable was made with the new code: the output
  period that starts there is made with the new code only, the one that ends there with the old
  code only, and each half period is K C23 cycles of one code, so no ratio change leaves a short
  phase.  A code that changes less than a mux cycle before that edge is taken one period later.
- **Reset.**  rstb low: select on p0 (asynchronous), erot low and the counter cleared through the
  synchronized reset, code registers at fc = 0, clk_fab low; the divide-by-2/3 keeps running.
  After release the first clk_fab rising edge comes within a few mux cycles and starts a period
  of the code then applied.
- **Start in the loop's order.**  Checked with benches/blocks/phdiv_start.py (dco_core and
  phdiv alone: supply ramp from all nodes at 0, rstb released with the ring parked, the ring
  started, rstb low and high again with the ring running, fc static at 0x05): the first
  clk_fab periods after the second release are 3.000 DCO periods at tt, ss and ff (2.9927 for
  the first one at ss), and so are those after the parked release; the runs and figures are
  in docs/failures/phdiv-loop-start-ratio.md.  The ratio 4 that the loop bench showed came from
  code 0x00 at the pins (the logic's reset was never taken in that deck), not from this
  reset path.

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
  enable drains (about 0.06 fF a fin, from an AC run of single devices).  Chosen: one-fin enable
  devices on m, two-fin input devices.
- Rotator: a version with the clock gate two inverters behind m and a symmetric output
  inverter made a runt on m at the slow corner (docs/failures/phdiv-runt-at-slow-corner.md).
  Chosen: gck = nor(m, lb), stage-3 pmos two fins, output inverter nmos slvt two fins and pmos
  rvt one fin.  With it, ratios 3, 4.5, 24 and back to 3 came out at 3.000, 4.500, 24.00 and
  3.000 T at ss_0p665_100c, tt_0p70_25c and ff_0p735_0c (transition periods within 2.5 ps).
- Registers: lvt (Ioff about 138 pA a fin against 1373 for slvt at tt, sizing/tables/devices.csv),
  since they hold a code on dynamic stage-3 nodes for up to one output period.

## Switch timing

Design runs `python3 sizing/size_phdiv.py` of 2026-12-19 (schematic, phdiv alone, driven by
the bench-only eight-phase source above).  Times from the old phase's rising edge; a is the
new pmos enable's fall minus the old nmos enable's fall (pull-down hand-over before pull-up),
b the old pmos enable's rise minus the new one's fall (no gap in the pull-up), c and d the
new phase's next rising edge minus the old pmos enable's rise and minus the new nmos
enable's rise (the switch is over in time); smallest over all switches after the first ns.
The shares are of the time from 0.5 ns on with one and with two nmos enables high.

circuits/rotator.sp as it is (keeper fed from sb<j>):

| corner | fc (step) | switches | a (ps) | b (ps) | c (ps) | d (ps) | last event (ps) | one on | two on | periods / T |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_0p665_100c | 0x05 (2) | 27 | 8.4 | 48.0 | 49.5 | 107.0 | 138.0 | 100.0 % | 0.0 % | all 3.0 |
| ss_0p665_100c | 0x0E (1) | 23 | 8.6 | 46.0 | 78.2 | 136.0 | 140.5 | 100.0 % | 0.0 % | all 5.25 |
| tt_0p70_25c | 0x05 (2) | 27 | 2.0 | 44.6 | 74.3 | 126.1 | 113.2 | 97.0 % | 3.0 % | all 3.0 |
| tt_0p70_25c | 0x0E (1) | 23 | 2.1 | 44.5 | 105.2 | 157.2 | 113.5 | 97.0 % | 3.0 % | all 5.25 |
| ff_0p735_0c | 0x05 (2) | 27 | 558.0 | -509.5 | 105.7 | -398.1 | 81.8 | 4.3 % | 90.7 % | all 3.0 |
| ff_0p735_0c | 0x0E (1) | 23 | -4.2 | 52.9 | 111.5 | 170.5 | 107.2 | 95.5 % | 4.5 % | all 5.25 |

At ff with a step of two the rotator is two-hot (two nmos enables high 90.7 % of the time) and
the margins of that row are not those of a one-hot switch: the keeper fed from the slowly
rising sb<j> restores the old select once gck falls (docs/failures/phdiv-keeper-two-hot.md).
The other rows are one-hot apart from the hand-overs.

The candidate fix (each keeper fed by its own slvt one-fin inverter, s<j> to kb<j>; 170
devices in the rotator), not yet in circuits/rotator.sp:

| corner | fc (step) | switches | a (ps) | b (ps) | c (ps) | d (ps) | last event (ps) | one on | two on | periods / T |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_0p665_100c | 0x05 (2) | 27 | 7.2 | 30.8 | 66.9 | 106.7 | 120.6 | 99.7 % | 0.3 % | all 3.0 |
| ss_0p665_100c | 0x0E (1) | 23 | 7.4 | 30.3 | 95.8 | 135.4 | 123.0 | 99.1 % | 0.9 % | all 5.25 |
| tt_0p70_25c | 0x05 (2) | 27 | 1.0 | 26.1 | 92.8 | 125.3 | 94.7 | 97.4 % | 2.6 % | all 3.0 |
| tt_0p70_25c | 0x0E (1) | 23 | 1.0 | 25.7 | 123.9 | 156.5 | 94.9 | 97.7 % | 2.3 % | all 5.25 |
| ff_0p735_0c | 0x05 (2) | 27 | -4.4 | 24.9 | 108.8 | 138.6 | 78.7 | 94.7 % | 5.3 % | all 3.0 |
| ff_0p735_0c | 0x0E (1) | 23 | -4.4 | 24.5 | 140.0 | 169.8 | 78.8 | 95.5 % | 4.5 % | all 5.25 |

With it every corner and code is one-hot apart from the hand-overs (two on at most 5.3 % of
the time), every switch ends at least 67 ps before the new phase's next rising edge, and the
pull-up has no gap (b at least 24 ps).  At ff the order margin a is -4.4 ps (and -4.2 ps with
the present keeper at a step of one): the new pmos enable turns on 4.4 ps before the old nmos
enable turns off.  The new phase is then already high (it rose nstep eighths of a period
earlier), so its pmos input device is off and no current flows from one driver to the other;
the margin stands as the design rule's, not as a fight on m.

## Bench figures

Divider bench (`signoff sim signoff/asrota.toml divider --corner CORNER`; schematic with
estimated wire loads, nominal devices; 33 ratios, time step at most 5 ps).

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|
| period_error_pct (worst over 33 ratios, mean of four periods) | 0.0498 | 0.1056 | 0.0369 | at most 0.5 |
| ratios | 33 | 33 | 33 | at least 33 |
| min_phase_pct (shortest phase across a change, share of the shorter period) | 48.67 | 48.51 | 48.90 | at least 40 |

The bench as it is (four periods a ratio from the edge that takes its code to the edge that
takes the next, div16 on q0 and the clk_fab wires), runs of 2026-12-20 01:44 to 02:35, one
corner at a time (bench cost, below).  Before, with the code held to the end of the fourth
period: 0.0279 % and 48.70 % at tt (2026-12-19 23:40), 0.0677 % and 48.53 % at ss (19:56,
before div16 and the clk_fab wires were in).  The bench with parallel devices merged, four
chains, the code held to the end of the fourth period and the stand-in on q0, with
circuits/rotator.sp as it is, gave 0.0547 / 0.0708 / 0.0192 % and 48.71 / 48.43 / 48.97 %
in the whole sign-off run of `.ci/run` on 2026-12-19 (07:20 to 08:37; the chains 3397 to
4508 s, niced); at tt the single run of 05:35 gave the same figures (the chains 899 to 1269 s
with seven ngspice runs on the 8 cores).  Its earlier form (two chains, unmerged, runs of
2026-12-18) gave 0.064 / 0.083 / 0.022 % and 48.7 / 48.5 / 49.0 %.  With the rotator candidate (runs of 2026-12-19 06:01,
four chains at the three corners side by side, sixteen ngspice runs, the chains niced and
2341 to 3119 s each): 0.0549 / 0.0811 / 0.0181 %, 33 ratios, 48.71 / 48.42 / 48.98 % (tt / ss
/ ff).  The two-hot ring at ff does not show in these figures: the two selects rotate
together, so every period still comes out right.

## Bench cost

All runs below are schematic (transistors with estimated wire loads), nominal devices,
2026-12-19 and 20, on the shared 8-core machine with other people's ngspice runs beside them (7 to
15 ngspice processes at once); each chain had a core (its CPU time equals its wall time), but
the time an iteration takes rose with the load (7.9 to 8.9 ms).

**Where the time goes.**  Chain 0 of the bench as it was, cut at 12 ns, by hand at
tt_0p70_25c (build/divider_task/probe, 18:58): 2425 time points (the 5 ps limit binds: 200 a
ns), 10334 Newton iterations (4.3 a point), 78.0 s of CPU, of which 70.2 s matrix load (the
BSIM-CMG evaluation of 622 instances, 11 us each), 4.3 s factor and 1.2 s solve.  The same
at ss_0p665_100c: 9859 iterations, 86 s.  The whole of the old chain 3 at tt (124.9 ns, by
hand, 19:03 to 19:17): 25049 points, 107555 iterations, 853 s of CPU and wall, so 6.8 s of
core time a simulated ns.  What did not lower the cost of a ns (same 12 ns, tt): saving only
v(q0) and v(clk_out) (the same points, iterations and edges; 25 instead of 58 MB, about
400 MB a chain otherwise: kept, for the memory); reltol 2e-3, vntol 10 uV and abstol 0.1 nA
(2 to 4 % fewer iterations, edges moved by up to 0.04 ps: not kept); KLU (factor and solve
are 7 % of the time); a 10 ps step (half the points but 7.6 iterations a point, the same CPU,
and the DCO period 0.6 % long: kept at 5 ps).  So the cost is the simulated time.

**Schedule.**  The bench of 2026-12-18 held each ratio for the wait (two DCO periods and
0.1 ns), the longer of the old and the new period (the phase of the output at the change was
not known) and four new periods; its zigzag order (slow, fast, slow, ...) made the longer
period the slow one at every change: 637 ns a corner (chains of 181, 190, 141 and 125 ns at
250 ps).  Since 2026-12-19 the output edges are predicted from a pre-run of the chains' own
deck (the first code held, 6.1 ns, 35 to 50 s of CPU) and every change is placed in the
middle of a window before a predicted edge, so the next ratio starts at that edge.  All
chains start at ratio 3 (one pre-run predicts them all) and climb, so the narrow windows (old
ratio times T_dco less the wait: 150 ps after ratio 3) come early in a chain, where the
prediction has had the least time to drift.  Until 2026-12-20 the window ran from the end of
the fourth measured period to a wait before the next edge (five periods a ratio: four
measured, one during which the next code is applied).  Now it runs from the end of the third
to a wait before the end of the fourth (benches/divider_measure.py BEFORE_CHANGE = 3): the
next code arrives during the fourth measured period and is taken at the edge that ends it, so
each ratio costs the four periods it is measured over, and the last code is held for one of
its periods (the change's phase needs one) instead of two.  Simulated time a corner, four
chains at a 250 ps DCO period (benches/divider.py chains() and schedule(), computed):

| schedule | in all (ns) | longest chain (ns) |
|---|---|---|
| 2026-12-18: zigzag, not predicted, code held to the end of the fourth period | 637 | 190 |
| ascending, not predicted, code held to the end of the fourth period | 569 | 143 |
| ascending, predicted, code held to the end of the fourth period (to 2026-12-20) | 508 | 127 |
| ascending, predicted, next code taken at the end of the fourth period (the bench now) | 407 | 102 |
| least: four periods of each of the 33 ratios, nothing else | 380 | |
| two measured periods a ratio, next code taken at the end of the second (not the figure) | 211 | 53 |
| two measured periods a ratio and one for the change (not the figure) | 309 | 77 |

**Why four periods.**  The specification's figure is the mean over four output periods, and
four is also the count at which a mean's first and last edges come from the same ring phase
at every ratio: each output period moves the selected phase by Nsync * nsw * nstep eighths of
T_dco, an even number, so four periods move it by a multiple of eight and the mean holds no
phase-spacing error of the ring.  Over two periods the six quarter ratios (3.75, 5.25, 5.75,
11.25, 15.75, 17.25: a move of 2 mod 4 eighths) end on the complementary phase.  In the tt
run of 2026-12-19 23:40 (build/signoff/divider_mend_tt, five periods a ratio) the mean over
the first two periods differed from the mean over four by up to 0.007 points of % (worst
0.0312 against 0.0279 %); the two-period schedules above are costed, and one was run as a
design run (below), but neither gives the specification's figure, so the bench keeps four.
With four periods the bench cannot go below 380 ns a corner (a quarter under the five-period
schedule) at the 5 ps step, so the cut of 35 % asked of this bench is not reached by its
schedule.

**The bench now** (`signoff sim signoff/asrota.toml divider --corner CORNER --out
build/signoff/divcut_CORNER`, 2026-12-20, one corner at a time with ASROTA_JOBS=4; schematic
with estimated wire loads, nominal devices; the cost is ngspice's rusage of all the bench's
runs, the code search and the pre-run included):

(The "CPU min" here are ngspice's "Total analysis time", which is the run's own clock and
counts the time a run waits for a core: the sign-off run of 2026-12-20 on 0168605 showed the
sum of all runs' analysis times far above what 8 cores could give, README, bench cost.  The
time points and iterations are the load-free measure.)

| corner | run | period_error_pct (at ratio) | ratios | min_phase_pct | time points | iterations | CPU min | starts off the prediction (share of the half window) |
|---|---|---|---|---|---|---|---|---|
| tt_0p70_25c | 01:44 to 02:01 | 0.0498 (3.75) | 33 | 48.67 | 96156 | 411310 | 56.6 | 32 ps (11 %) |
| ss_0p665_100c | 02:01 to 02:17 | 0.1056 (3.75) | 33 | 48.51 | 95608 | 385512 | 54.9 | 56 ps (21 %) |
| ff_0p735_0c | 02:17 to 02:35 | 0.0369 (3) | 33 | 48.90 | 100078 | 475839 | 54.5 | 4 ps (1 %) |

Each chain: 101.7 to 101.8 ns, 20423 to 20447 time points, 725 to 780 s of CPU and wall.
Before, with five periods a ratio: tt (build/signoff/divider_mend_tt, 2026-12-19 23:40 to
23:57) 0.0279 %, 33, 48.70 %, 116360 points, 498156 iterations, 59.9 CPU min; ss
(build/signoff/divider_task_ss_strict, 2026-12-19 19:56 to 20:15) 0.0677 %, 33, 48.53 %,
115827 points, 469173 iterations, 65.1 CPU min (its deck had the three-transistor stand-in on
q0 instead of div16, so it is not the same deck); ff has no five-period run of this deck with
a cost note on this machine.  So the time points and the iterations fell by 17 to
18 % (the chains' by 20 %), and the CPU minutes by 5.5 % at tt and 16 % at ss: the matrix
load of an iteration took 8.0 ms in the new tt chains against 6.8 ms in the old ones (8.9
against 7.6 ms in all), since the machine ran at a load average of 8 to 10 on its 8 cores
during the new runs; the iterations are the measure that
does not move with the load.  The longest chain fell from 127 to 102 ns, about 13 minutes of
wall time; the bench took 16 to 18 minutes of wall time with the code search (3.5 to 5 CPU
minutes, asrota_bench.blocks.find_codes, unchanged) and the pre-run (17 minutes before at tt,
on a less loaded machine).

The period error rose, as it did in the run of 2026-12-19 19:14 with the same hand-over
(0.0460 %): the fourth period now ends at the edge that takes the next code, whose delay moves
with the hand-over by 1 to 2 ps (at tt the fourth period read 1.0012 to 1.0013 ratio T at
3.5 and 3.75 and 0.9985 at 3, against 0.9998 to 1.0005 for the three before it; the first period, from the
edge that took the code, already held the hand-over at its start).  Both ends of the mean are
now hand-over edges: the figure is the stricter one, about a fifth of the limit at ss.

**A design run with two periods a ratio** (not the bench, not the specification's figure:
build/divcut/two_periods.py, benches/divider.py with PERIODS = 2 and BEFORE_CHANGE = 1, the tt
codes of the run above, so no code search, 2026-12-20 02:35 to 02:43, tt_0p70_25c, outside
signoff with that run's header and netlist, output in build/divcut/two_tt): 0.0885 % (at
ratio 3.75), 33 ratios, 48.67 %; chains of 52.8 ns, 10631 to 10639 time points and 351 to
373 s each; 43781 time points, 187564 iterations and 25.2 CPU min with the pre-run.  With the
code search of the tt run above (13179 points, 55221 iterations) that would be about 57000
points and 243000 iterations a corner, half of the five-period bench's.  The period error is
larger than with four (0.0885 against 0.0498 %) since the two hand-over edges weigh on two
periods instead of four; it is not the figure the specification asks for, so it is recorded
here only as the cost of that option.

The measure is unchanged in what it accepts, with the hand-over one period earlier: a change
before three of the four periods have ended, or a prediction off by more than half the
window, fails the bench (tests/test_divider_measure.py runs every chain's schedule against an
ideal divider with the first edge off by 40 ps, the period off by 3e-4 and any take delay up
to the wait, checks that a schedule made for three periods, or a prediction 0.2 ns off, is
caught, and pins four periods of each ratio between one measured start and the next).
