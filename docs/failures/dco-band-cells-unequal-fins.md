# DCO band cells: unequal switch fins made the small cells weak

Design study of band units built of cells (docs/dco-band-cells.md), not signed off.

## What was seen

The first cut of the cell bank (cut A: band0..band3 one cell each of 0.6942, 0.9817, 1.3884,
1.9634 fF with node capacitors 2.1076, 1.8201, 1.4134, 0.7784 fF; band4, band5, band6 one,
two and four cells of 2.7418 fF; switches nfin 1, 1, 1, 2 on band0..band3 and nfin 2 on the
large cells; every cell 3.01 fF in all at tt and 1x) had gaps at both wire loads.  DCO bench
(`signoff sim signoff/asrota.toml -D wires=W dco --corner C --out build/signoff/cells_wW_C`,
ASROTA_JOBS=1, 2026-12-20 18:12 to 18:33 UTC, schematic, four runs side by side):

| run | band_overlap_pct | f_min_ghz | f_max_ghz | carries into bit 3, in plain steps | into bits 4 to 6 |
|---|---|---|---|---|---|
| tt 1x | -6.3 | 3.258 | 4.330 | 2.95 to 3.44 | 2.46 to 2.89 |
| tt 2x | -48.4 | 3.835 | 4.067 | 3.29 to 3.66 | 2.61 to 2.94 |
| ss 2x | -70.6 | 3.886 | 4.151 | 6.05, 6.27 | 5.0 |
| ff 1x | 14.4 | 3.877 | 4.871 | 2.36, 2.38 | 1.91, 2.09 |

The plain steps (bits 0 to 2) were 0.4 of the first-order model's at ss and 2x (1.26 ps of
period against 3.1 ps), the carry into bit 3 (nfin 2) was about 6 steps there, and the
large cells (nfin 2) gave 0.79 of the step of the same cells drawn later with nfin 4.

## Cause

When a cell's switch is on it must hold the switch node at vss within an edge: the node
carries the cell's capacitor and, on the small cells, the node capacitor (2.1 fF on band0),
so its time constant is R_on S' (S' the cell's whole capacitance, 3 fF on every cell).  With
one fin (about 5.9 kOhm at tt, more at ss) that is 18 ps or more against a stage delay of
about 30 ps: the node follows the ring node and the cell adds less than its capacitor.  The
bits with more fins gave more of their step, so the carries grew by the ratio.

## Fix

Every cell's switch the same size (the same R_on S' for every cell, so every step loses the
same share): cut B (nfin 4 on every cell) measured plain steps equal to the model's and every
carry into bits 1 to 3 at 0.97 to 1.07 steps and into bit 4 at 0.61 at ss and 2x; cut C
uses nfin 3 on every cell (less drain on the off nodes).  Figures in docs/dco-band-cells.md.
