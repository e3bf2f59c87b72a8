# Closed loop at ss: the limit cycle exceeded the jitter row

What failed: the loop bench at ss_0p665_100c (run of 2026-12-18 23:53, schematic, noiseless)
locked and held, but its deterministic jitter, the TIE of clk_4g over the last 16 reference
cycles, was 10.58 ps peak to peak against at most 8 ps (7.76 ps at tt, 4.23 ps at ff).

Cause: the locked bang-bang loop's limit cycle scales with the period step of the
proportional kick, KP = one fine unit.  A fine unit moves the DCO by 3.0 MHz at ss against
1.9 MHz at tt and 1.2 MHz at ff (DCO bench runs of 2026-12-18), so at ss the same kick moves
the phase about 1.6 times as far each reference cycle.

Fix: not made yet (attempt 1 of 3 recorded in signoff/pending).  Candidates: a smaller kick
(KP below one unit, which the delta-sigma fraction carries), a fine unit whose period step
holds better over the corners, or a kick set from a measured fine gain at start-up.
