# phdiv: the rotator's gated clock too short low after the first switch at ss with doubled wire loads

**Seen.**  In the 2x sign-off run of 2026-12-20 15:15 (docs/wire_loads.md) the divider bench at
ss_0p665_100c with `-D wires=2` stopped on its pre-run start check: the clk_fab periods after
reset release were 1.109, 0.995 and 1.000 times ratio 3 times T_dco (the check allows 1 %).
At 1x the start gives ratio 3 from the first period at every corner, and tt and ff at 2x met.

**Reproduced** on main's band-cell DCO with the bench's own pre-run deck
(benches/divider.py deck: the ring from its parked state, en at 50 ps, rstb released at 1.5 ns,
the reset code 0x05 held), run at block level by `SIGNOFF_CORNER=C python3
benches/blocks/phdiv_start.py --out NAME --order divider --wires W --band B --fine F`, which
saves the rotator's gated clock, selects and stage-2 nodes; codes by blocks.find_lock_code
(the bench's own search) at each corner and scale.  Schematic, nominal devices, 5 ps step,
2026-12-20 21:05 to 21:35 UTC: at ss 2x (band 9 fine 18, T_dco 249.904 ps) the first periods
were 1.1093, 0.9950, 0.9997 (ratio 3 = 1).

**Cause: the hot slice's stage-2 node did not precharge.**  Ratio 3 (N23 2, nsw 2, step 2)
switches on every mux cycle, 187.5 ps apart.  The switch from p0 to p6 starts at p0's rising
edge (m falls, gck = nor(m, lb) rises); the new select s6 rises, the pull-up hands over and m
rises about 125 ps later at ss 2x; m falls again at p6's rising edge.  So m is high for only
about 50 ps, and gck is low for that time less its own fall delay.  In that low phase slice 6,
hot now, must precharge its TSPC stage-2 node (discharged at the edge that made it hot), or at
the next enabled edge its stage 3 does not pull s6 low: s6 stays hot beside the new s4.  After
the first switch out of reset (p0 selected and static until then, so m's fall at p0 started
from a full high level and the hand-over ended later) m was high for 47 ps and gck low for
only 18.3 ps; slice 6's stage-2 node stood at 0.485 vdd at gck's edge, s6 stayed high until
the edge after (two selects on for 230 ps), and the first output period came out 1.109 times
ratio 3.  Later p0 -> p6 switches had gck low for 30.5 ps (stage-2 node at 0.76 vdd, enough)
and then 40.5 ps.  At ss 1x gck was low for 63.0 ps after the first switch, at tt 2x 79.4 ps.
The doubled wires slow the hand-over (m's rise) and gck's fall, and the cut compounds: gck's
fall delay from m's rise was 34 to 37 ps, nearly all of m's high phase.

**Fix (circuits/rotator.sp):** the gck nor's pull-down on m (Ngn1) four fins instead of two
(the pull-down on lb stays two: lb changes only while gck is already low).  gck falls sooner
after m rises, so its low phase after the first switch at ss 2x grew from 18.3 to 55.6 ps and
the hot slice's stage-2 node is precharged (1.005 vdd) at every enabled edge.  Tried and not
taken (same deck, ss 2x): the stage-2 precharge pmos two fins in every slice, alone: gck low
14.5 ps (eight more clock-gate fins on gck slow its fall further), periods 1.1384 1.3774
1.0010; with the 4-fin pull-down: gck low 49.7 ps, periods 0.9946 0.9999 1.0001 (works, eight
more fins of clock load for nothing over the pull-down alone).

**Figures** (the deck above; before: the divider of main at 07be622, after: this fix; the
periods after the release as a share of 3 T_dco; gck low: the shortest low phase before an
enabled gck edge after the release; stage-2: the lowest level of a hot slice's stage-2 node at
an enabled edge, in vdd, before: slice 6 only, the slice that failed, after: every slice; CPU
of each run's ngspice process):

| corner | wires | band / fine (GHz) | T_dco (ps) | before: periods / (3 T_dco) | gck low (ps) | stage-2 (vdd) | CPU (s) | after: periods / (3 T_dco) | gck low (ps) | stage-2 (vdd) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70_25c | 1 | 54 / 10 (4.0004) | 249.980 | 1.0000 1.0000 1.0000 | 103.5 | 1.011 | 54.4 | 1.0000 1.0000 1.0000 | 111.1 | 1.011 | 49.2 |
| tt_0p70_25c | 2 | 48 / 23 (4.0002) | 249.987 | 0.9999 1.0000 1.0000 | 79.4 | 1.009 | 57.5 | 0.9998 1.0000 1.0000 | 87.3 | 1.009 | 58.8 |
| ss_0p665_100c | 1 | 18 / 13 (4.0001) | 250.000 | 0.9996 1.0000 1.0000 | 63.0 | 1.009 | 57.5 | 0.9996 1.0000 1.0000 | 73.4 | 1.009 | 56.4 |
| ss_0p665_100c | 2 | 9 / 18 (4.0016) | 249.90 | **1.1093** 0.9950 0.9997 | **18.3** | **0.485** | 52.9 | 1.0075 0.9997 1.0002 | 55.6 | 1.005 | 52.1 |
| ff_0p735_0c | 1 | 104 / 19 (4.0000) | 249.998 | 1.0000 1.0000 1.0000 | 119.1 | 1.013 | 64.0 | 1.0000 1.0000 1.0000 | 126.6 | 1.013 | 66.9 |
| ff_0p735_0c | 2 | 101 / 25 (3.9994) | 250.037 | 1.0000 1.0000 1.0000 | 108.5 | 1.011 | 59.2 | 1.0000 1.0000 1.0000 | 115.8 | 1.011 | 52.4 |

So the start check (each of the first three periods within 1 %) is met at every corner at both
loads after the fix.  The first period at ss 2x is still 1.0075 (5.6 ps long): the first
output edge comes from p6's first rising edge after the first switch, where m had been high
for only 42 ps (50 ps in later cycles), and ck = not m crossed vdd/2 19 ps after m's fall
against 24 ps later on (m's fall from a lower peak); the later periods are 0.9997 and 1.0002.
The bench's period figure counts from 2 ns after the release on, after these edges.

**The divider bench at ss 2x after the fix** (`signoff sim signoff/asrota.toml -D wires=2
divider --corner ss_0p665_100c --out build/signoff/divstart_w2_ss`, 2026-12-20 21:33 to 22:05
UTC, schematic, 70.3 CPU minutes (user 4220.5 s, sys 6.1 s, `time -v` of the whole command)
on the shared machine): the pre-run start check passed (band 9 fine 18, 4.0016 GHz, DCO
period 249.904 ps, first clk_out rising edge 3.0523 ns, as in the block run), but the
measurement could not be made and every figure printed `failed`: in chains 0, 1 and 2 the last
change, into ratio 3, was not in force before the record's end ("code of ratio 3 requested at
111.4 / 107.7 / 110.3 ns is not in force before the next request").  Read from the chains'
waves (not a figure of the bench): the first periods after those changes were 3.208 (23 -> 3)
and 2.954 (22 -> 3) T_dco, and after 18 -> 3 the new select s6 rose 130 ps after its gck edge
and m stayed low for 346 ps, so no ratio-3 edge came before the end; chain 3 (fixed toggles,
3 -> 3.5 -> ... -> 10 -> 3) was measured with 5 torn changes (first periods 3.291 after
3 -> 3.5, 5.727 after 4 -> 4.5, 6.952 after 6 -> 7, 10.302 after 7 -> 10, 2.956 after
10 -> 3), no two-hot cycle, shortest phase 47.8 %.  So at ss 2x the first switches after a
ratio change miss their mux cycle: the switch out of a static select (the same compressed
first hand-over as at the start) against the wrap detector's settling (s0 turned hot from s2,
then slice 6 takes zb = not nor(s1..s7) one mux cycle later) and the code load's race to the
rotate enable and the step-select pass gates.  Not fixed here; open.  The second attempt at doubled wire loads, with where the margin goes
and what was tried: docs/failures/phdiv-switch-margin-2x.md (open).

The design runs at ss 2x on this fix (phdiv alone on the bench-only phase source, schematic,
nominal, 2026-12-20 22:09 to 22:16, one ngspice run at a time) show how little is left there:
`python3 sizing/size_phdiv.py --wires 2 --fc 05,0E ss_0p665_100c`: at a step of two the switch
is over 14.6 ps before the new phase's next rising edge (margin c; 51.9 ps at 1x, Switch
timing in docs/phdiv.md) and its last event comes 172.9 ps after the old phase's rising edge
of the 187.5 ps; d 80.3 ps, a 3.7 ps, b 38.5 ps; gck low at least 68.8 ps, hot stage-2 node at
least 1.007 vdd; two selects on 4.0 % of the time; hold ab 0.671, hold ob 0.558 vdd with
clk_fab peaking at 0.188 vdd; periods 3.0 (fc 0x0E: c 36.0 ps, 5.25).
`python3 sizing/size_phdiv.py --wires 2 --load ss_0p665_100c`: the last loaded code output
settles 160 to 164 ps after the mux falling edge before the load and 16 to 28 ps before the
next one (58 to 63 ps at 1x), the loads into 4.5, 3 and 5.25 as asked on that source.

**What was not run:** mismatch at the start (the bench is nominal); the loop bench, whose
start has the same first switch; the divider bench at tt and ff at 2x and at 1x on this fix.
