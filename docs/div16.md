# div16: the TSPC divide-by-16

Cell: `circuits/div16.sp`, ports `ck rstb fb fbb vdd vss` (docs/architecture.md).

Design (55 transistors, all rvt, l = 20 nm, all nfin 1 except the output inverters):
- four TSPC divide-by-2 stages in a ripple chain, 9 transistors each, q fed back to the stage's
  own data input; stage 1 on ck (phase-bus node q0), stage k+1 on q(k). The chain counts down
  (q1 the LSB) and fb (q4) rises when the count wraps from 0 to 15;
- reset to count 7 (q4 q3 q2 q1 = 0 1 1 1), taken with ck high: an inverter (rst = not rstb),
  a pull-down on the precharged node of stages 1 to 3 (q = 1 through the output pmos), and on
  stage 4 a pull-down on its latch node and a pull-up (pmos, gate rstb) on its precharged node
  (q4 = 0, its clock q3 held high by stage 3's reset): 7 devices;
- output pair: fb = q4 through two inverters (nfin 1, nfin 2), fbb = q4 through an always-on
  transmission gate (nfin 1) and an inverter (nfin 2), two weak cross-coupled inverters (nfin 1)
  between fb and fbb: 12 devices.
- ck load: four fins of gate (two pmos, two nmos, nfin 1).  dco_core's dummy for it on each
  other bus node is an inverter of pmos nfin 2 and nmos nfin 1: three fins, one nmos fin short
  of this load (the DCO bench's phase-spacing figures are measured with it).  The reset adds
  no gate on ck.

## Aligned start
The logic releases rstb while the ring is parked (ck = q0 static high), keeps it parked for one
reference cycle (4 ns) and then starts it, so that ck's first transition is a fall and its
rising edges follow every DCO period. From count 7 the 8th ck rising edge after the start wraps
the count and launches fb's first rising edge (count 8), close to the reference's next rising
edge, 2 ns after the falling one that started the ring.

While ck is parked after the release, five nodes float: the precharged nodes of stages 1 to 3
and stage 4's latch node (low), and stage 4's precharged node (high). Each has one off device
pulling it towards the other rail against two pulling it towards its own. Over the 4 ns they
moved a few millivolts at most (table), against gate thresholds of a few hundred, so the hold
is left dynamic, with no keeper. A park longer than one reference cycle was not simulated.

The reset state is set only once ck is high: if ck runs while rstb is low, stage 1's reset
pull-down fights its precharge pmos in each low half of ck. This costs supply current only;
after 8 ck periods in reset and 1.3 ns parked before the release, the count was still 8 (tt).

## Figures (schematic, design-time bench; not a signed-off bench)
Bench (benches/blocks/div16_char.py): ck from a pulse source with 20 ps edges into an nfin 4
inverter on its own supply (phase-bus stand-in) and the 4x bus wire load; rstb from a 1 kohm *
rscale source with a 30 ps edge; fb/fbb loaded by the real bbpd (held in precharge) and wires.
Every point takes its reset with ck parked high; the frequency and 4 GHz points start ck
0.1 ns after rstb's rise, the start-count points 4 ns after it.
Command: `make div16-char` (`python3 benches/blocks/div16_char.py`), run once (7 min 49 s),
except `start_count_tt_after_run`: that check was added after the run and has been run once
by itself (`start_count("tt_0p70_25c", run_in_reset=8, ...)` from the same script).

| figure | value | corner |
|---|---|---|
| start count: ck rising edges from the start to the one that launches fb's first rise, ck parked high 4 ns after rstb's rise (`start_count_*`) | 8 | tt_0p70_25c |
| the same | 8 | ss_0p665_100c |
| the same | 8 | ff_0p735_0c |
| the same, after ck ran 8 periods in reset (`start_count_tt_after_run`) | 8 | tt |
| fb's first rise after the 8th ck rising edge / after ck's first fall | 162 ps / 2038 ps | tt |
| the same | 242 ps / 2118 ps | ss |
| the same | 116 ps / 1992 ps | ff |
| fb period after the first rise | 16.00 ck periods | tt, ss, ff |
| fbb falling edge minus fb's first rising edge | -0.9 / -1.2 / -0.7 ps | tt / ss / ff |
| floating low nodes during the 4 ns park: s1b, s2b, s3b / s4a (each starts below vss, left there by the reset devices' turn-off) | -21.1 to -20.8 mV / -23.7 to -23.3 mV | tt |
| the same | -18.3 to -13.2 mV / -20.1 to -14.3 mV | ss |
| the same | -23.6 to -23.5 mV / -27.0 to -26.9 mV | ff |
| floating node s4b (high) during the 4 ns park | 719.2 to 719.0 mV (vdd 700) | tt |
| the same | 683.5 to 679.6 mV (vdd 665) | ss |
| the same | 755.0 to 754.8 mV (vdd 735) | ff |
| highest input frequency dividing by 16 (1 GHz steps, then 0.25 GHz) | 12.5 GHz (13 and 12.75 GHz fail) | ss_0p665_100c |
| fb period at 4 GHz in | 4.000 ns | tt_0p70_25c |
| fb duty | 49.68 % | tt |
| fbb falling edge minus fb rising edge | -0.93 ps | tt |
| fbb rising edge minus fb falling edge | +0.38 ps | tt |
| ck rising edge to fb rising edge | 162 ps | tt |
| divider power at 4 GHz in (its own supply; the ck driver excluded) | 3.89 uW | tt |

The 12.5 GHz maximum is 2.8 times the DCO's 4.4 GHz top and passes the 11 GHz margin the
earlier reset had (11 GHz, 12 GHz failing): the reset drains moved off the q nodes, which clock
the next stage, and stage 1's latch pull-up lost its series reset pmos.
The sizing sweep (sizing/size_div16.py --quick, candidate "min") found the 11 GHz / 12 GHz
boundary with the earlier reset and a simpler load (an nmos nfin 4 gate a side); the script
now builds the present reset (and parks ck high through it) but has not been rerun; its other
candidate ("s1x2", a wider first stage) was never run, since the minimum one met the margin.

Not run: the start count with a park longer than 4 ns, or with the ring's own start-up instead
of the pulse source (the loop bench has it); fb/fbb duty and skew in steady state and power at
ss and ff; mismatch of the fb/fbb skew (a skew between fb and fbb moves the detector's offset;
the bbpd mismatch run keeps the drivers nominal).
