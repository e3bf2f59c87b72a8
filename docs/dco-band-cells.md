# DCO band units built of cells (design study, not signed off)

A study of the fix a layout designer would draw for the band code's gaps at twice the wire
loads (docs/failures/dco-band-gaps-at-2x.md): band units built of cells, each cell with its
own capacitor, its own switch and its own switch node with its own wire load.  This branch
changes circuits/dco_stage.sp to the last cut (C) below; it is a study and not a signed-off
design.  Every figure here is schematic (transistors), from the DCO bench under `signoff sim`
(`signoff sim signoff/asrota.toml -D wires=W dco --corner C --out build/signoff/<cut>_wW_C`,
ASROTA_JOBS=1, 2026-12-20, at most four runs side by side on an otherwise idle 8-core
machine), unless it says model.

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

| | cut A | cut B | cut C (the file) |
|---|---|---|---|
| LSB step (model, fF at 1x) | 0.16 | 0.16 | 0.20 |
| switch fins, band0..3 / large cell | 1, 1, 1, 2 / 2 | 4 / 4 | 3 / 3 |
| S' (tt, 1x) | 3.012 fF | 3.229 fF | 3.751 fF |
| Cb0..Cb3 (fF) | 0.6942, 0.9817, 1.3884, 1.9634 | 0.7188, 1.0165, 1.4375, 2.0330 | 0.8661, 1.2249, 1.7323, 2.4498 |
| Cx0..Cx3 (fF) | 2.1076, 1.8201, 1.4134, 0.7784 | 2.1201, 1.8224, 1.4014, 0.8059 | 2.5548, 2.1961, 1.6887, 0.9712 |
| large cell Cb (x1, x2, x4 on band4, 5, 6) | 2.7418 | 2.8389 | 3.421 |
| dividers Rb / Rd (every cell) | 790 k / 1.58 M | 745 k / 1.49 M | 645 k / 1.29 M |
| fine unit Cf / dsm unit Cd (fF) | 0.1847 / 0.1193 | 0.1847 / 0.1193 | 0.214 / 0.1369 |
| main inverter fins a side / enable | 11 / 3 x 5 | 11 / 3 x 5 | 13 / 3 x 6 |
| keepers, enable inverter (nfin) | 2, 2 | 2, 2 | 2, 2 |
| devices a stage (merged) | 98 (50) | 98 (50) | 106 (50) |

The previous cell: band units 0.191 to 6.9206 fF on one switch each (nfin 1 to 10), fine
0.129 fF, dsm 0.0851 fF, main 6 fins, enable 2 x 4, keepers 1, 66 devices (42 merged).
Every cell's divider gives R_th S' = 2.2 ns at ss and 2x (tau at most 2.3 ns as before);
R_th 527 k / 497 k / 430 k.  Fine and dsm units keep their construction (nfin 1, 1 MOhm
pull-up, no node capacitor): the fine step 0.54 LSB by the model, the dsm half of it.
Separate instances: every cell is its own capacitor, switch, wire load, divider and (on the
small cells) node capacitor in the netlist; no cell is merged into an N-times instance.

Cut A failed (the small cells' one-fin switches could not hold their large node capacitance
at vss within an edge; docs/failures/dco-band-cells-unequal-fins.md).  Cut B made every step
equal but reached only 4.19 GHz at ss and 2x.  Cut C raised the drive and the LSB.

RESULTS_TABLE

## What is still open

- Not run: the model, loop and power benches with these cells; jitter and gains of the
  loop with the larger fine and dsm units (the dsm step's phase, and the loop's deterministic
  jitter with it, grows with the fine unit); mismatch at the band carries (the bench's 30
  seeds are at one code).
- The divider current grows with the cell count: 13 band cells a node, on: vdd / Rb each.
