# DCO: gaps at the major carries of the binary band code

Rows: band_overlap (at least 20 %) and dco_reaches_low (at most 3.6 GHz), DCO bench.

## Attempt 1 (DCO bench runs of 2026-12-18, schematic): missed

What failed: a worst band overlap of -4.6 % at tt, 4.7 % at ss and -7.4 % at ff, each at the
carry from band 95 to band 96; at ff that gap also ended the gap-free range at 3.98 GHz.  The
other worst pairs were carries too (63, 79, 111, 123), at 11 to 18 %.

What was tried: binary band capacitors calibrated at tt, one major transition at a time
(docs/failures/dco-per-bit-calibration.md), with a fine span of about 1.4 band steps.

Why it missed: a carry's step depends on the switches' off capacitance and the wire load
against each capacitor, and on how the period grows with the load, all of which move with the
corner: the same weights gave carries of 0.95 to 1.22 band steps at ff from base 0
(sizing/size_dco.py majors at ff, build run of 2026-12-19) and about 1.7 at 95 to 96, against
0.99 to 1.02 at tt.  With a span of 1.4 steps a carry of 1.4 steps or more leaves a gap.

## Attempt 2 (candidate, DCO bench runs of 2026-12-19, 13:13 to 13:25 UTC, schematic): met

What was tried (circuits/dco_stage.sp; sizing/size_dco.py subbinary and fineunit):
- redundant band weights: bits 1 to 3 binary, bits 4 to 6 each a little under the sum of
  the bits below plus one LSB, so that every major carry steps 0.6 band step at tt instead of
  one; the code stays monotonic and a plain binary search converges (circuit header), at 2 %
  of the range;
- a fine unit 1.45 times larger in effective capacitance (0.129 fF): a fine span of 2.0 to
  2.3 band steps at every corner;
- a 1 MOhm pull-up on every band switch node (docs/failures/dco-band-switch-nodes.md).

Figures (bands measured 31 to 70 at tt, 3 to 29 at ss, 70 to 127 at ff):

| | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|
| band_overlap_pct | 45.1 | 51.9 | 39.1 | at least 20 |
| worst pair | 51 to 52 | 27 to 28 | 115 to 116 | |
| major carries (band steps) | 0.5 to 0.65 (31, 47, 63) | 0.4 (15) | 0.7 to 1.0 (79, 95, 111) | |
| f_min_ghz | 3.245 (table end) | 3.235 (table end) | 3.318 (band 127, fine 32) | at most 3.6 |

The worst pairs are no longer the major carries: at ff they are the carries into bit 2
(99, 107, 115, 123 to the next band, about 1.3 band steps), at tt plain steps of bit 0.  At ff
the whole DCO ends at 3.318 GHz (band 127, fine 32), 8 % below the limit: that is the margin
of dco_reaches_low there, and the band range can't shrink without losing it.
