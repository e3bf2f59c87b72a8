# Divider bench at ss on the present design: no figure

Seen (the sign-off run of .ci/run on a clean clone of 2535326, 2026-12-20 23:52, divider bench
at ss_0p665_100c, wires 1, schematic): the bench exited 1 with "measurement could not be
made: code of ratio 3 requested at 1.077e-07 s is not in force before the next request" after
chain 0 (10 codes, 119.4 ns, 24017 time points, 97073 iterations), and printed every divider
figure as failed.  tt and ff met their rows in the same run.  The same message ended the bench
at ss with doubled wire loads (docs/failures/phdiv-gck-low-phase.md).

Read from chain 0's wave (clk_out at vdd/2, a look at the record, not a figure of the bench):
the change into ratio 18 is in force from 100.355 ns; periods of 18.000 to 18.005 T_dco
(T_dco 249.99 ps) follow to 118.356 ns; then one period of 2.982 T_dco to 119.101 ns, where
the record ends.  That one period is the last code's only one, 0.61 % short of ratio 3, near
the measure's tolerance of 0.7 % (TOL in benches/divider_measure.py); the short first period
after a change into ratio 3 at ss is the mux's pull-up hand-over (docs/phdiv.md).

Changed since the last run where the divider met its rows at ss (the CI run on 5116867:
0.1604 %, 33 ratios, 48.67 %): the DCO's band cells (a stronger ring, so the phase bus's edges
differ), the rotator's clock-gate pull-down at 4 fins (for the start at ss 2x), and div16 (a
load on q0).  No divider bench ran at ss 1x on the present design before this CI run.

Cause: see below; no fix made.  Next: the bench's reading of the last change (which
periods it takes, against the record's end) and the hand-over's first period at ss on the
present phase bus, by the block runs of sizing/size_phdiv.py and benches/blocks/phdiv_start.py
at ss 1x, before a rerun of the bench.

Found after the run (chain 1's wave, read with the bench's own functions: measure.edges at
vdd/2 on clk_out, divider_measure.ratio_of with its tolerance; not a figure of the bench): the
message is chain 1's, whose last change is 23 -> 3 (toggle at 107.65 ns).  Periods of 23.000
to 23.004 T_dco (T_dco 249.995 ps) follow to 116.48 ns, then one period of 2.9763 T_dco to
117.22 ns, where that record ends: the first ratio-3 period is 0.79 % (5.9 ps) short, over the
0.7 % tolerance, so split_change finds no period of the new ratio and the chain fails.
Chain 0's last change (18 -> 3) came out 2.9818 T_dco (0.61 %) and was seen.  So the cause is
the mux's pull-up hand-over after a change into ratio 3 at ss, whose short first period was
4.9 ps on the previous design (docs/phdiv.md) and is 5.9 ps on the present phase bus and
rotator clock gate.  Not fixed: next, the hand-over (the new phase's pull-up on sooner), then
the bench at ss.

## Cause, and the fix to the measure

Two causes, one in the circuit and one in the measure.  The circuit's: the mux's pull-up
hand-over makes the first period after a change between a switching and a non-switching ratio
a few ps short or long at ss (docs/phdiv.md, first period after a change); it is the phase
divider's to repair (the new pull-up on sooner), not the bench's.  The measure's: its test of
when a new ratio is in force (divider_measure.ratio_of with TOL = 0.007, in split_change) is
no specification row, and as a classifier it was unsound.  The divider makes whole eighths of a
DCO period (4.2 % apart at ratio 3, and the nearest listed ratio 16.7 % away), so a 0.7 %
window around each listed ratio threw away a period of the right count whenever a hand-over
moved an edge by more than 5.25 ps at ratio 3, while TOL's comment assumed 1 to 2 ps and the
design runs show 4.7 to 5.9 ps.  The chain then found the last change never taken and the bench
measured nothing, although the first period was ratio 3 by count.

Fix to the measure (benches/divider_measure.py, benches/divider.py):
- each output period is read as a whole count of eighths of T_dco (eighths(): period /
  (T_dco / 8) rounded), so the 6 ps short first period at ratio 3 reads 24 eighths, ratio 3; a
  change is in force from the first period whose count is the new ratio's; a period of the old
  count after a new one, or of a count neither old nor new, is a torn change; a period more
  than a quarter of an eighth (7.8 ps at a 250 ps DCO period) off a whole count fails the
  measure rather than being guessed.  Nothing was widened or dropped, and the chains keep
  their order: the short period is still read, and now counted.
- the size of that first period is a figure of its own, first_period_error_ps (the worst
  |first period of the new ratio - ratio x T_dco| over every change, with the change named),
  with a [[goal]] of at most 2 ps: the hand-over's error stays in sight as a number instead of
  deciding whether the bench measures anything.
- every code is held for at least two output periods (the last code of each chain had one,
  which is how this change came to be the record's last period); the measured codes keep four.
- the specification's figures are as before: period_error_pct (mean over four periods against
  ratio x T_dco, worst of the first four and the last four of each ratio), ratios,
  min_phase_pct.
Run after the fix (the bench at ss on the present circuits, 2026-12-21 05:40 to 06:11 UTC,
commit 6e18f37, `signoff sim signoff/asrota.toml -D wires=1 divider --corner ss_0p665_100c
--out build/signoff/bench-ss`): the change 23 -> 3 now reads as taken (its first period -5.91
ps, 24 eighths), but the bench still measures no figure: in chain 3 the first period of 4 -> 4.5
is 8.72 ps short (35.721 eighths), more than a quarter of an eighth off a whole count, so the
measure fails there instead of guessing, and +7.55 ps (7 -> 8) and -7.31 ps (7.5 -> 10.5) come
close to it.  The hand-over's error at ss is up to 8.7 ps, not 4.7 to 5.9: what is left is the
circuit's (the pull-up hand-over, with the phase divider's repairs), and first_period_error_ps
(goal 2 ps) is the figure that follows it.  Figures and the rest of that run: docs/phdiv.md,
bench figures.

**Fixed in the circuit (2026-12-21).**  The mux's pull-up made twice as strong so that m
settles to the rail before its fall after a step-two switch (434a2b2,
docs/failures/phdiv-handover-first-period.md), and the rotate enable's path made fast enough
again for the first cycle after a load (the missed switch at 7 -> 10 that the first fix made,
docs/failures/phdiv-torn-7-to-10-ss.md).  The divider bench at ss on those circuits with the
repaired synchroniser and reset (merge 8faaa8d, 2026-12-21 07:52 to 08:20 UTC, schematic):
period_error_pct 0.0742 %, ratios 33, min_phase_pct 48.75 %, torn_changes 0, worst first
period 3.39 ps (4 -> 4.5; goal 2 ps, not gating), so the three rows are met at ss again
(docs/phdiv.md, bench figures, with tt and ff).
