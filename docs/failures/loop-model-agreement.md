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
