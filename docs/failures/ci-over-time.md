# CI over its time limit

What failed: the project's CI on the commit with the first closed loop did not finish within
its 7200 s.  Here, `.ci/run` on a clean clone of the same state (2026-12-19 01:19 to 03:10)
took 111 minutes, of which the sign-off's spec check was 6412 s: no margin at all.

Cause, from that run's recorded bench times and from how signoff hands out its run slots (read
in its source: one bench run a core slot, the runs in the order of the rows):
- signoff starts one bench run a core slot, eight on this machine, and the rows ask for nine
  (three benches at three corners, in the order of the rows: DCO, divider, loop).  The ninth,
  the loop at ff, could start only when the first run ended (a DCO bench, 21 minutes) and then
  took its 86 minutes: 107 minutes on one path, which matches the spec check's 6412 s.
- The benches' own side runs (two DCO runs and two divider chains a corner, next to the three
  loop runs) put about fifteen ngspice runs on the eight cores, so the loop runs, each one
  ngspice thread of about 80 minutes alone, shared their cores and took 84 to 90.
- The divider bench simulated the ring with its parallel device instances drawn out (765
  devices), where the loop bench merges them (the same circuit for BSIM-CMG, 620 devices).

Fix:
- `.ci/run` calls `signoff run -j 9`, so every bench at every corner starts at once.
- The DCO and divider benches start their ngspice runs niced (SIDE_NICE in
  benches/asrota_bench/spice.py): the three loop runs, the longest single runs, keep a core
  each, and the side runs share the other five.  No result changes with the niceness.
- The divider bench merges parallel instances (spice.merge_parallel, as the loop bench) and
  splits its 33 ratios into four chains instead of two, so that no chain outlasts a loop run.

The times after the fix are in README.md (CI run times).
