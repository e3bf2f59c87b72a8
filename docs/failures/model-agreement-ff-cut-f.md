# model_agreement at ff: 28.5 % once the loop's preset is right

What was seen: the CI run of `.ci/run` on a clean clone of b4bb965 (2026-12-23, from 13:55 UTC;
schematic, noiseless transistor loop; the DCO's cut F): SIGNOFF FAIL on one item, the row
model_agreement at ff_0p735_0c, 28.478 % against at most 20.  The loop locked at every corner
(lock flag for good at 357.1 / 405.1 / 261.0 ns; preset_error_units
+0.047 / +0.023 / -0.008 at tt / ss / ff), and model_agreement was 19.07 % at tt and 2.14 % at
ss.  At ff the transistors took up 90 % of the 20 ps step in 77.37 ns and the model 99.40 ns
(placed at the transistors' lock word, 15.1873 units, +0.0066 from the block runs' anchor) or
99.91 ns (on the block runs' anchor alone); limit cycles of 4 (transistors) and 6 (model)
cycles.  With cut E in the CI run on ebc9da7 the row was 9.67 % at ff, and 6.38 % on 6e062ba.

Read in the run's traces (loop/loop_trace.csv and loop/model_trace.csv of the ff loop bench):
from the same first error, 18.9 ps, the transistors' error fell by 0.84 ps a reference cycle
over the first 15 cycles (18.91 to 6.35 ps) and the model's by 0.48 (18.91 to 11.76), with the
same decisions (up at every cycle) and about the same applied codes (the transistors' applied
level 15.0 with 14.5 in 6 of the 15 cycles; the model's word 14.98 falling to 14.76).  So over
the descent the transistor DCO ran about 0.36 ps a reference cycle, 0.022 ps a DCO period,
about 0.2 fine unit, faster than the model's DCO at the same codes, while both agree on where
4.000 GHz lies once settled (the placed word moved the model by 0.007 unit).

Cause (not traced): either the DCO's period at a code is not yet settled in the first 100 ns
of the loop run (the off nodes started at -30 mV plus k times their ring node's parked level;
the fine units toggled after their own starts), or the fine and dsm steps that the loop sees
while it dithers differ from the block runs' sandwich steps (each measured 2 periods after a
change).  With cut E the preset was half a unit off and the model was placed at the word the
transistors settled on, which put a frequency offset of the transistors' own into the model;
with the preset now right that placement moves the model by almost nothing and the model's own
dynamics show.  This is the same disagreement the model shows on the block runs alone at every
corner (20.7 / 41.6 / 16.6 % on 6e062ba).

Fix: not made in this stage (found by its CI run, at its end).  Next (the model's prediction
from block runs alone): a block run of the DCO over the loop's first 100 to 200 ns at the lock
code with the fine code stepping as the loop steps it (the period against time and against
the code), and the model's DCO from it; then the loop's logic interface's delay measured at
each corner.  No bound was eased.
