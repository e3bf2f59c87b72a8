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

Cause (analysis, then shown by cell runs): an off switch node was held only by its clamp's and
switch's leakage, so after the ring starts its level keeps creeping towards its equilibrium
for microseconds (the design runs: the lowest point of band6's node -0.08 to -0.01 V 18 to
26 ns after its switch opened; the start-settling run at ss, `sizing/size_dco.py
startsettle`, the period falling 0.0017 ps a ns from 10 to 23 ns after the start on cut D).
The block runs measure the lock code's period 6 to 10 ns after the start; the loop runs for
hundreds of ns, over which the period keeps falling, so the preset lands below the word the
loop needs and the word it needs moves under it.  At the tracking gains the integral path
follows that slowly, the error stays one-sided, and the lock claim's windows (LOCKCLAIM, two
good windows of 4 cycles with a transition) never fill.  The dividers held the same nodes
through 400 k with a 2.2 ns time constant and the preset error was 0.06 units.

The cell runs (`python3 sizing/size_dco.py nodelevel CORNER CELL VARIANT`, 2026-12-23: one
cell alone, its capacitor driven by a ring-like square wave of 250 ps, 1 us, nominal devices)
show the size of it.  A large band cell of cut E (rvt switch of 3 fins, slvt clamp from vdd
with its gate at vss), started with its lowest point at vss: the clamp leaks 80 times the
switch (1373 against 16.6 pA a fin, sizing/tables/devices.csv), so the lowest point rises,
+46 / +71 / +35 mV 1 us after the start at tt / ss / ff and still rising at tt, and the cell's
effective capacitance C (1 - swing / vdd) falls by 1.0 / 1.8 / 0.7 aF from 10 ns to 500 ns.
At the tt lock code (band 53: band1, band3 and band6's four cells off on every ring node) and
about 25 of the 32 fine units off, that is some 40 large-cell equivalents over the eight ring
nodes, about 40 aF, against a fine unit's step of about 75 aF on one node: half a unit, the
-0.496 the loop bench found at tt.

Fix (cut F, circuits/dco_stage.sp): no clamps; every switch slvt.  The slvt switch with its
gate at vss leaks its node down while it lies above vss and conducts it back up where it falls
below, so the lowest point settles where the two balance: -29 / -34 / -28 mV on a large cell
and -28 / -32 / -28 mV on a fine unit at tt / ss / ff, within 50 to 200 ns (the same cell
runs).  The benches start every off node at that level (asrota_bench.blocks.SWITCH_NODE_LOW_V,
-30 mV, plus k times its ring node's parked level); started there, a large cell's effective
capacitance moves +0.02 / +0.04 / 0.00 aF from 10 to 500 ns, about a fiftieth of cut E's
drift.  The 32 clamps of each stage are gone with it (128 devices of the loop's deck).

The loop bench with cut F (design runs, `signoff sim signoff/asrota.toml loop --corner C --out
build/runs/loopF_<corner>`, 2026-12-23 12:31 to 13:55 UTC, schematic, niced beside the DCO
benches and the block tables' runs): locked at tt and ss, preset_error_units +0.047 and +0.023
(-0.496 and -0.437 with cut E), lock flag for good at 357.1 / 405.1 ns, 119 / 131 cycles,
det_jitter 2.228 / 3.669 ps, model_agreement 19.07 / 2.14 % (settle_model_block_ns, the model
on the block runs' anchor alone: 125.96 / 134.90 ns against the transistors' 120.87 / 152.30
ns), 33 CPU s a reference cycle (about 45 with the clamps).  ff not run before the CI run.
