# DCO bench: 35 core-minutes a corner

What was seen: the DCO bench took 8.8 min at tt with four runs side by side (2026-12-18), and
59 to 60 min a corner in the whole sign-off run of 2026-12-19 beside the other benches.

Cause: it measured what no row reads.  All 128 bands at fine 0, 16 and 32 (384 codes in four
runs), although at any corner only about 30 to 60 bands lie between 3.3 and 4.8 GHz; two
17-code fine runs; and 30 mismatch runs at 200 steps a cycle (1178 time points and 26 s of
one core each at tt, about 13 core-min together).

Fix: the band table takes only the bands that the calibration puts between 3.3 and 4.8 GHz
and one more at each end (40 bands at tt, 27 at ss, 58 at ff), each at its two end fine
codes (the range and the overlap need no more); the lock band's unit steps are one run of
nine codes; the mismatch runs use 100 steps a cycle (seeds 1 to 3 at tt: 2.109, 1.381, 2.046
ps against 2.107, 1.372, 2.036 at 200, at 12 s instead of 26 s a run; skipping two periods
after en instead of three read 0.03 ps more, so three were kept).  Each run's cost (ngspice
rusage) goes to dco_cost.csv and a note.  Cost of the candidate runs of 2026-12-19 in
docs/dco.md.
