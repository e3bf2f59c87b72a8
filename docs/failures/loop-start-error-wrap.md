# Loop bench at ss: the start error came out one DCO period off the aim

Seen (loop bench run at ss_0p665_100c, 2026-12-19 20:51 to 22:18, commit 2d37dfd, schematic,
noiseless): the start error at the first comparison after the loop closed was +284 ps, where
the model had aimed it at +30 ps (tt, the same run: +28.0 ps).  Acquisition pulled it in by
cycle 19 after the close with an overshoot to -46 ps; the lock flag rose at cycle 50, two
cycles into the 32-cycle hold window, so locked = 0 although the error stayed within +-6 ps
from cycle 37 on.  The 20 ps step at cycle 41 fell inside that recovery, so the settling
comparison had no settled level before the step (settle_error_pct 184223 %).

Cause: after the preset start's divider restart the first feedback edge comes eight DCO edges
after the release plus div16's delay d, so the start error can only lie in (d - T_dco, d]; at
ss d = 247 ps and T_dco = 250 ps, so the range is (-3, 247] ps and the aim of +30 ps lies 33 ps
from its lower end.  The transistors' release (the logic output's bridge and RC, div16's
reset taken on q0) came that much later than the model's against the ring's edges, the
release caught one DCO edge later, and the error wrapped to 30 + 250 ps.

Fix: the aim keeps 60 ps above the lower end of the reachable range as the model finds it
over 24 ring phases (benches/loop.py aim_start, START_MARGIN): +30 ps at tt and ff, +71 ps at
ss.  The middle of the range (d - T_dco / 2) was tried in the model first and dropped: at ss
it is a start of about 120 ps, whose pull-in moved the first lock to cycle 48, past the step.
Two 12-cycle transistor runs at ss (2026-12-20 01:42, 2.5 ps step) showed the transistors'
lower end 29 to 64 ps above the model's: a shift aimed at +30 ps gave 284.3 ps (wrapped, as
on 2d37dfd), one aimed at +66 ps gave 70.0 ps.  The loop runs of 2026-12-20 on 14d2d6e started
at +52.7 / +103.6 / +49.0 ps and locked at every corner.  The release's delay to the divider
is not modelled; the model's run now starts from the transistors' measured start instead.
