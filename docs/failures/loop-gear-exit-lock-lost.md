# Closed loop at tt: lock lost right after the gear shift (second start tried)

What was tried (attempt 2 for lock_corners, runs of 2026-12-19 06:01, schematic, noiseless,
with the rotator candidate of docs/failures/phdiv-keeper-two-hot.md): a restart from a stored
lock point.  The fine preset was the loop's own lock point plus three units (tt: 25, the fine
word the loop settled at in its run of 2026-12-18; ss 19 and ff 24, estimated from the DCO
bench's lock fine code plus the tt offset of 14.4 MHz over kfine), instead of the DCO bench's
lock fine code plus three, which starts 4.6 units below the loop's lock point at tt.

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c |
|---|---|---|---|
| locked | 0 | 1 | 1 |
| lock_ns | 342 | 182 | 182 |
| start_error_ps | 121.3 | 212.2 | 66.4 |
| hold_error_pp_ps | 17.97 | 11.96 | 3.29 |
| jitter_pp_ps | 22.41 | 12.55 | 4.01 |
| fab_ratio_before / after | 2.995 / 24.006 | 3.002 / 24.004 | 3.001 / 24.002 |
| run time (s) | 4337 | 3991 | 4429 |

What failed: ff now locked (it did not with the old preset), but tt did not.  At tt the lock
flag rose at 193 ns; the filter then dropped from four times KP and KI to the register's gains,
and with the frequency error the four-times integrator had left, the detector's error stayed
negative for eight cycles (-2.7 to -0.5 ps, 193 to 221 ns).  That window held one transition,
fewer than M/2, so the lock detector cleared the flag at 225 ns (and set lol), the gear went
back to four times, and its limit cycle (fine word 20 to 29 units) gave too few transitions to
lock again until 353 ns, after the last 32 cycles had begun.

Cause: the gear shift leaves the acquisition gear on the first lock flag and returns to it
whenever the flag falls.  A flag that falls right after the shift, because the slower loop is
still taking up a frequency error, puts the loop back into its large acquisition limit cycle.

Fix: not made yet; this start was not adopted (benches/presets.toml and benches/loop.py keep
the DCO bench's lock fine code plus three units, with which tt and ss lock).  Next: leave the
acquisition gear once (a tracking state that only a new run clears), or step the gains down
in two stages, and judge the lock flag in the tracking gear; then both starts at every corner.

Fix, later (2026-12-19): the gear is now one way in the logic (rtl/lock_detect.sv and
docs/logic.md): acquisition gains until the first lock, tracking gains after it until a new
start, whatever the lock flag does (docs/failures/rtl-gear-one-way.md).
