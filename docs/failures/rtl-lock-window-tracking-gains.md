# Lock detection: the tracking gains' limit cycle lost the lock flag in a window of 16

**What failed.**  With GAIN's reset at the tracking gains that the transistor loop bench signs
off (KP 5, KI 4, so that the loop bandwidth at the reset values lies under the specification's
25 MHz), the model's lock runs (model.figures.lock_runs: 24 starts a corner, band presets 0,
64 and 127, four reference phases, two seeds, every noise source on, the block parameters of
tests/cases/blocks_*.json; twin runs of 2026-12-20) at the reset lock window (W 16, M 4) lost
the lock flag after the first lock in 12 / 24 / 9 of 24 starts at tt / ss / ff (lol set; the
worst lock time 3.35 us / never / 3.64 us against the specification's 2 us).  The frequency
check saw no slip in any of them.

**Cause.**  At the tracking gains the integral moves 2/256 fine unit a cycle: the locked
phase error wanders within a few ps (5 ps at most in the runs looked at), with runs of equal
decisions of 20 to 30 cycles.  Two windows of 16 with fewer than M/2 = 2 changes each are a
loss of lock to the transition count, though the loop never left its phase.

**Tried.**  The loop bench's window (W 10, M 2): 12 / 12 / 0 of 24 lost (worst 3.67 / 3.57 /
0.74 us).  W 16, M 2: 0 / 3 / 0 lost (ss worst 2.54 us).

**Fix.**  LOCKWIN resets to W 32, M 4: no loss in any of the 72 starts, worst lock 1.068 /
1.224 / 0.888 us at tt / ss / ff (the same runs).  A longer window makes the transition
count slower to see a slow beat (a poor window now needs runs of 16 and more, a period error
under about 3 %); the frequency check on fb sees any slip instead, within about 1.5 / |e| + 2
cycles of a period error e (docs/logic.md).  The transistor loop bench writes its own window
(W 10, M 2) and is not changed by this.

**Second failure, W 32.**  With the DCO's half-unit dithered unit and the band nodes' dividers
(the merged tree of 2026-12-20: model bench at ss, `signoff sim ... model --corner
ss_0p665_100c`, 11:10 to 11:40), one of the bench's 24 starts (band preset 0, 64 or 127,
reference phase 1 ns, seed 1) lost the flag at cycle 527 by the transition count, and
lock_time came out 2.356 us against the specification's 2 us.  The locked error wandered
within 10 ps with runs of 16 to 30 equal decisions (two windows of 32 with one change each).
A wider check on those block parameters (model runs, band 64, four reference phases, seeds
1 to 20, the window written at the start): W 32, M 4 lost the flag in 10 of 80 starts at ss
(worst 3.76 us), W 48 and W 64 (M 4) in none at tt, ss and ff; worst lock 1.444 / 1.204 /
1.272 us at W 64 against 1.444 / 1.028 / 1.140 at W 48.

**Fix.**  LOCKWIN resets to W 64, M 4 (the wider margin, for the doubled wire loads to come):
a poor window now needs fewer than two changes in 64 cycles.  The model bench's lock_time on
those parameters: 1.444 / 0.964 / 1.272 us at tt / ss / ff; the logic bench 1.272 us with
every row met (2026-12-20).  A stopped ring is now seen after 64 empty edges.
