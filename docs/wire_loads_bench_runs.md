# Doubled wire loads on the present design: the bench runs

Hand-written.  docs/wire_loads.md is generated from two whole sign-off runs, and both ran on
the previous DCO cell (one switch node a band unit) and the previous div16: the 1x run of
.ci/run on 5116867 and the 2x run of `make signoff-w2` on d64f701 (2026-12-20).  Since then
the DCO's band units are built of cells (docs/dco-band-cells.md), div16's ripple is sized for
the doubled loads (docs/div16.md), the rotator's clock gate was sized for the start at ss 2x
(docs/failures/phdiv-gck-low-phase.md), the tracking gain KP resets to 3 (docs/loop_gains.md)
and find_codes moves off a band whose lock code lies at an end of the fine range
(docs/failures/loop-lock-code-at-fine-end.md); on 2026-12-21 the phase divider got its
repaired hand-over, synchroniser, reset take and half keeper (docs/phdiv.md).  The whole 2x
sign-off has not been run on the present design.  These are the bench runs at doubled wire
loads (and the matching 1x runs) that have: `signoff sim signoff/asrota.toml [-D wires=2]
BENCH --corner C`, one bench at one corner, schematic (transistors with estimated wire loads),
2026-12-20 unless dated 2026-12-21; the loop and divider bench runs below are on the phase
divider before its repaired synchroniser, reset take and half keeper.  .ci/run also runs the DCO bench at 2x at every corner and
fails on a missed row (README).

## DCO bench (band-cell DCO)

Runs 18:12 to 19:06 UTC (ss 2x, ff 1x, the band-cell study, the same cell) and 21:03 to
21:48 UTC (the others), before div16's resizing (div16 is a load on q0 in this bench).

| corner, load | f_min GHz (max 3.6) | f_max GHz (min 4.4) | band_overlap % (min 20) | phase_error ps (max 4) | seeds | lock band, fine | kband MHz | kfine_unit MHz |
|---|---|---|---|---|---|---|---|---|
| tt 1x | 3.235 | 4.881 | 57.6 | 3.22 | 30 | 54, 10 | -40.03 | -3.060 |
| tt 2x | 3.270 | 4.873 | 44.7 | 3.27 | 30 | 48, 23 | -39.05 | -2.267 |
| ss 1x | 3.232 | 4.981 | 60.9 | 3.34 | 30 | 18, 13 | -56.16 | -4.892 |
| ss 2x | 3.244 | 4.549 | 49.2 | 3.33 | 30 | 9, 18 | -50.72 | -3.331 |
| ff 1x | 3.464 | 4.839 | 54.5 | 2.99 | 30 | 104, 19 | -26.74 | -2.018 |
| ff 2x | 3.436 | 4.832 | 40.8 | 3.04 | 30 | 102, 6 | -25.14 | -1.320 |

Every row met at every corner at both loads.  The CI run on 2535326 (2026-12-20 23:52 to
01:11 UTC, after div16's resizing) ran the DCO bench at 2x at every corner: f_min 3.268 /
3.243 / 3.434 GHz, f_max 4.873 / 4.548 / 4.832 GHz, band_overlap 42.3 / 48.5 / 38.5 %,
phase_error 3.27 / 3.34 / 3.05 ps, 30 seeds, lock codes (48, 23) / (9, 18) / (101, 24) at tt /
ss / ff: every row met.  The CI run on 01bb967 (2026-12-21 08:22 to 09:50 UTC, the phase
divider repaired) did the same: f_min 3.269 / 3.243 / 3.435 GHz, f_max 4.873 / 4.549 / 4.833
GHz, band_overlap 41.9 / 48.3 / 39.3 %, phase_error 3.29 / 3.36 / 3.06 ps, 30 seeds, lock codes
(48, 23) / (9, 18) / (101, 24): every row met (the README's DCO 2x column until the CI run on
6218edc, whose DCO bench at 2x on cut F stands there now).  On the previous cell
the 2x run missed range
and overlap at every corner (f_max 4.055 / 4.387 / 4.082 GHz, overlap -100.5 / -27.7 /
-177.2 %).

## div16's delay (block characterisation, benches/blocks/div16_char.py)

| | tt 1x | ss 1x | ff 1x | tt 2x | ss 2x | ff 2x |
|---|---|---|---|---|---|---|
| d before (ps) | 168.4 | 251.8 | 119.8 | 223.6 | 345.1 | 153.2 |
| d after (ps) | 127.7 | 168.4 | 102.9 | 149.3 | 203.0 | 116.6 |

## Loop bench at ss 2x

On 9fe48c5 (band-cell DCO, the sized div16, tracking gain KP 5, before find_codes' band
move), 21:31 to 22:32 UTC, noiseless: locked 1 (lock_corners met), lock_ns 146.1 (306 ns on
the previous design), jitter_pp_ps 2.64 (deterministic; det_jitter met), start error
+54.5 ps (aimed at +30), lock code band 9 fine 18, settle_error_pct 51.3 % (transistors 26.7
ns, model 13.0 ns; model_agreement missed, pending).  Not rerun with KP 3.

## Divider bench at ss 2x

On the rotator's sized clock gate, 21:33 to 22:05 UTC, 70.3 CPU min: the pre-run start check
passed (first periods 1.0075, 0.9997, 1.0002 of ratio 3 in the block run), but no figure was
measured: the changes back into ratio 3 were not in force before each chain's end, and chain 3
had 5 torn changes.  Attempt 2 (design runs only, docs/failures/phdiv-switch-margin-2x.md):
at ss 2x the switch at a step of two ends 14.6 ps before the new phase's next edge (47.4 ps at
1x) and the code load settles 16 to 28 ps before the next mux edge (58 to 63 ps at 1x); no
sizing tried kept both that margin and the first switch out of a static select.  Attempt 3:
the bench at ss 2x on the hand-over fix (434a2b2, 2026-12-21 06:55 to 07:15 UTC) passed its
start check and measured nothing (the first switches after a load a mux cycle out); on the
erot repair (d393748) a design run of 7 -> 10 at ss 2x still missed the switch (07:38 to 07:43
UTC; docs/failures/phdiv-switch-margin-2x.md, docs/failures/phdiv-torn-7-to-10-ss.md).  No
run of the bench at ss 2x on the repaired divider (8faaa8d and later) is recorded.  Missed at
ss 2x; tt and ff at 2x keep 53.0 / 77.4 ps of switch margin (design runs of 2026-12-20), the
bench was not run there on the present design.

## Not run at 2x on the present design

The model and power benches at every corner; the loop bench at tt and ff; the divider bench
at tt and ff.  The loop and divider benches at ss 2x ran only on the phase divider before its
repaired synchroniser, reset take and half keeper (above).
