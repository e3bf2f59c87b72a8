# Asrota DCO: ring, phase bus and output buffer

Schematic-level design on the ASAP7 models (BSIM-CMG, ngspice 45).  Every figure below names
the run that made it; figures are from the schematic, not from a layout.

## Topology

```
        en ──┐ (stage 0 only; stages 1..3 tie en to vdd and dsm to vss)
             ▼
   p7 ─►inp ┌──────────┐ outn ─► p4        four equal dco_stage cells; stage k:
   p3 ─►inn │ stage 0  │ outp ─► p0          outn = inv(inp), outp = inv(inn)
            └──────────┘                     keepers: cross-coupled inverters outp <-> outn
   p0 ─►inp ┌──────────┐ outn ─► p5        stage k > 0: inp = p(k-1), inn = p(k+3)
   p4 ─►inn │ stage 1  │ outp ─► p1        stage 0:    inp = p7,     inn = p3   (twist)
            └──────────┘   ... stages 2, 3
   each node p(k):  [Cb*cscale]──┬──┤slvt switch nfin 1..3├── vss  one band cell; band0..band3
                                 └─ [Cx*cscale] to vss    one cell each (1, 1.9, 3.8, 7.6 LSB,
                                                          with Cx), band4..band6 1, 2, 4 cells
                                                          of 14.8 LSB
                    [Cf*cscale]───┤slvt switch├── vss    four fine units
                    [Cd*cscale]───┤slvt switch├── vss    the dsm half unit (p0 only)
   p(k) ──►[phbuf]──► q(k)  phase bus, 4x cwire, phmux input on every q, and on q0 also
                            div16's clock and the clk_4g outbuf; q1..q7 carry MOS dummies of those
   q0 ──►[outbuf]──► clk_4g (5 fF clock-tree input + 8x cwire, stated in circuits/outbuf.sp)
```

Files: circuits/dco_stage.sp (leaf), circuits/dco_ring.sp and circuits/dco_core.sp (levels
above the leaves: included by the other decks, given inline by the DCO bench), circuits/phbuf.sp,
circuits/outbuf.sp.  Each header
gives the ports, the device groups and the reason for each size.

## Transistors and unit capacitors (all l = 20 nm)

| group | devices | why |
|---|---|---|
| main inverters | slvt, 9 parallel one-fin instances a side (nfin 9) | band 0 at fine 0 over 4.4 GHz at ss and 2x against the band cells' off capacitance (4.7528 GHz with 9, 4.4382 with 8: supply runs, "How the sizes were found"); the ring's current follows this drive; instances for mismatch averaging |
| enable (tristate) devices | slvt, 3 instances of nfin 6 a side (nfin 18) | en low cuts stage 0 off; twice the main devices: light starving (3 x nfin 5 cost more frequency than power) |
| keepers | slvt nfin 1, cross-coupled | a ninth of the main inverters: hold 180 degrees, no regenerative switching; nfin 2 fought the main inverters on every edge (5 % less frequency at the same power) |
| enable inverter | rvt nfin 2 | drives the 18 enable fins |
| park | rvt nfin 1 (outp to vss by enb, outn to vdd by en) + mirrored off dummies | parked state p0..p3 low, p4..p7 high |
| band cells | band0..band3 one cell each, Cb 0.4892, 0.6743, 1.3486, 1.9072 fF with node capacitors Cx 0.4974, 0.3122, 0.7745, 0.2159 fF; band4, band5, band6 one, two, four cells of Cb 3.2597 fF (no Cx); all x cscale | every cell the same on-state time constant R_on S': S' (its capacitance in all on its switch-node side at tt and 1x) in proportion to its switch fins, 1.1966, 1.1966, 2.3931, 2.3931 and 3.5897 fF, so every on cell loses the same share of its step at every corner; less off capacitance on band 0 than cut D's equal S' (4.480 against 6.495 fF a ring node by the first-order model), so less drive; weights 1, 1.9, 3.8, 7.6 and 14.8 LSB of 0.20 fF for a lowest carry of 0.9 (bits 1 to 3) and 0.5 (bits 4 to 6) band steps over the corners at 1x and 2x (sizing/size_dco.py partbank 0.20 1,1,2,2,3 0.9,0.9,0.9,0.5; cut D's equal S': docs/dco-band-cells.md) |
| band switches | slvt nfin 1, 1, 2, 2 on band0..band3, nfin 3 on the large cells | slvt: its leakage holds the off node (below); the same R_on S' on every cell (unequal time constants made some cells weak: docs/failures/dco-band-cells-unequal-fins.md, docs/failures/dco-band-cells-partial-node-caps.md) |
| fine unit | 0.1950 fF (x cscale), switch slvt nfin 1 | sized for the loop's fine step: cut D's 0.2281 fF on cut E's cells stepped the period 17 to 24 % more and the bring-up code's lock claims saw more than 20 ps of detector error; 0.2000 fF gave 0.82 of that step on cut E, and on cut F's slvt switches 3.8 % more at ss (lock claims at ss over 20.0 to 22.5 ps of error again), so 0.1950 fF (circuits/dco_stage.sp's header) |
| dsm unit | 0.1255 fF (x cscale), switch slvt nfin 1, on p0; a dummy on every outn | half a fine unit's change of effective capacitance (sizing/size_dco.py _solve_unit); see "The dithered half unit" |
| phbuf | slvt, 4 one-fin instances a side (nfin 4) | bus edges; instances for mismatch averaging |
| outbuf | slvt nfin 2 then nfin 6 | taper 3 into 5 fF (clk_4g) or 10 fF (clk_fab) |
| q1..q7 dummies | inverter pmos nfin 2 / nmos nfin 1 (div16 clock), inverter nfin 2 (outbuf input) | equal bus loads; q0 within 0.1 ps of the others nominally |

The kit has no mismatch model: the bench gives every transistor instance of the deck a
threshold offset of sigma 15 mV (delvtrand), whatever its size: the leaf cells', dco_core's
bus dummies and the bench's own gate loads (the parents are given inline;
docs/failures/dco-mismatch-parents.md).  A device drawn as one wide instance then has the
offset of a one-fin device; the main, enable and buffer devices are drawn as parallel
instances (the fingers of their layout), which brought the phase-spacing spread at the bus
from 1.7 ps to 1.1 ps (docs/failures/dco-phase-spacing-first.md).

### Coarse bank and band search

Band cells (circuits/dco_stage.sp; docs/dco-band-cells.md): every band unit is built of
cells, each with its own capacitor, switch, switch node and wire load; in cut D
(the description below, history since cut E: the table above and circuits/dco_stage.sp)
every cell had the same capacitance S' on its switch-node side (the smaller cells a drawn
node capacitor Cx), so that a cell's step Cb^2 / (S' + dw) keeps its share of the whole at
any wire load dw and any cscale.  band0..band3 are one cell each (1, 2, 4, 8 LSB), band4 to
band6 one, two and four cells of 15.6 LSB, so the carry from 2^k - 1 to 2^k into bits 4 to 6
falls 0.4 LSB short of one step: the redundancy the band search uses (it costs 2 % of the
range, 124.2 LSB in all).  The earlier bank of one unit a bit with sub-binary weights held
at 1x (carries into bits 4 to 6 of 0.46 to 1.02 band step over the corners; a binary
calibration had left up to 1.7 at ff: docs/failures/dco-band-carries.md) but its carries grew
by up to 5 band steps at twice the wire loads (docs/failures/dco-band-gaps-at-2x.md).

Measured on the cells (DCO bench band tables, Results; the period step of 2^k - 1 to 2^k at
fine 0 over the run's median plain step): every step of one band code lies between 0.22 and
1.13 band steps at both wire loads and every corner, the carries into bits 4 to 6
between 0.22 and 0.57.  So the code is monotonic and a plain binary search of band[6:0]
(successive approximation, MSB first, comparing at fine 16) converges: a wrong decision on a
bit leaves a residual that the bits below cover up to a carry's excess over one step (at most
0.13), which the fine range, about one band step either side of fine 16, absorbs.

### Band switch nodes

The present design (cut F, circuits/dco_stage.sp, "Switch nodes held by their own
switches"): no resistor and no clamp.  Every switch is an slvt nmos from its node to vss; while
it is off (gate at vss) it leaks its node down where the node lies above vss and conducts it
back up, exponentially, where it falls below, so an off node's lowest point settles where the
two balance over a cycle: -29 / -34 / -28 mV on a large band cell and -28 / -32 / -28 mV on a
fine unit at tt / ss / ff, reached within 50 to 200 ns (`python3 sizing/size_dco.py nodelevel
CORNER CELL`: one cell on a ring-like square wave; asrota_bench.blocks.SWITCH_NODE_LOW_V,
-30 mV, is where the benches start every off node).  Its highest point is that plus k vdd, under
vdd for every k (`python3 sizing/size_dco.py nodeswing`): at tt and 1x 0.606 V on a 14.8-LSB
cell (k 0.908), 0.256 V on band0's cell (k 0.409).  slvt rather than rvt because the level is
set by the switch's leakage (1373 against 16.6 pA a fin at tt) and must settle well within the
loop's first microsecond.

Cut E before it had rvt switches and one slvt clamp on each node (drain at vdd, gate at vss):
the clamp leaked 80 times its switch, so the lowest point crept up for microseconds after the
ring started (+46 / +71 / +35 mV 1 us after the start at tt / ss / ff on a large cell), and the
DCO's period at a code with it; the block runs, measured in the first 10 ns, put the transistor
loop's preset half a fine unit off, and the loop did not lock at tt and ss within its 140
cycles (docs/failures/loop-clamp-creep-preset.md).  The clamps had replaced 216 resistors
(197 MOhm, about 1970 um^2 at 1 kOhm a square, 46 uW at tt), whose dividers held a band cell's
mean at 2/3 vdd and a fine unit's at vdd, so the nodes peaked at 0.81 to 0.89 V at tt.  The
variants tried are in docs/failures/dco-switch-node-bias.md (`python3 sizing/size_dco.py
switchbias VARIANT CORNER`).

What no bias removes: a switch that opens leaves its node at vss, so the node's first cycles
follow its ring node below vss (about -0.35 V on cut E, where the switch conducts), and an on
switch's node swings about vss by its on-resistance (+-0.10 V on the rvt switch of a 15.6-LSB
cell).  Only a switch that opens while its ring node is low (the code retimed by the ring's own
phase, a latch at each of the eight ring nodes' cells) would keep the first cycles above vss:
not built.  After a band bit turns off, the DCO bench waits NODE_SETTLE_S, 4 ns
(asrota_bench/blocks.py).  The band search does not wait: at ss 1x, after band6 turned off on
cut E, the period lay 0.61 / 0.29 / 0.09 ps below its settled value at 0.5 / 1 / 2 ns, against
0.60 ps above at 1 ns and 0.14 ps at 4 ns with the dividers (below).

The paragraphs below, down to the end of this section, are the dividers' (history).

The band cells' dividers: every cell Rb 595 k to vdd and Rd 1.19 MOhm to vss (R_th 397 k),
off nodes at 2/3 vdd, R_th S' = 2.2 ns at ss and 2x (sizing/size_dco.py cellbank); the
node swing and drift runs below were made on the previous cell (one unit a bit, the dividers
of the table below) and have not been rerun on the cells.

Switched off, a band unit's switch node is coupled to its ring node through the unit's
capacitor and swings about its DC level by k vdd / 2 (k = C / (C + C_node), 0.48 for band0 to
0.9 for band6).  With 1 MOhm pull-ups to vdd that level was vdd, so the node peaked at about
1.45 vdd (0.94 to 0.97 V settled at ss, measured; 1.02 V at tt and 1.07 V at ff by
vdd (1 + k / 2); on 0.7 V devices), and its
time constant of up to 10 ns let the period drift by 1.9 to 2.1 ps over 15 to 40 ns after a band
change (docs/failures/dco-band-node-drift.md).  Each band node now has a divider, Rb to vdd and
Rd = 2 Rb to vss, at 2/3 vdd, whose Thevenin resistance sets a time constant of about 2.2 ns
at ss for the large units and less for the small ones (sizing/size_dco.py pullups):

| band bit | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|
| Rb, Rd (x rscale) | 330 k, 660 k | 600 k, 1.2 M | 1.2 M, 2.4 M | 1.5 M, 3 M | 1.5 M, 3 M | 1.5 M, 3 M | 1.5 M, 3 M |
| time constant at ss (ns) | 2.21 | 2.09 | 2.26 | 1.65 | 1.00 | 0.68 | 0.52 |
| R_th over the node's reactance at 4 GHz | 4.9 | 5.5 | 8.2 | 8.5 | 6.7 | 6.7 | 6.7 |

Design runs of 2026-12-20 (`python3 sizing/size_dco.py bandnode CORNER BAND WITH`, schematic;
the DCO bench's deck, codes held at fine 16, the band changed so that band6 turns off, nodes
started at their settled levels, 5 ps step; each run 7630 to 7731 time points, 109 to 138 s
of ngspice's analysis clock; the column before: a design run of 09:37 with the same schedule
on the circuit and DCO bench deck of 7aa5a2c, off nodes started at vdd):

| corner | change | period above its settled value after 1 / 4 / 8 ns | band6 node, settled: low, mean, peak | before (1 MOhm to vdd) |
|---|---|---|---|---|
| tt_0p70_25c | band 112 to 48 | 0.46 / 0.08 / 0.03 ps | 0.17, 0.47, 0.78 V | |
| ss_0p665_100c | band 79 to 15 | 0.60 / 0.14 / 0.02 ps | 0.16, 0.44, 0.75 V | 1.57 ps at 1 ns and still falling at 29 ns; 0.33, 0.63, 0.94 V (band5 0.97 V) |
| ff_0p735_0c | band 96 to 32 | 0.29 / 0.01 / 0.02 ps | 0.18, 0.49, 0.82 V | |

The peak voltage on the band switches was so 0.78 / 0.75 / 0.82 V at tt / ss / ff on the
previous cell (band6's drain in these design runs; the smaller units' lower, band0 about
0.63 V at tt), about 0.08 V over the supply.  On the present cells the DCO bench's node
records give 0.80 to 0.81 V at tt and 0.85 to 0.86 V at ff, 0.10 to 0.13 V over the supply
(Node voltages, under Results).  Below vss: a band cell's node that its switch held at vss,
turned off, is carried below it by its ring node's next fall before its divider lifts it, to
-0.467 V at tt (stage 3's band5 cell on outn, as band 32 goes to 64; the DCO bench's minimum
records, Node voltages under Results; ss and ff not run).
Summed over the whole drift, a band-search comparison (2 to 16 reference cycles after the
divider's restart) sees about 5 ps of phase at ss, a tenth of one band step's 46 ps a
reference cycle: the search needs no wait and the model no drift term.  The fine and dsm units
keep 1 MOhm pull-ups to vdd: their nodes settle with 0.3 to 0.45 ns (the previous cell's
figure) and swing about their level, so an off fine unit's node peaks at 0.89 V at tt and
0.93 to 0.95 V at ff, 0.19 to 0.21 V over the supply, and the dsm unit's (and its dummies')
at 0.85 V at tt and 0.88 to 0.89 V at ff (the DCO bench's node records, Node voltages under
Results; the estimate vdd (1 + k / 2) = 0.83 V at tt with k = 0.38 that this paragraph gave
before was the previous unit's and fell short).  A band cell's divider draws vdd / (3 Rb)
with its switch off and vdd / Rb with it on: 0.39 and 1.18 uA at tt (Rb 595 k, Rd 1.19 MOhm,
rscale 1), 0.48 and 1.45 uA at ff (rscale 0.85, 0.735 V).  With 88 cells (11 a side a stage),
band6 on (32 cells) draws 38 uA at tt; at the tt lock band 54 of the present cell (bits 1, 2,
4 and 5 on: 40 cells on, 48 off) the dividers draw 66 uA, 46 uW, and at the ff lock band 104
(bits 3, 5 and 6: 56 on, 32 off) 97 uA, 71 uW; the fine units' pull-ups draw vdd / 1 MOhm
each while on, 7 uA (4.9 uW) at fine 10 at tt.  These are from the resistor values of
circuits/dco_stage.sp and the lock codes of the DCO bench runs of 2026-12-21 (Node voltages);
the previous cell's figures here (17 uW at band 48) are superseded; the power bench has not
been rerun here.

### The dithered half unit

The present cell's dsm unit is 0.1453 fF, half of its 0.2281 fF fine unit's step by the same
construction (measured shares 0.418 to 0.513, Results); the sizes, runs and estimates of this
section were made on the previous cell.  There the dsm unit was half a fine unit (0.0851 fF: the same switch, wire and pull-up as a fine unit,
sized for half its change of effective capacitance).  The locked loop accumulates a period step
over the 16 DCO cycles of a reference cycle: with a whole unit (0.276 ps of period at ss) every
dithered cycle moved the output's phase by 4.4 ps, most of the transistor loop's 7.05 ps
peak-to-peak deterministic jitter at ss (docs/failures/dco-dsm-whole-unit-jitter.md).  The
modulator (rtl/dsm.sv, the twin's dsm) is a first-order delta-sigma on the word in half units:
L = word[13:7] plus the carry of a 7-bit accumulator of word[6:0], thermometer L >> 1 and dsm
L & 1, so the loaded capacitance L / 2 fine units has the word's mean.  A quarter unit was not
taken: with one bit its levels and the thermometer's are not evenly spaced (n, n + 1/4, n + 1,
...), so no modulator could dither the word with a quarter's step; two bits would change the
interface.

Model estimate (not a transistor figure; benches/dsm_jitter_estimate.py, runs of 2026-12-20):
the model with the block parameters of tests/cases (the circuit before these changes), the
loop's tracking gains (KP 5, KI 4) and the logic's twin, noiseless, started locked, worst
peak-to-peak error of the 4 GHz edges against an ideal 4.000 GHz clock over 60 windows of 16
reference cycles: with the whole unit and the landed twin (7aa5a2c) 5.08 / 7.61 / 4.20 ps,
with the dsm step set to half the fine step and this twin (`--share 0.5`) 2.91 / 4.26 /
2.76 ps at tt / ss / ff.  With the DCO's parameters measured anew on the previous cell
(`--measure`: blocks.find_codes, the model bench's DCO runs, 2026-12-20 10:30 to 10:42;
lock codes band 48 / 15 / 96, fine 20 / 21 / 22; fine step 0.169 / 0.269 / 0.107 ps, dsm
step 0.086 / 0.137 / 0.053 ps, shares 0.51 / 0.51 / 0.50; 15175 / 16124 / 14732 time points;
the detector's and noise parameters kept from tests/cases): 2.41 / 4.23 / 2.14 ps, the
model's lock_us 1.188 / 0.820 / 0.888 us (worst of its 24 starts with band search, 8 of them distinct then: the search ignored the band preset until e7e5dc8; at most 2)
and jitter_rms_ps 1.60 / 2.47 / 1.34 ps (the model's noise estimate).  With the tests/cases
parameters and `--share 0.5`: lock_us 1.004 / 1.096 / 0.824 us, jitter_rms_ps 1.58 / 2.48 /
1.36 ps.  So the estimate of the transistor loop's det_jitter is about 4.3 ps at ss against
the 8 ps limit (the transistor figure at ss, 7.05 ps, was 0.6 ps under the model's 7.61 with
the whole unit).  The logic bench (`signoff sim signoff/asrota.toml logic`,
2026-12-20 10:44, the RTL with the half-unit modulator around the model's tables of
tests/cases, which still hold the whole unit's measured dsm step) met its rows: lock_us 1.16 us,
the off-range and unlock flags 1, reset_unknown 0.  The transistor loop with the half unit has
not been run here.

How the sizes were found (sizing/size_dco.py): the band cells of the present cell (cut E)
come from `partbank 0.20 1,1,2,2,3 0.9,0.9,0.9,0.5` (the same R_on S' on every cell, S' in
proportion to its switch fins, the weights set by the first-order model for the lowest
carries), the ring's drive and keepers from `supply` runs of stage variants at band 0 fine 0
at ss and 2x (the range's upper end) and band 48 fine 16 at tt and 1x (the power), then
`carries` at ss 1x, ff 2x and tt 1x (schematic, 2026-12-23; the figures and the variants
tried in circuits/dco_stage.sp's header).  Why the bank changed: the ring's current follows
its drive, not its load, and the drive is sized for band 0 at ss and 2x against the cells'
off capacitance; cut D's node capacitors, which gave every cell the same S' (4.065 fF) so
that its carries held at both wire loads, put about 2.5 fF of it on an all-off ring node of
about 10.6 fF.  The same R_on S' with S' in proportion to the fins keeps what made cut D's
steps equal at every corner (an on cell's switch holds its node within an edge in the same
share of time); equal fins with less node capacitance did not
(docs/failures/dco-band-cells-partial-node-caps.md).  Cut D's band cells, their clamps, the
fine and dsm units came from `cellbank 0.22 15.6 3,3,3,3,3` and the study's four cuts
(docs/dco-band-cells.md).  The previous cell's (history; tt unless stated): `drive` and
`extremes` (band 0 and band 127 at the three corners) set the drive and the switch sizing;
the fine unit and every band bit were then sized from measured period steps, first against
band 0 (`calibrate`, superseded: it folded at band 63 to 64), then at every major transition
(`majors`, binary, superseded), then `subbinary` from majors' carries at tt and `fineunit`
(the file's values); `dsmunit` sized the dsm half unit and `pullups` the band nodes'
dividers.  Design failures met on the way are in docs/failures/dco-*.md.

The range's ends with the present cell bind at ss and 2x (band 0 at fine 0 at 4.741 GHz against
at least 4.4) and at ff and 1x (band 127 at fine 32 at 3.329 GHz against at most 3.6; DCO bench
runs of 2026-12-23, circuits/dco_stage.sp's header), a margin of 7.7 % and 7.5 % (cut D's: 3.4 %
and 3.8 % with the dividers; with the clamps its band 0 at ss and 2x ran at 4.4604 GHz in a
supply run, 1.4 %).  The lower drive moved band 127 down; one main fin less (8) gave 4.438 GHz
at ss and 2x in a supply run (on candidate A, docs/failures/dco-band-cells-partial-node-caps.md),
too near the limit.  A drive switched by the band code was not tried: a drive step changes the
period by a factor and a capacitor by a sum, so the carry where it acts could not hold a
fraction of a band step at every corner.

Not done: twice the minimum length for flicker noise was not tried (the first cut at 20 nm
was kept); no phase trim (none is allowed).

## Bench

benches/dco.py (bench `dco` of signoff/asrota.toml), run by
`signoff sim signoff/asrota.toml dco --corner NAME` once div16 is in the bench's cell list
(the bench takes every block from $SIGNOFF_NETLIST and fails when one is missing), or by
the script with SIGNOFF_CORNER set.  It builds each deck from the corner's header, the leaf
cells and the levels above given inline (benches/dco_deck.py); codes are PWL sources with
20 ps edges through 1 kOhm (times rscale), changed inside each transient, and every switch node
starts at the level it settles at for the first code (its minimum at vss, so k times the
coupled ring node's parked level).  A calibration run (five bands) gives each band's
expected period; one band-table run for each of spice.jobs() then holds every band the
calibration puts between 3.3 and 4.8 GHz (and one more at each end) at fine 0 and 32 for 2.35
periods each and measures the period on all eight bus phases after a guard of 1.1 periods
(50 steps a cycle); where a band change turns band bits off, the guard and hold grow by the
settling of those bits (their time constant times ln(nfin x 0.06 ps / 0.02 ps): 0.57 ns for
bit 0 to 7.5 ns for bit 6 at ss, so what is left of the drift is about 0.02 ps); beside them 30
mismatch runs (seeds 1..30) at the band nearest 4.0 GHz by the
calibration measure the eight spacings at the bus (100 steps a cycle, untrimmed, every
transistor with its offset); last, one run holds the lock band at fine 0, 8, 16, dsm on, 16,
17, 16, dsm on, 16, 17, 16, 24 and 32 for 11 periods each, read over the last eight on q1..q7
(q0's period carries div16's pattern), so that the dsm half unit and one fine unit are each
read twice between two holds of fine 16.  Nominal runs merge the parallel instances
(exact: same periods to 0.001 ps, 1.5x faster).  The phase multiplexer (circuits/phmux.sp)
sits on the bus with q0 selected; div16 (circuits/div16.sp) is on q0 with its reset released
after the ring starts.  The range figures are over the bands measured: a note says when the
gap-free range reaches the end of the table, whose edge the figure then is.

Node voltages: each nominal code run (the calibration, the band table and the lock-band unit
run; not the mismatch runs) also records the highest voltage of every node of the DCO and
its time: the 178 nets inside dco_core (ring nodes, every band cell's, fine unit's and dsm
unit's switch node, the main inverters' sources, the enable nets, the bus dummies' nets) and
the phase bus q0..q7, named from the netlist (benches/dco_deck.py dco_nodes; the same 178 as
ngspice's own list of the deck's nodes); not the bench's sources (en, the code bits, vdd).  The
deck keeps those nodes and the phases by `.save`, which changes no solution (the phase files
of the tt calibration, unit and band-table runs of Node voltages below are the same to the
byte as those of the same decks without the `.save` lines and the measures), and after the
transient takes ngspice's meas MAX and MAX_AT of each node twice: from en's rise
(peaks.txt) and from the run's first measurement window on, after the ring's start
(peaks_running.txt).  The bench prints node_peak_v (the highest of all, from en's rise) and
node_peak_over_vdd_v (it less the corner's supply), and notes that name the node, its run,
the band, fine and dsm code held then and the supply, the highest after the start, and the
highest of each family of nodes in both records (benches/dco_measure.py read_node_peaks,
highest_node; tests/test_dco_node_peak.py).  A record that can't be read gives both figures
as `failed` and leaves the rows' figures standing.  The same runs record each node's lowest
voltage and its time (meas MIN and MIN_AT) over the same two windows (mins.txt,
mins_running.txt), and the bench prints node_min_v, the lowest of all after the ring's start:
from each run's first measurement window to its end, with notes naming the node, its run, the
band, fine and dsm code held then and how far below vss it is, the lowest from en's rise, and
the lowest of each family (read_node_mins, lowest_node; each record's first line names its
kind, so a peak record read as minima fails).  That window because before it the nodes carry
the deck's start from its initial state (`.ic` and uic, the ring parked, then en's rise), no
code the DCO holds, and to the run's end because a switch node that its switch held at vss
dips below it when a code change turns the switch off (its coupling to the ring node swings
it about vss until its resistors bring it to its level): every code change of a run and every
hold after it are inside.  node_peak_v and node_min_v are printed figures, not rows.  The bench's switch nodes start at their
running levels (above): a start from a long park, with an off fine node at vdd when its ring
node rises, is not what these runs show.

## Results

DCO bench on the present cell (cut F: cut E's sizes with slvt switches and no clamps, the fine
unit 0.1950 fF and the dsm unit 0.1255 fF; schematic, transistors), every corner at both wire
loads: `ASROTA_JOBS=1 signoff sim signoff/asrota.toml [-D wires=2] dco --corner C --out
build/runs/dcoF_w<W>_<C>`, 2026-12-23 12:31 to 12:56 UTC, the six side by side beside the block
tables' runs and two loop runs (load 12 to 20 on 8 cores).  "end" as below; band 0: band 0 at
fine 0, band 127: band 127 at fine 32.

| figure | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x | limit |
|---|---|---|---|---|---|---|---|
| bands measured | 35 to 71 | 28 to 66 | 7 to 33 | 0 to 24 | 75 to 127 | 70 to 127 |  |
| f_min_ghz | 3.260 (end) | 3.272 (end) | 3.205 (end) | 3.288 (end) | 3.323 (band 127) | 3.290 (band 127) | at most 3.6 |
| f_max_ghz | 4.931 (end) | 4.894 (end) | 5.074 (end) | 4.812 (band 0) | 4.827 (end) | 4.832 (end) | at least 4.4 |
| band_overlap_pct, worst adjacent pair | 48.1 | 29.2 | 51.5 | 33.1 | 45.1 | 25.6 | at least 20 |
| phase_error_ps, 30 seeds, untrimmed | 3.06 | 2.96 | 3.21 | 2.93 | 2.87 | 2.83 | at most 4 |
| mismatch_seeds | 30 | 30 | 30 | 30 | 30 | 30 | at least 30 |
| kband_mhz (plain band steps near the lock band) | -43.90 | -40.59 | -68.38 | -56.23 | -29.25 | -26.41 |  |
| kfine_unit_mhz (16 to 17, twice) | -2.977 | -2.123 | -4.795 | -3.341 | -1.775 | -1.311 |  |
| kfine_mhz (fit, codes 0 to 32) | -3.008 | -2.141 | -4.814 | -3.360 | -1.796 | -1.315 |  |
| dsm_unit_share (kdsm / kfine_unit) | 0.504 | 0.485 | 0.508 | 0.481 | 0.521 | 0.462 |  |
| dsm and fine period steps, ps | 0.093, 0.185 | 0.064, 0.132 | 0.155, 0.305 | 0.100, 0.208 | 0.058, 0.111 | 0.038, 0.082 |  |
| lock band, lock fine | 51, 22 | 45, 20 | 20, 9 | 11, 18 | 99, 15 | 95, 21 |  |
| fine span, band steps (the bench's note) | 2.12 to 2.19 | 1.65 to 1.73 | 2.20 to 2.38 | 1.70 to 1.92 | 1.95 to 2.12 | 1.53 to 1.64 |  |
| supply_pushing_per_v, 1/V | 1.492 | 1.483 | 1.589 | 1.552 | 1.292 | 1.295 |  |
| node_peak_v, V | 0.7229 | 0.7094 | 0.6843 | 0.6738 | 0.7740 | 0.7610 |  |
| node_min_v, V | -0.3124 | -0.3287 | -0.3246 | -0.3153 | -0.3081 | -0.3057 |  |
| time points; core-min of analysis; bench minutes | 56259; 19.6; 19.7 | 57631; 18.9; 19.1 | 48723; 17.7; 17.8 | 46586; 16.7; 16.9 | 68012; 23.9; 24.1 | 71448; 23.2; 23.3 |  |

Every row of the DCO bench is met in all six runs.  The band overlap at ff 2x (25.6 %) is the
row with the least margin; the phase error is lower than cut E's (2.83 to 3.21 ps against 3.16
to 3.70; not traced).  node_min_v is a band cell's node 54 to 74 ps after its switch opened in
every run ("Band switch nodes" above; docs/failures/dco-switch-node-bias.md); node_peak_v a bus
dummy's net or the enable inverter's output, 9 to 39 mV over each corner's vdd.  The carries
were not read out of these runs' band tables.

### Cut E (history)

DCO bench on the present cell (cut E: the same R_on S' on every band cell, main inverters
nfin 9, keepers nfin 1; schematic, transistors), every corner at both wire loads:
`ASROTA_JOBS=2 signoff sim signoff/asrota.toml [-D wires=2] dco --corner C --out
build/signoff/dcoE_w<W>_<C>`, 2026-12-23 07:25 to 08:14 UTC, on 2c154ab with the cell of
f65a3d6, two benches side by side on a machine shared with other work (load 14 to
16 on 8 cores).  "end" as below; b0, b127: band 0 at fine 0, band 127 at fine 32.

| figure | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x | limit |
|---|---|---|---|---|---|---|---|
| bands measured | 36 to 72 | 28 to 67 | 7 to 33 | 0 to 25 | 75 to 127 | 70 to 127 |  |
| f_min_ghz | 3.242 (end) | 3.253 (end) | 3.226 (end) | 3.252 (end) | 3.329 (band 127) | 3.296 (band 127) | at most 3.6 |
| f_max_ghz | 4.910 (end) | 4.912 (end) | 5.063 (end) | 4.741 (band 0) | 4.853 (end) | 4.852 (end) | at least 4.4 |
| band_overlap_pct, worst adjacent pair | 57.8 | 43.0 | 60.7 | 48.4 | 54.9 | 41.2 | at least 20 |
| phase_error_ps, 30 seeds, untrimmed | 3.40 | 3.41 | 3.70 | 3.61 | 3.17 | 3.21 | at most 4 |
| mismatch_seeds | 30 | 30 | 30 | 30 | 30 | 30 | at least 30 |
| kband_mhz (plain band steps near the lock band) | -45.28 | -38.68 | -65.57 | -55.89 | -28.56 | -26.47 |  |
| kfine_unit_mhz (16 to 17, twice) | -3.599 | -2.682 | -6.036 | -4.127 | -2.073 | -1.609 |  |
| kfine_mhz (fit, codes 0 to 32) | -3.700 | -2.688 | -6.030 | -4.111 | -2.215 | -1.657 |  |
| dsm_unit_share (kdsm / kfine_unit) | 0.500 | 0.475 | 0.509 | 0.482 | 0.497 | 0.554 |  |
| dsm and fine period steps, ps | 0.112, 0.225 | 0.080, 0.169 | 0.193, 0.379 | 0.125, 0.259 | 0.065, 0.131 | 0.056, 0.101 |  |
| lock band, lock fine | 52, 16 | 46, 12 | 20, 15 | 11, 14 | 100, 9 | 96, 10 |  |
| fine span, band steps (the bench's note) | 2.62 to 2.69 | 2.15 to 2.24 | 2.84 to 3.15 | 2.17 to 2.52 | 2.44 to 2.62 | 2.02 to 2.15 |  |
| carries into bits 4 to 6, plain steps (from the band table) | 0.55 to 0.57 | 1.15 to 1.25 | 0.37 to 0.55 | 1.18 | 0.56 to 0.58 | 1.18 to 1.21 |  |
| carries into bit 3, plain steps (from the band table) | 0.91 to 0.97 | 1.18 to 1.22 | 0.71 to 0.94 | 1.14 to 1.32 | 0.94 to 0.95 | 1.16 to 1.23 |  |
| every step of one code measured, plain steps | 0.55 to 1.10 | 0.83 to 1.25 | 0.37 to 1.18 | 0.80 to 1.32 | 0.56 to 1.08 | 0.83 to 1.23 |  |
| supply_pushing_per_v, 1/V | 1.462 | 1.454 | 1.532 | 1.520 | 1.272 | 1.280 |  |
| node_peak_v, V | 0.7235 | 0.7094 | 0.6843 | 0.6739 | 0.7744 | 0.7620 |  |
| node_min_v, V | -0.3881 | -0.3802 | -0.3715 | -0.3402 | -0.3745 | -0.3756 |  |
| time points; core-min of analysis; bench minutes | 53571; 20.6; 12.1 | 54410; 21.0; 12.3 | 46780; 17.4; 10.2 | 45203; 18.6; 11.1 | 63835; 29.4; 16.8 | 67580; 29.6; 16.4 |  |

Every row of the DCO bench is met in all six runs.  The power of the DCO bench's deck at the
lock code at tt and 1x (`python3 sizing/size_dco.py supply tt_0p70_25c BAND FINE [STAGE] TAG`,
2 to 6 ns, 2026-12-23 08:08 to 08:10 UTC): 404.2 uW at band 52 fine 16 (4.0085 GHz) against
cut D's (826d6cc) 508.6 uW at band 54 fine 10 (3.9635 GHz), 104.4 uW less.  The carries at 2x
(1.15 to 1.25 steps into bits 4 to 6) are where cut D's were 0.44 to 0.56: the cells of small
S' lose more of their step at twice the wire loads, by design (the weights are set for the
lowest carry); the fine span, 2.0 to 2.2 steps at 2x, covers them with 41 % overlap or more.
The phase error rose by 0.14 to 0.36 ps against cut D's runs with the dividers (3.70 ps at ss
and 1x, against at most 4: the least margin of any DCO row, 0.30 ps).  Carries and steps from
each run's band table as below.

The cut D results below (history) are of its runs with the switch-node dividers.

### Cut D (history)

DCO bench on the band-cell design of circuits/dco_stage.sp (schematic, transistors), every
corner at both wire loads: `signoff sim signoff/asrota.toml [-D wires=2] dco --corner C --out
build/signoff/dcoD_w<W>_<C>`, ASROTA_JOBS=1 (one ngspice run at a time a corner), 2026-12-20:
tt 1x, tt 2x and ss 1x side by side from 21:03 UTC (ended 21:31, 21:31, 21:28), ff 2x 21:29
to 21:48, on a machine shared with three loop benches and other work (load 10 to 12 on 8
cores); ss 2x and ff 1x: the band-cell study's runs of 18:12 to 19:06 UTC on the same sizes
(folders build/signoff/cellsD_w2_ss_0p665_100c and cellsD_w1_ff_0p735_0c;
docs/dco-band-cells.md).  "end": the gap-free range holding 4.0 GHz reaches the end of the
bands measured, and the figure is where the table ends (the range reaches at least that far).

| figure | tt 1x | tt 2x | ss 1x | ss 2x (study) | ff 1x (study) | ff 2x | limit |
|---|---|---|---|---|---|---|---|
| bands measured | 36 to 76 | 29 to 71 | 3 to 33 | 0 to 26 | 78 to 127 | 74 to 127 | |
| f_min_ghz | 3.235 (end) | 3.270 (end) | 3.232 (end) | 3.244 | 3.464 (band 127) | 3.436 (band 127) | at most 3.6 |
| f_max_ghz | 4.881 (end) | 4.873 (end) | 4.981 (end) | 4.549 (band 0) | 4.839 | 4.832 (end) | at least 4.4 |
| band_overlap_pct, worst adjacent pair | 57.6 | 44.7 | 60.9 | 49.2 | 54.5 | 40.8 | at least 20 |
| phase_error_ps, 30 seeds, untrimmed | 3.22 | 3.27 | 3.34 | 3.33 | 2.99 | 3.04 | at most 4 |
| mismatch_seeds | 30 | 30 | 30 | 30 | 30 | 30 | at least 30 |
| kband_mhz (plain band steps near the lock band) | -40.03 | -39.05 | -56.16 | -50.72 | -26.74 | -25.14 | |
| kfine_unit_mhz (16 to 17, twice) | -3.060 | -2.267 | -4.892 | -3.331 | -2.018 | -1.320 | |
| kfine_mhz (fit, codes 0 to 32) | -3.089 | -2.268 | -4.904 | | | -1.398 | |
| dsm_unit_share (kdsm / kfine_unit) | 0.512 | 0.482 | 0.513 | 0.485 | 0.475 | 0.418 | |
| dsm and fine period steps, ps | 0.099, 0.193 | 0.068, 0.141 | 0.158, 0.309 | | | 0.035, 0.083 | |
| lock band, lock fine | 54, 10 | 48, 23 | 18, 13 | 9, 18 | 104, 19 | 102, 6 | |
| fine span, band steps (the bench's note: over the median step) | 2.44 to 2.53 | 1.84 to 1.97 | 2.55 to 2.98 | | | 1.72 to 1.85 | |
| carries into bits 4, 5, 6, plain steps (from the band table) | 0.48 (48); -; 0.53 (64) | 0.49 (48); 0.44 (32); 0.54 (64) | 0.22 (16); 0.44 (32); - | 0.34 | 0.55 to 0.57, 0.57 | 0.48 (80), 0.55 (112); 0.56 (96); - | |
| carries into bits 1 to 3, plain steps | 0.89 to 1.05 | 0.93 to 1.04 | 0.75 to 1.01 | 0.87 to 1.13 | 0.92 to 1.04 | 0.94 to 1.07 | |
| every step of one code measured, plain steps | 0.48 to 1.05 | 0.44 to 1.06 | 0.22 to 1.08 | | | 0.48 to 1.07 | |
| cost line: time points; core-min of analysis | 56046; 27.4 | 58146; 26.8 | 52629; 24.3 | | | 58935; 19.1 | |
| CPU minutes (rusage of the 33 ngspice runs) | 18.6 | 18.1 | 16.3 | | | 18.4 | |

Every row of the DCO bench is met in all six runs.  Carries and plain steps: the period step
of 2^k - 1 to 2^k at fine 0 over the median plain step (into an odd band) of each run's band
table (dco_band_table.csv; a build/ tool, not committed); the band in brackets; "-" where the
table holds no such carry.  The cost line's core-minutes are ngspice's analysis clock, which
counts the time a run waits for a core; the CPU minutes are the runs' rusage (deck.cpu.json);
the study's runs took 12.8 to 19.2 core-minutes of analysis each.  The dsm half unit's share
at ff and 2x, 0.418, is under the 0.475 to 0.513 of the other runs: its step there is
0.035 ps, and the bench reads a half-unit step within about 0.005 ps (tests/test_dco_measure.py),
so part of it may be the measurement; it was not looked into further here (no row reads it).
Run on this cell since: the model, loop, divider and power benches at every corner, in the sign-off runs of
.ci/run on 2535326 (2026-12-20 23:52 UTC) and 01bb967 (2026-12-21 08:22 UTC), schematic; the whole sign-off
with every wire load doubled on d01d7a1 (`make signoff-w2`, 2026-12-21, docs/wire_loads.md).

### Node voltages

The DCO bench's node records (Bench: every node of the DCO, 178, over its nominal code runs;
schematic, transistors, circuits/dco_stage.sp as on commit a0c143c): `signoff sim
signoff/asrota.toml dco --corner C --out build/signoff/dcopk_<tt|ff>` on a0c143c,
ASROTA_JOBS=1, 2026-12-21, tt 12:06 to 12:25 UTC and ff 12:25 to 12:46 UTC, one after the
other beside a whole sign-off run (load about 28 on 8 cores).  The runs cover the calibration
(bands 0, 32, 64, 96, 127 at fine 16), the band table (bands 36 to 76 at tt, 78 to 127 at ff,
fine 0 and 32) and the lock band's unit run (band 54 at tt, 104 at ff: fine 0 to 32 and the
dsm unit).  "From en's rise" includes the ring's start out of the bench's initial state (en
rises at 0.15 ns); "after the start" is from each run's first measurement window on.  Not run:
ss, and twice the wire loads.

| node (family) | tt_0p70_25c, vdd 0.70 V: from en's rise; after the start | ff_0p735_0c, vdd 0.735 V: from en's rise; after the start |
|---|---|---|
| node_peak_v, any node | 0.8946 V (node_peak_over_vdd_v 0.195 V): stage 3's fine unit fp3 (xcore.xring.xs3.mfp3), calibration run, band 0 fine 16, 0.13 ns after en's rise | 0.9453 V (0.210 V): the same node and code, 0.10 ns after en's rise |
| highest after the start | 0.8868 V: stage 1's fp3, calibration, band 64 fine 16, 0.28 ns after the change into it | 0.9258 V: stage 3's fp3, calibration, band 0 fine 16 |
| fine unit switch nodes | 0.8946; 0.8868 | 0.9453; 0.9258 |
| dsm unit switch nodes (the unit and its dummies) | 0.8479; 0.8479 (stage 1's outn dummy, band table, band 64 fine 0) | 0.8916 (stage 3's outp dummy, unit run, band 104 fine 0, at the start); 0.8827 (stage 3's outn dummy, calibration, band 64) |
| band cell switch nodes | 0.8125 (stage 3's band4 cell on outp, calibration, band 0, at the start); 0.8034 (stage 2's first band5 cell on outp, band 0) | 0.8605; 0.8473 (stage 3's band4 cell on outp, calibration, band 0) |
| ring nodes p0..p7 | 0.7031; 0.6969 | 0.7396; 0.7334 |
| phase bus q0..q7 | 0.7047; 0.7047 | 0.7416; 0.7416 |
| other nets (main inverters' sources, enable, dco_core's dummy nets) | 0.7226 (dummy net dd2, unit run, band 54 fine 0); 0.7226 | 0.7742 (dd6, unit run, band 104 fine 0); 0.7742 |

So every off switch node rises above the supply at both corners: the fine units' (a 1 MOhm
pull-up to vdd only, no node capacitor) most, 0.19 V at tt and 0.21 V at ff over it (1.28 and
1.29 times vdd), the dsm unit's 0.15 to 0.16 V, the band cells' (the dividers at 2/3 vdd) 0.10
to 0.13 V; the ring nodes, the bus and the other nets stay within 0.04 V of the supply. The
ring's start adds up to 0.02 V to the highest of a family (0 to 0.01 V at tt). Bringing these
nodes under the supply (re-centred off levels) is not done here: no row of the DCO moves with
it.

The rows' figures of these two runs, all met: tt f_min 3.2358 (table end), f_max 4.8815 (table
end) GHz, overlap 57.667 %, phase error 3.2437 ps, 30 seeds; ff 3.4643 (band 127), 4.8388
(table end) GHz, 54.532 %, 3.0164 ps, 30 seeds (kband -40.05 / -26.03 MHz, lock band and fine
54, 10 / 104, 19; kfine_unit -3.096 / -2.038 MHz, dsm share 0.508 / 0.509). They are not the
Results table's: those runs (2026-12-20, 21:03 to 21:48 UTC) came before the merge of div16's
slvt ripple path and the phase multiplexer's stronger pull-up, both loads on the bus, the
likely cause (not run to confirm); the node records change none of them (tt's calibration, unit
and band-table decks, run again without the `.save` lines and the measures, wrote the same
phase files to the byte). Cost: 56074 and 55963 time points, 19.2 and 20.0 CPU minutes (the 33
runs' rusage), 19.4 and 20.8 min of bench time; the records cost each nominal run 0.3 to 1.1 s
of wall time beyond its analysis (a mismatch run, which records none, 0.05 to 0.08 s), against
26 to 506 s of analysis.

Node minima (node_min_v): the DCO bench with the minimum records, `signoff sim
signoff/asrota.toml dco --corner tt_0p70_25c` on a00c88a (benches/dco.py as on bfc50c4 but
for its docstring), 2026-12-22 15:31:06 to 15:41:35 UTC, two runs side by side, beside other
helpers' runs (load about 6 on 8 cores); schematic, transistors, circuits/dco_stage.sp as on
fcea64a; run folder build/signoff/asrota-w1.sim.dco/spec/dco/tt_0p70_25c.  Nodes and runs as
above (178 nodes; the calibration, band table in two runs dco_bands0 and dco_bands1, bands 36
to 76, and the lock band 54's unit run); the lowest is taken from each run's first
measurement window to its end (after the ring's start), beside it the lowest from en's rise.
vss is 0, vdd 0.70 V.  Not run: ss, ff, and twice the wire loads.

| family | lowest after the start (below vss): node, run, code, time into that code | from en's rise |
|---|---|---|
| node_min_v, any node | -0.4673 V (467 mV): stage 3's first band5 cell on outn (xcore.xring.xs3.mbn5a), calibration, band 64 fine 16 (from band 32: bit 5 turns off), 0.032 ns after the change (t = 2.421 ns) | the same |
| band cell switch nodes | -0.4673 V, the same | the same |
| fine unit switch nodes | -0.2238 V (224 mV): stage 2's fp3 (xcore.xring.xs2.mfp3), band table dco_bands0, band 41 fine 0 (from fine 32: every fine unit turns off), 0.057 ns after the change | the same |
| dsm unit switch nodes | -0.0828 V (83 mV): stage 0's dsm unit (xcore.xring.xs0.mdp), unit run, band 54 fine 16 dsm 0 (dsm turns off), 0.033 ns after the change | the same |
| ring nodes p0..p7 | -0.0368 V (37 mV): xcore.p3, dco_bands1, band 64 fine 32, 0.028 ns after the change | the same |
| phase bus q0..q7 | -0.0038 V (4 mV): q0, calibration, band 32 fine 16 | -0.0041 V (q4, calibration) |
| other nets | -0.0310 V (31 mV): dummy net xcore.do6, dco_bands1, band 58 fine 0 | -0.0313 V (xcore.do7) |

The same run's highest, from en's rise: node_peak_v 0.8946 V (node_peak_over_vdd_v 0.1946 V,
195 mV above vdd) on stage 3's fine unit fp3 (xcore.xring.xs3.mfp3), calibration, band 0 fine
16, 0.128 ns after en's rise; after the start 0.8868 V on stage 1's fp3, calibration, band 64
fine 16; band cells 0.8125 V (stage 3's band4 cell on outp, mbp4, calibration, band 0), after
the start 0.8034 V (stage 2's mbp5a, band 0); dsm units 0.8479 V (stage 3's outn dummy mdn,
dco_bands1, band 64 fine 32); ring nodes 0.7031 V, after the start 0.6969 V; bus 0.7047 V;
other nets 0.7241 V (xcore.dd2, dco_bands1, band 57 fine 0): the values of the run of
2026-12-21 above to the fourth digit but the other nets' (0.7226 V there, in the unit run);
the dsm family's node differs (stage 1's outn dummy, band 64 fine 0 there).
So at tt the DCO's nodes span -0.467 to 0.895 V against rails at 0 and 0.70 V: 467 mV below
vss and 195 mV above vdd.  Each switch node family's lowest lies within 0.06 ns of a code
change that turns its switch off, the ring's and the bus's within 0.03 ns of a code change,
the other nets' 0.14 ns after one; the start adds nothing but to the bus's and the other
nets' (0.3 mV each).  A band cell whose NMOS switch held
its node at vss leaves it at vss; the node's coupling to its ring node then carries it with
the ring node's next fall below vss before its divider lifts it to 2/3 vdd (Band switch
nodes); the fine units' nodes (1 MOhm pull-ups) the same, less deep.  That reading is from
the node, code and time of the records; the waveform of the node was not saved or looked at
here.  The circuit is as it was: bringing these nodes within the rails is later work.

The rows' figures of this run, every row met: f_min_ghz 3.23378 (the table's end, band 76),
f_max_ghz 4.88155 (the table's end, band 36), band_overlap_pct 54.7797, phase_error_ps
3.24368 (30 seeds), mismatch_seeds 30; besides kfine_mhz -3.08973, kfine_unit_mhz -3.09565,
kdsm_mhz -1.57191, dsm_unit_share 0.50778, dsm_step_ps 0.0992143, fine_step_ps 0.195463,
kband_mhz -41.4654, lock band 54, lock fine 10 (phase runs at band 53, fine 16; fine span 2.46
to 2.55 band steps).  Cost: 34 ngspice runs, 53389 time points, 18.3 core-min of analysis and
18.3 CPU minutes (the runs' rusage), 10.5 min of bench time; each nominal run took 1.0 to 1.2 s
of wall time beyond its analysis with four records (calibration 24.9 s against 23.7 s of
analysis, unit run 117.8 against 116.7 s, dco_bands0 245.4 against 244.4 s).

### Results of the previous cell (history)

DCO bench under `signoff sim signoff/asrota.toml dco --corner NAME` (schematic, 2026-12-20,
ASROTA_JOBS=1: one ngspice run at a time a corner, two corners side by side on a machine
shared with other work; run folders build/signoff/dco_tt_0p70_25c (09:50 to 10:02 UTC),
dco_ss_0p665_100c_r2 (10:06 to 10:17) and dco_ff_0p735_0c (09:57 to 10:10); the previous
cell, one band unit a bit: the history paragraph of circuits/dco_stage.sp).  The first ss run (dco_ss_0p665_100c, 09:47 to 09:56) gave the same
figures but kband, which it still took as the centred difference across the carry into band
16 (-46.2 MHz).

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|
| bands measured | 31 to 70 | 4 to 30 | 70 to 127 | |
| f_min_ghz, gap-free range holding 4.0 GHz | 3.252 (table end) | 3.211 (table end) | 3.320 (band 127) | at most 3.6 |
| f_max_ghz | 4.868 (table end) | 4.937 (table end) | 4.851 (table end) | at least 4.4 |
| band_overlap_pct, worst adjacent pair | 44.7 | 51.1 | 38.0 | at least 20 |
| phase_error_ps, 30 seeds, untrimmed | 3.05 | 3.21 | 2.81 | at most 4 |
| mismatch_seeds | 30 | 30 | 30 | at least 30 |
| fine span, band steps | 2.12 to 2.22 | 2.13 to 2.30 | 2.03 to 2.21 | |
| kfine_mhz (fit, codes 0 to 32 of the lock band) | -2.731 | -4.332 | -1.685 | |
| kfine_unit_mhz (16 to 17, twice) | -2.740 | -4.359 | -1.670 | |
| kdsm_mhz (dsm half unit at fine 16, twice) | -1.379 | -2.188 | -0.775 | |
| dsm_unit_share (kdsm / kfine_unit) | 0.503 | 0.502 | 0.464 | |
| dsm and fine period steps, ps | 0.086, 0.170 | 0.138, 0.274 | 0.048, 0.104 | |
| kband_mhz (plain band steps near the lock band) | -40.15 | -61.89 | -25.96 | |
| lock band, lock fine | 48, 20 | 16, 13 | 96, 21 | |
| steps of one band code, band steps (carries included) | 0.46 to 1.19 | 0.50 to 1.10 | 0.77 to 1.34 | |
| time points; core-min (ngspice's analysis clock) | 43743; 11.4 | 37963; 10.9 (the first run 9.4) | 48234; 12.6 | |

Before these changes (the sign-off run on 0168605, 2026-12-20): f_min 3.243 / 3.233 / 3.317,
f_max 4.844 / 4.993 / 4.843 GHz, overlap 44.3 / 48.6 / 36.8 %, phase error 3.16 / 3.47 /
2.83 ps; kband was then the centred difference at the lock band, which at tt (48) and ff (96)
and now at ss (16) straddles a carry into bit 4 or 5 (0.5 to 1.0 step), so it read -32.8 /
-47.4 / -22.9 MHz against the plain LSB's -40 / -62 / -26.  The carries into bits 4 to 6
step 0.46 to 0.68 band step at tt, 0.50 at ss and 0.77 to 1.02 at ff; the largest steps are
carries into bit 2 at ff (1.25 to 1.34).  The band table's cost grew by 21 to 36 % (12308 to
16762 points at tt, 8407 to 10991 at ss, 17576 to 21266 at ff) with the guards after the band
bits that turn off; the lock-band unit run by 2.7 times (2720 to 7418 points) with its longer
windows and repeats.  The dsm share at ff, 0.464, is under the 0.498 that the effective
capacitance gives; the bench reads a half-unit step within about 0.005 ps (10 % at ff:
tests/test_dco_measure.py), so part of that is the measurement.

Fine step against band (runs of 2026-12-19 before these changes): the fine unit is 0.17 to
0.18 ps of period over bands 31 to 70 at tt, 0.26 to 0.28 over 3 to 29 at ss and 0.10 to 0.11
over 70 to 127 at ff (1.45 times the previous unit).  At the lock point the fine step in
frequency follows A / (B0 + band) across the three corners with A = 231 MHz and B0 = 39.7
(within 1.6 %; with B0 = 39, within 1.3 %; from the runs of 2026-12-20 above, kfine_unit at
bands 48, 16 and 96: A = 225 MHz, B0 = 35.6, within 2.6 %; with B0 = 39 and A = 234 MHz, within 4 %), so the
logic's proportional kick KP (band + B0) / 2^S keeps B0 = 39 to 40.  Inside one corner the
step in frequency falls faster with the band (as the square of the frequency), so B0 is a fit
at the lock points, not over a corner's band table.

Plot: docs/plots/dco_tuning.png (made by benches/plot_dco.py from the three band tables of the
DCO bench in the sign-off run of .ci/run on a clean clone of a94fd10, 2026-12-23 19:45 UTC,
the DCO's cut F; schematic).

## The previous cell at twice the wire loads (history)

The layout step of this kit reruns every corner with every wire load doubled (`-D wires=2`).
The previous cell's band weights (one unit a bit) did not hold at 2x, and its switched loads
alone could not make them (docs/failures/dco-band-gaps-at-2x.md); the band cells of the
present cell hold at both loads (Results).  This section's figures are the previous cell's.

DCO bench at 2x (schematic, the circuit of this document; `signoff sim signoff/asrota.toml
-D wires=2 dco --corner C --out build/signoff/dco2x_w2_C`, 2026-12-20, ASROTA_JOBS=1, the two
corners side by side on a machine shared with a whole sign-off run; CPU from the ngspice runs'
rusage, benches/ci_cost.py): ss 15:51 to 16:02 (9.4 CPU min, 35492 time points), ff 15:51 to
16:09 (15.6 CPU min, 52448 points).  tt at 2x: the run of 15:03 (the 2x section of the wire-load
document).  1x: the Results above (not rerun here; the circuit's values are the same at
wires = 1).

| figure | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x | limit |
|---|---|---|---|---|---|---|---|
| bands measured | 31 to 70 | 22 to 62 | 4 to 30 | 0 to 20 | 70 to 127 | 62 to 126 | |
| f_min_ghz | 3.252 | 3.780 | 3.211 | 3.940 | 3.320 | 3.901 | at most 3.6 |
| f_max_ghz | 4.868 | 4.055 | 4.937 | 4.387 (band 0) | 4.851 | 4.082 | at least 4.4 |
| band_overlap_pct | 44.7 | -100.5 | 51.1 | -28.4 | 38.0 | -177.2 | at least 20 |
| phase_error_ps | 3.05 | 3.06 | 3.21 | 3.22 | 2.81 | 2.79 | at most 4 |
| mismatch_seeds | 30 | 30 | 30 | 30 | 30 | 30 | at least 30 |
| fine span, band steps | 2.12 to 2.22 | 1.77 to 1.90 | 2.13 to 2.30 | 1.90 to 2.08 | 2.03 to 2.21 | 1.77 to 1.93 | |
| kfine_unit_mhz | -2.740 | -1.806 | -4.359 | -2.798 | -1.670 | -1.166 | |
| dsm_unit_share | 0.503 | 0.476 | 0.502 | 0.481 | 0.464 | 0.505 | |
| lock band, fine | 48, 20 | 41, 13 | 16, 13 | 7, 10 | 96, 21 | 91, 18 | |

Gaps at 2x (adjacent bands overlapping by less than 0 %, from each run's band table): ss 7 to
8 (-5.7 %) and 15 to 16 (-28.4 %); ff 63 to 64 (-177.2 %), 95 to 96 (-118.4 %), 79 to 80
(-37.3 %), 111 to 112 (-39.1 %) and 71, 87, 103, 119 to the next band (-0.5 to -4.9 %), with the
carries into bit 2 at 11 to 17 %; tt as in the wire-load document.  At ss the whole DCO stays
under 4.4 GHz: band 0 at fine 0 is the table's end, 4.387 GHz.  Met at 2x: phase_spacing and
mismatch_seeds at every corner.

Design runs behind the diagnosis (`python3 sizing/size_dco.py [--wires 2] CMD`, schematic,
nominal devices, the DCO bench's deck; folders build/sizing/dco and build/sizing/dco_w2):
`carries tt_0p70_25c` at 1x and 2x (15:36 to 15:39, 103 / 98 s of ngspice's clock) measured
every major carry against the plain step after it (1x: 1.04, 0.96, 0.96, 0.52, 0.59, 0.56
band steps into bits 1 to 6; 2x: 1.13, 1.52, 2.23, 2.80, 4.11, 5.53), which the first-order
model `swing` (each unit's step C^2 / (C + C_node), C_node its switch's drain and its wire)
gives within 0.2 step, and the ends at tt: band 0 fine 0 at 7.548 / 6.384 GHz, band 127
fine 32 at 2.200 / 2.161 GHz at 1x / 2x; `extremes ss_0p665_100c ff_0p735_0c` at 1x and 2x
(15:25 to 15:26): band 0 fine 0 at 5.330 / 4.399 GHz at ss and 10.028 / 8.723 GHz at ff, band
127 fine 32 at 3.324 / 3.269 GHz at ff (at ss its window gave no reading); `carries
tt_0p70_25c _bigfins Nb[pn]4=2,Nb[pn]5=3,Nb[pn]6=5` (band4 to band6 on 2, 3, 5 fins, 15:48 to
15:51): band 0 fine 0 at 8.205 / 6.818 GHz, the carries' growth at 2x cut by only 0.3 to 0.4
step.
`frontier` (the first-order model with the ring fitted to those ends; model, not transistors)
puts weights that hold at both scales at a ring drive 1.35 to 1.47 times, a band LSB 1.5 times
and a fine unit 1.5 to 2.1 times the present ones; see the failure note.

Not run then: the DCO bench with a changed bank (none was chosen then), the model, loop and
power benches at 2x.
