* dco_stage: one pseudo-differential stage of Asrota's four-stage ring DCO (leaf cell).
*
* Topology (the cited dissertation, Section 3.2.1, pseudo-differential ring with cross-coupled
* inverters; Section 3.1, tuning of ring DCOs by switched load capacitance): two main
* inverters, outn = inv(inp) and outp = inv(inn), each a tristate inverter whose series
* devices are switched by en; two cross-coupled keeper inverters between outp and outn that
* hold the 180 degree relation; switched-capacitor loads on both outputs.
*
* Ports:
*   inp, inn        in   the previous stage's outputs (see circuits/dco_ring.sp for the twist)
*   outp, outn      out  ring nodes p(k) and p(k+4)
*   en              in   high: run.  Low: the main inverters are cut off, outp is pulled to vss
*                        and outn to vdd, so the ring parks in a defined differential state;
*                        on en rising the parked stage switches at once.  Tied to vdd on
*                        stages 1..3 of the ring (the cell stays one cell for all four).
*   band6..band0    in   coarse code: seven redundant (slightly sub-binary) switched loads on
*                        both outputs; band 0 fastest, band 127 slowest, every step of one
*                        code a step down in frequency at every corner
*   fp3..fp0        in   fine thermometer units on outp (one unit each)
*   fn3..fn0        in   fine thermometer units on outn
*   dsm             in   the dithered half unit on outp (tied to vss on stages 1..3)
*   vdd, vss             supply and ground
*   A code bit high connects its capacitor: a higher code means a lower frequency.
*
* Device groups and sizes (l = 20 nm everywhere; twice the minimum length was not tried).
* The band units are built of cells (docs/dco-band-cells.md: the design study, cut D; the
* present cell's cells have the same on-state time constant, not the same capacitance: cut E),
* sized by `python3 sizing/size_dco.py partbank 0.20 1,1,2,2,3 0.9,0.9,0.9,0.5`; the ring's
* drive and keepers by supply runs (`python3 sizing/size_dco.py [--wires 2] supply CORNER BAND
* FINE STAGE TAG`); the figures measured with these sizes are at the end of this header, the
* previous sizes in the history paragraph after them.
*   Why cells: with one switch node and one wire a band unit (the cell before cut D),
*   doubling the wire loads took the same capacitance from every unit's step whatever its
*   weight, and the carries into the upper bits opened gaps
*   (docs/failures/dco-band-gaps-at-2x.md).  Every band unit is built of cells, each with its
*   own capacitor Cb, its own switch and its own switch node with its own wire load:
*   band0..band3 one cell each, band4, band5, band6 one, two and four equal large cells.
*   Why the same R_on S' (S' = Cb + Cx + 0.06 fF a switch fin + 0.15 fF of wire, a cell's
*   capacitance in all on its switch-node side at tt and 1x): an on cell's switch must hold
*   its node at vss within an edge against its capacitor's current, a time constant R_on S',
*   and a cell whose time constant is longer gives less of its step (cut A,
*   docs/failures/dco-band-cells-unequal-fins.md; candidate A, equal fins and unequal S',
*   carries into bit 4 of -1.39 steps at ss 1x: docs/failures/dco-band-cells-partial-node-caps.md).
*   So every cell's S' is the large cell's (3.5897 fF, no Cx) times its switch fins over the
*   large cell's 3: 1.1966 fF on band0 and band1 (nfin 1), 2.3931 fF on band2 and band3
*   (nfin 2), made up by a node capacitor Cx.  Why not the same S' on every cell, as cut D
*   (4.065 fF, nfin 3 on every cell): its node capacitors (1.06 to 2.79 fF) made every small
*   cell's off capacitance Cb (S' - Cb) / S' nearly its whole capacitor, about 2.5 fF more on
*   an all-off ring node of about 10.6 fF, and band 0 at ss and 2x, which the ring's drive
*   and so its current are sized for, carried it; with S' in proportion to the fins band 0's
*   node load by the first-order model is 4.480 fF against cut D's 6.495 (tt 1x).  The cost:
*   a cell of smaller S' loses a larger share of its step at twice the wire load (C^2 /
*   (S' + dw)), so the carries move with the wire scale (first order: into bits 4 to 6 from
*   0.50 to 1.02 band steps over the corners at 1x and 2x, into bits 1 to 3 from 0.90 to
*   1.13), where cut D's held; the weights are set for the lowest of them (partbank's LOWS).
*   Band cells (fF, times cscale): Cb0..Cb3 0.4892, 0.6743, 1.3486, 1.9072 with Cx0..Cx3
*   0.4974, 0.3122, 0.7745, 0.2159 on slvt nfin 1, 1, 2, 2; the large cell 3.2597 (no Cx) on
*   slvt nfin 3 (rvt until cut E); weights 1, 1.90, 3.80, 7.60 and 14.80 LSB, LSB 0.20 fF at
*   1x by the model.
*   Bits 1 to 3 a little under binary and the large cells under 16 LSB: every carry falls a
*   little short of one step (the redundancy the band search uses) at the corner and wire
*   scale where it is lowest.  LSB 0.20 rather than cut D's 0.22: band 127 at ff and 1x, the
*   range's other end, falls with the ring's lower drive (3.30 GHz in the supply run below,
*   against at most 3.6), and a smaller LSB takes less off capacitance.
*   Band switches: slvt (cut F; rvt before), nfin 1, 1, 2, 2 on band0..band3, 3 on the large
*   cells (the same R_on S', above); 4 fins on every cell (cut B) made the steps exact but their drain, which
*   the off capacitance follows, slowed band 0 by 7 % at ss.
*   Switch nodes held by their own switches (no resistor, no clamp; cut F): every switch is an
*   slvt nmos from its node to vss.  An off node is coupled to its ring node by k = Cb / S' and
*   swings k vdd peak to peak; its switch, gate at vss, leaks it down while it lies above vss
*   (1373 pA a fin at tt, against 16.6 pA for rvt: sizing/tables/devices.csv) and conducts it
*   back up, exponentially, where it falls below (the node is then the switch's source), so its
*   lowest point settles where the two balance over a cycle: -29 / -34 / -28 mV on a large band
*   cell and -28 / -32 / -28 mV on a fine unit at tt / ss / ff, reached within 50 to 200 ns
*   (`python3 sizing/size_dco.py nodelevel CORNER CELL`: the cell alone on a ring-like square
*   wave; asrota_bench.blocks.SWITCH_NODE_LOW_V), and its highest point is that plus k vdd,
*   within the rails for every k < 1.  Why slvt: the level is set by the switch's leakage, and
*   it must settle well within the loop's first microsecond.  Cut E had rvt switches and one
*   slvt clamp a node (drain at vdd, gate at vss); its leakage, 80 times the rvt switch's,
*   pushed the lowest point up over microseconds (the same cell runs with cut E's switch and
*   clamp, a large cell: +46 / +71 / +35 mV 1 us after the start at tt / ss / ff, still rising
*   at tt; its effective capacitance falling 1.4 aF from 10 ns to 1 us at tt), and with 40-odd off cells a ring node at the lock code that moved the
*   period by about half a fine unit after the block runs had measured it, so the transistor
*   loop at tt and ss started half a unit off and did not lock within its 140 cycles
*   (docs/failures/loop-clamp-creep-preset.md).  With slvt switches alone the same cell runs give
*   +0.78 / +0.38 / +0.80 aF from 10 ns to 500 ns at tt / ss / ff from a start at vss, and
*   the benches start every off node at its settled level (blocks.switch_node_ic: -30 mV plus
*   k times its ring node's parked level), so what is left is the few mV by which a corner's
*   level differs from -30 mV: started there, the large cell's effective capacitance moves
*   +0.02 / +0.04 / 0.00 aF from 10 to 500 ns at tt / ss / ff (nodelevel CORNER large file
*   1.01e-6 -0.030), against -1.0 / -1.8 / -0.7 aF for cut E started at vss.  slvt also lowers the
*   switch's on resistance by 27 % (49.1 against 35.9 uA a fin): the band steps changed by
*   under 1 % (supply runs at tt, band 48 -> 112: 176.88 against 175.92 ps), band 0 rose 1.1 %
*   (the clamps' gates gone: 8.4843 against 8.3911 GHz at tt, 4.8179 against 4.7803 GHz at ss
*   2x).  An on node swings about vss by the switch's on resistance times the capacitor's
*   current (+-0.10 V on the earlier rvt switches of the 15.6-LSB cells).  A switch that opens
*   leaves its node at vss, and the node then follows its ring node from wherever that stood:
*   the first cycles reach up to k v_ring below vss until the switch conducts (-0.33 to -0.39 V
*   on cut E), then the lowest point comes back up to its level; no bias that acts over
*   nanoseconds prevents that, only opening the switch while its ring node is low (a code
*   retimed by the ring's own phase at each ring node) would: not built (docs/dco.md).  Why not
*   the dividers: 216 resistors of 595 k to 1.19 MOhm, 197 MOhm in all, about 1970 um^2 at
*   1 kOhm a square, 46 uW at tt.  Tried and not taken (design runs of 2026-12-23 at tt,
*   docs/failures/dco-switch-node-bias.md): the dividers re-centred at vdd / 2; a pair of off
*   devices to both rails; an rvt clamp with its gate at a bias; a pmos current source to vdd;
*   the slvt clamp of cut E (above).
*   Fine units Cf 0.1950 fF and the dsm half unit Cd 0.1255 fF (and its dummy on outn, gate
*   at vss, so both nodes match), slvt nfin 1, no node capacitor.
*   Cf sized for the loop, not for the span: with cut E's smaller off capacitance cut D's
*   0.2281 fF unit stepped the period 22 / 24 / 17 % more at tt / ss / ff (dt_fine 0.2328 /
*   0.3751 / 0.1422 ps against 0.1908 / 0.3023 / 0.1216 in the model's block tables of
*   6e062ba), so the loop's gain rose by as much and the bring-up code's lock claims at the
*   first gear stage saw up to 22.3 ps of detector error against the 20 ps their checks allow
*   (make test on the block tables of 2026-12-23 08:31 UTC, 15 cases); cut E's 0.2000 fF gave
*   0.82 of that step (C^2 / (C + 0.21 fF) by sizing/size_dco.py _solve_unit): dt_fine 0.1844
*   / 0.3096 / 0.1164 ps.  Cut F's slvt switch holds an on unit's node closer to vss at ss, where
*   the switch is slowest: the same 0.2000 fF stepped 0.1854 / 0.3214 / 0.1163 ps (+0.5 / +3.8
*   / -0.1 %; block tables of 2026-12-23 12:25 UTC), and three of the bring-up code's cases at
*   ss claimed lock over windows with 20.0 to 22.5 ps of detector error (make test on those
*   tables); 0.1950 fF is 0.962 of 0.2000's step by the same formula, for 0.309 ps at ss, cut
*   E's step there.  The fine span is then about 0.80 of cut E's (first order; measured below),
*   still over the 2x carries of up to 1.25 band steps.  Cd sized for half the fine unit's
*   change of effective capacitance (_solve_unit, 0.21 fF node).
*   A fine unit keeps one wire on a small node, so it loses more at 2x than the large band
*   cells do, as band0 and band1 now do too.  Half a unit for the dither, not a whole one: the
*   locked loop accumulates the dither's period step over the 16 DCO cycles of a reference
*   cycle (docs/failures/dco-dsm-whole-unit-jitter.md); not a quarter: with one bit its
*   levels and the thermometer's would not be evenly spaced.
*   Main inverters: 9 parallel one-fin slvt devices a side (nfin 9), their series enable
*   devices slvt, 3 parallel devices of nfin 6 a side (18, twice the main ones: light
*   starving).  The ring's current follows its drive, not its load (cut D: 585 against 581 uW
*   at bands 47 and 36), and the drive is set by band 0 at fine 0 over 4.4 GHz at ss and 2x
*   against the cells' off capacitance: 9 fins give 4.7528 GHz there (supply run below), 8
*   gave 4.4382 GHz and 7 4.0955 GHz (on candidate A, whose band 0 ran within 0.3 % of this
*   cell's at 9 fins), too near or under the limit.  Enable devices kept at 3 x nfin 6: 3 x
*   nfin 5 with 10 main fins (candidate A's bank, keepers nfin 2) gave 4.4868 GHz and 315.6 uW
*   at ss 2x against 4.7612 GHz and 330.2 uW with 3 x nfin 6, less frequency (-5.8 %) than
*   power (-4.4 %); 11 main fins on 3 x nfin 5 gave 4.6813 GHz at 331.9 uW.  slvt for the
*   larger overdrive: less delay sensitivity to threshold offsets and to the corner.  Drawn
*   as parallel instances (the fingers of their layout), each drawing its own threshold
*   offset in the mismatch runs: with one instance a side the eight-phase spacing spread was
*   1.7 ps, with the split 1.1 ps (docs/failures/dco-phase-spacing-first.md).
*   Keepers NPk/NNk: cross-coupled slvt nfin 1, a ninth of the main inverters, weaker than
*   cut D's nfin 2 (a sixth of 13) and than the third the dissertation's Section 3.2.1
*   chooses: they hold the 180 degree relation without regenerative switching, and what they
*   fight on every edge is drive the main inverters spend: with 10 main fins (candidate A's
*   bank) nfin 1 gave 4.9996 GHz and 326.4 uW at ss 2x against 4.7612 GHz and 330.2 uW with
*   nfin 2 (+5.0 % frequency, -1.2 % power).  On cut D's bank alone nfin 1 keepers did not
*   reach the power: 11 and 10 main fins gave 4.2997 and 4.0944 GHz at ss 2x (327.6 and
*   308.5 uW).  The ring's common-mode latched state and its start from the park are as
*   docs/failures/dco-ring-latched-start.md describes (its keepers were nfin 1 too).  Enable
*   inverter Nenb rvt nfin 2 (enb drives 18 fins of enable devices).  Park devices Npark rvt
*   nfin 1 pull outp low and outn high while en is low; the mirrored off devices Ndum put the
*   same drain load on the other node, so outp and outn carry equal capacitance.
*   Band search: every step of one band code measured lies between 0.37 and 1.32 band
*   steps (below), so the code is monotonic and a plain binary search of band[6:0]
*   (successive approximation, MSB first, comparing at fine 16) converges: a bit wrongly kept
*   or dropped leaves a residual that the bits below cover up to a carry's excess over one
*   step, which the fine range, about one band step either side of fine 16 at 2x, absorbs.
*   Device count: 90 instances a stage (58 in the inverters, keepers, park and enable
*   devices; 32 switches: 11 band cells, 4 fine and 1 dsm a side), 50 once parallel devices
*   are merged; no resistor, no clamp (cut E had a clamp on each of the 32 switch nodes).
* Measured with cut E, these sizes with rvt switches and a clamp on each switch node (schematic,
* nominal devices unless the mismatch seeds; 2026-12-23, on 2c154ab with that cell in place of its
* dco_stage; cut F's own runs are listed after them):
*   Power and frequency of the DCO bench's deck (the four stages, eight phbuf, the phase
*   multiplexer, div16 and the clk_4g outbuf; `python3 sizing/size_dco.py [--wires 2] supply
*   CORNER BAND FINE STAGE TAG`, 2 to 6 ns): tt 1x band 48 fine 16 4.1943 GHz, 408.8 uW
*   (cut D, 826d6cc: 4.1927 GHz, 513.7 uW, so 104.9 uW less); ss 2x band 0 fine 0 4.7528 GHz,
*   306.4 uW (cut D 4.4604 GHz, 365.6 uW).
*   Carries (`python3 sizing/size_dco.py [--wires 2] carries CORNER _E9k1`, this cell in
*   circuits/; the period step of 2^k - 1 to 2^k at fine 16 over the plain step after it,
*   bits 1 to 6; fine span at bands 17 / 65; band 0 fine 0 and band 127 fine 32):
*     ss 1x  0.867 0.889 0.792 0.388 0.491 0.537   2.928 / 2.553   5.7303 / 1.3640 GHz
*     tt 1x  0.869 0.895 0.826 0.411 0.517 0.584   2.769 / 2.589   8.3324 / 2.1699 GHz
*     ff 2x  0.850 1.220 1.219 1.195 1.141 1.167   2.364 / 2.018   9.8448 / 3.3005 GHz
*   (first order: 0.90 to 1.13 into bits 1 to 3, 0.50 to 1.02 into bits 4 to 6).
*   DCO bench with the fine unit of 0.2000 fF (`ASROTA_JOBS=2 signoff sim signoff/asrota.toml
*   [-D wires=2] dco --corner C --out build/runs/dcoF_w<W>_<corner>`, 2026-12-23 08:34 to 09:05
*   UTC on 837ba24 with this cell, the six side by side beside other runs, load 10 to 20 on 8
*   cores).  Every row of the DCO bench is met in every run; "end": the gap-free range reaches
*   the end of the bands measured, which the figure then is; b0, b127: band 0 at fine 0, band
*   127 at fine 32.
*   run    bands   f_min GHz   f_max GHz   overlap  phase error  kband   kfine_unit  lock band, fine
*   tt 1x  36-73   3.231 end   4.925 end   48.5 %   3.39 ps      -46.01  -3.003      53, 7
*   tt 2x  29-67   3.273 end   4.878 end   30.3 %   3.43 ps      -40.69  -2.170      46, 22
*   ss 1x  7-34    3.216 end   5.087 end   53.2 %   3.67 ps      -66.05  -5.059      20, 21
*   ss 2x  0-25    3.284 end   4.771 b0    35.1 %   3.59 ps      -55.39  -3.429      11, 24
*   ff 1x  75-127  3.342 b127  4.863 end   44.5 %   3.16 ps      -30.52  -1.956      100, 14
*   ff 2x  70-127  3.309 b127  4.865 end   26.7 %   3.20 ps      -26.53  -1.417      96, 19
*   kband and kfine_unit in MHz a code (plain band steps near the lock band; one fine unit,
*   16 to 17); dsm_unit_share 0.503 / 0.483 / 0.507 / 0.480 / 0.441 / 0.472 in the same
*   order.  Fine span (the bench's note) 2.13 to 2.23 / 1.72 to 1.80 / 2.32 to 2.59 / 1.78 to
*   2.10 / 2.00 to 2.13 / 1.61 to 1.80 band steps: 0.82 of the runs with the 0.2281 fF unit
*   below, so the overlap at 2x is 26.7 % at worst (ff 2x, against the row's 20 %), the row
*   with the least margin after the phase error (3.67 ps at ss 1x against 4 ps).  node_peak_v
*   0.7233 / 0.7095 / 0.6842 / 0.6738 / 0.7745 / 0.7621 V (a bus dummy's output or the enable
*   net after en's rise), node_min_v -0.391 / -0.377 / -0.370 / -0.333 / -0.375 / -0.381 V
*   (band cell switch nodes in the first cycles after their switch opens).  Supply pushing at
*   the lock code 1.463 / 1.456 / 1.533 / 1.521 / 1.278 / 1.281 per volt.  Carries at tt 1x
*   (`python3 sizing/size_dco.py carries tt_0p70_25c _F`, 08:35 to 08:53 UTC): 0.87, 0.90, 0.81
*   into bits 1 to 3, 0.42, 0.51, 0.57 into bits 4 to 6 (band steps); ends 119.46 / 459.01 ps
*   (band 0 fine 0, band 127 fine 32), and at ss 1x 173.64 / 730.21 ps.
*   The same cell with cut D's fine unit (0.2281 fF, dsm 0.1453 fF), DCO bench of 07:25 to
*   08:14 UTC on 2c154ab (folders build/signoff/dcoE_w<W>_<corner>):
*   run    bands   f_min GHz   f_max GHz   overlap  phase error  kband   kfine_unit  lock band, fine
*   tt 1x  36-72   3.242 end   4.910 end   57.8 %   3.40 ps      -45.28  -3.599      52, 16
*   tt 2x  28-67   3.253 end   4.912 end   43.0 %   3.41 ps      -38.68  -2.682      46, 12
*   ss 1x  7-33    3.226 end   5.063 end   60.7 %   3.70 ps      -65.57  -6.036      20, 15
*   ss 2x  0-25    3.252 end   4.741 b0    48.4 %   3.61 ps      -55.89  -4.127      11, 14
*   ff 1x  75-127  3.329 b127  4.853 end   54.9 %   3.17 ps      -28.56  -2.073      100, 9
*   ff 2x  70-127  3.296 b127  4.852 end   41.2 %   3.21 ps      -26.47  -1.609      96, 10
*   Carries into bits 4 to 6 (the period step of 2^k - 1 to 2^k at fine 0 over the run's median
*   plain step, from its band table): 0.55 to 0.57 / 1.15 to 1.25 / 0.37 to 0.55 / 1.18 /
*   0.56 to 0.58 / 1.18 to 1.21 in the same order; every step measured 0.37 to 1.32 (cut D:
*   0.22 to 1.13).  The carries are higher at 2x, as designed (a cell of smaller S' loses more
*   of its step at twice the wire loads), and the fine span covers them.  Power of the DCO
*   bench's deck at the lock code at tt and 1x (`sizing/size_dco.py supply`, 08:08 to 08:10
*   UTC): 404.2 uW at band 52 fine 16, 4.0085 GHz (cut D: 508.6 uW at its lock code band 54
*   fine 10, 3.9635 GHz; 104.4 uW less); the smaller fine unit is not measured apart.
*   Not run with cut E before its CI run (on ebc9da7): the loop, divider and power benches;
*   mismatch at the band carries (the bench's 30 seeds are at one code); the ring's latched state
*   (docs/failures/dco-ring-latched-start.md, make latched-start) with the weaker keepers.
* Measured with cut F, this cell (schematic, nominal devices unless the mismatch seeds):
*   DCO bench (`ASROTA_JOBS=1 signoff sim signoff/asrota.toml [-D wires=2] dco --corner C --out
*   build/runs/dcoF_w<W>_<corner>`, 2026-12-23 12:31 to 12:56 UTC, the six side by side beside
*   the block tables' runs and two loop runs, 17 to 24 CPU min each).  Every row of the DCO
*   bench is met in every run ("end": the gap-free range reaches the end of the bands measured;
*   b0 / b127 as above):
*   run    bands   f_min GHz   f_max GHz   overlap  phase error  kband   kfine_unit  lock band, fine
*   tt 1x  35-71   3.261 end   4.931 end   48.1 %   3.06 ps      -43.90  -2.977      51, 22
*   tt 2x  28-66   3.272 end   4.894 end   29.2 %   2.96 ps      -40.59  -2.123      45, 20
*   ss 1x  7-33    3.205 end   5.074 end   51.5 %   3.21 ps      -68.38  -4.795      20, 9
*   ss 2x  0-24    3.288 end   4.812 b0    33.1 %   2.93 ps      -56.23  -3.341      11, 18
*   ff 1x  75-127  3.323 b127  4.827 end   45.2 %   2.87 ps      -29.25  -1.775      99, 15
*   ff 2x  70-127  3.290 b127  4.832 end   25.6 %   2.83 ps      -26.41  -1.311      95, 21
*   Fine span 2.12 to 2.19 / 1.65 to 1.73 / 2.20 to 2.38 / 1.70 to 1.92 / 1.95 to 2.12 / 1.53
*   to 1.64 band steps in the same order; dsm_unit_share 0.504 / 0.485 / 0.508 / 0.481 / 0.521
*   / 0.462.  The phase error is lower than cut E's (2.83 to 3.21 ps against 3.16 to 3.67; the
*   same 30 seeds): not traced (the switches' offsets now draw from slvt devices, and the
*   clamps' 32 devices a stage no longer draw any).  node_peak_v 0.7229 / 0.7094 / 0.6843 /
*   0.6738 / 0.7740 / 0.7610 V, 9 to 39 mV over each corner's vdd (a bus dummy's net or the
*   enable inverter's output); the highest switch node 0.6105 V (a large band cell at tt 1x).
*   node_min_v -0.312 / -0.329 / -0.325 / -0.315 / -0.308 / -0.306 V: in every run a band
*   cell's node 54 to 74 ps after its switch opened; the lowest fine unit's node -0.196 to
*   -0.222 V and the dsm unit's -0.136 to -0.186 V, each just after its switch opened.  Supply
*   pushing at the lock code 1.492 / 1.483 / 1.589 / 1.553 / 1.292 / 1.295 per volt.  Block
*   tables of 2026-12-23 12:31 to 12:43 UTC (`python3 benches/model.py --write-case --wires 1`):
*   dt_fine 0.1838 / 0.3070 / 0.1107 ps at tt / ss / ff, lock code band 51 / 19 / 99.
*   Not run on cut F: mismatch at the band carries; the ring's latched start (make
*   latched-start); the carries command (first order and the DCO bench's band tables only).
* History (previous sizes).  Cut D (826d6cc, the band cells of the design study with clamps):
* every cell the same S' = 4.065 fF on rvt nfin 3, Cb0..Cb3 0.9457, 1.3374, 1.8914, 2.6748 fF
* with Cx0..Cx3 2.7895, 2.3978, 1.8438, 1.0604 fF, the 15.6-LSB cells 3.7352 fF (no Cx), LSB
* 0.22 fF (`python3 sizing/size_dco.py cellbank 0.22 15.6 3,3,3,3,3`); main inverters nfin 13,
* enable devices 3 x nfin 6, keepers slvt nfin 2; 138 instances a stage.  With switch-node
* dividers in place of the clamps it met every DCO row at both wire loads (DCO bench,
* 2026-12-20, and the CI runs since: f_min 3.232 to 3.464 GHz, f_max 4.549 GHz (ss 2x, band
* 0) to 4.982 GHz, overlap 39.3 % or more, phase error at most 3.37 ps; carries into bits 4 to
* 6 0.22 to 0.57 and into bits 1 to 3 0.75 to 1.13 band steps); with the clamps band 0 at ss
* and 2x ran at 4.4604 GHz and the DCO bench's deck drew 513.7 uW at tt (supply runs above),
* and the DCO bench met every row at every corner at 1x and 2x (`signoff sim ... dco`, 2026-12-23
* 06:56 to 07:51 UTC on 826d6cc and 5efb053: f_min 3.219 to 3.464 GHz, f_max 4.449 GHz at ss
* 2x, band 0, 1.1 % over 4.4, to 4.998 GHz, overlap 38.0 % or more, phase error at most
* 3.15 ps, highest node 0.674 to 0.774 V, lowest -0.353 to -0.413 V),
* and in the CI run on f56649a the DCO core with its phase buffers drew 537 uW of the analog
* blocks' 0.636 mW at tt (power bench, with the dividers).  Its node capacitors put about
* 2.5 fF of off capacitance on an all-off ring node, which the drive and so the ring's
* current were sized for: cut E above.
* Before cut D: one band unit a bit, Cb0..Cb6 0.191, 0.3155, 0.5575, 0.9911, 1.8333,
* 3.5429, 6.9206 fF on rvt switches of nfin 1, 1, 1, 2, 3, 5, 10 (about one fin per 0.8 fF),
* dividers of R_th 220 k to 1 MOhm (at most 2.3 ns at ss), bits 4 to 6 sub-binary for carries of
* 0.6 step at tt (sizing/size_dco.py subbinary; binary weights left carries of up to 1.7 steps
* at ff: docs/failures/dco-band-carries.md); fine unit 0.129 fF, dsm unit 0.0851 fF; main
* inverters nfin 6, enable devices 2 x nfin 4, keepers and enable inverter nfin 1; 66 devices a
* stage (42 merged).  It met every DCO row at 1x (DCO bench, 2026-12-20 09:47 to 10:17 UTC: f_min
* 3.21 to 3.32 GHz, f_max 4.85 to 4.94 GHz, overlap 38.0 % or more, phase error at most 3.21 ps)
* but at 2x its carries grew by up to 5 band steps and opened gaps (overlap -28 to -177 %, band
* 0 at ss 4.387 GHz; docs/dco.md), which no choice of its seven capacitors or their fins avoided
* (docs/failures/dco-band-gaps-at-2x.md).  The study's cuts A to C (docs/dco-band-cells.md) led
* to cut D.
*
* Wire loads: outp and outn are ring loop wires (2x cwire); every other net cwire.
* Wire-loaded ports: outp outn
.subckt dco_stage inp inn outp outn en band6 band5 band4 band3 band2 band1 band0
+ fp3 fp2 fp1 fp0 fn3 fn2 fn1 fn0 dsm vdd vss
* enable inverter
Nenbp enb en vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nenbn enb en vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_enb enb vss {wires*cwire*cscale}
* main inverter outn = inv(inp), tristate by en
NPen_na xpn enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPen_nb xpn enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPen_nc xpn enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPm_na outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nb outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nc outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nd outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_ne outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nf outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_ng outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nh outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_ni outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_na outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nb outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nc outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nd outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_ne outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nf outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_ng outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nh outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_ni outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNen_na xnn en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNen_nb xnn en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNen_nc xnn en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
Cw_xpn xpn vss {wires*cwire*cscale}
Cw_xnn xnn vss {wires*cwire*cscale}
* main inverter outp = inv(inn), tristate by en
NPen_pa xpp enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPen_pb xpp enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPen_pc xpp enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPm_pa outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pb outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pc outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pd outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pe outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pf outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pg outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_ph outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pi outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pa outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pb outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pc outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pd outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pe outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pf outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pg outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_ph outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pi outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNen_pa xnp en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNen_pb xnp en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNen_pc xnp en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
Cw_xpp xpp vss {wires*cwire*cscale}
Cw_xnp xnp vss {wires*cwire*cscale}
* keepers: cross-coupled inverters
NPk_n outn outp vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNk_n outn outp vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPk_p outp outn vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNk_p outp outn vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* park: en low pulls outp to vss and outn to vdd; mirrored off devices keep both nodes equal
NNpark outp enb vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NPpark outn en vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NPdum outp vdd vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NNdum outn vss vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
* loop wire loads (2x)
Cw_outp outp vss {2*wires*cwire*cscale}
Cw_outn outn vss {2*wires*cwire*cscale}
* switched loads on outp: coarse band6..band0 (redundant weights), fine fp3..fp0, dsm half unit
Cbp6a outp mbp6a {3.2597f*cscale}
Nbp6a mbp6a band6 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp6a mbp6a vss {wires*cwire*cscale}
Cbp6b outp mbp6b {3.2597f*cscale}
Nbp6b mbp6b band6 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp6b mbp6b vss {wires*cwire*cscale}
Cbp6c outp mbp6c {3.2597f*cscale}
Nbp6c mbp6c band6 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp6c mbp6c vss {wires*cwire*cscale}
Cbp6d outp mbp6d {3.2597f*cscale}
Nbp6d mbp6d band6 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp6d mbp6d vss {wires*cwire*cscale}
Cbp5a outp mbp5a {3.2597f*cscale}
Nbp5a mbp5a band5 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp5a mbp5a vss {wires*cwire*cscale}
Cbp5b outp mbp5b {3.2597f*cscale}
Nbp5b mbp5b band5 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp5b mbp5b vss {wires*cwire*cscale}
Cbp4 outp mbp4 {3.2597f*cscale}
Nbp4 mbp4 band4 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp4 mbp4 vss {wires*cwire*cscale}
Cbp3 outp mbp3 {1.9072f*cscale}
Nbp3 mbp3 band3 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_mbp3 mbp3 vss {wires*cwire*cscale}
Cx_mbp3 mbp3 vss {0.2159f*cscale}
Cbp2 outp mbp2 {1.3486f*cscale}
Nbp2 mbp2 band2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_mbp2 mbp2 vss {wires*cwire*cscale}
Cx_mbp2 mbp2 vss {0.7745f*cscale}
Cbp1 outp mbp1 {0.6743f*cscale}
Nbp1 mbp1 band1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbp1 mbp1 vss {wires*cwire*cscale}
Cx_mbp1 mbp1 vss {0.3122f*cscale}
Cbp0 outp mbp0 {0.4892f*cscale}
Nbp0 mbp0 band0 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbp0 mbp0 vss {wires*cwire*cscale}
Cx_mbp0 mbp0 vss {0.4974f*cscale}
Cfp3 outp mfp3 {0.1950f*cscale}
Nfp3 mfp3 fp3 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp3 mfp3 vss {wires*cwire*cscale}
Cfp2 outp mfp2 {0.1950f*cscale}
Nfp2 mfp2 fp2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp2 mfp2 vss {wires*cwire*cscale}
Cfp1 outp mfp1 {0.1950f*cscale}
Nfp1 mfp1 fp1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp1 mfp1 vss {wires*cwire*cscale}
Cfp0 outp mfp0 {0.1950f*cscale}
Nfp0 mfp0 fp0 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp0 mfp0 vss {wires*cwire*cscale}
Cdp outp mdp {0.1255f*cscale}
Ndp mdp dsm vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mdp mdp vss {wires*cwire*cscale}
* switched loads on outn: coarse band6..band0 (redundant weights), fine fn3..fn0, dummy dsm half unit
Cbn6a outn mbn6a {3.2597f*cscale}
Nbn6a mbn6a band6 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6a mbn6a vss {wires*cwire*cscale}
Cbn6b outn mbn6b {3.2597f*cscale}
Nbn6b mbn6b band6 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6b mbn6b vss {wires*cwire*cscale}
Cbn6c outn mbn6c {3.2597f*cscale}
Nbn6c mbn6c band6 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6c mbn6c vss {wires*cwire*cscale}
Cbn6d outn mbn6d {3.2597f*cscale}
Nbn6d mbn6d band6 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6d mbn6d vss {wires*cwire*cscale}
Cbn5a outn mbn5a {3.2597f*cscale}
Nbn5a mbn5a band5 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn5a mbn5a vss {wires*cwire*cscale}
Cbn5b outn mbn5b {3.2597f*cscale}
Nbn5b mbn5b band5 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn5b mbn5b vss {wires*cwire*cscale}
Cbn4 outn mbn4 {3.2597f*cscale}
Nbn4 mbn4 band4 vss vss nmos_slvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn4 mbn4 vss {wires*cwire*cscale}
Cbn3 outn mbn3 {1.9072f*cscale}
Nbn3 mbn3 band3 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_mbn3 mbn3 vss {wires*cwire*cscale}
Cx_mbn3 mbn3 vss {0.2159f*cscale}
Cbn2 outn mbn2 {1.3486f*cscale}
Nbn2 mbn2 band2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_mbn2 mbn2 vss {wires*cwire*cscale}
Cx_mbn2 mbn2 vss {0.7745f*cscale}
Cbn1 outn mbn1 {0.6743f*cscale}
Nbn1 mbn1 band1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbn1 mbn1 vss {wires*cwire*cscale}
Cx_mbn1 mbn1 vss {0.3122f*cscale}
Cbn0 outn mbn0 {0.4892f*cscale}
Nbn0 mbn0 band0 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbn0 mbn0 vss {wires*cwire*cscale}
Cx_mbn0 mbn0 vss {0.4974f*cscale}
Cfn3 outn mfn3 {0.1950f*cscale}
Nfn3 mfn3 fn3 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn3 mfn3 vss {wires*cwire*cscale}
Cfn2 outn mfn2 {0.1950f*cscale}
Nfn2 mfn2 fn2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn2 mfn2 vss {wires*cwire*cscale}
Cfn1 outn mfn1 {0.1950f*cscale}
Nfn1 mfn1 fn1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn1 mfn1 vss {wires*cwire*cscale}
Cfn0 outn mfn0 {0.1950f*cscale}
Nfn0 mfn0 fn0 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn0 mfn0 vss {wires*cwire*cscale}
Cdn outn mdn {0.1255f*cscale}
Ndn mdn vss vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mdn mdn vss {wires*cwire*cscale}
.ends dco_stage
