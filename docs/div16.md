# div16: the TSPC divide-by-16

Cell: `circuits/div16.sp`, ports `ck rstb fb fbb vdd vss` (docs/architecture.md).

Design (56 transistors, all rvt, l = 20 nm, all nfin 1 except the output inverters):
- four TSPC divide-by-2 stages in a ripple chain, 9 transistors each, q fed back to the stage's
  own data input; stage 1 on ck (phase-bus node q0), stage k+1 on q(k);
- reset: an inverter (rst = not rstb), a pull-down on every stage's q (4), and on stage 1 a
  pull-down on its latch node with a series pmos cutting that node's pull-up (2): 8 devices;
- output pair: fb = q4 through two inverters (nfin 1, nfin 2), fbb = q4 through an always-on
  transmission gate (nfin 1) and an inverter (nfin 2), two weak cross-coupled inverters (nfin 1)
  between fb and fbb: 12 devices.
- ck load: four fins of gate (two pmos, two nmos, nfin 1), less than two inverter inputs of
  nfin 2; a dummy of one nmos and one pmos of nfin 2 on each other bus mirrors it.

## Aligned start
While rstb is low, every q is held at 0 (fb low, fbb high). fb's first rising edge after rstb
rises is launched by the first ck rising edge that comes more than a setup time after rstb
crosses vdd/2, and follows it by the ripple delay (165 ps at tt); count 1. The setup time at tt
lies between 17 and 79 ps: with rstb 17 ps before a ck rising edge that edge was missed and the
next one launched fb (count 2 from rstb); with 79, 142 and 204 ps the first edge launched it.
Since rstb comes from the reference domain, asynchronous to ck, the start is aligned to one ck
period, as a ripple divider's can be.

## Figures (schematic, design-time bench; not a signed-off bench)
Bench (benches/blocks/div16_char.py): ck from a pulse source with 20 ps edges into an nfin 4
inverter on its own supply (phase-bus stand-in) and the 4x bus wire load; rstb from a 1 kohm *
rscale source with a 30 ps edge; fb/fbb loaded by the real bbpd (held in precharge) and wires.
Command: `python3 benches/blocks/div16_char.py`, run once.

| figure | value | corner |
|---|---|---|
| highest input frequency dividing by 16 (1 GHz steps, then 0.25 GHz) | 11 GHz (12 and 11.25 GHz fail) | ss_0p665_100c |
| fb period at 4 GHz in | 4.000 ns | tt_0p70_25c |
| fb duty | 49.74 % | tt |
| fbb falling edge minus fb rising edge | -0.84 ps | tt |
| fbb rising edge minus fb falling edge | +0.44 ps | tt |
| ck rising edge to fb rising edge | 159 ps | tt |
| divider power at 4 GHz in (its own supply; the ck driver excluded) | 3.95 uW | tt |
| rstb to first fb edge, ck rising edges counted | 1 (2 inside the setup window) | tt |

The 11 GHz maximum is 2.5 times the DCO's 4.4 GHz top and passes the 6 GHz margin asked of it.
The sizing sweep (sizing/size_div16.py --quick, candidate "min") found the same 11 GHz / 12 GHz
boundary with a simpler load (an nmos nfin 4 gate a side); its other candidate ("s1x2", a wider
first stage) was not run, since the minimum one met the margin.

Not run: fb/fbb timing and the reset count at ss and ff; power at ss and ff; mismatch of the
fb/fbb skew (a skew between fb and fbb moves the detector's offset; the bbpd mismatch run
keeps the drivers nominal).
