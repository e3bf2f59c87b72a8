# Logic bench: a lock flag raised by a beat counted as lock

Seen (2026-12-19, a copy of the project with the planted fault
tests/faults/band_search_swapped_decision.patch, `python3 benches/logic.py`, logic around the
model): with the band search keeping its bits on the wrong decision, the search ended at band
127 at the slow corner, far from 4.0 GHz, and the bench still printed lock_us = 1.144 us:
every lock case "locked" at the slow corner after 0.304 us.

Cause: the bench's lock time took the first cycle from which the logic's `locked` stays 1,
and nothing else.  A loop far off frequency makes the detector beat; a fast beat gives as
many transitions as a locked limit cycle, and lock detection (transitions in a window)
takes it for lock (docs/logic.md, "Lock, loss of lock and the gear").  The model's own lock
time (model/figures.py lock_cycle) already asked for the detector's error within the lock
rows' +-20 ps as well.

Fix: benches/logic/logic_loop.py lock_cycle now needs the flag high and the detector's input
time error within +-20 ps (a feedback edge in every cycle) from that cycle to the end, the
window of the specification's lock rows; tests/cocotb/test_logic_bench.py pins it.  With the
fix the same faulty copy prints lock_us = failed, and the project's own tree still prints
lock_us = 1.096 us (the same figure as before: its locks were real).
