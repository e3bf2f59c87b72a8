# Model bench: the DCO's period drifts for nanoseconds after the start

**What was seen.** At ss_0p665_100c the model bench's first verifying runs (2026-12-19,
schematic) held one code for 3 to 4 ns and its period kept falling, by about 0.03 ps a period,
so that find_codes' fine code was 2 to 3 codes off.  A run held at band 15, fine 14 for 15 ns
(design run, the ring with its loads as in the model bench, switch nodes started at 0 V as
with `uic`) showed the period fall from 252.01 to 249.91 ps and not yet settled; the switch
node of band6 on outp of stage 0 rose from a mean of 0.33 V to 0.58 V over the same time,
band5 and band4 faster.  At tt the same drift was smaller but still 0.2 ps over the first
2 ns (band 47).

**Cause.** A switched-off unit's node is coupled to its ring node through the unit's
capacitor and held only by its pull-up (1 MOhm times rscale; in the circuit before that,
only by the switch's own conduction and leakage).  Its time constant is the pull-up times the
node's capacitance, up to about 8 ns for band6 (6.9 fF) at ss, and while the node sits low
it swings below vss and the switch conducts at the negative peaks, loading the ring.  Every
deck starts from the parked state, so each off node starts wherever the initial condition
puts it.

**Tried.**
1. Off nodes started at 0 V (uic): the 2.1 ps drift above.
2. Off nodes started at vdd (the level their pull-up holds; the DCO bench's initial
   condition): the capacitor then holds vdd minus the parked ring node's level, so once the
   ring runs the node's mean sits k * vdd / 2 away from vdd (k = C / (C + C_node), 0.9 for
   band6): means of 0.90 V (outp side, parked low) and 0.33 V (outn side, parked high) at the
   start, and the period still fell by 0.36 ps in 11.5 ns (ss, band 15, fine 14).
3. Off nodes started at vdd + k (v_ring - vdd / 2), v_ring the parked level of their ring
   node (benches/asrota_bench/blocks.py switch_node_ic): node means of 0.59 to 0.65 V at the
   start against vdd 0.665 V, and the period fell by 0.18 ps in 11 ns, about 0.016 ps a ns.

**Fix in the model bench (what remains open).** Every run starts from 3.  No run of the band
steps switches a band unit off: each toggled band line is its own run, against a base run of
the same timing, so the start's remaining drift cancels in the difference; the fine and dsm
steps are sandwiched between base windows (a fine unit's small node settles within a period
or two).  The remaining drift, 0.016 ps a ns at ss, still biases the absolute period of a code
read 2 to 4 ns after the start by about 0.1 ps against its settled value (less than half a
fine unit at ss); it was not removed.  Benches that start from 0 V (the transistor loop) see
the full drift in their first nanoseconds.

**Later (2026-12-20).** The band units' nodes now sit on dividers to 2/3 vdd with time
constants of at most 2.3 ns at ss (docs/failures/dco-band-node-drift.md); switch_node_ic starts
them at that level plus the coupled ring level.
