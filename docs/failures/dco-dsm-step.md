# DCO: the dsm unit read 1.2 to 5.7 times a fine unit

What was seen: the DCO bench runs of 2026-12-18 (schematic) gave kdsm_mhz of -2.31, -5.06 and
-6.87 MHz at tt, ss and ff against kfine_mhz of -1.89, -3.00 and -1.21 MHz, though the dsm
unit is the same unit (capacitor, switch, pull-up and wire load) as a fine unit, on the same
kind of node (stage 0's outp, p0, which also carries fine units 0, 8, 16 and 24).

Cause: the measurement, not the node.  kdsm was one step of one run: the period of the first
code held after start-up against the next code, each from a window of 1.25 periods after a
guard of 1.1.  Three things weigh as much as a unit (0.12 ps at tt, 0.075 ps at ff) against
such a step, while the 33-code fit of kfine averages them away:
- in a held code, one period of one phase scatters by 0.1 to 0.2 ps from the next at 50
  steps a cycle (edge times of the candidate's unit run at tt, 2026-12-19), and q0's edges
  move with div16's state (docs/failures/model-bench-dsm-step.md), so a one-period window
  reads a step to about 0.05 to 0.1 ps;
- the switch nodes started at 0 V and the band nodes floated, so the period still drifted:
  at tt, band 48, holding fine 16 / 16 with dsm / 17 / 16 ... for eight periods each (build
  run of 2026-12-19, previous circuit) the period of fine 16 fell by 0.035 ps every 2 ns;
- the dsm pair came first in the run, right after the start.
Corrected for that drift, the same run gave a dsm step of 0.118 and 0.114 ps and a fine step
of 0.119 and 0.115 ps: equal within 1 %.

Fix: every switch node of the ring has a pull-up and starts at its level (no drift:
circuits/dco_stage.sp, benches/dco_deck.py switch_ic; docs/failures/dco-band-switch-nodes.md),
and the bench measures the dsm unit and one fine unit (16 to 17) each between two holds of
fine 16, whose mean cancels a remaining linear drift, held 5.5 periods and read over four.
DCO bench runs of the candidate (2026-12-19, schematic), kdsm / one fine unit / fit over
codes 0 to 32: tt -2.74 / -2.79 / -2.66 MHz, ss -3.92 / -4.07 / -4.22, ff -1.65 / -1.68 /
-1.68.  The dither steps by one fine unit within 2 to 4 %, the rest being q0's
div16 pattern, which the eight-phase window still takes in (reading q1..q7 only, as the
model bench does, would remove it; not done).

Later (2026-12-20): the dsm unit is half a fine unit (0.05 ps of period at ff,
docs/failures/dco-dsm-whole-unit-jitter.md), so the bench reads it on q1..q7 only (no div16
pattern), in windows of eight periods after a guard of three, twice between holds of fine 16,
and one fine unit the same way (benches/dco.py UNIT_CODES, dco_measure.unit_step).  On
synthetic eight-phase waves at the bench's 5 ps step with edges scattered by 0.01 ps rms and a
drift, that estimator reads a 0.050 ps step within 0.005 ps and tells it from a whole unit
(tests/test_dco_measure.py, test_the_bench_resolves_a_half_unit_step_at_ff).
