# Gear shift: the tracking gear started a fine unit off the lock word

Seen (the phase-domain model, 2026-12-19, block parameters of tests/cases/blocks_*.json,
schematic blocks; the loop bench's writes, start and step, noiseless): at tt the lock flag
rose at cycle 24 and the error then ran from +14 to +24 ps over 16 cycles of up = 1, and the
flag fell at cycle 40 (two windows without a transition); the same shape at ss and ff.  The
transistor loop at ss lost its flag the same way after the step (runs of 2026-12-19 14:31 to
15:33).

Cause: with the acquisition kick (about 4 units) the lock word lies between two kicks' reach,
so the acquisition limit cycle is asymmetric (up = 1 on 64 % of the cycles at tt) and the
integral sits off the mean word by kick (2p - 1), 0.9 unit at tt.  The one-way gear switched
at once to a kick eight times smaller, and the tracking integral step (10/256 unit a cycle)
took about 25 cycles to pull the frequency back, while the phase ran off by some 10 to 20 ps
with one decision throughout.

Tried first (model only): at the gear shift, move the integral to the mean word of the last
16 updates (integral + kick_acq (8 - n_up) / 8).  Worse: the 16 updates still held the
pull-in's run, the correction overshot, and the flag fell at two corners of three.  Not kept.

Fix (rtl/lock_detect.sv, rtl/asrota_ctrl.sv, model/logic_twin.py): after the first lock the
gains halve at every lock window's end (gstage 1 to 7, gains max(tracking, acquisition >>
gstage)), so 96 / 128 go to 48 / 64, 24 / 32 and then the tracking 12 / 16.  Each stage
halves the integral's offset and its own step pulls the rest in.  In the model over 18 starts
(three corners, -3 and +3 units, 0, 30 and 60 ps), with a lock window of 10 cycles, the flag
held in 17 (13 with a window of 8, and fewer without the stages).
