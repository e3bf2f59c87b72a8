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
  pmos of 44 fins each, on their rails) and an slvt inverter of nfin 2: 6 devices;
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
start's phase error at the detector can only lie in (d - T, d], T = 250 ps the DCO period, and
the loop bench aims it at +30 ps, kept 60 ps inside either end of that range (benches/loop.py
aim_start; the failure note on the loop's start error that wrapped by one DCO period).  Two
bounds on d follow, at every corner at both wire loads:
- d at least about 91 ps: the top of the range must be 60 ps above +30 ps.  With the model's
  parameters of an ff loop run of 2026-12-20 12:19 (the loop bench at ff_0p735_0c, stated loads;
  only its d replaced, in `benches/loop.py` aim_start), d = 95 ps gave a reachable range
  of -146.1 to 93.8 ps and d = 90 ps one up to 88.8 ps, where the bench stops ("no start in
  reach"); 
- d at most 220 ps for the aim to stay at +30 ps (above it the aim is d - 190 ps); with d above
  T it wraps, as at ss with doubled loads before this design (346 ps: aim about +156 ps, start
  192 ps late, the lock flag at 306 ns; docs/failures/div16-delay-over-a-period.md).

That window is 2.4 times wide; an rvt ripple at nfin 1 spread 2.9 times (ff 1x to ss 2x) and
rvt sizes of two and three fins 2.5 to 2.6 times.  The design takes its speed from slvt on the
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
| **c44** | the same, 44 fins (the cell) | **102.9** | **168.4** | **116.6** | **203.0** | **1.97** |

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
ps, under the 91 ps the start's aim needs; (3) sampled on a falling edge, d = T/2 plus a
flop's delay (about 155 to 210 ps) would sit inside the window at every corner, but q4 must
then arrive between two falling edges of ck, 125 to 375 ps after its launching edge less the
flop's setup and hold, at every corner and load: the ripple must still be sized into a window
of about 2.6 times (the previous cell's q4 came 99 ps after its edge at ff 1x and 283 ps at ss
2x, under that window's lower end at ff), so retiming moves the same sizing problem onto q4,
adds a flop and its clock load on q0, and near the window's ends the flop's sampling at the
start is the one-edge wrap the loop bench met.  A PLL designer retimes a ripple divider when
its accumulated jitter or its latency's spread matters to the loop's noise; here d is a fixed
latency inside a loop whose reference period is 16 times longer, and only its value at the
start matters, so the ripple is sized into the window, with no new clock load on the bus.
The project's pending row div16_retiming now records that choice.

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
Commands: `python3 benches/blocks/div16_char.py --wires 1` and `--wires 2`, run once each on
2026-12-20 from 21:36 (5 min 27 s and 3 min 54 s wall; 4.7 and 3.6 CPU minutes).

| figure | stated wire loads | doubled wire loads | corner |
|---|---|---|---|
| start count: ck rising edges from the start to the one that launches fb's first rise, ck parked high 4 ns after rstb's rise (`start_count_*`) | 8 | 8 | tt_0p70_25c |
| the same | 8 | 8 | ss_0p665_100c |
| the same | 8 | 8 | ff_0p735_0c |
| the same, after ck ran 8 periods in reset (`start_count_tt_after_run`) | 8 | 8 | tt |
| d: fb's first rise after the launching (8th) ck rising edge (`start_delay_ps_*`) | 127.7 ps | 149.3 ps | tt |
| the same | 168.4 ps | 203.0 ps | ss |
| the same | 102.9 ps | 116.6 ps | ff |
| fb's first rise after ck's first fall | 2004 / 2045 / 1979 ps | 2026 / 2080 / 1993 ps | tt / ss / ff |
| fb period after the first rise | 16.00 ck periods | 16.00 ck periods | tt, ss, ff |
| fbb falling edge minus fb's first rising edge | -0.8 / -1.3 / -0.7 ps | -1.1 / -1.7 / -0.8 ps | tt / ss / ff |
| floating low nodes during the 4 ns park: s1b, s2b, s3b / s4a (each starts below vss, left there by the reset devices' turn-off) | -17.1 to -9.4 mV / -22.7 to -22.4 mV | -13.9 to -8.8 mV / -17.2 to -17.0 mV | tt |
| the same | -14.3 to -0.2 mV / -19.3 to -14.0 mV | -11.4 to -0.9 mV / -14.1 to -10.6 mV | ss |
| the same | -19.2 to -13.4 mV / -26.0 to -25.9 mV | -16.3 to -12.3 mV / -20.8 to -20.7 mV | ff |
| floating node s4b (high) during the 4 ns park | 716.8 to 716.5 mV (vdd 700) | 714.4 to 714.2 mV | tt |
| the same | 681.2 to 677.7 mV (vdd 665) | 678.4 to 675.9 mV | ss |
| the same | 752.4 to 752.2 mV (vdd 735) | 750.5 to 750.3 mV | ff |
| highest input frequency dividing by 16 (1 GHz steps, then 0.25 GHz) | 13.75 GHz or more (every step up to the search's top passed) | 12 GHz (12.25 and 13 GHz fail) | ss_0p665_100c |
| fb period at 4 GHz in | 4.000 ns | 4.000 ns | tt_0p70_25c |
| fb duty | 50.13 % | 50.15 % | tt |
| fbb falling edge minus fb rising edge | -0.84 ps | -1.14 ps | tt |
| fbb rising edge minus fb falling edge | +0.28 ps | +0.27 ps | tt |
| ck rising edge to fb rising edge | 127.7 ps | 149.3 ps | tt |
| divider power at 4 GHz in (its own supply; the ck driver excluded; the deck's window, fb periods 2 and 3 after a 0.1 ns park) | 6.01 uW | 7.63 uW | tt |

The floating low nodes rise towards vss at ss (the slvt pull-downs Nn2 of stages 1 to 3 leak
them to their rail, from the reset's undershoot): they stay below vss.  s4b, floating high,
moves 3.5 mV at ss (Nn2_4 rvt; an slvt Nn2_4 moved it 61 mV, candidate p4 of the sweep).

The previous cell (55 devices, all rvt nfin 1 but the output inverters, the same bench with its
phbuf drive and loop loads, 2026-12-20 21:09): d 168.4 / 251.8 / 119.8 ps at tt / ss / ff
with the stated loads, 223.6 / 345.1 / 153.2 ps doubled (start count 8 at each, once the
launching edge is traced along the ripple); power 4.09 uW at tt (fb's second period after the
start).  Its figures on the earlier bench (an nfin 4 inverter driving ck, no logic pin or loop
wire on fb/fbb): d 162 / 242 / 116 ps, 12.5 GHz highest at ss, duty 49.68 %, 3.89 uW (run of
the earlier commits; this page's history).

## The loop with this cell at ss, doubled wire loads
Command: `signoff sim signoff/asrota.toml -D wires=2 loop --corner ss_0p665_100c --out
build/signoff/loopdiv_w2_ss` on commit 9fe48c5 (this cell), 2026-12-20 21:31 to 22:32,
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

Before this cell, in the 2x sign-off run of 2026-12-20 15:15 (the previous DCO and div16), the
same bench at ss 2x started 192 ps late, its lock flag rose at 306 ns, locked was 0 and the
jitter 17.3 ps (docs/wire_loads.md).  settle_error_pct is the specification's model-agreement
figure, pending and known to be ill-conditioned for this loop (a step that meets the locked
limit cycle in an unknown phase; signoff/pending); the model's own run of this start locked at
cycle 48 and held the last 32 cycles.

Run with this cell since (schematic, stated wire loads unless noted): the DCO, divider and
loop benches at tt, ss and ff in the CI runs of .ci/run on 2535326 (2026-12-20, from 23:52
UTC) and on 01bb967 (2026-12-21 08:22 to 09:50 UTC), the DCO bench at 2x too (the divider
bench gave no figure at ss in the run on 2535326: docs/failures/divider-ss-last-change.md).
In the run on 01bb967: the DCO bench's phase spacing with this cell on q0 3.24 / 3.37 / 3.02
ps at tt / ss / ff (30 seeds; 3.29 / 3.36 / 3.06 ps at 2x), every DCO row met; the loop locked at every corner,
div16's delay in the loop's block runs 129.5 / 169.6 / 105.0 ps, start error +51.6 / +55.9 /
+49.8 ps (aimed at +30), deterministic jitter 4.10 / 5.52 / 1.90 ps (noiseless); the README's
results table has the rest.

Not run: the start count with a park longer than 4 ns, or with the ring's own start-up instead
of the pulse source (the loop bench has it); fb/fbb duty and skew and the highest frequency at
tt and ff; mismatch of the fb/fbb skew (a skew between fb and fbb moves the detector's offset;
the bbpd mismatch run keeps the drivers nominal) and of the hold nodes; the loop bench at tt
and ff with doubled wire loads.
