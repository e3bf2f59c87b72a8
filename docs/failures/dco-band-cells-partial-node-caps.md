# DCO band cells: part of the node capacitors with equal switches left carries of -1.4 steps

Design runs for the DCO's power (the ring's drive follows band 0's off capacitance, which the
small band cells' node capacitors Cx raise), not signed off; the cell of circuits/dco_stage.sp
before it is the clamped cut D (every cell S' = 4.065 fF, rvt nfin 3 on every cell).

## What was tried

Candidate A (2026-12-23): the small cells' node capacitors cut to a fifth of cut D's (0.5579,
0.4796, 0.3688, 0.2121 fF on band0..band3), every switch still rvt nfin 3, the weights set by
the first-order model (band_steps, carry_steps) for a lowest carry of 0.9 step into bits 1 to
3 and 0.5 into bits 4 to 6 over the three corners at 1x and 2x with an LSB of 0.20 fF:
band0..band3 0.5331, 0.7772, 1.2056, 1.9554 fF, the large cells 3.2901 fF (14.95 LSB); fine
and dsm units as cut D's.  Band 0's first-order node load fell from 6.495 to 4.519 fF (tt 1x),
and with it the drive: main inverters nfin 9 (13 before), keepers slvt nfin 1 (2 before),
enable devices unchanged.  Schematic, nominal devices, the DCO bench's deck,
`python3 sizing/size_dco.py [--wires 2] supply CORNER BAND FINE STAGE TAG` with the variant
as the stage file, on 826d6cc:

| run | candidate A | cut D (826d6cc) |
|---|---|---|
| ss 2x, band 0 fine 0 | 4.7379 GHz, 306.3 uW | 4.4604 GHz, 365.6 uW |
| tt 1x, band 48 fine 16 | 4.1620 GHz, 408.7 uW | 4.1927 GHz, 513.7 uW |
| ff 1x, band 127 fine 32 | 3.2983 GHz | - |

The range held and the deck's power fell by 105 uW at tt, but the carries did not hold
(`python3 sizing/size_dco.py [--wires 2] carries CORNER _A9k1` with candidate A in
circuits/dco_stage.sp, 2026-12-23 07:10 to 07:17 UTC; in plain band steps, bits 1 to 6):

| run | carries into bits 1..6 | fine span at band 17 / 65 |
|---|---|---|
| ss 1x | 0.875 0.756 0.317 -1.387 -0.826 -0.241 | 2.363 / 2.310 |
| ff 1x | 0.891 0.820 0.498 -1.036 -0.588 -0.020 | 2.426 / 2.328 |
| tt 2x | 0.910 0.866 0.669 -0.664 -0.194 0.323 | 1.949 / 1.981 |
| ff 2x | 0.893 0.896 0.762 -0.476 -0.093 0.419 | 1.972 / 1.906 |

The model gave 0.5 to 1.15 for bits 4 to 6 at every one of these.  A carry of -1.39 steps
(band 16 faster than band 15) still overlaps by 41 % of the fine span, but the band code is
then no longer monotonic, which the band search and the cell's port description rely on.

## Cause

The first-order model counts an on cell's capacitor whole.  An on cell's switch must hold its
node at vss within an edge against the capacitor's current, a time constant of R_on S'
(docs/failures/dco-band-cells-unequal-fins.md); with equal fins and S' of 1.42 fF on band0
and 3.62 fF on the large cells the large cells' time constant was 2.5 times the small ones',
so the large cells gave less of their step than the small ones: from the measured periods, the
step of bit k over bit 0's came to 1.88, 3.65, 6.87, 11.8 at ss 1x against 1.90, 3.82, 7.66,
14.95 by the model.  Cut D had every S' and every fin count equal, so every cell lost the same
share and the carries held.

## What followed

The cell of circuits/dco_stage.sp: the same R_on S' on every cell with less Cx, S' in
proportion to each cell's switch fins (nfin 1, 1, 2, 2 on band0..band3, 3 on the large cells;
`python3 sizing/size_dco.py partbank 0.20 1,1,2,2,3 0.9,0.9,0.9,0.5`), its header.
