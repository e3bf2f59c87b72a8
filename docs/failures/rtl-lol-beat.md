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

**Fix (first).**  Loss on two poor windows in a row (fewer than M/2 changes each); one poor
window between others holds the lock (rtl/lock_detect.sv).  The unlock case then stepped the
period by 3 % (about 1.4 times what the fine range can take up at tt), whose beat has runs of
about 16 cycles: lol rose.  A step over about 3 % of the period still beat fast enough to look
like lock to any transition count, and a band far off frequency could be taken for lock.

**Fix.**  A frequency check beside the count, from the feedback clock `fb`: a Gray counter on
fb synchronised into the reference's domain by two flops gives the feedback edges of each
reference cycle, and a slip count D adds (edges - 1) a cycle; |D| = 2 is a slip, which a
locked loop (its feedback edge half a cycle from the sampling edge) never makes.  A slip while
locked drops `locked` and sets lol at once; before lock it keeps `locked` from being claimed,
and where the transition count alone would have called the window good it sets lol (a beat
taken for lock).  The logic bench's unlock cases (3, 8 and 20 %, up and down, after lock, and
a preset start at band 0, some 20 % fast) all raise lol: 53, 21 and 10 cycles after the step,
38 cycles after enable in the wrong band, lock never claimed there (logic bench run of
2026-12-20, model and logic).
