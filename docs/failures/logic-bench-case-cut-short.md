# The logic bench crashed on a case cut short by an early loss of lock

Seen: in the sign-off run of .ci/run on a clean clone of 44ffad0 (2026-12-21 13:49 UTC), the
faults check did not count the planted fault band_search_swapped_decision as caught: with the
patch, the logic bench stopped with `logic_loop.CaseError: case unlock_ramp_up: ramp at cycle
800 outside its 160 cycles` and exited 1, so logic_lock had no value from a bench that failed,
not a figure that went from pass to fail.  The clean run met every logic row.

Cause: a slow-ramp case, like the step cases, ends STOP_AFTER_LOL cycles after lol's first rise
(logic_loop.stop_now).  With the band search's decision swapped the loop never locks and lol
rises before the ramp's start, so the record ends before the ramp; ramp_case (and the step
branch of unlock_case) took a record that ends before its disturbance for a garbled one and
raised.  The case had failed (it was never locked with lol low before its ramp), which the
bench must report as a missed figure.

Fix: logic_loop.cut_before: a record that ends before its disturbance because lol rose
STOP_AFTER_LOL cycles before its end is a failed case ((False, None)); a record that ends early
for any other reason still raises.  The records carry stop_after_lol for it.  On a patched copy
of the fix (2026-12-21 15:30 UTC, `signoff sim signoff/asrota.toml logic`, logic): lock_us
failed, offrange_flag 0, unlock_flag 0, reset_unknown 0, the bench's exit 0, the same figures
as the patched copy gave in the faults check of the 2x run on d01d7a1 (which counted it caught);
the clean bench: 1.568 us, 1, 1, 0.  Test: tests/cocotb/test_logic_bench.py,
test_a_case_cut_short_by_an_early_lol_fails_and_is_no_garbled_record.  The faults check itself
has not judged the fix: no whole run has been made on it.
