# DCO: the band code opens gaps at twice the wire loads

Rows: band_overlap (at least 20 %), dco_reaches_low (at most 3.6 GHz) and dco_reaches_high
(at least 4.4 GHz), DCO bench, at twice the wire loads (the layout step of the specification's
section on doubled wire loads: every corner rerun with every wire load doubled).  Status: fixed
by band units built of cells (attempt 2 below, now circuits/dco_stage.sp): the DCO rows are
met at every corner and both wire loads.  The sections before attempt 2 are the previous
cell's.

## What was seen

The DCO bench at tt and 2x (`signoff sim signoff/asrota.toml -D wires=2 dco --corner
tt_0p70_25c`, 2026-12-20 15:03, schematic; the 2x section of the wire-load document) gave
gaps in the band table at every carry into bits 3 to 5 of the bands measured (22 to 62):
band_overlap -100.5 % after band 31, a gap-free range holding 4.0 GHz of 3.780 to
4.055 GHz.  The runs at ss and ff and 2x (docs/dco.md, "At twice the wire loads") show the
same at their bands.

Design runs of the carries (`python3 sizing/size_dco.py [--wires 2] carries tt_0p70_25c`,
2026-12-20 15:36 to 15:39, schematic, nominal devices, the DCO bench's deck; the step from
2^k - 1 to 2^k at fine 16 over the plain step from 2^k to 2^k + 1):

| carry into bit | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| 1x, band steps | 1.04 | 0.96 | 0.96 | 0.52 | 0.59 | 0.56 |
| 2x, band steps | 1.13 | 1.52 | 2.23 | 2.80 | 4.11 | 5.53 |
| change, measured | +0.10 | +0.56 | +1.27 | +2.28 | +3.53 | +4.97 |
| change, first-order model (`swing tt_0p70_25c`) | +0.14 | +0.52 | +1.14 | +2.11 | +3.58 | +5.03 |

The plain step fell from 2.18 to 2.51 ps to 1.59 to 1.84 ps (0.73 of it), the fine span
stayed 2.0 to 2.2 plain steps (2.16 / 2.18 at bands 17 / 65 at 1x, 2.14 / 2.01 at 2x), band 0
at fine 0 went from 7.548 to 6.384 GHz and band 127 at fine 32 from 2.200 to 2.161 GHz.  At ss
band 0 at fine 0 runs at 4.399 GHz at 2x (`--wires 2 extremes`, 15:25; 5.330 GHz at 1x): the
whole DCO stays under 4.4 GHz there, whatever the code.

## Cause

An off band unit leaves its capacitor C in series with its switch node, whose capacitance
C_node is its switch's drain (0.06 fF a fin) and its wire load (one cwire, 0.15 fF at 1x), so
the unit steps e = C^2 / (C + C_node) when its switch turns on.  Every unit, large or small,
has one switch node and so one wire; doubling the wire adds the same 0.15 fF (times cscale)
to every C_node and takes k^2 x 0.15 fF from every unit's step (k = C / (C + C_node), 0.48 for
band0 to 0.9 for band6).  A carry into bit k swaps the k units below for one unit, so it grows
by 0.15 fF x (sum of k_i^2 below - k_k^2): 1.66 x 0.15 fF into bit 5, 2.42 x 0.15 fF into bit
6, against a plain step of 0.066 fF at 2x (band0's 0.091 fF at 1x less 27 %).  The first-order
model of this (sizing/size_dco.py bank_steps, carry_steps, swing) gives the measured change of
every carry within 0.2 band step.  The cause is the unit count, not the weights: no choice of
the seven capacitors makes both scales' carries add up, because the small units' share of the
sum moves by several plain steps.

## What was tried (design runs, not a fix)

- Fewer switch fins on the large bits (band4, band5, band6 at 2, 3, 5 fins, `carries
  tt_0p70_25c _bigfins Nb[pn]4=2,Nb[pn]5=3,Nb[pn]6=5` at 1x and 2x, 15:48 to 15:51): the change
  of the carries into bits 4 to 6 fell only from +2.28 / +3.53 / +4.97 to +1.96 / +3.27 / +4.55
  band steps; their 1x carries fell by 1.0 to 2.2 steps (the switches' on-resistance, 8 ps with
  band6's capacitor, which the first-order model leaves out), and band 0 at fine 0 rose to 8.205
  / 6.818 GHz at 1x / 2x (less off capacitance: +8.7 / +6.8 %).  So fewer fins would likely
  give the slow corner its 4.4 GHz at 2x (by the tt gain, about 4.7 GHz; not run at ss), but not
  the carries.
- The cost of weights that hold at both scales, by the first-order model with the ring fitted
  to the measured ends (`python3 sizing/size_dco.py frontier`, a model, not transistors):
  every carry moving by at most 0.8 to 1.3 band steps over the two scales and the three
  corners' cscale (what the band search tolerates once the corners' own spread, about 0.4 step
  at 1x, is taken off its 1.35) needs the large bits drawn as two or four units with their own
  switch nodes, node capacitors of 0.2 to 1.2 fF on the small bits' switch nodes (each unit's
  k smaller), and so more off capacitance on every ring node, which only a band LSB 1.5 times
  the present one (range), a ring drive 1.35 to 1.47 times the present one (band 0 at ss and
  2x at 4.55 GHz, band 127 at ff and 1x at most 3.48 GHz) and a fine unit 1.5 to 2.1 times the
  present one (a fine span of 2.3 plain steps at 2x, where the fine unit loses more than the
  robust LSB) can carry.  No bank in the search with an LSB under 1.5 times the present one
  met those ends.  A fine unit 1.5 to 2 times larger makes the dithered half unit's period
  step as much larger, and the loop's deterministic jitter with it (about 4.3 ps at ss by the
  model estimate of docs/dco.md with the present unit, against 8 ps).

## What a fix needs (not done here)

A decision above the switched loads: (a) the ring drive, band LSB and fine unit of the
frontier above, with the loop's jitter and gains re-measured; or (b) a bank whose units all
share one size (a unary upper segment, which needs a thermometer decoder and more switch
nodes, each with its own wire: 15 units of 8 LSB cost about 3.2 fF of off capacitance a ring
node, against 1.95 fF now); or (c) a band search and band correction that do not need a
monotonic code (a radix under 2, whose carries may be negative at 1x).  The wire load stands
in for each net's layout; a switch node whose real parasitic grows with its capacitor's size
(a bottom plate) would scale the units alike, which the stand-in of one cwire a net does not
model.

## Attempt 2: band units built of equal cells (the fix, now in circuits/)

A study on a separate branch (2026-12-20 18:12 to 19:06, DCO bench under `signoff sim`,
schematic; docs/dco-band-cells.md has every size and run): band0..band3 one cell each and
band4, band5, band6 one, two and four equal cells of 15.6 LSB, every cell with its own
capacitor, switch (nfin 3), divider and wire, the small cells with a drawn node capacitor so
that every cell has the same total capacitance on its switch node; the LSB 2.4 times the old
one and the ring's main inverters 13 fins a side (6 before) for 4.4 GHz at ss 2x.  Its carries
move by at most 0.06 band step from 1x to 2x (the old cell's by up to 4.97), and at the two
binding corners it meets the DCO rows: ss 2x f_max 4.549 GHz, f_min 3.244 GHz, overlap 49.2 %,
phase error 3.33 ps; ff 1x f_min 3.464 GHz, f_max 4.839 GHz, overlap 54.5 %, phase error
2.99 ps.  Its cost: about 1.85 times the ring's power at 4 GHz (584.7 against 314.4 uW on the
DCO bench's deck at tt 2x) and 50 merged device instances a stage against 42.  The DCO bench on
circuits/dco_stage.sp with these sizes at the other four combinations (2026-12-20 21:03 to
21:48 UTC, schematic, folders build/signoff/dcoD_w<W>_<corner>) met every row as well: tt 1x
f_min 3.235 / f_max 4.881 GHz / overlap 57.6 % / phase error 3.22 ps, tt 2x 3.270 / 4.873 /
44.7 / 3.27, ss 1x 3.232 / 4.981 / 60.9 / 3.34, ff 2x 3.436 / 4.832 / 40.8 / 3.04 (docs/dco.md,
Results).  Not run on it here: every other bench (the loop's gains and jitter move with its
larger fine and dsm units).
