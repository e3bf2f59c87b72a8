# phdiv: fc crossed into the divider's clock through one dynamic register stage

What was wrong: syncdiv took fc[5:0] into six one-stage TSPC registers on tq, whose dynamic
stage-3 nodes drove the step-select pass gates (st1, st1b: sixteen pass-gate gates each in the
rotator), the rotate-enable gate and the compare directly.  fc comes from the logic clocked
by the reference, asynchronous to tq: a bit changing at a tq edge could leave a register's
node at a middle level, which the gates downstream would read for a whole output period, and
bits changing near one edge could be taken partly old and partly new (a torn word) for one
output period.  A dynamic node under sixteen pass-gate gates, whose channels switch every mux
cycle, is also kicked by their gate capacitance.  Found by review of the circuit; no run
showed it (the bench's code edges were placed far from the register clock).

First repair, not adopted (a candidate of 2026-12-19): two static flip-flops a bit on tq,
twelve in all (240 devices); the six bits were still synchronized one by one, so a word
changing inside a flip-flop's aperture could still be torn.

Fix (circuits/syncdiv.sp, the specification's interface for fc as one synchronised load): the
logic sets fc, toggles fc_req one reference cycle later and holds both for 32 ns.  Only
fc_req is synchronized: S1 takes it at tq's rising edge, S2 takes S1 at tq's falling edge
(half an output period, at least 375 ps, to settle) and S3, the request last taken, takes S2
at the same edge; en = S2 xor S3 opens six static latches (ld = tq and en) for the high
phase of the next output period, which take all six bits at once at its start, the
divider's safe state, while fc is steady.  Every output that drives a gate or a pass gate is a
static gate output.  Three flip-flops of 20 devices, the en and ld gates and six 8-device
latches: syncdiv has 241 devices (160 before, 296 in the candidate).  Latency from the toggle
to the load: one to two output periods, 12 ns at ratio 24 against the logic's 32 ns hold; the
divider bench measures it (docs/phdiv.md, bench figures) and counts the changes whose output
periods are anything but the old or the new ratio (torn_changes).
