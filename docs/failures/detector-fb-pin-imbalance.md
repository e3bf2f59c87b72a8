# The logic's fb pin unbalanced the detector's inputs

**Seen:** after the logic gained its `fb` input (the loss-of-lock frequency check), the block
runs put the logic's 0.5 fF pin load on `fb` only.  The detector compares `fb` against `fbb`, so
`fb` now crossed later than `fbb` by the extra load's delay: the detector's measured offset moved
from -0.65 / -0.87 / -0.40 ps to +0.58 / +1.24 / +0.32 ps at tt / ss / ff (block tables of
tests/cases written by `python3 benches/model.py --write-case` before and after the pin was
added, 2026-12-19 20:30 and 2026-12-20 10:47; schematic).

**Cause:** a load on one side of a differential input pair, with nothing on the other.

**Fix:** a dummy load on `fbb` equal to the logic's pin (`Cdum_fbb`, 0.5 fF) in every deck that
carries the pin: the loop, the power bench and the block runs (benches/loop.py,
benches/power.py, benches/asrota_bench/blocks.py).

**After the fix** (`python3 benches/model.py --write-case` at each corner, 2026-12-20 14:50 to
14:57, schematic): at the detector's pins fbb's falling edge now comes 0.93 ps before fb's
rising edge (mid-swing, median over the first detector run's edges at tt), against 3.25 ps
with the pin on fb alone (the sign-off run of b3e6d39's model bench at tt, the same run read
the same way); their crossing lies 0.46 ps before fb's mid-swing (1.67 before).  div16's two
outputs are not mirror images, so the balance is better but not exact.  The detector's offset,
which the block runs measure against fb's mid-swing at the pins, reads -2.00 / -2.92 /
-1.18 ps at tt / ss / ff (div16's delay to that mid-swing grew by 2.0 / 3.5 / 1.2 ps with the
extra load on its fbb output); the model takes both from the same runs, so its loop sees the
same lock point as the transistors.  The logic bench on the new tables: logic_lock 1.444 us,
offrange 1, unlock 1, reset 0 (`signoff sim signoff/asrota.toml logic`, 2026-12-20 15:03).
