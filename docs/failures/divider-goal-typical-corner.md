# The divider's first-period goal judged the typical corner's figure

Seen: in the CI run on a clean clone of 2551c6d (2026-12-22 16:30 UTC), the first with the
divider bench's own rows in signoff/asrota.toml, the goals check passed the goal on
spec.divider_first_period (at most 2 ps) with 0.2037 ps, the typical corner's figure, while
the divider bench gave 3.7163 ps at ss_0p665_100c and 0.3058 ps at ff; the pending row
asrota:goals:spec.divider_first_period then covered nothing, which signoff fails ("nothing
fails under the pending row ... remove the row"), and the run ended SIGNOFF FAIL.  Every other
check passed (spec 29 of 29 items).

Cause: the stretch row divider_first_period had no bound.  A row's spec.NAME figure is its
worst over the corners, and without min or max there is no worst: signoff took the typical
corner's.

Fix: the stretch row has max = 2, the goal's bound (it still gates nothing as a stretch row;
the goal gates).  Checked on a three-corner stand-in configuration in /tmp (a command bench
printing 0.2 / 3.7 / 0.3 by corner; `signoff run --only spec,goals`, 2026-12-22 18:03 UTC):
with max = 2 on the stretch row, spec.fp = 3.7 and the goal on it was judged open under its
pending row.
