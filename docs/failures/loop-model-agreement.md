# Model against transistors: settling after the 20 ps step off by 39 to 71 %

Seen (loop bench, runs of 2026-12-19 14:31 to 15:33, schematic and model, noiseless, the
same register writes, start and step): settling to 90 % of the 20 ps reference step took
52.5 / 44.2 / 53.8 ns on transistors and 26.7 / 75.5 / 33.0 ns in the model at tt / ss / ff;
settle_error_pct 49.2 / 70.7 / 38.7 % against at most 20.

What differs:
- The start.  The model, with the block runs' divider delay and ring start delay, put the
  unshifted start error at 92.7 / 183.5 / 39.4 ps; the transistors, after the same shift of
  the reference, started at -13.6 / -5.5 / -20.0 ps instead of -30: the model's start timing
  is 10 to 25 ps short.
- The detector.  The block run gives the bbpd an offset of 1.6 / 2.6 / 1.3 ps with 1.2 / 1.6
  / 1.1 ps of hysteresis, measured with its own stimulus; in the locked transistor loop at ss
  the error settled near +12 ps, the flip point the loop found with the real fb and fbb
  drive from div16 and ref from refbuf.  At tt the transistors slewed back from the step at
  about 1.4 ps a cycle (a kick of half a unit), the model faster.
- One step, noiseless: the settling of a bang-bang loop depends on where in its limit cycle
  the step lands (model sweeps of the same run with starts one unit apart moved the model's
  settling by a factor of two), so one step against one step compares two samples of that
  spread.

Attempt 1 of 3.  Next: measure the detector's flip point and hysteresis in the loop's drive
(the block deck with div16's real output stage and refbuf on ref), take the start error the
transistors give instead of the model's, and compare the settling over several steps at
different phases of the limit cycle in one run.

Attempt 2 (loop bench runs of 2026-12-19 20:51 to 22:23 on commit 2d37dfd, schematic and
model, noiseless).  Two causes found and mended before it: the co-simulated logic had never
been reset (docs/failures/loop-logic-never-reset.md), so the transistor loop ran with the gain
schedule's B0 = 0, its kick and integral step 0.55 / 0.28 / 0.71 of the model's at tt / ss /
ff; and the detector is now measured in the loop's own drive with the loop's definition of the
error (docs/failures/bbpd-block-drive.md).  With the gear's stages (docs/failures/
loop-gear-shift-bias.md) the step lands in a settled loop.  At tt: settling 24.0 ns on
transistors and 20.2 ns in the model, 15.8 % (met).  At ss the start error came out one DCO
period off the aim (docs/failures/loop-start-error-wrap.md) and the step fell inside the
pull-in, so there was no settled level to measure from (184223 %).  ff: the sign-off run's
figure (README).
