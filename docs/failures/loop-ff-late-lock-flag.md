# Closed loop at ff: settled, but the lock flag came too late

What failed: the loop bench at ff_0p735_0c (run of 2026-12-18 23:53, schematic) printed
locked = 0.  Its trace shows the detector's time error within +-12 ps from 150 ns on, but the
lock flag rose only 246 ns after the enable write, after the last 32 reference cycles had
begun, so the lock-and-hold figure is 0 (lock_corners stays open).

Cause: until the flag rises the filter runs at four times KP and KI (the gear shift).  At ff
that loop's limit cycle is slow (the fine word swings between about 19 and 27 units) and runs
several reference cycles of one sign, so the lock detector's windows of W = 8 cycles often
see fewer than M = 3 transitions, and two good windows in a row come late.  The behavioural
loop showed the same spread of lock-flag times at four times KI (docs/loop_gains.md).

Fix: not made yet (attempt 1 of 3 recorded in signoff/pending).  Candidates: a lock window
that judges the acquisition gear by its own limit cycle (longer W at the same share of
transitions), leaving the gear on a settled error rather than on the flag, and a longer run.
