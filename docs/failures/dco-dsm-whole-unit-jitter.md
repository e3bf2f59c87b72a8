# DCO: a whole fine unit of dither spent most of the deterministic jitter at ss

What was seen: the transistor loop's peak-to-peak deterministic jitter of the locked 4 GHz
output (noiseless runs of the sign-off run on 0168605, 2026-12-20, schematic) was 4.57 / 7.05 /
2.13 ps at tt / ss / ff against the specification's 8 ps: at ss a margin of 0.95 ps, which the
doubled wire loads of the layout step would spend first.

Cause: the dithered unit `dsm` was a whole fine unit, 0.276 ps of period at ss.  The loop
accumulates a period step over the 16 DCO cycles of a reference cycle, so every dithered cycle
moved the output's phase by 16 x 0.276 = 4.4 ps; the first-order modulator's phase error is
bounded by one such step, and the bang-bang limit cycle adds to it.  The model with the block
parameters of tests/cases and the loop's tracking gains (KP 5, KI 4), noiseless, gave a
peak-to-peak error over 16-cycle windows (worst of 60 windows) of 5.08 / 7.61 / 4.20 ps at tt /
ss / ff with the whole unit (benches/dsm_jitter_estimate.py with the landed twin of 7aa5a2c,
2026-12-20).

Fix: the dsm unit is half a fine unit (0.0851 fF, circuits/dco_stage.sp) and the modulator
works on the word in half units, thermometer L >> 1 and dsm L & 1 (rtl/dsm.sv, the twin's dsm).
The same model estimate with a half unit (`--share 0.5`): 2.91 / 4.26 / 2.76 ps (tt / ss / ff).  A quarter was
not taken: with one bit, the levels a quarter unit and the thermometer make are not evenly
spaced, so it cannot dither the word with a quarter unit's step.  The transistor loop with the
half unit has not been run here; its figure is the next sign-off run's.
