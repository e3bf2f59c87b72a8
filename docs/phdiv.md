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
| period_error_pct (worst over 33 ratios, mean of four periods) | 0.0547 | 0.0708 | 0.0192 | at most 0.5 |
| ratios | 33 | 33 | 33 | at least 33 |
| min_phase_pct (shortest phase across a change, share of the shorter period) | 48.71 | 48.43 | 48.97 | at least 40 |

The bench as it is (parallel devices merged, four chains) with circuits/rotator.sp as it is,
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
2026-12-19, on the shared 8-core machine with other people's ngspice runs beside them (7 to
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

**Schedule.**  The bench before held each ratio for the wait (two DCO periods and 0.1 ns),
the longer of the old and the new period (the phase of the output at the change was not
known) and four new periods; its zigzag order (slow, fast, slow, ...) made the longer period
the slow one at every change: 637 ns a corner (chains of 181, 190, 141 and 125 ns at 250 ps),
about 72 CPU minutes at 6.8 s a ns, 22 minutes the longest chain.  Now the output edges are
predicted from a pre-run of the chains' own deck (the first code held, 6.1 ns, 44 s of CPU)
and every change is placed in the middle of the window from the end of the fourth measured
period to a wait before the next edge, so the next ratio starts at that edge: each ratio
costs five of its own periods (four measured, one during which the next code is applied).
All chains start at ratio 3 (one pre-run predicts them all) and climb, so the narrow windows
(old ratio times T_dco less the wait: 150 ps after ratio 3) come early in a chain, where
the prediction has had the least time to drift.  Simulated time a corner, four chains at a
250 ps DCO period (benches/divider.py chains() and schedule(), computed):

| schedule | in all (ns) | longest chain (ns) |
|---|---|---|
| before: zigzag, not predicted, code held to the end of the fourth period | 637 | 190 |
| ascending, not predicted, code held to the end of the fourth period | 569 | 143 |
| ascending, predicted, code held to the end of the fourth period (the bench now) | 508 | 127 |
| ascending, predicted, next code applied during the fourth period | 410 | 103 |
| least: four periods of each of the 33 ratios, nothing else | 380 | |

The fourth row was run and not kept.  Its run at tt_0p70_25c (`signoff sim
signoff/asrota.toml divider --corner tt_0p70_25c --out build/signoff/divider_task_tt`,
19:14 to 19:31): 0.0460 % (at ratio 3.5), 33 ratios, 48.77 %; chains of 102.5 ns, 20580
time points, 88.2 to 88.6 thousand iterations and 782 to 807 s each; 57.1 CPU minutes in
all with the code search (3.5 min) and the pre-run.  The fourth period then ends at the
edge that takes the next code, and that edge moves with the hand-over: the last period
before a change read 2.9962 T at ratio 3 (3.0008 to 3.0010 before it) and 3.5077 T at ratio
3.5, so the hand-over's 1 to 2 ps entered every mean and the worst error rose from 0.030 %
(the sign-off run before) to 0.046 %.  With the code held to the end of the fourth period the
measured periods end one period before the hand-over, as before.  The measured starts came
within 1.2 to 29 ps of the predicted edges (at most 9 % of the half window at any change; the
DCO ran 0.03 % faster in the chains than in the pre-run, which is most of it).  Taking that
hand-over into the four periods is a choice for the specification's figure, not the
bench's: it would save a fifth of the bench's time.

The bench now, at tt_0p70_25c (`signoff sim signoff/asrota.toml divider --corner
tt_0p70_25c --out build/signoff/divider_task_tt_strict`, 19:34 to 19:53): 0.0293 % (at
ratio 3, its first four periods after reset, 3.0008 to 3.0010 T while the DCO still runs
0.03 % slow), 33 ratios, 48.77 %, against 0.030 %, 33 and 48.8 % in the sign-off run before;
chains of 127.0 ns, 25480 time points, 109.3 to 109.7 thousand iterations and 922 to 939 s
each (7.3 s a ns on the loaded machine); 66.6 CPU minutes in all (ngspice rusage, the code
search and the pre-run included), 19 minutes of wall time for the bench.  The measured
starts came within 1.3 to 37 ps of the predicted edges, at most 13 % of the half window at
any change.  The bench before would take 637 ns, about 78 CPU minutes at the same 7.3 s a
ns, and 23 minutes its longest chain (computed from its schedule, not run whole here).

The measure is unchanged in what it accepts: a change before four periods have ended, or a
prediction off by more than half the window, fails the bench (tests/test_divider_measure.py
runs every chain's schedule against an ideal divider with the first edge off by 40 ps, the
period off by 3e-4 and any take delay up to the wait, and checks that a schedule made for
three periods, or a prediction 0.2 ns off, is caught).
