# DCO bench: the first period after a band change is not settled

What: the first per-bit calibration (sizing/size_dco.py calibrate, then majors) measured each
code 0.5 period after the change and left band steps of -0.4 to 1.7 LSB at the major
transitions when checked again.

Cause: after a band change the ring needs more than one period to settle: holding band 64 and
switching to band 63, the period containing the change was 270.5 ps, the next 280.7 ps, and
only then 283.35 ps (+-0.05 ps) for the rest of a 30-period run (tt).  A measurement window
that starts half a period after the change takes the second, unsettled period in.

Fix: the DCO bench and the sizing runs skip 1.1 expected periods after every code change and
measure over the following 1.25 periods (eight phases, so a window a little over one period
holds nine rising edges); each code is held 2.35 periods.
