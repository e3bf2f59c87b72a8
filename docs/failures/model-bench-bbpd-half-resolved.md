# Model bench: the bbpd's StrongARM stays half-resolved near its flip point

**What was seen.** In the model bench's detector runs (benches/asrota_bench/blocks.py
`detector`, schematic, tt_0p70_25c, 2026-12-19, runs blocks_det_meta), with fb 0.01 to 0.3 ps
later than the flip point the StrongARM's outputs did not split within 1.9 ns of ref's
rising edge: op stayed near 0.33 V and om near 0.6 to 0.66 V for the whole 1.9 ns (the
latched "up" side), while the SR latch read op as low and gave a valid up.  On the other side
of the flip (fb 0.01 to 0.3 ps early) om and op split after 0.15 to 1.4 ns.  0.1 ps before the
flip (latch previously at up = 0) the SR latch first went to up (0.4 ns after the edge) and
then reversed to down (from 0.8 ns), where it stayed.

**Cause (reading of the waveforms, not a separate experiment).** fb crosses fbb during the
evaluation: the input pair first favours one side, then, once fb has crossed, the other.  On
the up side the latch's halves end in a ratioed state with the tail and both halves partly
on, which holds as long as ref is high; nothing regenerates it further.  The SR latch's NAND
then reads a node at about half its supply, so the decision rests on that gate's threshold.

**At the other corners** (block runs of tests/cases/blocks_<corner>.json, 2026-12-19): the
same on the up side at ss_0p665_100c and ff_0p735_0c, every probe 0.01 to 0.3 ps after the
flip left om and op unsplit at 1.9 ns with a valid up from the SR latch.  Before the flip the
StrongARM resolved in 0.8 to 1.6 ns at ss and 0.1 to 0.5 ns at ff.

**What it means for the model.** Every probe gave a valid decision on the right side at
1.9 ns, where the logic takes it, except within 0.01 ps of the flip at tt and ss and 0.03 ps
at ff (fb early read as up; at ss one bisection point, inside 0.01 ps, gave no valid decision
at all): the model's metastable window is that 0.01 to 0.03 ps.  The half-resolved span is
printed by the bench as its own figure (det_unresolved_ps) and is at least the largest probe,
0.3 ps, at every corner.

**Open.** The bbpd is not changed here.  Whether a regenerating stage after the StrongARM
(inverters between om/op and the SR latch) removes the ratioed state was not run; the bbpd's
own notes (docs/bbpd.md, Not done) name that change.  Probes farther than 0.3 ps from the flip
were not run, so the half-resolved span's width is not known.
