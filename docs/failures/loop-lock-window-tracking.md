# Transistor loop: the lock flag late or lost with a window of 3 transitions in 8 cycles

Seen (loop bench, design runs of 2026-12-19 13:26 to 14:40 at tt, ss and ff, schematic,
noiseless; the logic with the one-way gear and the gains scheduled by band, acquisition
KP 48 / KI 96, tracking KP 18 / KI 36, lock window 8 cycles with 3 transitions, starts a few
units off lock with the start's own phase error of 114 / 273 / -4 ps): no corner locked.  At
tt the error came within +-20 ps after about 230 ns but the flag rose only at 342 ns; at ss
the acquisition gains at band 15 (F = 54) pulled the word in too slowly to catch the 273 ps
start error within the run; at ff the flag never held.

Cause: with the one-way gear the tracking gains act from the first lock on, and their
noiseless limit cycle has a period of 6 to 8 reference cycles: 2 transitions in 8 cycles,
under the window's 3, so the flag falls after the gear change and does not rise again (the
model showed the same, docs/loop.md "Gains").  The start's phase error, set only by the ring's
start and the divider's delay, grows to 270 ps at ss.

Fix (attempt 2 for lock_corners, the runs of 2026-12-19 from 14:31): acquisition gains of
four units a kick (KP 96 / KI 128), a lock window of 8 cycles with 2 transitions, and a start
error aimed at -30 ps at every corner by a shift of the reference that the model computes
from the measured blocks (benches/loop.py run_with_model).  In the model these held lock
through the last 32 cycles at all three corners.
