# Loss of lock: a frequency step held the lock flag

**What failed.**  The logic bench's unlock case (benches/logic.py, design run of 2026-12-19
13:20, model and logic) locked at the typical table, then the DCO's period stepped by 8 %;
unlock_flag was 0: lol never rose and `locked` stayed 1.

**Cause.**  Beyond the loop's reach the detector beats: runs of equal decisions of six or
seven cycles, two or three changes in a window of 16.  Lock detection cleared the lock only
on a window with fewer than M/2 = 2 changes, and between M/2 and M it holds (hysteresis).

**Tried.**  Loss on two windows in a row with fewer than M changes: the unlock case passed,
but in the model's loop at the slow corner the locked limit cycle (runs of 3 to 6, two to four
changes a window) then lost lock after the first lock in 2 of 24 starts (twin runs with the
model's ss parameters, 2026-12-19).  Not adopted.

**Fix.**  Loss on two poor windows in a row (fewer than M/2 changes each); one poor window
between others holds the lock (rtl/lock_detect.sv).  The unlock case steps the period by 3 %
(some 30 times what the fine range can take up at tt), whose beat has runs of about 16
cycles: lol rises.  Still open: a step over about 3 % of the period beats fast enough to look
like lock to any transition count; only ovf (the fine word pinned) reports it.
