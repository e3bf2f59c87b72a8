# bbpd characterisation: "Timestep too small" at a source breakpoint

**What did not work.** A bisection point of the detector bench (candidate with one input
inverter a side, tt_0p70_25c, fb source 10 ps after ref) stopped with "Timestep too small;
time = 6.5e-09 ... trouble with node vss#branch", at the reference source's falling
breakpoint, with a 2 ps maximum step. Lowering abstol and gmin did not help.

**Cause.** Not found; the same deck runs with a 1 ps maximum step.

**Fix.** benches/blocks/bbpd_char.py ends decision runs 0.1 ns before that falling edge (the
decision is read there, where the logic takes it) and reruns any point that fails this way
with a 1 ps maximum step.
