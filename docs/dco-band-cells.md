# DCO band units built of cells (the design study behind circuits/dco_stage.sp)

A study of the fix a layout designer would draw for the band code's gaps at twice the wire
loads (docs/failures/dco-band-gaps-at-2x.md): band units built of cells, each cell with its
own capacitor, its own switch and its own switch node with its own wire load.  The study's
last cut (D, below) is the adopted design: it is circuits/dco_stage.sp, with the design runs
`cellbank` and `supply` in sizing/size_dco.py and the benches' support for cells and node
capacitors, so the commands named below run in this tree.  The study ran the DCO bench on
cut D at ss 2x and ff 1x; the other four combinations (tt 1x, tt 2x, ss 1x, ff 2x) ran on the
same cell in circuits/ afterwards (Results, the rows "D ... (circuits/)").  Every figure here
is schematic (transistors), from the DCO bench under `signoff sim`
(`signoff sim signoff/asrota.toml -D wires=W dco --corner C --out build/signoff/<cut>_wW_C`,
ASROTA_JOBS=1, 2026-12-20, at most four runs side by side), unless it says model.  The whole
sign-off has run on this cell since the study: the CI runs of .ci/run on 2535326 (2026-12-20,
from 23:52 UTC) and on 01bb967 (2026-12-21 08:22 to 09:50 UTC), with the DCO bench at 1x and
2x at every corner (every DCO row met in both; the README's results table).

## The idea, and why cells alone are not enough

An off cell of capacitor C whose switch node has the capacitance S' - C in all (switch drain,
wire, any drawn node capacitor) adds C (S' - C) / S' to its ring node; on, it adds C, so its
step is C^2 / S'.  Doubling the wire load adds dw to every node: the step becomes
C^2 / (S' + dw).  If every cell has the same S', every cell's step falls by the same factor
S' / (S' + dw), and the weights hold at any wire load.  So the cells need more than their own
wire: the smaller cells need a drawn node capacitor Cx to vss that brings their S' up to the
largest cell's.  Drawing only the upper bits as cells (band4 to band6 as one, two, four cells
of 16 LSB) without that leaves the carries into bits 4 to 6 all equal to the carry into bit
4, which the failure note measured at +2.28 band steps from 1x to 2x: not enough.

Equal cells of one size everywhere (every bit 2^k cells of the LSB cell) would need 127 cells
a node, with a small k = C / S' on each and 12.7 fF of off capacitance a node by the model,
so the bank here is: band0..band3 one cell each (weights 1, 2, 4, 8 LSB), band4, band5, band6
one, two and four equal cells of 15.6 LSB, every cell the same S'.  15.6 rather than 16: the
carry into bits 4 to 6 is then 0.6 step at every wire load (16 - 15.6 = 0.4 LSB short of one
step), the redundancy the band search uses.  Sizes: `python3 sizing/size_dco.py cellbank
LSB 15.6 FINS` (LSB the first-order step in fF, FINS the switch fins of band0..band3 and of
the large cell).

## Cuts measured

| | cut A | cut B | cut C | cut D (the file) |
|---|---|---|---|---|
| LSB step (model, fF at 1x) | 0.16 | 0.16 | 0.20 | 0.22 |
| switch fins, band0..3 / large cell | 1, 1, 1, 2 / 2 | 4 / 4 | 3 / 3 | 3 / 3 |
| S' (tt, 1x) | 3.012 fF | 3.229 fF | 3.751 fF | 4.065 fF |
| Cb0..Cb3 (fF) | 0.6942, 0.9817, 1.3884, 1.9634 | 0.7188, 1.0165, 1.4375, 2.0330 | 0.8661, 1.2249, 1.7323, 2.4498 | 0.9457, 1.3374, 1.8914, 2.6748 |
| Cx0..Cx3 (fF) | 2.1076, 1.8201, 1.4134, 0.7784 | 2.1201, 1.8224, 1.4014, 0.8059 | 2.5548, 2.1961, 1.6887, 0.9712 | 2.7895, 2.3978, 1.8438, 1.0604 |
| large cell Cb (x1, x2, x4 on band4, 5, 6; no Cx) | 2.7418 | 2.8389 | 3.421 | 3.7352 |
| dividers Rb / Rd (every cell) | 790 k / 1.58 M | 745 k / 1.49 M | 645 k / 1.29 M | 595 k / 1.19 M |
| fine unit Cf / dsm unit Cd (fF) | 0.1847 / 0.1193 | 0.1847 / 0.1193 | 0.214 / 0.1369 | 0.2281 / 0.1453 |
| main inverter fins a side / enable | 11 / 3 x 5 | 11 / 3 x 5 | 13 / 3 x 6 | 13 / 3 x 6 |
| keepers, enable inverter (nfin) | 2, 2 | 2, 2 | 2, 2 | 2, 2 |
| devices a stage (merged) | 98 (50) | 98 (50) | 106 (50) | 106 (50) |

The previous cell: band units 0.191 to 6.9206 fF on one switch each (nfin 1 to 10), fine
0.129 fF, dsm 0.0851 fF, main 6 fins, enable 2 x 4, keepers 1, 66 devices (42 merged).
Every cell's divider gives R_th S' = 2.2 ns at ss and 2x (tau at most 2.3 ns as before);
R_th 527 k / 497 k / 430 k / 397 k.  Fine and dsm units keep their construction (nfin 1, 1 MOhm
pull-up, no node capacitor): the fine step 0.54 LSB by the model, the dsm half of it.
Separate instances: every cell is its own capacitor, switch, wire load, divider and (on the
small cells) node capacitor in the netlist; no cell is merged into an N-times instance.

Cut A failed (the small cells' one-fin switches could not hold their large node capacitance
at vss within an edge; docs/failures/dco-band-cells-unequal-fins.md).  Cut B made every step
equal but reached only 4.19 GHz at ss and 2x.  Cut C raised the drive (13 main fins) and the
LSB (0.20 fF) and reached 4.68 GHz there, but band 127 ran at 3.745 GHz at ff and 1x (fine
16).  Cut D raises the LSB to 0.22 fF at the same drive (a local fit of cuts B and C:
band 0 at ss 2x falls about 0.27 % a 1 % of LSB, band 127 at ff 1x about 0.74 %).

## Results (DCO bench, schematic)

Folders build/signoff/<cut>_w<W>_<corner> (cut A: `cells`, B: `cellsB`, C: `cellsC`, D:
`cellsD`); runs of 2026-12-20 18:12 to 19:06 UTC, each 12.8 to 19.2 core-minutes of ngspice
analysis by the bench's own cost line (33 ngspice runs each).  Carries: the period step of
each carry 2^k - 1 to 2^k at fine 0 over the median plain step (an odd band's step) of the
run's band table (build/ tool, not committed; the bench's own figure is band_overlap_pct).

| run | bands measured | f_min_ghz | f_max_ghz | band_overlap_pct | phase_error_ps | kfine_unit_mhz | kband_mhz | lock band, fine | plain step | carries into bits 1 / 2 / 3 | into bits 4, 5, 6 | fine span (plain steps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A tt 1x | 43-89 | 3.258 | 4.330 | -6.3 | 2.91 | -2.792 | -27.35 | 64, 15 | 1.755 ps | 0.86-1.03 / 0.76-0.98 / 2.95-3.44 | 2.46-2.89 | 3.14-3.28 |
| A tt 2x | 35-84 | 3.835 | 4.067 | -48.4 | 2.84 | -1.977 | -24.73 | 57, 19 | 1.597 ps | 0.83-1.07 / 0.79-1.05 / 3.29-3.66 | 2.61-2.94 | 2.41-2.53 |
| A ss 2x | 0-31 | 3.886 | 4.151 | -70.6 | 2.88 | -2.916 | -24.13 | 12, 18 | 1.634 ps | 0.75-1.22 / 0.68-1.11 / 6.05-6.27 | 5.0 | 3.27-3.94 |
| A ff 1x | 91-127 | 3.877 | 4.871 | 14.4 | 2.63 | -1.786 | -19.82 | 122, 13 | 1.226 ps | 0.89-1.04 / 0.96-1.07 / 2.36-2.38 | 1.91-2.09 | 2.72-2.91 |
| B tt 1x | 31-76 | 3.257 | 4.876 | 54.7 | 2.69 | -2.539 | -35.14 | 51, 18 | 2.216 ps | 0.95-1.06 / 0.97-1.00 / 0.98-1.00 | 0.60, 0.57, 0.57 | 2.23-2.38 |
| B tt 2x | 23-71 | 3.266 | 4.881 | 39.3 | 2.71 | -1.771 | -33.52 | 45, 6 | 2.074 ps | 0.97-1.04 / 0.96-1.02 / 0.92-1.02 | 0.60, 0.56, 0.57 | 1.69-1.81 |
| B ss 2x | 0-20 | 3.275 | 4.192 (band 0) | 42.0 | 2.81 | -2.753 | -48.31 | 3, 15 | 3.058 ps | 0.97-1.07 / 0.99-1.06 / 1.01 | 0.61 | 1.76-1.91 |
| B ff 1x | 78-127 | 3.597 (band 127) | 4.834 | 52.6 | 2.52 | -1.571 | -22.81 | 108, 17 | 1.433 ps | 0.92-1.02 / 0.97-1.05 / 0.92-1.04 | 0.60-0.64, 0.64 | 2.17-2.33 |
| C ss 2x | 0-30 | 3.249 | 4.680 (band 0) | 48.0 | 3.35 | -3.062 | -47.43 | 12, 17 | 2.922 ps | 0.91-1.13 / 0.92-1.10 / 0.87-1.08 | 0.38 | 1.92-2.26 |
| D ss 2x | 0-26 | 3.244 | 4.549 | 49.2 | 3.33 | -3.331 | -50.72 | 9, 18 | 3.238 ps | 0.87-1.13 / 0.89-1.08 / 0.87-1.06 | 0.34 | 1.91-2.24 |
| D ff 1x | 78-127 | 3.464 | 4.839 | 54.5 | 2.99 | -2.018 | -26.74 | 104, 19 | 1.647 ps | 0.92-1.04 / 0.98-1.03 / 0.97-1.0 | 0.55-0.57, 0.57 | 2.27-2.38 |
| D tt 1x (circuits/) | 36-76 | 3.235 | 4.881 | 57.6 | 3.22 | -3.060 | -40.03 | 54, 10 | 2.518 ps | 0.93-1.05 / 0.97-1.03 / 0.89-0.99 | 0.48, -, 0.53 | 2.43-2.52 |
| D tt 2x (circuits/) | 29-71 | 3.270 | 4.873 | 44.7 | 3.27 | -2.267 | -39.05 | 48, 23 | 2.401 ps | 0.93-1.04 / 0.95-1.02 / 0.95-0.96 | 0.49, 0.44, 0.54 | 1.81-1.94 |
| D ss 1x (circuits/) | 3-33 | 3.232 | 4.981 | 60.9 | 3.34 | -4.892 | -56.16 | 18, 13 | 3.638 ps | 0.83-1.01 / 0.75-1.01 / 0.75-0.95 | 0.22, 0.44, - | 2.42-2.83 |
| D ff 2x (circuits/) | 74-127 | 3.436 | 4.832 | 40.8 | 3.04 | -1.320 | -25.14 | 102, 6 | 1.583 ps | 0.94-1.02 / 0.94-1.05 / 0.99-1.07 | 0.48-0.55, 0.56, - | 1.72-1.85 |

The rows "(circuits/)": the DCO bench on circuits/dco_stage.sp (these sizes), folders
build/signoff/dcoD_w<W>_<corner>, runs of 2026-12-20 21:03 to 21:48 UTC (tt 1x, tt 2x, ss 1x
side by side, then ff 2x; the machine shared with other benches, load 10 to 12 on 8 cores);
16.3 to 18.6 CPU minutes each (the ngspice runs' rusage), 19.1 to 27.4 core-minutes of
ngspice's analysis clock by the bench's cost line; carries and spans by the same build/ tool.
Every row of the DCO bench is met in all six runs of cut D.  dsm_unit_share 0.512 / 0.482 /
0.513 / 0.418 at tt 1x / tt 2x / ss 1x / ff 2x.

Cut D at tt, design runs (`python3 sizing/size_dco.py [--wires 2] carries tt_0p70_25c _D`,
2026-12-20 18:56 to 19:01 UTC, schematic, nominal devices, the DCO bench's deck; 173 / 185 s
of ngspice's clock at 1x / 2x; the carry 2^k - 1 to 2^k at fine 16 over the plain step after
it; not the DCO bench):

| carry into bit | 1 | 2 | 3 | 4 | 5 | 6 | fine span at band 17 / 65 | band 0 fine 0 | band 127 fine 32 |
|---|---|---|---|---|---|---|---|---|---|
| 1x, band steps | 0.974 | 0.918 | 0.887 | 0.285 | 0.406 | 0.508 | 2.744 / 2.386 | 7.6166 GHz | 2.2766 GHz |
| 2x, band steps | 0.998 | 0.936 | 0.889 | 0.349 | 0.446 | 0.542 | 1.992 / 1.870 | 6.7507 GHz | 2.2572 GHz |
| change | +0.02 | +0.02 | +0.00 | +0.06 | +0.04 | +0.03 | | | |
| previous cell, change | +0.10 | +0.56 | +1.27 | +2.28 | +3.53 | +4.97 | | | |

The plain step at band 16 to 17 is 2.159 ps at 1x and 2.111 ps at 2x (0.98 of it).  The
carries into bits 4 to 6 are 0.29 to 0.54 step, under the 0.6 aimed at (the 15.6-LSB cell
is a little weaker than the first-order model makes it); a cell weight of about 15.8 LSB
would bring them to about 0.6 (not run: the DCO bench's rows are met with 15.6, the
bench's carries into bits 4 to 6 lie between 0.22 and 0.57 step, above).

B's dsm_unit_share 0.517 / 0.475 / 0.473 / 0.464 at tt 1x / tt 2x / ss 2x / ff 1x; C's at
ss 2x 0.486; D's 0.485 / 0.475 at ss 2x / ff 1x (the dsm half unit holds).  Cut C at ff and 1x was stopped after its calibration
(band 127 at fine 16 at 3.745 GHz, band 0 at 10.49 GHz: f_min over 3.6 GHz), to run cut D.

What the runs show:

- Cells of equal S' hold the carries at both wire loads: cut B's carries into bits 4 to 6
  are 0.56 to 0.64 step at tt 1x, tt 2x, ss 2x and ff 1x, every other step 0.92 to 1.07, and
  the plain step falls only from 2.216 to 2.074 ps (0.94) from 1x to 2x at tt (the previous
  cell: 0.73).  The fine span falls from 2.23-2.38 to 1.69-1.81 steps at tt (the fine units
  keep one wire on a small node, so they lose more); band_overlap stays 39 % or more.
- The ring's drive must rise: with the cells' off capacitance (band 0 carries every cell
  off, 5.2 fF a node in cut B by the first-order model against 1.95 fF before) and 11 main
  fins, band 0 at fine 0 ran at 4.19 GHz at ss and 2x; 13 fins (cut C) gave 4.68 GHz.
- The drive raises band 127 at ff: a larger LSB brings it back.  Cut D meets both ends
  where they bind: band 0 fine 0 at 4.549 GHz at ss and 2x (at least 4.4), band 127 fine 32
  at 3.464 GHz at ff and 1x (at most 3.6), band_overlap 49.2 / 54.5 %, phase_error 3.33 /
  2.99 ps (at most 4; up from 2.81 / 2.52 in cut B with the larger drive and units).
  The other four combinations (tt 1x and 2x, ss 1x, ff 2x) met every row as well (the rows
  "(circuits/)"; of these four the tightest: overlap 40.8 % and f_min 3.436 GHz, both at
  ff 2x).
- Power (design runs `python3 sizing/size_dco.py --wires 2 supply tt_0p70_25c BAND FINE
  STAGE`, the DCO bench's deck: four stages, eight phbuf, phmux, div16, outbuf; nominal
  devices; mean supply current 2 to 6 ns): the previous cell at band 41 fine 13 (its tt 2x
  lock code) 4.0095 GHz, 449.2 uA, 314.4 uW, 78.4 fJ a cycle; cut D at band 47 fine 16
  4.0436 GHz, 835.2 uA, 584.7 uW, 144.6 fJ a cycle (at band 36 fine 16: 4.5125 GHz, 581.2
  uW).  So the deck's power at 4 GHz rises by about 1.85 times (+270 uW at tt and 2x), most
  of it the ring's drive and the larger switched capacitance it charges.

## What is still open

- Run since the study, with these cells: the model, loop and power benches at 1x in the CI
  runs on 2535326 and 01bb967.  In the run on 01bb967 (schematic; the model's figures with
  block parameters from the schematic): the tracking gains KP 3 / KI 4 chosen for the larger
  fine unit (docs/loop_gains.md, "Tracking gains for the band-cell DCO") give the model's
  bandwidth 14.61 / 7.82 / 20.78 MHz at tt / ss / ff and jitter_rms 2.27 ps at ss (an
  estimate from simulated noise); the transistor loop's deterministic jitter (noiseless) is
  4.10 / 5.52 / 1.90 ps, against 1.87 / 2.85 / 1.92 ps on the previous cell (loop bench runs
  of 2026-12-20 on f1518e5, docs/loop.md; the cause not traced); the DCO
  core with its phase buffers draws 0.5368 mW at tt (power bench).  Not run: mismatch at the
  band carries (the bench's 30 seeds are at one code).
- The divider current grows with the cell count: 13 band cells a node, on: vdd / Rb each.

## After the study: cut E (the same R_on S', not the same S')

Cut D's equal S' (4.065 fF, nfin 3 on every cell) put a node capacitor of 1.06 to 2.79 fF on
each small cell, and every small cell's off capacitance, which band 0 carries and the ring's
drive (so its current) is sized for, came to nearly its whole capacitor.  The present cell
(circuits/dco_stage.sp, cut E; `python3 sizing/size_dco.py partbank 0.20 1,1,2,2,3
0.9,0.9,0.9,0.5`) keeps what made cut D's steps equal at every corner, the same on-state time
constant R_on S' on every cell, with S' in proportion to the switch fins (nfin 1, 1, 2, 2 on
band0..band3, 3 on the large cells): band 0's first-order node load falls from 6.495 to
4.480 fF, and the ring's drive with it (main inverters nfin 9, keepers nfin 1).  The carries
then move with the wire load (a small S' loses more of its step at 2x), so the weights are
set for their lowest.  Less node capacitance with equal fins failed
(docs/failures/dco-band-cells-partial-node-caps.md).  The figures: the cell's header.
