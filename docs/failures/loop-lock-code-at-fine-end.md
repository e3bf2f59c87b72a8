# Loop bench at ss: the lock code at the top of the fine range

Seen (loop bench at ss_0p665_100c, wires 1, the band-cell DCO, `signoff sim
signoff/asrota.toml loop --corner ss_0p665_100c`, 2026-12-20 21:05 to 22:18 UTC, schematic,
noiseless, 82.6 CPU min): the bench's own lock code was band 16, fine 32 (4.0192 GHz, 1.2 ps
short of the 250 ps target at the top of the fine range); the loop, preset there, could not
slow the ring further: locked 0, no lock flag in the transistors or in the model of the same
start, first clk_fab periods 2.986 DCO periods, jitter window with a missing edge.  The DCO
bench at the same corner and load found band 18, fine 13 for 4 GHz (docs/dco.md).

Cause: find_codes (benches/asrota_bench/blocks.py) picks the band by an additive model of the
band lines' steps measured around its band estimate.  The band-cell DCO's band lines 4 to 6
are sub-binary (a carry of 0.2 to 0.6 step into each), so near a carry the model is off by a
band or two; the fine search then took the nearest code within that band, which was the end
of the fine range.  With the previous cell the model's error had stayed within the fine range.

Fix: a lock code within FINE_ROOM = 4 codes of an end of the fine range moves the search one
band towards the middle (a high fine code means the band is too fast: one band slower), with
the fine code estimated there by the plain band step and found by the same verifying runs, up
to MAX_BAND_MOVES = 2 moves; still at an end after that, the bench fails.  Tests on the
stand-in ring: a move off the top and off the bottom, and the failing case
(tests/test_blocks.py).  The model and loop benches share find_codes.

Not done: the deeper fix would give find_codes the measured-band search that the divider and
power benches already use (lock_code_search, which probes bands and so sees the carries), and
take the model's steps around the band it finds; that changes the model and loop benches'
runs and cost, and was left for a later step.  The band move keeps the additive model and
corrects its result where it leaves no room.
