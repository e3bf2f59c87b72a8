# phdiv: a switch missed at the change 7 -> 10 at ss (open)

**Seen.**  The divider bench at ss_0p665_100c, wires 1, on the hand-over fix (commit 434a2b2;
`signoff sim signoff/asrota.toml -D wires=1 divider --corner ss_0p665_100c --out
build/signoff/mux-ss`, 2026-12-21 06:28 to 06:55 UTC, schematic, nominal): torn_changes 1 of
37 and period_error_pct 11.664 % at ratio 7 (the segment of ratio 7 takes in the torn period).
The torn change is chain 3's 7 -> 10 (fc 0x13 -> 0x1D: N23 2 -> 3, nsw 1 -> 2, step 2 and Nsync
4 in both; a toggle at a fixed instant).  Read from chain 3's wave (q0, clk_out, m and the
selects, the only nodes the bench keeps; a look at the record, not a figure of the bench):
after the load edge at 95.0426 ns the next clk_out rising edge came at 97.6085 ns, 10.2654
T_dco (T_dco 249.96 ps), and every period after it was 10.0000.

**What is known.**  The mux is right: from the m fall that timed the load edge (94.7635 ns) to
the m fall at 97.2612 ns the twelve mux cycles add up to 2497.9 ps (10 T_dco), with switches in
the new code's pattern (two of every three cycles) and one select on at each fall.  The late
edge is the output path's: clk_out rose 347 ps after the m fall at 97.2612 ns, against 279 ps
from m fall to clk_out at every other output edge of the record.  So the retiming flop (FO,
syncdiv) or the counter and toggle before it gave ob's fall 68 ps late once, at the first
edge made wholly with the new code, the first time N23 went from 2 to 3 in the record.  None
of the other 36 changes was torn, among them 3 -> 3.5 ... 6 -> 7 in the same chain and 7.5 ->
10.5, 8 -> 11, 11 -> 13.5 in the others.  Not known: whether the 434a2b2 circuits caused it
(the mux's edge is 13 ps later after its phase and m's high phase longer, so ck = not m is high
for less of a switching mux cycle: about 85 ps against 110 ps at a step of two at ss) or it was
there before: no earlier bench run at ss reached chain 3's analysis on a divider with this
chain (the run on 388eb31's circuits ended at chain 1), and the design runs of phdiv alone did
not load 7 -> 10.

**Reproduced on ideal phases (after the bench).**  The --load deck of sizing/size_phdiv.py
with fc 3 -> 7 -> 10 (sequence 2e-9:13,12e-9:1D, 27 ns, ss 1x; built by that script's deck() and
analysed with its load_check and edge_path by a throwaway script, 2026-12-21 07:20 to 07:26 UTC,
one run on 434a2b2's circuits and one on 388eb31's): on 434a2b2 the first ratio-10 period is
10.2604 T (+65 ps) and every output edge after it is timed by phase 6 instead of phase 4, with
the usual delays (phase to m 47.6 ps, m to ob 32.2 ps, ob to clk_out 58.5 ps): so the ring took
one step of two fewer in the first C23 cycles of the new code, and the output path is not late
(the reading of the bench's wave above, which put the output edge on the wrong m fall, is
wrong on that point).  On 388eb31 the same period is 10.0296 T (+7.4 ps, inside the tolerance),
phase 4 throughout.  So the change of 434a2b2 turns a near miss into a missed switch at the first
enabled cycle after N23 goes from 2 to 3.  Not the gck nor's eight-fin pmos on lb: with it at four fins (the
trial before it, the same deck, 07:26 to 07:31) the period is 10.2612 T, phase 6 after it, the
same miss; so it comes from the stronger mux pull-up or the faster rotator stages (m's longer
high phase and shorter low phase, or the switch's new timing against the first erot of the
new code), not traced.

**Next.**  trace erot, lb and gck at that cycle (the script's load deck does not save them), with the
mux change alone and the rotator change alone; then the fix and the bench at ss again.  Not run here: the CPU was
spent on the bench at ss with doubled wire loads.
