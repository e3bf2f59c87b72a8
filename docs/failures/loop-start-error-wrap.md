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

Fix (next): aim the start error at the middle of the reachable range at each corner
(d - T_dco / 2), or at a fixed distance from its ends, and model the release's delay to the
divider; not run yet.
