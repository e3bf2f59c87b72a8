# Logic bench: the planted fault's copy imported the bench script as the model package

Seen: the whole sign-off run of `.ci/run` on a clean clone of 6db8332 (2026-12-19 15:44 to
17:09) ended SIGNOFF FAIL on the faults check: in signoff's copy with
tests/faults/band_search_swapped_decision.patch applied, `python3 benches/logic.py` stopped
with "No module named 'model.params'; 'model' is not a package", so no item of logic_lock
went from pass to fail (a crash is no catch).  The same bench passed in the run itself.

Cause: the name benches/model.py (the model bench's script) shadows the package model/ when
benches/ comes before the project root on the import path.  benches/logic.py put the root
first only when it was not on the path yet; with the root already on it behind benches/
(PYTHONPATH set to the root reproduces it: the same copy, 2026-12-19 17:23), `import model`
found the script.

Fix (beb7f4a): benches/logic.py and benches/logic/logic_cases.py take the project root out
of the path and put it first, whatever the path holds (benches/model.py already did).  The
same copy with PYTHONPATH set then prints lock_us = failed (the fault caught) and the
unpatched tree lock_us = 1.096 us.  Not yet run: a second whole .ci/run with the fix.
