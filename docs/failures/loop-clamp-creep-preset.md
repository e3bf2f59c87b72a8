# Transistor loop: with the switch-node clamps the loop at ss did not lock within 140 cycles

What was seen: the CI run of `.ci/run` on a clean clone of ebc9da7 (2026-12-23, from 09:12 UTC;
schematic, noiseless): the loop bench at ss_0p665_100c ran its 140 reference cycles without the
lock flag holding (locked 0, jitter_pp_ps, lock_ns and settle_error_pct failed, hold_error_pp_ps
59.8 ps), so the rows lock_corners, det_jitter and model_agreement were missed there.  Its fine
preset, the word of 4.000 GHz from the block runs' verifying periods, was 21.25 units; the word
the transistor loop settled on 21.69 units: preset_error_units -0.437, against 0.06 to 0.07
units in every CI run before the clamps.  The model, placed at the settled word, found no limit
cycle ("fewer than two decision changes in the settled span").  At tt the loop did not lock
either (preset_error_units -0.496); at ff it locked at 362 ns with preset_error_units -0.305
(det_jitter 1.10 ps, settle_error_pct 9.67).  The model bench at every corner (lock, bandwidth, jitter, wake) met every
row in the same run.

Cause (analysis, not yet shown by a run of its own): an off switch node is held only by its
clamp's and switch's leakage, so after the ring starts its level keeps creeping towards its
equilibrium for microseconds (the design runs: the lowest point of band6's node -0.08 to
-0.01 V 18 to 26 ns after its switch opened; the start-settling run at ss, `sizing/size_dco.py
startsettle`, the period falling 0.0017 ps a ns from 10 to 23 ns after the start on cut D).
The block runs measure the lock code's period 6 to 10 ns after the start; the loop runs for
hundreds of ns, over which the period keeps falling, so the preset lands below the word the
loop needs (0.44 unit, about 0.14 ps a DCO period at ss) and the word it needs moves under it.
At the tracking gains the integral path follows that slowly, the error stays one-sided, and
the lock claim's windows (LOCKCLAIM, two good windows of 4 cycles with a transition) never
fill.  The dividers held the same nodes through 400 k with a 2.2 ns time constant and the
preset error was 0.06 units.

Fix: not made in the stage that found it (the CI run that found it ended the stage's time).
Next: give the off nodes a restoring path fast enough that the level settles within the block
runs' hold (a clamp biased to conduct tens of nA at the node's lowest point, or a high-value
pull to the equilibrium level that adds no area, sized against the 2.2 ns the dividers gave),
and measure the creep over the loop's span (a 500 ns start-settling run at every corner)
before the block tables and the loop are run again.
