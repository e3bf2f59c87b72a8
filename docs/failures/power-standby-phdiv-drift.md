# Power bench: standby power not measured, the phase divider's current rising after the park

What was seen: the power bench at tt on the DCO's cut F (`signoff sim signoff/asrota.toml power
--corner tt_0p70_25c --out build/runs/powerF_tt`, 2026-12-23 13:24 to 13:41 UTC, schematic)
printed standby_uw and every block's BLOCK_standby_uw as failed: "not settled: phdiv's power
over the halves of the window differs by 72.19 % of the blocks' sum".  The running figures
stood (total 0.5874 mW, analog 0.4691 mW, logic 0.1183 mW).  The supply currents of that
run's deck over 2 ns windows after the park (read from its power_wave.txt, tt, vdd 0.70 V):

| window (ns) | dco_core uW | div16 uW | phdiv uW | bbpd uW |
|---|---|---|---|---|
| 53 to 55 | 0.233 | 0.025 | 0.266 | 0.328 |
| 57 to 59 | 0.227 | 0.024 | 0.296 | 0.328 |
| 61 to 63 | 0.226 | 0.023 | 0.541 | 0.328 |
| 65 to 67 | 0.226 | 0.023 | 2.044 | 0.328 |

Every block is still but the phase divider, whose current grows about twice every 2 ns from
about 8 ns after the park: a node that it holds with nothing driving it leaks towards a
gate's switching threshold and that gate begins to conduct through both its devices.  The CI
run on ebc9da7 (cut E, the lock code band 52 fine 23 at tt) measured 1.48 uW in all with the
same window; cut F parks the ring at band 51 fine 22, with the ring's phases, and so the phase
divider's state at the park, different.  Which node it is was not traced (the power deck
saves the supplies' currents, not the divider's nodes).

Cause (analysis): the phase divider's dynamic nodes (div23's FA node has no keeper; the TSPC
and latch nodes of phdiv are held by their clock alone) are held only while their clocks run;
in standby the ring is parked and the divider held, so such a node is left floating and
drifts by its leakage.  The same class of node is listed open in the phase divider's work
(its leakage worst case, ff at 100 C, is not run).

Fix: not made here.  Next: trace the node (save phdiv's internal nodes over the standby
window), then give it a keeper or a defined held state; until then the datasheet states the
standby power as not measured on this design, and the running power rows are unaffected.
