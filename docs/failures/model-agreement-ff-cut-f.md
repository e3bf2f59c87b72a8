# model_agreement at ff: 28.5 % once the loop's preset is right

What was seen: the CI run of `.ci/run` on a clean clone of b4bb965 (2026-12-23, from 13:55 UTC;
schematic, noiseless transistor loop; the DCO's cut F): SIGNOFF FAIL on one item, the row
model_agreement at ff_0p735_0c, 28.478 % against at most 20.  The loop locked at every corner
(lock flag for good at 357.1 / 405.1 / 261.0 ns; preset_error_units
+0.047 / +0.023 / -0.008 at tt / ss / ff), and model_agreement was 19.07 % at tt and 2.14 % at
ss.  At ff the transistors took up 90 % of the 20 ps step in 77.37 ns and the model 99.40 ns
(placed at the transistors' lock word, 15.1873 units, +0.0066 from the block runs' anchor) or
99.91 ns (on the block runs' anchor alone); limit cycles of 4 (transistors) and 6 (model)
cycles.  With cut E in the CI run on ebc9da7 the row was 9.67 % at ff, and 6.38 % on 6e062ba.

Read in the run's traces (loop/loop_trace.csv and loop/model_trace.csv of the ff loop bench):
from the same first error, 18.9 ps, the transistors' error fell by 0.84 ps a reference cycle
over the first 15 cycles (18.91 to 6.35 ps) and the model's by 0.48 (18.91 to 11.76), with the
same decisions (up at every cycle) and about the same applied codes (the transistors' applied
level 15.0 with 14.5 in 6 of the 15 cycles; the model's word 14.98 falling to 14.76).  So over
the descent the transistor DCO ran about 0.36 ps a reference cycle, 0.022 ps a DCO period,
about 0.2 fine unit, faster than the model's DCO at the same codes, while both agree on where
4.000 GHz lies once settled (the placed word moved the model by 0.007 unit).

What the CI run's traces show (analysis): the per-cycle phase
step of the transistor loop against the model's DCO period at the code the loop applied in that
cycle (the placed model_params.json, dco.period_s; loop_trace.csv's applied fine level), as a
residual in ps a reference cycle over cycles 0 to 10 / 10 to 20 / 20 to 40 / 40 to 60 / the last
30 after the step: tt -0.30 / -0.20 / -0.03 / -0.02 / -0.03; ss +0.04 / -0.09 / -0.01 / 0.00 /
+0.04; ff -0.39 / -0.20 / -0.02 / -0.02 / +0.02.  So the transistor DCO runs faster than its
settled self for the first 20 to 40 cycles after the step (53 ns after the start), most at ff,
least at ss, and then agrees.  Why is not traced.  One candidate was tested and does not explain
it: the loop's deck powers up from all nodes at 0 V (uic with the supply ramp), not at the level
the block runs start the switch nodes at; the block runs' DCO deck at ff at the lock code (band
99, fine 15), 120 ns, started once with the switch nodes at their settled level and once at
0 V (a probe run beside the run with doubled wire loads, 2026-12-23 16:00 UTC, not kept):
249.982 to 249.984 ps against 249.978 to 249.982 ps over 10 ns windows, at most 0.004 ps a DCO
period apart, 0.06 ps a reference cycle, a sixth of the 0.39 seen.  Not tested: the fine and
dsm units' steps while the loop toggles them every cycle (the block runs measure each step
between two held codes), and the loop deck's other loads as they run (the detector, the phase
divider at ratio 3 until the ratio write).  With cut E the preset was half a unit off and the
model was placed at the word the transistors settled on, which put a frequency offset of the
loop's own into the model; with the preset now right that placement moves the model by almost
nothing, and this disagreement shows.  It is the same kind of disagreement the model shows on
the block runs alone at every corner (20.7 / 41.6 / 16.6 % on 6e062ba).

Cause, found on the next day's runs (2026-12-23, 18:25 to 19:05 UTC; the block-run deck of the
ff loop bench of that CI run, blocks_verify0, held at band 99 and fine 15 for 250 ns, one
thread a run, schematic; the mean period over 20 ns windows from 30 ns):

| start of the same deck | 30-50 ns | 70-90 ns | 110-130 ns | 150-170 ns | 230-250 ns |
|---|---|---|---|---|---|
| the block runs' start: supply at vdd, ring parked by .ic, switch nodes at their settled levels | 249.980 | 249.983 | 249.982 | 249.984 | 249.984 |
| the same, switch nodes at 0 V | 249.977 | 249.977 | 249.982 | 249.981 | 249.982 |
| the loop deck's power-up: all nodes at 0, the supply ramp, the ring enabled at 22 ns | 249.962 | 249.972 | 249.980 | 249.985 | 249.987 |
| that power-up with the switch nodes' off levels at -30 mV | 249.975 | 249.982 | 249.984 | 249.986 | 249.987 |

The loop's own trace agrees with the third row: the transistor DCO's mean period at level 15.0
(clk_4g's rising edges in loop_wave.txt, per reference cycle) was 249.949 to 249.964 ps at 52 to
68 ns, 249.969 to 249.975 at 136 to 176 ns, and 249.981 to 249.986 from 236 ns on, where the
model's is 249.981.  So the loop deck's power-up from all nodes at 0 leaves the ring 0.02 to
0.03 ps a period faster than the block runs' start for the first 100 to 200 ns at ff (a sixth of
that with only the switch nodes at 0 V: the test of the section above), and the step's descent
falls in that window.  At tt the block runs' start drifts too, by less (249.776 at 30 to 50 ns,
249.788 from 150 ns; the loop-like power-up 249.752 to 249.787).  Which nodes beside the switch
nodes settle that slowly is not traced.

Fix (benches/loop.py, deck's settled_start): the loop bench's deck starts its DCO as the block
runs do: the supply at vdd from t = 0, the ring and phase bus parked by .ic, every switch node
at its settled level at the preset's codes (blocks.switch_node_ic).  The logic's reset codes
(BAND 0x40, FINE 16 units) still hold for the first reference cycles, so cells on at reset and
off at the preset start from 0 V (band6's cells at tt and ss, fine unit 15 at ff).  The result:
in the CI run on 493699f model_agreement 13.08 / 1.59 / 12.22 % at tt / ss / ff, but with first
errors of 30.3 / 26.7 / 19.4 ps (the start moved the transistors' start bias), so START_BIAS
was set from that run; in the CI run on a94fd10 (2026-12-23 19:45 to 21:09 UTC, clean clone,
alone) first errors +20.59 / +20.31 / +19.86 ps and model_agreement 13.93 / 1.99 / 9.81 %, the
model on the block runs' anchor alone within 4.3 / 5.2 / 10.9 % of the transistors.  The model's placement at the transistors' word and
START_BIAS, figures from the closed loop, are not changed by this fix.  No bound was eased.
