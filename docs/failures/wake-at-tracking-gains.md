# Wake from standby: the tracking gains alone could not claim lock within the watch

Seen (the phase-domain model with the logic's twin, 2026-12-22 22:00 to 22:20 UTC, on
efe7107, block parameters of tests/cases/blocks_*.json, schematic blocks; model.figures
wake_run: a preset start at the lock code locked at the tracking gains, CTRL.standby written 1,
64 cycles in standby, written 0; every noise source on, seed 1): the wake fell back to a band
search at every corner (wake_fallback 1, 8 trials at tt); the model bench at tt gave
wake_lock_ns 896 (the fallback's search and lock) against the target of 50 ns plus the claim
windows (178 ns).  The logic bench's wake case (the RTL around the model, 22:03 UTC) fell back
the same way (first error 97.8 ps, still 15 ps when the watch ended), and the bring-up code's
wakes at ss against the twin fell back in 4 seeds of 8.

Cause: the wake restarts the ring and releases the divider as a preset start does, so the
first feedback edge lands a fixed time after the release, set by the ring's restart phase
against the reference and the divider's delay, not by the phase the loop held before the
standby: the first error was +52.7 / +99.8 / +23.5 ps at tt / ss / ff.  At the tracking gains
(KP 3, KI 4: about 1 ps a cycle of pull-in) that takes tens of cycles with one decision
throughout and overshoots; the watch (WAKE_CLAIMS = 4 claim windows of 16 cycles) ended before
two good claim windows came.  With the watch made 64 claim windows long (a twin patched in a
scratch run, not kept) the wake did lock, but in 848 / 1808 / 464 ns, slower than a cold
start's lock.

Fix (rtl/lock_detect.sv regear, rtl/sequencer.sv wake, rtl/asrota_ctrl.sv, rtl/regs.sv
SCHED.wake_trk, model/logic_twin.py): at the wake's edge the gear goes back to its first
stage (gstage 1, trk kept: max(GAIN, GAINACQ >> 1), the gains of a first lock) and steps down
a lock window at a time to the tracking gains, as after a first lock; the stored codes,
integrator and band are kept.  In the model (scratch runs, stages 1 to 5 tried, seeds 1 and
2): stage 1 claimed lock 144 ns after the wake at all three corners (the earliest the claim
windows allow: 4 edges of the restart and two claim windows), stage 2 144 / 208 / 144 ns,
stage 3 208 / 272 / 144 ns, stage 5 400 to 1680 ns.  SCHED.wake_trk = 1 keeps the stored gear
(the tracking gains at once) for a host that wants it.
