# DCO sizing runs at three corners: one folder, and windows sized for tt

What was seen: `sizing/size_dco.py majors 0 CORNER` started for tt, ss and ff side by side
(2026-12-19) printed the same figures three times (all ff's), and a second start of ss with
its own folder stopped with "7 rising edges of 8 phases in the window; need 9".

Cause: the runs go through the DCO bench's code_run, which names the run folder by run
(size_major0) under $SIGNOFF_DIR or build/benches, not by corner, so the three decks were
written into one folder; and majors sizes each code's hold from a tt estimate of the period
(128 ps + 2.7 ps a band), too short for ss, where the periods are about 1.45 times longer.

Fix: runs at more than one corner get a folder each through SIGNOFF_DIR (said in the
script's docstring); the new subbinary run scales its estimate by the corner (1.0, 1.45,
0.75 for tt, ss, ff) and names its folder by corner.  majors itself is kept as it was
(superseded).
