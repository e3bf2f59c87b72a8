# Model bench: the detector measured in a drive the loop does not have

**What did not work.** The model bench's detector measurement (benches/asrota_bench/blocks.py
`detector`, up to commit ed071ec) drove fb and fbb from PWL sources into inverter pairs shaped
like div16's output stage, and took the detector's input time error as fb crossing fbb minus
ref crossing vdd/2.  The loop bench measures something else: fb rising through vdd/2 minus ref
rising through vdd/2 at the bbpd's pins (loop_measure.detector_errors), with fb and fbb from
the real div16, whose fbb comes through a transmission gate and one inverter, not through a
copy of fb's path.  The phase-domain model takes its detector offset, hysteresis and window
from that measurement, so the two could disagree without either being wrong.  The trigger: at
ss_0p665_100c the locked transistor loop's error sat near +12 ps while the block measurement
gave an offset of 2.6 ps (docs/failures/loop-model-agreement.md).

**What the loop's drive gives.**  The bench now drives the bbpd as the loop does
(`detector_deck`: ref from a PWL source with 30 ps edges through 1 kOhm * rscale into refbuf,
2x wire and the logic's 0.5 fF clock pin on ref; fb and fbb from the real div16, released as
in the loop and clocked at 4 GHz through a phase buffer from a PWL source with 30 ps edges,
2x wire each; up into the logic's pin) and measures dt as the loop bench does.  Runs of
2026-12-19 18:59 to 19:15 (schematic, the first bbpd, `python3 benches/blocks/bbpd_loopdrive.py
--corners C --out build/bbpd_task/before`):

| flip point (ps) | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c |
|---|---|---|---|
| after up = 0, loop's drive and definition | +2.41 | +3.77 | +2.06 |
| after up = 1, loop's drive and definition | +0.95 | +1.67 | +0.87 |
| same runs, fb crossing fbb (the old definition) | +2.01 / +0.55 | +3.23 / +1.13 | +1.77 / +0.57 |
| old block bench (PWL drive, fb crossing fbb), tests/cases blocks_<corner>.json | +2.15 / +0.96 | +3.38 / +1.78 | +1.80 / +0.75 |

div16's fbb crosses fb 0.30 to 0.54 ps before fb's mid-swing, so the definition moves the flip
by +0.3 to +0.5 ps; the drive itself (div16's edges against the PWL-driven copies) moves it by
-0.03 to -0.65 ps (the larger shifts after up = 1).  Together the in-loop flip points lie
within 0.4 ps of the block measurement's at every corner (-0.11 to +0.39 ps); the hysteresis
grows from 1.2 / 1.6 / 1.1 ps to 1.5 / 2.1 / 1.2 ps.

**Cause.** A measurement written to the detector's own convention (what its two inputs do)
instead of the loop's (what the loop bench calls its error, with the loop's real drivers).
Here the difference is small, but nothing in the old bench would have shown it had it been
large (a skew between fb and fbb out of div16 goes straight into the offset the loop sees).

**Fix.** `blocks.detector` measures in the loop's drive with the loop bench's definition
(detector_deck, det_schedule, _analyse_tests; tests/test_bbpd_drive.py).  It costs more:
div16 has to run 16 clock periods between two fb edges, and a test with the latch previously
at up = 0 needs a period of its own to set the latch (fb is high only while the test before it
still evaluates); docs/bbpd.md gives the cost.

**Open.** The +12 ps of the ss loop is not the detector's flip point in the loop's drive
(+3.8 / +1.7 ps).  It has to come from the loop itself (its limit cycle or a slew after the
step: the run showed long runs of one decision); not looked into here.
