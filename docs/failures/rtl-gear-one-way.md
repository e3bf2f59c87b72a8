# Gear shift: back to acquisition whenever the lock flag fell

**What failed.**  In the transistor loop at tt with a start from a stored lock point (run of
2026-12-19 06:01, docs/failures/loop-gear-exit-lock-lost.md) the lock flag fell right after
the gear shift, the logic went back to four times KP and KI, and its acquisition limit cycle
kept it from locking again before the run's last 32 cycles.

**Cause.**  rtl/asrota_ctrl.sv chose the gains from the lock flag itself: four times KP and KI
whenever `locked` was 0.

**Fix.**  A one-way gear (the cited dissertation, Section 4.1.5.1): lock_detect's `trk` rises
with the first lock and only a new start (LOAD) clears it; the acquisition gains are their own
register (GAINACQ).  The twin test and the directed test (`gear_one_way`: after a loss of lock
the filter keeps the tracking kick) cover it.  The transistor loop has not been rerun with it
here.
