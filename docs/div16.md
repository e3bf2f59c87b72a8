# div16: the TSPC divide-by-16

Cell: `circuits/div16.sp`, ports `ck rstb fb fbb vdd vss` (docs/architecture.md).

Design (61 transistors, l = 20 nm; sizes and their reasons in the cell's header):
- four TSPC divide-by-2 stages in a ripple chain, 9 transistors each, q fed back to the stage's
  own data input; stage 1 on ck (phase-bus node q0), stage k+1 on q(k). The chain counts down
  (q1 the LSB) and q4 rises when the count wraps from 0 to 15. The rising path of the wrap
  (the precharged stage's Nn2 and Nn3, the output pmos Np4) is slvt at nfin 2 (Nn3_1 nfin 1, a
  ck gate; Nn2_4 rvt, for the hold of the node that floats high in the park); every other
  stage device is rvt nfin 1;
- reset to count 7 (q4 q3 q2 q1 = 0 1 1 1), taken with ck high: an inverter (rst = not rstb),
  a pull-down on the precharged node of stages 1 to 3 (q = 1 through the output pmos), and on
  stage 4 a pull-down on its latch node and a pull-up (pmos, gate rstb) on its precharged node
  (q4 = 0, its clock q3 held high by stage 3's reset): 7 devices, rvt nfin 1;
- a delay from q4 to q4d: an slvt inverter of nfin 1 loaded by a gate capacitor (rvt nmos and
  pmos of 8 fins each, on their rails) and an slvt inverter of nfin 2: 6 devices (the
  loop bench's start aim needs it at ff, below);
- output pair, slvt: fb = q4d through two inverters (nfin 2, nfin 4), fbb = q4d through an
  always-on transmission gate (nfin 2) and an inverter (nfin 4), two cross-coupled inverters
  (nfin 2) between fb and fbb: 12 devices.
- ck load: four fins of gate (two pmos, two nmos, nfin 1; Nn3_1 is slvt, whose gate
  capacitance is rvt's within 3 %).  dco_core's dummy for it on each other bus node is an
  inverter of pmos nfin 2 and nmos nfin 1: three fins, one nmos fin short of this load (the DCO
  bench's phase-spacing figures are measured with it).  The reset adds no gate on ck.

## Delay
d is the time from the ck rising edge that launches fb's rise to that rise.  After the loop's
aligned start (next section) the first feedback edge comes d after the 8th ck edge, so the
start's phase error at the detector can only lie in (d - T, d], T = 250 ps the DCO period.

### The bounds that the loop bench's start aim sets
The loop bench (benches/loop.py aim_start) runs the model's start at 24 phases of the ring,
T/24 = 10.42 ps apart, takes the lowest and the highest first error they give (lo, hi) and
aims the model at START_ERROR - START_BIAS: +20 ps less 31.8 / 32.5 / 19.1 ps at tt / ss / ff,
the amount by which the transistors' first error has come out later than the model's.  It
aims at lo + START_MARGIN instead where that is higher, and stops ("no start in reach") where
the aim lies above hi - START_MARGIN.  START_MARGIN, 60 ps, keeps the release of the divider's
reset away from a q0 edge: at either end of the range the release meets an edge of the ring,
and there the transistors' release (the logic output's bridge and RC, the reset taken on q0;
not in the model) can catch one edge more or less than the model's, and the error wraps by T.
At ss the transistors' lower end lay 29 to 64 ps above the model's, and an aim 33 ps above the
model's lower end wrapped to +284 ps (the failure note "Loop bench at ss: the start error came
out one DCO period off the aim").

The model's first error rises one for one with the ring's phase and wraps by T, so it lies in
(d + c - T, d + c], c a small constant of the model's other blocks, and the 24 phases find a
top hi = d + c - g, g between 0 and T/24 as the wrap falls against their grid (g is set by the
ring's start delay, its period and the fine preset, so it moves with any change of the DCO).
Two bounds follow, in the model's terms (d as the loop's block runs measure it in the loop's
deck, 1.2 to 2.1 ps above the characterisation's: 76.5 against 74.5 ps at ff in the run below):
- d at least START_ERROR - START_BIAS + START_MARGIN - c + g = 80 ps - START_BIAS - c + g;
  below it the bench stops.
- For the aim to stay at START_ERROR - START_BIAS, lo + START_MARGIN must not lie above it,
  with lo = hi - (T - T/24): d at most T - T/24 - START_MARGIN + START_ERROR - START_BIAS -
  c + g, one DCO period less the margin, the grid step and the start bias, plus START_ERROR.
  Above it the bench does not stop, but the aim rises with d and the step of the settling
  figures with it; with d above T the start wraps, as at ss with doubled loads before the slvt
  ripple (346 ps: the start 192 ps late, the lock flag at 306 ns; the failure note "div16: its
  delay exceeded one DCO period at ss with doubled wire loads").

c from a sweep of 480 phases (`python3 sizing/div16_bounds.py`, model, 2026-12-23 19:50 UTC, on
the block tables of tests/cases written 2026-12-23 16:11 to 16:20 UTC (the DCO's cut F) and the
model bench's ff case with doubled loads of 2026-12-21; c is the same at ff at both loads; no table at 2x at tt and ss, whose c is taken
from 1x), in ps:

| corner | START_BIAS | c | d at least (g = 0 / g = T/24) | d at most, the aim kept (g = 0 / T/24) |
|---|---|---|---|---|
| tt | 31.8 | -0.82 | 49.0 / **59.4** | **168.6** / 179.0 |
| ss | 32.5 | -0.79 | 48.3 / **58.7** | **167.9** / 178.3 |
| ff | 19.1 | -0.66 | 61.6 / **72.0** | **181.1** / 191.5 |

A design must take the worst phase (bold): ff at the stated loads, the shortest d, against
72.0 ps, and ss at doubled loads, the longest, against 167.9 ps, a window 2.33 times wide
(the start biases of the CI run on 493699f; with the earlier 21.5 / 25.8 / 19.7 ps the worst
phases' bounds were 69.7 / 63.6 / 71.2 ps and 178.9 / 172.7 / 180.3 ps, on e2f2ac0's tables).
The ff loop run below met g = 9.5 ps (reachable -173.0 to 66.5 ps with d = 76.5 ps), with the
same ring start delay as the ff table (42.54 ps) and the fine preset of 4.000 GHz.

The earlier aim (+30 ps at every corner, no start bias, the same margin) needed d of about 91
to 220 ps, and the cell of 44 fins a side was sized for it (next sections but one).  Against
the present bounds its d at ss with doubled loads, 203.0 ps (203.5 ps in the loop's block run
of 2026-12-20), lies 35 ps above 167.9 ps, where the aim rises by about 25 to 35 ps (a start of about
+40 to +51 ps on transistors).

### The sweep for the present aim
Delay sweep of 2026-12-23 06:44 to 06:53 UTC (`python3 sizing/size_div16.py --delay NAME...
--corners ... --wires ...`, the candidates as committed in e2f2ac0, the benches of 6e062ba;
schematic, through the characterisation's aligned start with the loop's drive and loads;
start count 8 in every run), d in ps:

| candidate | what | ff 1x | ss 1x | tt 1x | ff 2x | ss 2x | tt 2x | ss 2x / ff 1x |
|---|---|---|---|---|---|---|---|---|
| nopad | the 44-fin cell without its delay: q4 straight into the output pair | 59.9 | 107.4 | 78.3 | 71.6 | 137.1 | 96.9 | 2.29 |
| no1 | nopad, No1 and the transmission gate at nfin 1 | 60.2 | | | | 138.6 | | 2.30 |
| np4lvt | nopad, Np4 lvt in every stage | 64.7 | | | | 152.7 | | 2.36 |
| nlvt23 | nopad, the rising path of stages 2 and 3 lvt | 66.6 | | | | 158.8 | | 2.38 |
| nlvt | nopad, the rising path of every stage lvt (Nn2_4 rvt) | 69.2 | | | | 166.5 | | 2.41 |
| oB | no1 with No2/No3 at nfin 8 | 63.4 | | | | 141.0 | | 2.22 |
| oE | no1 with No2/No3 at nfin 16, Nk1/Nk2 nfin 4 | 72.6 | | | | 153.0 | | 2.11 |
| **c8** | the delay with a gate capacitor of 8 fins a side (the cell) | **74.5** | **130.2** | **96.0** | **87.9** | **164.2** | **117.2** | **2.20** |
| c12 | the same, 12 fins | 77.9 | | | | 168.8 | | 2.17 |

Power at 4 GHz (the divider's own supply over fb's second period after the start), uW, ff / ss
/ tt: nopad 5.95 / 5.23 / 5.39 with the stated loads and 7.48 / 6.88 / 7.00 doubled; c8 6.02 /
5.24 / 5.45 and 7.56 / 6.92 / 7.07; oE 10.25 at ff (1x); the 44-fin cell 6.67 / 5.67 / 5.97 and
8.21 / 7.35 / 7.56 (2026-12-20).

Without the delay the cell does not fit: nopad's 59.9 ps at ff with the stated loads (about
62 ps in the loop's deck) lies 9 ps under 71.2 ps and above the bound only where g is under
about 1.3 ps.  At the phase that the ff loop run met, the model with that run's block
parameters and d replaced (benches/loop.py aim_start) finds no start for d = 62 ps (reachable
-187.5 to 52.1 ps) nor for 70 ps (up to 60.1 ps); with 74.5 ps it reaches 64.6 ps, 4.3 ps above
the aim and its margin.  A slower ripple adds its delay with a wider spread: lvt on the rising
path adds 3.2 times more at ss with doubled loads than at ff with the stated ones (nlvt reaches
69.2 ps, about 71 in the loop's deck and so no margin to 71.2, with 166.5 ps at ss); larger output inverters add it as gate load with a
smaller spread, but oE's nfin 16 pair draws 10.25 uW at ff against c8's 6.02.  The gate
capacitor on an slvt inverter adds 14.6 ps at ff 1x and 27.1 ps at ss 2x (c8 less nopad, 1.9
times): 8 fins put d 4.5 ps above 72.0 ps at ff (76.5 ps in the loop's block run) and 3.7 ps
under 167.9 ps at ss with doubled loads (164.2 ps, about 165.4 in the loop's deck); 12 fins
would leave none there (bounds of the present start biases).  Against the 44-fin cell the divider draws 0.52 uW less at tt.

### The sweep for the earlier aim
That window (91 to 220 ps) was 2.4 times wide; an rvt ripple at nfin 1 spread 2.9 times (ff 1x
to ss 2x) and rvt sizes of two and three fins 2.5 to 2.6 times.  The design takes its speed from slvt on the
rising path (the smallest spread of the sweep) and puts back the delay that ff then lacks in a
device capacitor, whose delay neither the wire scale nor cscale moves (1.4 times from ff 1x to
ss 2x).

Delay sweep (`python3 sizing/size_div16.py --delay NAME... --corners ... --wires ...`, design
runs of 2026-12-20 21:10 to 21:30, schematic, through the characterisation's aligned start:
phbuf drive and the loop's fb/fbb loads, below).  d in ps, start count 8 in every run:

| candidate | what | ff 1x | ss 1x | ff 2x | ss 2x | ss 2x / ff 1x |
|---|---|---|---|---|---|---|
| min | the previous cell: all rvt nfin 1 (the characterisation, 21:09) | 119.8 | 251.8 | 153.2 | 345.1 | 2.88 |
| out | min with the output pair doubled | | | | 344.8 | |
| x2 | rvt: Nn2, Nn3, Np4 nfin 2; outputs 2 / 4 | 86.8 | | | 224.3 | 2.58 |
| x3 | rvt: Np4 nfin 3, Nn2, Nn3 nfin 2 | 79.3 | 158.1 | 94.6 | 200.2 | 2.53 |
| x3n3 | rvt: Np4, Nn2, Nn3 nfin 3 | 75.0 | 148.8 | 88.1 | 185.3 | 2.47 |
| x2lvt | x2 in lvt | 72.3 | | | 177.2 | 2.45 |
| x2slvt | x2 in slvt (rvt outputs) | 62.7 | 114.8 | 75.2 | 146.6 | 2.34 |
| s1o | slvt at nfin 1, rvt outputs 2 / 4 | 88.5 | 166.8 | 110.4 | 222.5 | 2.51 |
| p2 | x2slvt, slvt outputs, two slvt inverters before them | 66.6 | 118.6 | 80.0 | 152.2 | 2.29 |
| p4 | p2 with four inverters | 74.6 | 133.7 | 90.3 | 173.4 | 2.32 |
| c16 | p2 with a gate capacitor of 16 fins a side on the first inverter's output | 81.1 | 139.2 | 94.6 | 173.3 | 2.14 |
| c32 | the same, 32 fins | 93.8 | 156.1 | 107.3 | 190.5 | 2.03 |
| c44 | the same, 44 fins (the cell from then to e2f2ac0) | 102.9 | 168.4 | 116.6 | 203.0 | 1.97 |

c44 at tt: 127.7 ps (1x), 149.3 ps (2x).  Its power at 4 GHz (the divider's own supply, over
fb's second period after the start): 5.97 / 5.67 / 6.67 uW at tt / ss / ff with the stated
loads and 7.56 / 7.35 / 8.21 uW with doubled ones, against 4.09 / 3.85 / 4.43 and 5.60 / 5.40
/ 5.87 uW for the previous cell (the same runs).

Where the delay went (the previous cell, ss 2x; each part from one node's rising vdd/2 crossing
to the next one's along the ripple): ck to q1 61.0, q1 to q2 69.5, q2 to q3 70.5, q3 to q4
82.2, q4 to fb 62.0 ps.  Every node carried its own wire load beside one-fin gates and drains
(the wire about half of each node's capacitance), so the delay was spread evenly and grew
37 % from the stated loads to doubled ones; the output pair alone was not the cause.  Wire
against gate load, from the same sweep with every wire load scaled by 0.01 (`--wires 0.01`,
21:58): the previous cell's d at ss was 158.7 ps with almost no wire, 251.8 ps with the stated
loads and 345.1 ps with doubled ones, so each stated wire load added 93 ps (37 % of d at 1x, 54 %
at 2x) and the gates and drains of the one-fin devices gave the rest (ck to q1 27.6, the later
stages 31.2 to 37.1, q4 to fb 31.2 ps); at ff 86.8 ps with almost no wire.  In c44 the wire
adds 35 ps a load scale at ss (133.6 / 168.4 / 203.0 ps at 0.01 / 1 / 2) and 13 ps at ff (89.4 /
102.9 / 116.6 ps).  c44's parts at ss 2x: 30.5, 23.7, 23.8, 25.1 and 99.9 ps (the last includes
the 51 ps of the delay).

Why sized and not retimed: retiming fb on the 4 GHz clock would set d by a flop and by T rather
than by the ripple, but (1) a flop on q0 adds a clock load on the phase bus, whose other seven
nodes carry dco_core's dummies for div16's present four fins (the phase-spacing row is
measured with them); (2) sampled on ck's rising edge, d becomes a flop's delay, about 30 to 80
ps, under the 71 ps the start's aim needs at ff; (3) sampled on a falling edge, d = T/2 plus a
flop's delay (about 155 to 210 ps) reaches above the 167.9 ps at which the aim rises at ss, and q4
must then arrive between two falling edges of ck, 125 to 375 ps after its launching edge less
the flop's setup and hold, at every corner and load: the ripple must still be sized into a
window of about 2.6 times, so retiming moves the same sizing problem onto q4, adds a flop and
its clock load on q0, and near the window's ends the flop's sampling at the start is the
one-edge wrap the loop bench met.  A PLL designer retimes a ripple divider when its accumulated
jitter or its latency's spread matters to the loop's noise; here d is a fixed latency inside a
loop whose reference period is 16 times longer, and only its value at the start matters, so
the ripple is sized into the window, with no new clock load on the bus.  The project's pending
row div16_retiming records that choice and what still holds the delay.

## Aligned start
The logic releases rstb while the ring is parked (ck = q0 static high), keeps it parked for one
reference cycle (4 ns) and then starts it, so that ck's first transition is a fall and its
rising edges follow every DCO period. From count 7 the 8th ck rising edge after the start wraps
the count and launches fb's first rising edge (count 8), close to the reference's next rising
edge, 2 ns after the falling one that started the ring.

While ck is parked after the release, five nodes float: the precharged nodes of stages 1 to 3
and stage 4's latch node (low), and stage 4's precharged node (high). Each has one off device
pulling it towards the other rail against two pulling it towards its own. Over the 4 ns they
moved at most 14 mV, and that towards their own rail (table), against gate thresholds of a few hundred, so the hold
is left dynamic, with no keeper. A park longer than one reference cycle was not simulated.

The reset state is set only once ck is high: if ck runs while rstb is low, stage 1's reset
pull-down fights its precharge pmos in each low half of ck. This costs supply current only;
after 8 ck periods in reset and 1.3 ns parked before the release, the count was still 8 (tt).

## Figures (schematic, design-time bench; not a signed-off bench)
Bench (benches/blocks/div16_char.py): ck as in the loop, from a phbuf (circuits/phbuf.sp, on a
supply of its own, its input a pulse source with 20 ps edges standing in for the ring node p0)
into the 4x bus wire load and the clk_4g outbuf with its 5 fF and 8x wire; rstb from a 1 kohm *
rscale source with a 30 ps edge; fb/fbb loaded as in the loop: the real bbpd (held in
precharge), the loop's 2x wire on each, the logic's 0.5 fF pin on fb and its equal dummy on
fbb (the phase multiplexer's input on q0 is not in the deck).  Every point takes its reset
with ck parked high; the frequency and 4 GHz points start ck 0.1 ns after rstb's rise, the
start-count points 4 ns after it.  The count's launching edge is found by walking the ripple
back from fb (fb <- q4 <- q3 <- q2 <- q1 <- ck), so that a d above one ck period is not
counted as an edge (with d = 345 ps the last ck edge before fb was the 9th).
Commands: `python3 benches/blocks/div16_char.py --wires 1` and `--wires 2`, run once each,
side by side, on commit e2f2ac0 (the cell of 8 fins a side), 2026-12-23 06:55 to 07:00 UTC
(4.2 and 4.0 CPU minutes of ngspice).

| figure | stated wire loads | doubled wire loads | corner |
|---|---|---|---|
| start count: ck rising edges from the start to the one that launches fb's first rise, ck parked high 4 ns after rstb's rise (`start_count_*`) | 8 | 8 | tt_0p70_25c |
| the same | 8 | 8 | ss_0p665_100c |
| the same | 8 | 8 | ff_0p735_0c |
| the same, after ck ran 8 periods in reset (`start_count_tt_after_run`) | 8 | 8 | tt |
| d: fb's first rise after the launching (8th) ck rising edge (`start_delay_ps_*`) | 96.0 ps | 117.2 ps | tt |
| the same | 130.2 ps | 164.2 ps | ss |
| the same | 74.5 ps | 87.9 ps | ff |
| fb's first rise after ck's first fall | 1972 / 2007 / 1951 ps | 1994 / 2041 / 1964 ps | tt / ss / ff |
| fb period after the first rise | 16.00 ck periods | 16.00 ck periods | tt, ss, ff |
| fbb falling edge minus fb's first rising edge | -1.1 / -1.6 / -0.8 ps | -1.3 / -2.0 / -1.0 ps | tt / ss / ff |
| floating low nodes during the 4 ns park: s1b, s2b, s3b / s4a (each starts below vss, left there by the reset devices' turn-off) | -17.1 to -9.8 mV / -22.7 to -22.4 mV | -13.9 to -9.1 mV / -17.2 to -17.0 mV | tt |
| the same | -14.3 to -0.2 mV / -19.3 to -14.0 mV | -11.4 to -0.9 mV / -14.1 to -10.6 mV | ss |
| the same | -19.2 to -13.4 mV / -26.0 to -25.9 mV | -16.3 to -12.3 mV / -20.8 to -20.7 mV | ff |
| floating node s4b (high) during the 4 ns park | 716.8 to 716.5 mV (vdd 700) | 714.4 to 714.2 mV | tt |
| the same | 681.2 to 677.7 mV (vdd 665) | 678.4 to 675.9 mV | ss |
| the same | 752.4 to 752.2 mV (vdd 735) | 750.5 to 750.3 mV | ff |
| highest input frequency dividing by 16 (1 GHz steps, then 0.25 GHz) | 13.75 GHz or more (every step up to the search's top passed) | 12 GHz (12.25 and 13 GHz fail) | ss_0p665_100c |
| fb period at 4 GHz in | 4.000 ns | 4.000 ns | tt_0p70_25c |
| fb duty | 50.07 % | 50.08 % | tt |
| fbb falling edge minus fb rising edge | -1.13 ps | -1.32 ps | tt |
| fbb rising edge minus fb falling edge | +0.01 ps | +0.04 ps | tt |
| ck rising edge to fb rising edge | 96.0 ps | 117.2 ps | tt |
| divider power at 4 GHz in (its own supply; the ck driver excluded; the deck's window, fb periods 2 and 3 after a 0.1 ns park) | 5.51 uW | 7.13 uW | tt |

The floating low nodes rise towards vss at ss (the slvt pull-downs Nn2 of stages 1 to 3 leak
them to their rail, from the reset's undershoot): they stay below vss.  s4b, floating high,
moves 3.5 mV at ss (Nn2_4 rvt; an slvt Nn2_4 moved it 61 mV, candidate p4 of the sweep).

The cell of 44 fins a side (the same bench, 2026-12-20 from 21:36; its floating nodes and
highest frequency as above, the ripple being the same): d 127.7 / 168.4 / 102.9 ps at tt / ss /
ff with the stated loads and 149.3 / 203.0 / 116.6 ps doubled; fb duty 50.13 / 50.15 %, fbb's
falling edge -0.84 / -1.14 ps from fb's rise, power 6.01 / 7.63 uW at tt.

The cell before it (55 devices, all rvt nfin 1 but the output inverters, the same bench with its
phbuf drive and loop loads, 2026-12-20 21:09): d 168.4 / 251.8 / 119.8 ps at tt / ss / ff
with the stated loads, 223.6 / 345.1 / 153.2 ps doubled (start count 8 at each, once the
launching edge is traced along the ripple); power 4.09 uW at tt (fb's second period after the
start).  Its figures on the earlier bench (an nfin 4 inverter driving ck, no logic pin or loop
wire on fb/fbb): d 162 / 242 / 116 ps, 12.5 GHz highest at ss, duty 49.68 %, 3.89 uW (run of
the earlier commits; this page's history).

## The loop with this cell at ff
Command: `signoff sim signoff/asrota.toml loop --corner ff_0p735_0c` (stated wire loads) from
the work tree on commit e2f2ac0 (the cell of 8 fins a side; the later commits change no
netlist line and no bench deck), 2026-12-23 06:55 to 08:06 UTC, schematic, noiseless (the
jitter is deterministic), one run, one ngspice thread for the closed loop; the DCO
(dco_stage, dco_ring, dco_core) as on 6e062ba.  The corner nearest d's lower bound: ff with
the stated loads, the shortest d.  71 min wall, 74.4 CPU minutes of ngspice (the bench's own
count: 20 ngspice runs, 154885 time points, 621887 iterations, 75.1 CPU min; the closed loop
alone 4067 s of wall beside other runs).  Not a sign-off.

| figure | value | limit |
|---|---|---|
| div_delay_ps (the block run of d in the loop's own deck) | 76.47 ps | |
| dco_start_delay_ps | 42.54 ps | |
| the start's aim (model): reachable range over the ring's phase | -173.0 to 66.5 ps, aimed at +0.3 ps (START_ERROR less the start bias of 19.7 ps; 6.2 ps inside the margin) | |
| start_error_ps (transistors, first comparison after the loop closed) | +20.46 ps | |
| lock code (lock_band, lock_fine; f_lock_ghz) | band 104, fine 19 (4.0004 GHz) | |
| locked | 1 | 1 (lock_corners, lock_typical met) |
| lock_ns (enable write to the lock flag's last rise) | 282.0 ns | |
| loop_cycles | 107 | |
| jitter_pp_ps | 1.88 ps | at most 8 (det_jitter met) |
| hold_error_pp_ps | 1.86 ps | |
| fab_ratio_before / after | 2.9998 / 23.998 | |
| preset_word_units / settled_word_units / preset_error_units | 19.207 / 19.2345 / -0.0274 | |
| settle_transistor_ns / settle_model_ns | 87.25 / 94.48 ns | |
| settle_error_pct | 8.29 % | at most 20 (model_agreement met) |
| settle_model_block_ns; settle_model_min_ns to max_ns (spread) | 99.20; 93.92 to 95.10 ns (0.62 %) | |
| limit_cycle_transistor / limit_cycle_model | 5 / 5 cycles | |
| jitter_model_pp_ps (min to max over the model's starts) | 1.27 ps (1.27 to 2.02) | |

The start came +0.46 ps from its +20 ps aim: START_BIAS at ff (19.7 ps) held for this cell.
The model's run of the same start claimed lock at cycle 76 and held the last 32 cycles.  With
the cell of 44 fins, in the CI run on f56649a (the README's results table): det_jitter 1.06 ps
and model_agreement 6.38 % at ff.  At 2x, at tt and at ss this cell was not run on the loop
bench (the characterisation above has its d there).

## The loop with the cell of 44 fins at ss, doubled wire loads
Command: `signoff sim signoff/asrota.toml -D wires=2 loop --corner ss_0p665_100c --out
build/signoff/loopdiv_w2_ss` on commit 9fe48c5 (the cell of 44 fins a side), 2026-12-20 21:31 to 22:32,
schematic, noiseless (so the jitter is deterministic), one run; 60 min wall, 62.8 CPU minutes
(the bench's own count: 23 ngspice runs, 157866 time points, 65.4 CPU min).  Not a sign-off.

| figure | value | limit |
|---|---|---|
| div_delay_ps (the model bench's block run of d in the loop's own deck) | 203.48 ps | |
| the start's aim (model): reachable range over the ring's phase | -42.3 to 197.8 ps, aimed at +30.0 ps | |
| start_error_ps (transistors, first comparison after the loop closed) | +54.5 ps | |
| lock code (lock_band, lock_fine) | band 9, fine 18 (4.0016 GHz) | |
| locked | 1 | 1 (lock_corners, lock_typical met) |
| lock_ns (enable write to the lock flag's last rise) | 146.1 ns | |
| jitter_pp_ps | 2.64 ps | at most 8 (det_jitter met) |
| hold_error_pp_ps | 4.80 ps | |
| fab_ratio_before / after | 2.9989 / 23.9993 | |
| settle_transistor_ns / settle_model_ns | 26.71 / 13.00 ns | |
| settle_error_pct | 51.3 % | at most 20 (model_agreement missed) |

Before the 44-fin cell, in the 2x sign-off run of 2026-12-20 15:15 (the previous DCO and div16), the
same bench at ss 2x started 192 ps late, its lock flag rose at 306 ns, locked was 0 and the
jitter 17.3 ps (docs/wire_loads.md).  settle_error_pct is the specification's model-agreement
figure, pending and known to be ill-conditioned for this loop (a step that meets the locked
limit cycle in an unknown phase; signoff/pending); the model's own run of this start locked at
cycle 48 and held the last 32 cycles.

Run with the cell of 44 fins since (schematic, stated wire loads unless noted): the DCO, divider and
loop benches at tt, ss and ff in the CI runs of .ci/run on 2535326 (2026-12-20, from 23:52
UTC) and on 01bb967 (2026-12-21 08:22 to 09:50 UTC), the DCO bench at 2x too (the divider
bench gave no figure at ss in the run on 2535326: docs/failures/divider-ss-last-change.md).
In the run on 01bb967: the DCO bench's phase spacing with that cell on q0 3.24 / 3.37 / 3.02
ps at tt / ss / ff (30 seeds; 3.29 / 3.36 / 3.06 ps at 2x), every DCO row met; the loop locked at every corner,
div16's delay in the loop's block runs 129.5 / 169.6 / 105.0 ps, start error +51.6 / +55.9 /
+49.8 ps (aimed at +30), deterministic jitter 4.10 / 5.52 / 1.90 ps (noiseless); the README's
results table has the rest.

Not run: the start count with a park longer than 4 ns, or with the ring's own start-up instead
of the pulse source (the loop bench has it); fb/fbb duty and skew and the highest frequency at
tt and ff; mismatch of the fb/fbb skew (a skew between fb and fbb moves the detector's offset;
the bbpd mismatch run keeps the drivers nominal) and of the hold nodes; with the cell of 8
fins, the loop bench at tt and ss and at any corner with doubled wire loads (ss with doubled
loads is the nearest to the upper bound, 164.2 ps against 167.9), and the DCO bench's phase
spacing (div16's load on q0 is unchanged).
