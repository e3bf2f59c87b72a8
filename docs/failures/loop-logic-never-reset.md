# Loop bench: the co-simulated logic was never reset

Seen (a design-time replay of the loop bench's deck, 2026-12-19 evening, tt; the logic alone
under the same d_cosim and bridges, driven by sources): the ratio code fc stayed at 0x00 and
the band preset at 0 from the start, though the register map's reset values are 0x05 and 64.

Cause: every flop of the logic is `always_ff @(negedge clk_ref or negedge rst_n)`.  In the
loop deck rst_n was low from t = 0 (no falling edge) and rose at 2.5 ns, before the first
falling reference edge (3.0 ns), so no event ever ran the reset branch and the Verilator model
kept its zero start values: RATIO 0x00 (ratio 4), BAND preset 0, SCHED.B0 0 (the gain
scheduling factor F = band instead of band + 39), SEARCH 0.  Registers the bench writes hid it;
the others were wrong in every transistor loop run so far, the gain schedule among them: the
loop's kick and integral step were F / (F + 39) of the model's, 0.55 at tt, 0.28 at ss and
0.71 at ff, which alone explains much of the settling disagreement with the model
(docs/failures/loop-model-agreement.md).  The cosim smoke deck holds rst_n low to 11 ns, over
falling clock edges, so it never showed this.

Fix (benches/loop.py): PRE = 2 reference cycles run before the logic's cycle 0 with rst_n
low, so the reset is taken at two falling edges; rst_n rises at 10.5 ns.  A test holds the
deck's rst_n rise after at least one falling reference edge (tests/test_loop_measure.py).
