# phdiv: a missed phase switch on the first cycle after the change 7 -> 10 at ss (fixed at 1x wire loads; open at 2x)

**Seen.**  The divider bench at ss_0p665_100c, wires 1, on the hand-over fix (commit 434a2b2;
`signoff sim signoff/asrota.toml -D wires=1 divider --corner ss_0p665_100c --out
build/signoff/mux-ss`, 2026-12-21 06:28 to 06:55 UTC, schematic, nominal): torn_changes 1 of
37 and period_error_pct 11.664 % at ratio 7 (the segment of ratio 7 takes in the torn period).
The torn change is chain 3's 7 -> 10 (fc 0x13 -> 0x1D: N23 2 -> 3, nsw 1 -> 2, step 2 and Nsync
4 in both; a toggle at a fixed instant): the first period after the load was 10.2654 T_dco
and every later one 10.0000.  A first reading of chain 3's wave put the late edge in the
output path; the design run below shows a missed switch instead (chain 3's wave was not read
again).

**Reproduced on ideal phases.**  `python3 sizing/size_phdiv.py --load --seq 2e-9:13,12e-9:1D
--stop 26e-9 ss_0p665_100c` (design run of phdiv alone, bench-only phase source, schematic,
nominal; 2026-12-21 07:00 to 07:06 UTC on 434a2b2's circuits, 5.9 CPU min): the first period of
ratio 10 was 10.2604 T (+65.1 ps, one step of two eighths), then 10.0000, and from that edge on
every output edge came from phase 6 instead of 4.  The same run on 388eb31's circuits gave
10.0296 (the old hand-over error, no missed switch).

**Cause: the new code's rotate enable reached the clock gate's latch too late.**  The load
comes at the start of an output high phase, i.e. at a c23 edge, so the first cycle of the new
code is always div23's state 10, where erot = rsync * w1 (nsw >= 2).  At 7 -> 10 w1 goes 0 -> 1,
so erot must rise in that cycle, after the code latches settle, and the rotator's latch (open
while m is high) must pass it to lb before it closes at the next mux fall.  At ss the last code
output settled 133 ps after the cycle's mux fall, 52 ps before the next.  On 434a2b2's
circuits lb carries the gck nor's pmos at eight fins (four before) and m falls more slowly
(eight more drain fins on it), and the latch's one-fin stack did not make it: traced with erot
and lb added to the run (latch at two fins, erot gate as it was: w1b fell at 17.982 ns, erot
rose 39.6 ps later at 18.021 ns, 20 ps before the mux fall at 18.041 ns; lb had barely moved
when the latch closed, gck reached 0.17 vdd (a runt) and no slice stepped.  The edge path
delays were normal; the sequence of selects was one switch behind from there on.

**Fix (circuits/div23.sp, circuits/rotator.sp; fins and one stack order, no device added):**
- div23: the erot gate's pull-up path on w1b (Nq1 on rsyncb, Nq2 on w1b, Nq3 on ab) two fins
  each: w1b's fall to erot's rise 23.2 ps against 39.6 at ss;
- rotator: the erot latch two fins in each device, with the clock devices (Nlp2 on ck, Nln2
  on m) at the rails and the erot devices on lb, so that lb discharges through the erot nmos
  into a stack node the clock nmos already holds low: erot's rise to lb's fall 16.1 ps (25.0 ps
  with two fins in the old order), lb low 19.6 ps before the mux fall, and gck's rise at that
  fall 29.7 ps after it against 29.3 to 29.4 on every other enabled cycle of the record.
The trials at ss (the same run, each a copy of the circuits, 2026-12-21 07:15 to 07:28 UTC):

| trial | first period 7 -> 10 (T) | lb's fall before the mux fall (ps) | gck's rise after it (ps) |
|---|---|---|---|
| 434a2b2 | 10.2604 | - (runt, gck 0.19 vdd) | - |
| latch 2 fins | 10.2620 | - (runt, gck 0.17 vdd) | - |
| latch 2 fins, erot pull-up 2 fins | 10.0105 | 9.8 | 32.2 |
| the above, latch nmos 4 fins | 10.0163 | 22.2 | 29.8 (lb at 0.61 vdd in a cycle after erot fell) |
| chosen: latch 2 fins with the clock pair at the rails, erot pull-up 2 fins | 10.0070 | 19.6 | 29.7 |

The first periods of the chosen circuit at every corner, the 3 -> 24 -> 3 run and the switch
margins: docs/phdiv.md, First period after a change.  What is left at 7 -> 10 at ss (+1.75 ps)
is the hand-over's own difference between a switching edge (where ratio 7's periods end) and a
non-switching one (where ratio 10's end).

**Margin left, and still open with doubled wire loads.**  The race is the code load's
(syncdiv: the load gate ld 96 ps and the code latches 135 ps after the mux fall at ss) against
one mux cycle of a step of two (187.5 ps): with the fix lb settles 19.6 ps before that fall at
ss with the stated wire loads.  With doubled wire loads the switch is still missed on the fixed
circuits (`python3 sizing/size_phdiv.py --wires 2 --load --seq 2e-9:13,12e-9:1D --stop 26e-9
ss_0p665_100c`, 2026-12-21 07:38 to 07:43 UTC, d393748's circuits, 4.9 CPU min): the first
period of ratio 10 was 10.2638 T, because the code itself comes too late there: ld rose 120 ps
and the last code output settled 170 ps after the mux fall, 14 ps before the next (w1b fell
25 ps before it, erot rose 4 ps after it, gck a 0.35 vdd runt); no erot gate or latch can make
that up.  The fix for 2x is the load's timing in syncdiv (the code one or more gate delays
sooner after the mux fall, or the first cycle after a load kept from depending on the new
code); syncdiv was not changed here.  This 2x race is older than 434a2b2: the same 2x run on
388eb31's circuits (07:45 to 07:51) settled the code 13 ps before the fall and the divider
took a wrong code (12.2988 T, then 12.0000 instead of 10).  Not run: the code-load runs with mismatch, and the
divider bench at ss on these circuits.
