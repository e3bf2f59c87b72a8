# The logic's fb pin unbalanced the detector's inputs

**Seen:** after the logic gained its `fb` input (the loss-of-lock frequency check), the block
runs put the logic's 0.5 fF pin load on `fb` only.  The detector compares `fb` against `fbb`, so
`fb` now crossed later than `fbb` by the extra load's delay: the detector's measured offset moved
by +0.58 / +1.24 / +0.32 ps at tt / ss / ff (block tables of the model bench before and after the
pin was added, 2026-12-20).

**Cause:** a load on one side of a differential input pair, with nothing on the other.

**Fix:** a dummy load on `fbb` equal to the logic's pin (`Cdum_fbb`, 0.5 fF) in every deck that
carries the pin: the loop, the power bench and the block runs (benches/loop.py,
benches/power.py, benches/asrota_bench/blocks.py).  The offsets after the fix are in the block
tables of tests/cases (written by `python3 benches/model.py --write-case`).
