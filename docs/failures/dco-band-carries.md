# DCO: gaps at the major carries of the binary band code

What failed: the DCO bench (runs of 2026-12-18, schematic) gave a worst band overlap of
-4.6 % at tt, 4.7 % at ss and -7.4 % at ff (at least 20 %), each at the carry from band 95 to
band 96; at ff that gap also ends the gap-free range at 3.98 GHz (at most 3.6 GHz).  The
other worst pairs are carries too (63, 79, 111, 123), at 11 to 18 %.

Cause: the binary band capacitors were calibrated at tt, one major transition at a time
(docs/failures/dco-per-bit-calibration.md), and the fine span is only about 1.4 band steps.
A carry's step depends on the switches' off capacitance and on how the period grows with the
load, both of which move with the corner, so an error of a fraction of an LSB at a carry
takes most of the overlap.

Fix: not made yet (attempt 1 of 3 recorded in signoff/pending).  Next: sub-binary weights
(each bit a little under twice the one below) so that every carry steps by at most one LSB at
every corner, and a fine span of about two band steps.
