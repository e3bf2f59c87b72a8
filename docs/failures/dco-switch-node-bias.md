# DCO switch nodes: resistor dividers took 77 % of the area and put the nodes 0.2 V over vdd

What was seen (the CI run on f56649a, 2026-12-22, and the datasheet's area estimate): every
switch node of the DCO (band cells, fine units, dsm unit) was held by resistors, 216 in all:
on each band cell 595 k to vdd and 1.19 MOhm to vss (2/3 vdd), on each fine and dsm node
1 MOhm to vdd; 197 MOhm, about 1970 of the estimate's 2563 um^2 at 1 kOhm a square.  They drew
46 uW at tt (vdd / (3 Rb) with a switch off, vdd / Rb with it on), 98 % of the standby power.
And an off node, coupled to its ring node by k = C / S' (up to 0.92) and swinging k vdd peak
to peak about the level its resistors hold, peaked at vdd (2/3 + k / 2) on a band cell and
vdd (1 + k / 2) on a fine or dsm unit: the DCO bench's highest node 0.895 V at tt, 0.946 V at
ff (a dsm or fine unit's node), 0.7 V devices with 0.2 V more on their drains.

Cause: a linear resistor holds a node's mean, not its extremes; with k near 1 the swing spans
almost the whole supply, so only a mean at vdd / 2 keeps it within the rails, and a resistor
that does so is large (its time constant against the node must stay several times the node's
reactance at 4 GHz, so R of hundreds of kOhm).

Fix (circuits/dco_stage.sp): one clamp a switch node, an slvt nmos of one fin with its gate at
vss, drain at vdd and source on the node, in the switch's own active strip (sharing the node's
diffusion).  It conducts only where the node falls towards vss, exponentially below it, so it
holds the node's lowest point at vss and its highest at k vdd < vdd.  Design runs of
2026-12-23, 07:00 to 07:33 UTC on 116e8a2 and de4a3ef, several side by side (the DCO bench's deck
through benches/dco_deck.py at fine 16: band 48 for 3 ns,
band 112 for 5 ns, band 48 again to 20 ns, so that band6's four cells turn on and off, then
fine 24 and fine 16; 5 ps step;
nominal devices; schematic; `python3 sizing/size_dco.py switchbias VARIANT CORNER [WIRES]`):

| variant | period at band 48, tt 1x | period after band6 turns off, 0.5 / 1 / 2 / 4 / 8 ns (tt 1x) | band6 node over the last 2 ns: low, mean, high | supply, tt |
|---|---|---|---|---|
| dividers (the previous design) | 236.12 ps | 236.96 / 236.39 / 236.23 / 236.14 / 236.11 | +0.163, 0.480, 0.786 V | 564.2 uW |
| dividers re-centred at vdd / 2 (794 k either side) | 236.37 ps | 237.09 / 236.57 / 236.45 / 236.38 / 236.36 | +0.047, 0.360, 0.669 V | 562.1 uW |
| off slvt pair to both rails (nmos gate vss, pmos gate vdd) | 242.69 ps | 242.42 / 242.61 / 242.72 / 242.77 / 242.77 | -0.078, 0.227, 0.545 V | 507.5 uW |
| off lvt pair to both rails | 242.68 ps | 242.56 / 242.71 / 242.79 / 242.82 / 242.81 | -0.136, 0.168, 0.487 V | 507.2 uW |
| rvt clamp, gate at an ideal 0.10 / 0.15 / 0.20 V | 239.01 / 239.03 / 239.10 ps | (0.20 V) 239.44 / 238.95 / 239.09 / 239.11 / 239.11 | (0.20 V) -0.010, 0.286, 0.622 V | 509.1 to 511.0 uW |
| pmos current source to vdd, gate at vdd - 0.20 / - 0.26 V | 241.93 / 241.52 ps | (- 0.26 V) 241.67 / 241.69 / 241.62 / 241.39 / 241.05 | (- 0.26 V) +0.151, 0.443, 0.769 V | 509.2 / 519.5 uW |
| slvt clamp, gate at vss (chosen) | 239.02 ps | 239.49 / 238.98 / 239.10 / 239.13 / 239.12 | -0.077, 0.218, 0.554 V | 509.3 uW |

(Every switch node of the clamp-like variants started with its lowest point at vss, the
dividers' at their own mean; the period at band 48 is the first code's, 2 ns after the start.)

The chosen clamp at the other corners and at twice the wire loads (same schedule; highest of
band6's node over the run; period 4 ns and 8 ns after the change against its settled value):
ss 1x 0.602 V, 367.124 / 367.129 ps against 367.10 to 367.14; ff 1x 0.660 V, 164.051 / 164.036
against 164.01 to 164.02; tt 2x 0.611 V, 251.761 / 251.780 against 251.75 to 251.76; ss 2x
0.581 V, 388.026 / 388.057 against 388.03 to 388.04; ff 2x 0.637 V, 171.832 / 171.826 against
171.79 to 171.81.  Every switch node that stayed off the whole run held its lowest point at
+0.001 to +0.005 V.

Not taken: the re-centred dividers keep the area; a pair of off devices adds the pmos's drain
to every node (the period 1.5 % longer than the clamp's) and drifts 0.35 ps over 8 ns (slvt); an rvt
clamp needs a gate bias, and a bias generator fed by leakage (not built) would take tens of ns
to settle its own node (an estimate); the pmos current source lets the period drift 0.11 and
0.64 ps over 8 ns.

What the clamps do not do, and why (analysis and the runs above):
- A switch that opens leaves its node at vss, and the node then follows its ring node from
  wherever that stood: in the first cycles it reaches k v_ring below vss until the switch and
  the clamp conduct (-0.33 to -0.38 V in these runs, against -0.36 to -0.37 V with the
  dividers).  No bias that acts over nanoseconds can prevent it; only opening the switch when
  its ring node is low (a code retimed by the ring's own phase, at every ring node), or a
  coupling k under about 0.57 with the on node held at vdd / 2, would.  Not built.
- A switch that is on passes the capacitor's current through its on-resistance: the node
  swings about vss by +-0.10 V on a 15.6-LSB cell (rvt, 3 fins) and +-0.02 V on a fine unit.
  Twice the fins would halve it and add 0.18 fF of drain to every off cell's node, which band
  0 at ss with doubled wire loads (4.55 GHz against 4.4) can't afford.  Not changed.
- The lowest point of a node that turned off creeps towards vss for microseconds after the
  first nanoseconds (-0.08 to -0.01 V 18 to 26 ns after the change), and with it the period
  by a few hundredths of a ps (startsettle at ss: -0.0017 ps a ns over 10 to 23 ns).

## The clamps replaced too (cut F), and the node's lowest point against 50 mV below vss

The clamps' creep was a design failure of its own: it moved the DCO's period for microseconds
after the start and put the transistor loop's preset half a fine unit off
(docs/failures/loop-clamp-creep-preset.md).  Cut F (circuits/dco_stage.sp) drops the clamps and
makes every switch slvt: the switch, gate at vss, leaks its node down above vss and conducts it
back up below, so an off node's lowest point settles at -28 to -34 mV within 50 to 200 ns at
every corner (`python3 sizing/size_dco.py nodelevel CORNER CELL`, 2026-12-23), within 50 mV
of vss and with its highest point k vdd above that.

The DCO bench's node_min_v over its code runs, three designs, the same bench (schematic):

| design | node_min_v, tt / ss / ff at 1x | at 2x | where |
|---|---|---|---|
| dividers (2/3 vdd, 1 MOhm), f56649a's CI run | -0.467 V at tt (the DCO bench of 2026-12-22) | not recorded | a band cell just after its switch opened |
| cut E, rvt switches and slvt clamps, CI run on ebc9da7 | -0.391 / -0.370 / -0.375 V | -0.377 / -0.333 / -0.381 V | the same |
| cut F, slvt switches alone, DCO bench 2026-12-23 12:31 to 12:56 UTC | -0.312 / -0.325 / -0.308 V | -0.329 / -0.315 / -0.306 V | the same, 54 to 74 ps after the switch opened |

So the steady levels are within 50 mV of the rails in every design since the clamps, and what
stays outside is the first cycle after a switch opens while its ring node is high: the node
leaves vss and follows its ring node down by up to k v_ring, until the switch, now conducting
from vss, stops it near -0.3 V.  Its size is set by k (0.41 to 0.91) and by how hard the switch
conducts there, not by any bias that acts over nanoseconds.  What would keep it within 50 mV:
the switch opened only while its ring node is low (a latch transparent on that node's low
phase for every code bit of every ring node's cells: 56 band-bit latches and 33 fine and dsm
latches, about 900 devices and their clocks on the ring nodes, about 2 fF more on each and
some 35 uW at 4 GHz, an estimate), or a coupling under about 0.57 with the on node held at
vdd / 2 (a mid-rail supply and a smaller tuning ratio).  Neither is built: each costs more
range, power or area than the DCO has to spare.  node_min_v stays printed beside node_peak_v
with the node and code of each minimum.

## A slow turn-off of the switch's gate (a sizing study; not built)

Tried because a switch in weak conduction rectifies: if the gate fell slowly, the node might pass
through the switch's weak-conduction region while the ring runs and keep its lowest point near
the settled level.  `python3 sizing/size_dco.py turnoff CORNER CELL FALL_S [PHASE ...]` (new):
one cell on nodelevel's ideal 250 ps square wave (20 ps edges), the switch on for 2 ns, then its
gate falling by an ideal linear ramp; a sizing run with an ideal drive, not a bench (2026-12-23,
17:46 to 17:54 UTC, schematic, nominal devices, 1x wire load).  Lowest point after the fall, mV,
worst of the start phases run ("high" and "low"):

| corner | cell | 0.02 ns | 0.3 ns | 1 ns | 3 ns | 10 ns | settled low / high |
|---|---|---|---|---|---|---|---|
| tt | large (3.26 fF) | -457 | -393 | -314 | -295 | -289 | -30 / 605 |
| tt | fine | -274 | -258 | -157 | -129 | -120 | -28 / 306 |
| tt | dsm | -236 | -227 | -137 | -108 | -99 | -28 / 231 |
| ss | large | -421 | -398 | -334 | -317 | -314 | -34 / 570 |
| ss | fine | -268 | -181 | -146 | -142 | -134 | -31 / 288 |
| ss | dsm | -224 | -144 | -113 | -115 | -110 | -32 / 217 |
| ff | large | -457 | -360 | -273 | -271 | -266 | -30 / 636 |
| ff | fine | -271 | -157 | -112 | -118 | -112 | -28 / 323 |
| ff | dsm | -237 | -128 | -117 | -104 | -94 | -28 / 244 |

Why it fails (runs with the gate held at fixed levels): over a band of gate levels, about 125 to
300 mV (higher for the large cell), the switch pulls the node back to vss during the drive's
high plateau but cannot follow its 20 ps falling edge, so the node sits below -50 mV even when
settled there (tt: -285 mV for the large cell at 300 mV, -114 mV for a fine unit at 200 mV,
-96 mV for the dsm unit at 175 mV).  Every falling gate crosses that band, and a slower fall
only lets the node settle at the band's worst level.  A two-step fall (held at 75 to 300 mV for
10 ns) did no better: holds at 75 or 100 mV stay within 50 mV (-26 to -41 mV), but the step
down to them crosses the band (-88 to -322 mV with a 1 ns step); the closest whole run was
-73 mV (dsm, ff).  The ideal 20 ps drive edge is harsher than the ring's (the DCO bench's
-0.312 V at tt against -0.457 V here), but with 40 and 60 ps edges at tt every cell still fails.
What does stay within 50 mV in the same runs: a fast fall that starts while the ring node is low
(fine and dsm units -16 to -40 mV at every corner; the large cell -44 mV at tt, -28 mV at ff,
-71 mV at ss, where it opened before its on-state dip had recovered), the retimed code of the
section above.  Not run: the DCO bench with a slow driver, 2x wire loads, mismatch, band0 to
band3's cells, a real driver's fall.  So a slow driver is not built; node_min_v stays outside
50 mV below vss, and the retimed opening remains the one candidate.
