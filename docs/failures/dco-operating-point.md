# DCO decks: the operating point failed at some corners and codes

What: the transient's operating point failed ("Transient op failed, timestep too small",
NaN on every node after gmin and source stepping) first at ss and ff with the first gate-load
dummies, then at ff with the parked ring, and in the bench at tt when a run started at band
32.  A node set of the parked state (p0..p3 low, p4..p7 high) fixed ff but not band 32.

Cause: not found in detail; the NaN appears inside the kit's BSIM-CMG during the stepping
methods.  The parked state is well defined, so the circuit has a solution.

Fix: no operating point: every DCO deck starts with `uic` from the parked state as initial
condition (.ic on the ring and bus nodes), and en (and div16's reset) rise only at 150 ps,
after the parked state has settled.  Runs then start at every code tried.
