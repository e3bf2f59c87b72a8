# Band search: targets near a band's end land in the neighbour band

**What failed.**  With the run comparison (docs/failures/rtl-search-majority-wrap.md) and the
half-band check at the slow end of the band found, design runs of the twin in the model's
loop (2026-12-19, model) failed to lock in 1 of 16 starts of a table with its lock point at
fine 8 of band 80, and in 11 of 16 of one with its lock point at fine 25 (band overlap 16 %):
the search picked the neighbour band, whose fine range does not reach the target, the
integrator pinned and ovf rose.

**Cause.**  The restart's phase offset is up to a DCO period; against it the comparison of 16
decisions resolves 0.3 to 1 band, not the few fine units that separate a target near a
band's end from the next band.  The half-band check cannot do better than the comparison.

**Fix.**  One closed-loop band correction after a search, before the first lock: when the
integrator clamps at an end of the fine range on 16 updates in a row, the band steps by one
toward that end (fine word 8.0 or 24.0) with one more aligned restart; a second pin, a pin at
band 0 or 127, after the first lock or after a preset start sets ovf (rtl/band_search.sv).
With the final resets (SEARCH.W 16, GAINACQ 96/128, GAIN 24/32) both tables locked in 16 of 16
starts, the second within 379 cycles (1.5 us; its fine gain, 1.21 MHz a unit at band 20, does
not follow the band scheduling's 1/(B0 + band), as no measured corner does, so its loop runs
with low gains).

**Second failure, same part.**  A stress run of the twin in the model's loop (40 linear tables,
band weights off by 4 % rms, lock points over the whole range, three seeds each, 2026-12-19,
model) failed in 2 of 93 runs with the one correction: the search found the right band, the
fine loop started 18 units from the target, and while it slewed the integrator overshot to 0
and stayed clamped for some 25 updates while the phase came back; that sent the correction to
the band below, which cannot reach the target, and ovf rose.  **Fix:** a second correction may
go back the other way (and only that way); then all 93 runs locked.
