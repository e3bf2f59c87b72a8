# The wire-load scale

On ASAP7 nothing analog is drawn: wire loads stand in for the layout, and the specification's
layout step is a rerun of every corner with every wire load doubled, with a table of how each
row moves.  This page says where the wire-load scale lives, how the change to it was checked,
and what has run at twice the wire loads so far.

## The scale

Every stated wire load, in circuits/ and in every deck a bench or a design script writes, is
its multiple of `{wires*cwire*cscale}`: `{K*wires*cwire*cscale}`, K = 1 on a local net, 2 on
the ring's loop wires and wherever a net reaches two leaves, 3 for three leaves, 4 on the phase
bus, 8 on the clock outputs.  cwire (0.15 fF) and cscale are the corner's, from signoff's
header; `wires` is the run's scale, defined once in every deck by `spice.header_text()`
(benches/asrota_bench/spice.py) from the bench's `--wires N`.  signoff/asrota.toml passes
`--wires $wires` to every bench that writes decks (dco, divider, model, loop, power; the logic
bench runs no deck) from `[vars] wires = "1"`, and names the run `asrota-w$wires`:

| run | command | report |
|---|---|---|
| stated wire loads | `make signoff` (`signoff run -j 16 signoff/asrota.toml -D wires=1`), `.ci/run` | build/signoff/asrota-w1 |
| every wire load doubled | `make signoff-w2` (`signoff run -j 16 signoff/asrota.toml -D wires=2`) | build/signoff/asrota-w2 |
| one bench, doubled | `make dco-w2` (also divider-w2, model-w2, loop-w2, power-w2; `signoff sim ... -D wires=2 BENCH --corner CORNER`) | build/signoff/asrota-w2.sim.BENCH |

The signed-off bench scripts require `--wires` (a configuration that leaves it out fails on
the command line), and under signoff a deck built with no scale given stops the bench; a deck
that uses a wire load without `.param wires` stops ngspice ("Undefined parameter [wires]").
Design scripts outside signoff (sizing/, benches/blocks/) that give no scale run at the stated
loads.  Pin loads (`Cpin_*`, the logic's 0.5 fF pins, `Cdum_fbb`), stated output loads (`Cl_*`,
5 fF and 10 fF) and the cells' own capacitors (the band, fine and dsm units) carry no scale.
dco_stage's switch-node time constants and initial conditions (asrota_bench.blocks) read each
switch node's wire load from the cell at the run's scale.

Each circuit states, in a line `* Wire-loaded ports: ...` just before its `.subckt`, the ports
whose net it loads itself or through a cell it instantiates.  tests/test_wire_loads.py checks
(asrota_bench.wire_loads) that every wire load of circuits/ and of each deck of
tests/deck_catalog.py (19 decks, made by the benches' and design scripts' own deck functions)
has the one form, that every internal net of every subcircuit has a wire load and each header
states its loaded ports exactly, that at scale 1 every wire load is its former
`{K*cwire*cscale}` to the bit and at 2 exactly the wire loads double, and that ngspice reads
them so; known-bad copies (a bare `{cwire*cscale}`, a net without a wire load, a misstated
header) fail.

## Check of the change (2026-12-20, schematic decks, no simulation)

The 19 decks of tests/deck_catalog.py were written from the tree before the scale (acf634b)
and after it (a4e0f19), tt_0p70_25c.  Every capacitor of each deck and of the circuit files it
includes, 5996 in all (5664 wire loads, counted once per subcircuit definition), evaluates to
the same value to the bit before and after (asrota_bench.wire_loads.capacitor_values).
ngspice's own values (`show c : capacitance`, every flattened instance, 4924 in all) are the
same before and after at scale 1; at scale 2 the 4088 wire-load instances are exactly doubled
and the other 836 (pin, output, band, fine and dsm capacitors, size_phdiv's 10 fF load)
unchanged.

## Runs at twice the wire loads

Only the DCO bench at the typical corner has run at 2x so far:
`signoff sim signoff/asrota.toml -D wires=2 dco --corner tt_0p70_25c --out
build/signoff/wires_dco_w2_tt` on a4e0f19, 2026-12-20 15:03 to 15:09 (6.3 min wall, 10.6 CPU
minutes of its 34 ngspice runs from their rusage, benches/ci_cost.py; two runs side by side),
schematic, nominal devices but the 30 mismatch seeds.  1x: the sign-off run of `.ci/run` on
b3e6d39 (2026-12-20 12:23) for the four rows, the DCO bench run of docs/dco.md (2026-12-20
09:50) for the others.

| figure (tt_0p70_25c) | 1x | 2x | row |
|---|---|---|---|
| f_min_ghz | 3.249 (table end) | 3.780 | at most 3.6: missed at 2x |
| f_max_ghz | 4.868 (table end) | 4.055 | at least 4.4: missed at 2x |
| band_overlap_pct | 45.4 | -100.5 (gap after band 31) | at least 20: missed at 2x |
| phase_error_ps, 30 seeds | 3.05 | 3.06 | at most 4: met |
| bands measured | 31 to 70 | 22 to 62 | |
| fine span, band steps | 2.12 to 2.22 | 1.77 to 1.90 | |
| kfine_unit_mhz | -2.740 | -1.806 | |
| kdsm_mhz; dsm_unit_share | -1.379; 0.503 | -0.860; 0.476 | |
| kband_mhz | -40.15 | -32.34 | |
| lock band, lock fine | 48, 20 | 41, 13 | |

The ring slows (lock band 48 to 41) and its range still spans 3.33 to 4.94 GHz over bands 22
to 62, but the band table has five gaps, all at carries into the upper bits: 23 to 24 (-5.2 %
of a band's fine span, a carry into bit 3), 31 to 32 (-100.5 %, bit 5: a step of 4.5 band
LSBs), 39 to 40 (-6.4 %, bit 3), 47 to 48 (-35.8 %, bit 4: 2.2 LSBs) and 55 to 56 (-1.0 %,
bit 3).  The gap-free range holding 4.0 GHz is 3.780 to 4.055 GHz, between the gaps at 47 to
48 and 39 to 40.

Cause, to first order: a band unit switched off leaves its capacitor C in series with the
switch node's own capacitance C_node (its switch's drain, 0.06 fF a fin, and its wire load),
so a unit steps C^2 / (C + C_node).  Doubling the wire (C_node 0.21 to 0.75 fF at 1x, 0.36 to
0.90 fF at 2x) cuts band0's step by 27 % (0.091 to 0.066 fF) and band5's by 4 % (3.14 to 3.03
fF), so the sub-binary weights sized at 1x no longer sum down: the carry into bit 5 steps
(3.03 - 2.70) / 0.066 = 5.0 LSBs by this estimate (4.5 measured; 1.4 at 1x), into bit 4 3.1
and into bit 3 2.2 (2.2 and 1.5 to 2.7 measured), against a fine span that also fell, to 1.8
to 1.9 LSBs.  The design is not changed here.

Not yet run at 2x: the DCO bench at ss and ff, the divider, model, loop and power benches,
the whole `make signoff-w2`, and the table of how each row moves.
