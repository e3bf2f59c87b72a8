# div16 without its delay: the loop bench's aim finds no start at ff

What: with the loop bench's start aim at START_ERROR (+20 ps) less START_BIAS, the output delay
of div16 (two slvt inverters, the first loaded by a gate capacitor of 44 fins a side) was to be
taken out, since it had been sized for the earlier aim (+30 ps, d of at least about 91 ps).
The cell without it (the delay sweep's candidate "nopad": q4 straight into the output pair)
gives d = 59.9 ps at ff_0p735_0c with the stated loads (71.6 / 78.3 / 96.9 / 107.4 / 137.1 ps
at ff 2x / tt 1x / tt 2x / ss 1x / ss 2x; delay sweep of 2026-12-23 06:44 to 06:53 UTC,
schematic).  At the phase of the ring that the ff loop run on e2f2ac0 met, the model with that
run's block parameters and d replaced (benches/loop.py aim_start) spans -187.5 to 52.1 ps for
d = 62 ps (nopad's d in the loop's deck, about 2 ps above the characterisation's), and the
bench stops: "no start in reach" (the aim, +0.3 ps in the model's terms, must lie 60 ps under
the top).  Found in the model before any transistor loop run; no loop run was made without the
delay.

Cause: the aim needs d of at least START_ERROR - START_BIAS + START_MARGIN (80 ps less
START_BIAS, less a constant c of the model's
other blocks: 60.7 ps at ff) plus what its 24 ring phases, T/24 = 10.4 ps apart, lose at the top
of the reachable range, and that loss, set by where the ring's start delay and the fine preset
put the wrap against the grid, was 9.5 ps in that run.  Taken from the committed ff block
table alone (the lock code's fine word instead of the run's 4.000 GHz preset) the loss was
0 and nopad passed by about 1 ps: a bound that moves by up to 10.4 ps with the DCO must be met
at its worst, 71.2 ps at ff (`python3 sizing/div16_bounds.py`).

Fix: the delay kept, with a gate capacitor of 8 fins a side instead of 44 (the sweep's
candidate "c8"): d 74.5 / 96.0 / 130.2 ps at ff / tt / ss with the stated loads and 87.9 /
117.2 / 164.2 ps doubled (characterisation on e2f2ac0, 2026-12-23, schematic), inside 71.2 ps
at ff and the 172.7 ps at ss above which the aim rises (the 44-fin cell's 203.0 ps at ss with
doubled loads lay above it).  Slower ripple devices without a delay stage were tried in the
same sweep and spread too much (lvt on the rising path: 69.2 ps at ff 1x, 166.5 ps at ss 2x),
or cost power (output inverters of nfin 16: 10.25 uW at ff against 6.02).  The ff loop run with
the 8-fin cell: "div16: the TSPC divide-by-16", section "The loop with this cell at ff".
