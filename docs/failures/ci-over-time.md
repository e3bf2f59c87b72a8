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

## Again, 2026-12-20: the mended phase divider spent what the cheaper detector search saved

The sign-off run of .ci/run on a clean clone of b3e6d39 (2026-12-20 12:23 to 13:26) took 62.6
minutes and 457.2 CPU core-minutes, as the run before this stage did (67 and 456), against the
300 aimed at (docs/ci_cost.md).  The detector's bracketing search and the loop bench's fewer
block runs saved about 21 core-minutes; the mended phase divider (556 transistors, 399 before;
556 of the loop deck's 876 device instances, none of them parallel, so merge_parallel leaves
them) made the divider bench 186 CPU minutes (58 to 67 a corner) and each transistor loop 45
to 52 (about 37 before).  On a machine of two cores the benches alone would need at least 224
minutes.

A candidate measured, not adopted: the divider's chains at a 10 ps time-step limit (50 steps
a cycle at 5 ps, 25 at 10 ps), `signoff sim signoff/asrota.toml divider --corner tt_0p70_25c`
on a scratch copy of 2ffbcfa, 2026-12-20 13:29 to 13:48 on a machine with no other run: the
chains' time points fell from 94205 to 48128 and their iterations from 404498 to 353657
(13 %), the bench 44.0 CPU minutes (17 runs; not comparable with the sign-off run's 61.1 on a
loaded machine); period_error_pct 0.0745 % against 0.0304 % at 5 ps (its worst ratio's error
doubled, still 15 % of the specification's 0.5 %), min_phase_pct 48.66 against 48.94 %,
two_hot_cycles 0 and torn_changes 0; the ring ran at 251.50 ps against 249.92 (trap's
numerical lengthening, which the row's ratio to the same run's DCO period cancels).  A 13 %
cut in iterations for a figure that moves beyond its noise is not taken.  Where the rest must
come from: the phase divider's device count (its static latches and flops), the divider's
chains, and the transistor loop's length.

## The floor of this design's sign-off (analysis, 2026-12-20)

Read from the sign-off run of .ci/run on b3e6d39 (docs/ci_cost.md) and the rows' definitions
in the specification's limits; nothing new was simulated for this section.

- The divider bench: the row ratio_period takes the mean of four output periods at each of
  the 33 ratios, so the chains must hold at least 4 x ratio x 250 ps summed over the ratios,
  380 ns a corner, of the 468 ns they simulate (81 %; the rest is fc's one-reference-cycle
  lead before each request, the request's latency of one to two output periods, and each
  chain's reset).  At the step the period figure needs (5 ps: at 10 ps the worst error doubled,
  above) and with this deck (803 device instances, 556 of them the phase divider's), that is
  at least 0.81 x 186.5 = 151 CPU minutes for the three corners.
- The transistor loop: the lock flag rises 186 ns after the enable write at ss (cycle 49 of
  88), and the rows lock_typical and lock_corners hold it over the last 32 reference cycles,
  so at most 7 cycles (8 %) could go at ss: at least about 134 of the 146 CPU minutes of the
  three loops.
- Everything else the rows read: the DCO bench 38.6, the model bench 37.7, the loop bench's
  block runs 26.6, the power bench 10.7 (less the lean code search of the divider and power
  benches, about 12), and the build and tests, about 10 CPU minutes.

So this design's sign-off costs at least about 400 CPU core-minutes however its benches are
arranged: 300 needs the two long decks about a third cheaper each, which only a phase divider
of about half its 556 transistors gives (it is 69 % of the divider deck's device instances
and 63 % of the loop deck's; device evaluation is 90 % of every run).  The wall time on 8
cores is bounded below by one transistor loop, 45 to 52 CPU minutes a corner, so 45 minutes
needs the same.  Not done here: a phase divider of fewer devices is a redesign of a block
whose repairs have just been signed off at every corner; it is the next lever, with the loop
and divider decks rerun at every corner at both wire-load scales.

## Again, 2026-12-21: 96.2 minutes on 44ffad0

What failed: `.ci/run` on a clean clone of 44ffad0 (2026-12-21 13:49 to 15:26 UTC, empty HOME)
took 96.2 minutes and 714.5 CPU core-minutes, over the 90 minutes this machine allows.

Cause, from that run (docs/ci_cost.md of it and `/usr/bin/time -v`): the run is CPU-bound.
The job used 742 % of the eight cores over its wall time; the spec check's 89 minutes held
about 686 core-minutes (7.7 cores busy on average), then the faults check's 6.5 minutes ran
two model benches at ss and the logic bench on a mostly idle machine.  The benches' ngspice
runs made the same 4.71 million iterations as on 01bb967 (88.4 min, 669.8 core-minutes) at
10 % more CPU time each.  Oversubscription is not the cause: one DCO mismatch deck from that
run (600 time points) took 16.4 CPU s alone, 16.9 s on average with 8 and with 24 copies side
by side (2026-12-21 18:11 to 18:14 UTC, this machine otherwise idle), and 17.7 to 19 s inside
that CI run.  So only less work shortens it: the wall is about the core-minutes over eight.

Fix: the power bench's flow stops after global routing (`flow/run_flow.py --through grt`,
docs/flow.md, "The power bench's flow"), which saves the detailed route, fill and extraction
that the flow bench already runs: 19.9 instead of 39.6 CPU minutes for the bench (docs/power.md).
Its logic figure is the global routes' estimate, 4.6 % above the extraction (the total 1.3 %
higher), not a lighter check.  Measured and not taken: nothing else.  The rest of the work is
the rows' own (the floor above).

Result: `.ci/run` on a clean clone of 1f7fba9 (2026-12-21 19:58 to 21:33 UTC, empty HOME,
CI=true): green (SIGNOFF OPEN), **94.6 minutes** and 692.8 CPU core-minutes (user 689.6, sys
3.2; `/usr/bin/time -v`), 21.7 fewer than on 44ffad0; the spec check 5199 s, the faults check
449 s.  The power bench's flow took 9.9 CPU minutes (31.5 before); the benches' ngspice runs
the same 4.71 million iterations in 563.5 CPU minutes (565.3 before).  Still over 90 minutes:
the cut was 3 % of the work.  Not met; what is left is the rows' own work (the floor above:
the divider's four-period means at 33 ratios at three corners, 256 CPU minutes, and the three
transistor loops, 205), the DCO bench at both loads (about 110) and the model (36).  The next
levers named there stand: a phase divider of fewer devices (it is about 60 % of the divider
and loop decks' device evaluations) or shorter divider chains toward their 380 ns floor.

A candidate measured, not taken (2026-12-21 21:40 UTC, this machine otherwise idle): the DCO
bench's mismatch runs (30 seeds a corner at both loads, about 54 CPU minutes of a CI run)
skip 3.0 periods after en before their 2.2 measured ones.  The decks of seeds 1 to 12 at tt
from the CI run on 1f7fba9, run again with 1.5 and 2.0 periods skipped (the same deck, only
the transient's start and stop moved): the phase error moved by up to 0.13 ps (seed 12: 1.660
ps at 3.0, 1.792 at 1.5, 1.796 at 2.0; seed 1: 0.498, 0.626, 0.630), while 1.5 and 2.0 agree
within 0.03 ps.  The row's worst over the 12 seeds stayed 2.79 ps (seed 7), but a window that
moves a seed's figure by 0.13 ps is not the same measurement, so the cut (about 30 % of those
runs, some 16 CPU minutes) is not taken.

## Again, 2026-12-22: the cuts after 1f7fba9

What stood: 94.6 minutes on 1f7fba9 (above), 692.8 CPU core-minutes, of which the spec check's
86.7 minutes ran at about eight cores busy and the faults check's 7.5 minutes at about four
(its two model benches at ss, each bound by its own chain of runs).

Three cuts, none of which changes what a bench measures:
- Every transient deck of the benches takes the KLU solver (`.option method=trap klu`,
  asrota_bench.spice.TRAN_OPTIONS; the .noise decks keep Sparse, which KLU breaks here).  The
  same equations, tolerances and time steps; measured on decks of the CI run on 1f7fba9, each
  run alone with each solver (2026-12-22 00:16 to 00:31 UTC, this machine otherwise idle but
  for the other solver's run):

  | deck | Sparse CPU s | KLU CPU s | time points | iterations | largest difference |
  |---|---|---|---|---|---|
  | divider chain 0, tt, first 6 ns | 60.0 | 57.4 | 1234 / 1234 | 5343 / 5343 | 0 in the written waves |
  | DCO mismatch, seed 7, tt | 14.7 | 13.8 | 600 / 600 | 2136 / 2136 | 0.3 uV |
  | closed loop, tt, first 60 ns | 411.5 | 384.4 | 12228 / 12228 | 38921 / 38920 | 7e-18 s on clk_4g's edges |

  Device evaluation is about 89 % of a run (the divider deck: matrix load 53.6 of 60.1 s), so
  the solver gives 4 to 7 %.
- The divider bench's fc comes 1 ns ahead of its toggle of fc_req instead of the logic's 4 ns
  (benches/divider.py, T_LEAD): the divider takes fc at its load, one and a half output periods
  or more after the toggle, so the bench tests the load with less set-up than the logic gives
  (2.1 ns against 5.1 at ratio 3), and the ratios up to 10 no longer wait for fc's advance: 453 ns
  simulated a corner against 500 (9.5 %).  The bench at tt alone on the new tree (2026-12-22
  00:33 to 00:52 UTC): 98330 time points and 423148 iterations against 107929 and 464026 in the
  CI run, 64.5 CPU minutes, its figures within 0.001 % and 0.01 % of that run's
  (docs/phdiv.md, Bench cost).
- The DCO steps of the block runs (asrota_bench.blocks.dco_steps) go four side by side instead
  of two (STEP_WORKERS): the fine run, 45 to 56 s, beside the eight short ones, so the steps
  take about as long as the fine run; they were 93 s of the 446 s chain of a model bench at ss
  in the faults check of the CI run on 1f7fba9.  The same decks.

Measured and not taken: `.option bypass=1` (no change with the kit's OSDI devices: the same
5343 iterations and matrix load time on the divider deck above).

Result: `.ci/run` on a clean clone of ba8b560 (2026-12-22 01:02 to 02:19 UTC, empty HOME,
CI=true, this machine otherwise idle): green (SIGNOFF OPEN), **76.9 minutes** and 576.8 CPU
core-minutes (user 574.0, sys 2.8; `/usr/bin/time -v`), against 94.6 and 692.8 on 1f7fba9; the
spec check 4238 s (5199), the faults check 352 s (449).  The benches' ngspice runs took 463.8
CPU minutes against 563.5 (docs/ci_cost.md): the divider's iterations fell 8.7 % (4.58 against
4.71 million in all), and the CPU time of an iteration fell 11 to 17 % (the loop at tt,
whose work did not change: 514472 iterations both times, 55.0 against 66.3 CPU minutes; the
DCO at tt 13 %, the divider at tt 11 %).  KLU accounts for 4 to 7 % of that (its runs above); the rest is this machine's own
spread from run to run, which the runs on 01bb967 and 44ffad0 showed too (the same 4.71
million iterations at 10 % more CPU time an iteration on 44ffad0).  So on a day when an
iteration costs what it did on 1f7fba9, this tree's run would take about 76.9 x 1.1, some 85
minutes: under the 90 allowed here, with less margin than this run shows.  The figures moved
only where the work changed: the divider's (period_error_pct 0.0407 / 0.0750 / 0.0376 % at tt
/ ss / ff against 0.0409 / 0.0742 / 0.0397; min_phase_pct 49.27 / 48.79 / 49.39 %), and the
model's noise estimates at ss (jitter_rms_ps 2.268 against 2.249, bandwidth_mhz 8.295 against
8.257) from a detector offset 0.0002 % apart (the block runs otherwise the same to the digit),
which moves the model's noisy lock trajectory; every loop figure the same to the printed digit;
power.total_mw 0.8895 against 0.8892 mW (the logic's 0.2535 against 0.2532 from its own flow
run).
