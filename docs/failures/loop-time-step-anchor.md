# The transistor loop ran at a finer time step than the block runs behind its model

**Seen** in the loop bench runs of 2026-12-19 on commit 2d37dfd (the sign-off run of .ci/run,
schematic, noiseless): the transistor loop settled at a loaded fine-unit count (thermometer
plus dsm, the deck's `units` readout, mean over the last 30 cycles) above the model's locked
word at every corner: 18.0 against 15.3 at tt, 17.1 against 15.2 at ss, 24.3 against 20.4 at
ff (loop/loop_trace.csv against loop/model_trace.csv of those runs).  The transistors' first
errors after the loop closed also fell faster than the model's (tt: 28.0, 22.0, 9.7 ps against
22.7, 23.7, 18.7 ps), as from a ring that runs faster at the same code.

**Cause.** The model's DCO period is anchored at the lock code's period that the block runs
measure (benches/asrota_bench/blocks.py, find_codes), and those runs step at most 5 ps; the
transistor loop stepped at most 2.5 ps.  Trap integration lengthens the ring's period with the
step: benches/step_check.py (2026-12-20 01:40, tt, the DCO core at one code for 12 ns) gives
the period 0.12 ps longer at 2.5 ps and 0.50 ps longer at 5 ps than at 0.625 ps.  So at one
code the loop's ring ran about 0.38 ps a period faster than the block runs said, and the loop
had to load 0.38 ps / dt_fine more units: 2.2 at tt (0.170 ps a unit), 1.4 at ss (0.272),
3.7 at ff (0.104), near the offsets seen.  The start was thus not FINE_OFF = 3 units off lock
on transistors but about one unit, the start errors differed, and the model's trajectory,
limit cycle and settling after the step with them.

**Fix.** The loop runs at the block runs' step, 5 ps (benches/loop.py T_STEP; a test holds it
equal to blocks.T_STEP).  The numerical lengthening is then the same in the model's anchor and
in the loop, and the integrator takes it up as any frequency offset.  At 5 ps the edge times'
residual after a straight-line fit (what the TIE sees) is 0.085 ps p-p against 0.011 ps at
2.5 ps (step_check), small against the 2.6 to 8.4 ps of the deterministic jitter row; the
absolute DCO frequencies of every bench carry the 0.2 % lengthening alike.  The loop's cost
halves with it.

Checked since: the loop at 5 ps locked at 15.80 / 15.67 / 20.50 units at tt / ss / ff against
the model's 15.62 / 15.61 / 20.37 (runs of 2026-12-20 on 14d2d6e, with the settled-ring read of
docs/failures/model-lock-word-offset.md), at 73800 time points a corner instead of 146300.
