# Band search: a majority over a fixed window picks wrong bands

**What failed.**  The first band search of the twin (model/logic_twin.py, the algorithm of
rtl/band_search.sv before it was written) took, for each trial of a binary search, the
majority of the detector's decisions over a window after the divider's aligned restart
(16 decisions after 2 settle cycles).  In the model's loop (model/loop.py) with block
parameters typed in from the DCO bench's figures (lock bands 47, 15, 95; design runs of
2026-12-19, model), it ended in the wrong band in most runs at tt and ff (band 48 and 96 with
ovf, or band 53 after a chain of wrong decisions) and locked at band 31 instead of 15 at ss.
Windows that grew with the step (1, 2, 4, 8 decisions for the first steps, then 16) did
better but still failed on one start in three at tt and ff.

**Cause.**  After the restart the detector's phase starts near zero and moves by 16 times the
period error a cycle; at a few bands of error it passes half a reference period within a few
cycles and wraps, and from then on the decisions alternate in runs of equal length, which
carry no sign.  A window long enough to resolve one band against the restart's offset (up to
a DCO period, the ring's phase at the release) wraps at errors of three bands and more, so
one wrong decision at a large error sends the binary search away.

**Fix.**  The comparison weighs the first two runs of decisions after the restart: the second
run's value when it is more than twice as long as the first (the first was the offset), else
the first run's, and it ends at the second change (rtl/band_search.sv header).  In the same
model runs every start ended in the lock band at the three corners.
