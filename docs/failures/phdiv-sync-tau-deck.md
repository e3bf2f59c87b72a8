# phdiv: the first synchronizer-resolution decks found no operating point, then ran too long

What was seen (2026-12-21, benches/blocks/sync_tau.py while it was written): the first deck
(16 copies of S1, S2 and S3, reltol 1e-6, abstol 1e-15 A, vntol 1e-9 V, 0.25 ps step limit)
stopped with "Transient op failed, timestep too small" in its operating point; with uic (from
0, the flip-flops held cleared for 100 ps) its first round ran more than 9 CPU minutes, and a
lighter one (8 copies of S1 and S2, 0.75 ns) still more than 7 with those tolerances.

Cause: the static latches' operating point under the tight tolerances, and the step control
of reltol 1e-6 on every node of the deck.

Fix: uic with the clear at the start, 8 copies of S1 and S2, 0.75 ns records, a 0.5 ps step
limit and reltol 1e-5, abstol 1e-14 A, vntol 1e-8 V: 25 to 350 CPU s a round, the metastable
point bracketed to 3.6e-18 s in eight rounds, and the fitted exponential held over four
decades of the offset (docs/phdiv.md, synchronizer resolution).  The master side's first
analysis measured to the record's end and so read the master's reopening at tq's rise (403 ps
for every copy); its hold now ends at tq's rise (resolve_time's t_to), read again from the
same waves.
The slave latch's run (`--latch slave`, 06:28 to 06:31) stopped in its round 7 with "Timestep
too small" (time 261.6 ps, at the data edges, which were 3e-18 s apart: breakpoints nearly
coincident); its figures are of rounds 0 to 6 (`--rounds 7 --reuse`), the bracket 3.2e-17 s.
The slave passes the data before it closes, so it has no clock-to-q of its own: its tau is
fitted on its two nodes' separation (sa_si against q1) on both sides.
