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

Attempt 3 (loop bench runs of 2026-12-20 on ab37e8f, 01:56 to 02:59, and on 14d2d6e, 02:10 to
03:25, schematic and model, noiseless).  Mended before it: the loop ran at a 2.5 ps step and
the block runs behind the model at 5 ps, so the transistors locked 1.9 to 3.9 fine units above
the model's word (docs/failures/loop-time-step-anchor.md); the lock code was read before the
band units' switch nodes had settled, 0.4 / 0.5 / 0.0 unit off at tt / ss / ff
(docs/failures/model-lock-word-offset.md); the start is aimed 60 ps above the model's lowest
reachable error, so the ss start no longer wraps (start errors +52.7 / +103.6 / +49.0 ps).
On 9ae9547 the model's run starts from the transistors' measured first error
(benches/loop.py start_phase_for): the model's own prediction of the start missed the
transistors' by 20 to 45 ps at 5 ps, which moved its first lock one lock window earlier.
The lock words now agree within about half a unit (tt: transistors 15.7, model 15.2 before the
settled-ring read).  With all three, the loop locks and holds at every corner (lock_corners
and det_jitter met: 4.57 / 7.05 / 2.13 ps), but the settling figures still disagree: 11.3 /
2.7 / 15.8 ns on transistors against 5.6 / 9.6 / 26.0 ns in the model (about 50 / 250 / 64 %;
without the matched start 20.9 / 6.9 / 27.3 ns, 86 / 153 / 73 %).

Analysis (model only: `make agreement-sensitivity LOOP_RUN=...`, benches/agreement_sensitivity.py,
on the runs of 14d2d6e, 2026-12-20 03:30 to 04:40, each corner's block parameters and its
transistors' start): the figure is ill-conditioned for this loop.  The gear halves the gains at
lock-window ends on a fixed ten-cycle grid from the close, and after the first lock the
acquisition limit cycle of about +-10 ps has a period of four to six cycles, so a 20 ps step
meets it at an unknown phase.  Perturbing the model by 0.5 fine unit of anchor, 5 % of fine
gain and 3 ps of start (27 runs a corner) moves the first lock between windows (cycles 28 and
38 at ff, 38 to 58 at ss) and the settling after the step at cycle 41 over a p10 to p90 span of
+-32 / +-98 / +-41 % of its median at tt / ss / ff; a step at cycle 50 gives +-23 / +-123 /
+-65 % (the later steps: the run's log).  A one-step comparison within 20 % therefore
needs a model far closer than the block runs can make it (its start is already taken from
the transistors).  Attempt 3 of 3: the row stays pending with these figures.  Next: a step
response that does not hinge on the limit cycle's phase (steps at several phases in one run,
compared as a mean), or the step after the tracking gains are reached, about 60 cycles longer.
