# Closed-loop deck: no operating point

What failed: the first closed-loop transistor deck (benches/loop.py) stopped before its
transient with "Transient op failed, timestep too small"; every node of the detector and the
divider read nan.

Cause: the mixed deck has no defined DC state before the logic has run: the d_cosim outputs
are unknown at the operating point (the dac_bridges drive their undefined level), and the TSPC
divider's dynamic nodes and the detector's latch have no unique DC solution.

Fix: the bench powers up instead: the supply ramps from 0 to vdd in 1 ns and the transient
starts from all nodes at 0 (uic). The logic holds its reset for the first 6 ns, so every
block starts from the state its reset or enable defines, as on silicon.
