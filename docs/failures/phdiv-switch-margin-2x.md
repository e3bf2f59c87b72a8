# phdiv: the switch and the code load short of their mux cycle at ss with doubled wire loads (three attempts, open)

**Seen.**  After the gck fix (docs/failures/phdiv-gck-low-phase.md, the first attempt at
doubled wire loads) the divider bench at ss_0p665_100c with `-D wires=2` passed its start
check but measured nothing: the first switches after a ratio change missed their mux cycle.
The design runs of phdiv alone (sizing/size_phdiv.py, the bench-only phase source) showed
how little is left there at ss 2x: at a step of two the switch was over only 14.6 ps before
the new phase's next rising edge (margin c; 47.4 ps at ss 1x), and the last loaded code bit
settled only 16 to 28 ps before the next mux falling edge (58 to 63 ps at ss 1x).

**Not fixed.**  No sizing change is committed: every change tried that brought c back to
40 ps or more at ss 2x broke the first switch out of a static select (in the design deck,
whose reset is released with the phases running, the first output period came out 2.24 to
3.24 times ratio 3 where main gives 3.02), and the one that kept that switch whole left c at
35 ps.  The code load reached 29 to 38 ps with three more changes.  What follows
is what was measured and why; the circuits are those of main at 03ed4dc.

## Where the margin goes (ss_0p665_100c, fc 0x05, a step of two every mux cycle)

The worst switch (from p4 to p2), times from the old phase's rising edge at vdd/2, schematic,
nominal devices, 7 ns records (`python3 sizing/size_phdiv.py --wires W --fc 05,0E
ss_0p665_100c`; 1x run 2026-12-20 22:20 to 22:23 UTC; 2x: the waves of the run of 22:09 to
22:16 on the same circuit, analysed again with `--reuse`; the per-switch times read from the
same waves, not printed by the script):

| event | 1x (ps) | 2x (ps) | 2x - 1x |
|---|---|---|---|
| m falls (the mux) | 28.2 | 28.9 | +0.7 |
| gck rises (nor(m, lb)) | 55.0 | 61.3 | +6.3 |
| old nmos enable s4 falls (stage 3's one-fin nmos stack) | 95.7 | 112.6 | +16.9 |
| new nmos enable s2 rises (stage 3's two-fin pmos) | 89.2 | 107.0 | +17.8 |
| new pmos enable sb2 falls (two-fin nmos) | 99.9 | 121.6 | +21.7 |
| old pmos enable sb4 rises (one-fin rvt pmos) | 140.1 | 172.9 | +32.8 |
| new phase's next rising edge | 187.5 | 187.5 | |
| margin c | 47.4 | 14.6 | -32.8 |

The old pmos enable's rise (old pull-up off) takes 60 ps after the old nmos enable's fall at
2x against 44 at 1x: its one-fin rvt pmos drives sb4's 2x wire (4 cwire at 2x, 0.69 fF at
ss) and the pass gate into the next slice's input; sb0, which feeds no pass gate (slices 6
and 7 take zb), rises 13 ps sooner, so the switches out of p0 have c 27.3 ps and set b, the
no-gap margin, at 38.5 ps.  The old nmos enable's fall (a one-fin nmos stack on s4's 2x
wire) adds 11 ps, gck's rise 6 ps.

The code load (`--load`, loads 3 -> 4.5 -> 3 -> 5.25; 1x 2026-12-20 22:23 to 22:30, 2x the
waves of 22:08 to 22:13 on the same circuit), times from the mux falling edge before the
load to each node at vdd/2 (the three loads):

| node | 1x (ps) | 2x (ps) |
|---|---|---|
| ck (not m; ck's 3x wire) | 21.0 | 27.6 to 27.9 |
| c23 | 47.8 to 47.9 | 59.9 to 60.2 |
| tq | 85.2 to 85.5 | 106.0 to 106.4 |
| ld (fed from tqb) | 91.8 to 93.1 | 113.1 to 114.1 |
| n3 (the last: latch inverter, then a one-fin inverter on n3's 2x wire) | 126.6 to 129.8 | 159.7 to 163.8 |
| st1b (third load) | 131.0 | 162.0 |
| w0b | 120.3 to 122.7 | 150.8 to 153.1 |

So 21 ps of the 34 go before ld (ck 7, c23 5, the toggle flop 9) and 13 after it (the
code outputs' one-fin inverters on 2x wires).

## What was tried (ss_0p665_100c, 2x, fc 0x05, one run each, 2026-12-20 22:23 to 22:53 UTC)

Each trial is main's circuit with the devices named; figures as printed by
`python3 sizing/size_phdiv.py --wires 2 --fc 05 ss_0p665_100c` (margins in ps, two-hot the
share of time with two nmos enables high) and, from the same waves, the first switch after
the reset release (s0 to s6, the select static on p0 until then): b at that switch, the
highest level of m in its high phase after it, the lowest of ck, and the first three output
periods in T (the deck releases the reset at 0.32 ns with the phases running; those periods
come before the script's T_SKIP and are not in its printed periods):

| trial | devices changed | a | b | c | d | two-hot | gck low | first switch: b, m peak, ck min | first periods / T |
|---|---|---|---|---|---|---|---|---|---|
| main (before) | - | 3.7 | 38.5 | 14.6 | 80.3 | 4.0 % | 68.8 | 33.8 ps, 0.670, 0.231 vdd | 3.0198 2.9999 3.0 |
| A | Nop0..7 (old pull-up off) rvt 2 fins | 3.8 | 27.7 | 37.3 | 86.1 | 4.0 % | 57.2 | 22.8 ps, 0.610, 0.471 vdd | **2.6985** 2.9996 3.0 |
| B | A, and the gck nor's pmos Ngp1, Ngp2 8 fins | 4.0 | 24.5 | 49.1 | 95.2 | 3.0 % | 44.3 | 19.2 ps, 0.607, 0.457 vdd | **3.2359 2.9715** 2.9976 |
| C | A, and Ngp1 (gate lb) 8 fins | 5.7 | 25.7 | 44.3 | 91.3 | 2.9 % | 54.4 | 20.4 ps, 0.606, 0.486 vdd | **2.4181** 3.0004 3.0 |
| D | C, and stage 3's pmos Nf<j>3p 4 fins | -7.0 | 39.1 | 35.0 | 94.1 | 8.9 % | 68.2 | 36.5 ps, 0.684, 0.151 vdd | 3.0102 2.9999 3.0 |
| E | D, and stage 3's nmos pair Nf<j>3c, Nf<j>3a 2 fins | 21.4 | **-0.9** | 73.1 | 91.5 | 0.0 % (none on 6.3 %) | 61.5 | -4.2 ps, 0.600, 0.508 vdd | **2.2376** 3.0101 3.0011 |
| F | D, and stage 3's clock nmos Nf<j>3c 2 fins | 9.4 | 19.7 | 55.8 | 95.3 | 0.3 % | 61.9 | 14.8 ps, 0.609, 0.472 vdd | **2.7048 3.0052** 3.0003 |

CPU of each run's ngspice process (its deck.cpu.json): 106.6, 105.4, 108.6, 112.5, 105.3 and
117.4 s for A to F.

**Why the start breaks: the old pull-up carries m up after a switch.**  m must rise between
the old phase's fall (122.6 ps after its rising edge at this switch) and the new phase's next
rise (187.5 ps).  Until the old pmos enable rises, the old driver, whose phase is now low,
pulls m up as well; the new driver's pull-up comes only with the new pmos enable (134 ps at
the first switch at ss 2x on main).  At the first switch out of a static select the hand-over
runs about 12 ps later than in the steady switching (gck rises 71.2 ps after the edge against
61.3, m falling from a full high level; the new pmos enable falls 134.1 ps after it against
121.6), so that m's high phase is the
shortest there, and it is shorter the sooner the old pull-up lets go: with b at that switch
33.8 ps (main) m rose to 0.670 vdd and ck fell to 0.231 vdd; with 15 to 23 ps (A, B, C, F)
and -4.2 ps (E) m peaked at 0.60 to 0.61 vdd, ck, the clock of div23 and of the retiming
flop, fell only to 0.46 to 0.51 vdd, and the first output period came out 2.24 to 3.24 T
(traced in C's load run: the retiming flop's ob fell 123 ps later than on main, at the next
mux cycle's edge).  So the old pull-up's release sets both: later gives the
first switch more b, sooner gives c more (c + b, the time from the new pmos enable's fall to
the new phase's next rise, is 65.9 ps at the worst steady switch on main and 53.4 ps at the
first switch), and at ss 2x there is not room for c of 40 ps and the b the first switch
needs (about 34 ps, main's value, which let ck fall only to 0.23 vdd) unless the new
pmos enable falls sooner.  D moves it sooner (stage 3's pmos 4 fins: the new nmos enable
rises 14 ps sooner) and keeps the first switch whole (m 0.684 vdd, ck 0.151 vdd, first period
3.0102), but the extra drain on every s<j> slows the old nmos enable's fall by 8 ps, so c is
35.0 ps, a -7.0 ps (the new pmos enable on before the old nmos enable is off; the new phase
is high then, as at ff 1x) and two selects are on 8.9 % of the time against 4.0 %.  The
divider bench's misses at ss 2x after a ratio change (docs/failures/phdiv-gck-low-phase.md)
come at first switches after a stretch of a static select, the same kind of switch; not
traced further in its waves.

**The code load** (`python3 sizing/size_phdiv.py --wires 2 --load ss_0p665_100c`, one run each):
- L (C's rotator, and the one-fin output inverters of n3, w1b, w0b two fins, Nn3ip/Nn3in,
  Nl2ip/Nl2in, Nl1ip/Nl1in): last code output 155 to 160 ps after the mux falling edge, 22 to
  32 ps before the next (main: 16 to 28); the first output period after reset 2.4181 T (C's
  rotator, above); 430.6 s of CPU;
- M (D's rotator, L, and div23's ck inverter Nckp/Nckn 4 fins: ck 21.0 ps after m at 2x, as
  at 1x): 149 to 155 ps, 29 to 38 ps before the next; ld 106 ps; first periods 3.0058 2.9999
  3.0; 336.8 s of CPU.
The rest of the 2x growth sits in c23 (31.6 ps after ck against 26.8 at 1x) and the toggle
flop (46 ps from c23 to tq against 37.5); not tried.

**Next step (attempt 3, not run):** from D (new pull-up sooner), release the old pull-up a
little sooner than D does without going below the first switch's b of about 34 ps at ss 2x,
and measure b, m's peak and ck's low at the first switch out of a static select beside c:
that switch, not the steady switching, bounds the old pull-up's release.  sizing/size_phdiv.py
does not print it today (its T_SKIP leaves the start out); the block start deck
(benches/blocks/phdiv_start.py --order divider) and the divider bench do contain it.  For the
code load, M and then c23's and the toggle flop's drive (c23 inverter, tq/tqb) at 2x.

## Before: the design runs of main at 1x and 2x

Switch timing (`python3 sizing/size_phdiv.py --wires W --fc 05,0E CORNER`; fc 0x05 unless
marked; a, b, c, d, last event, hold and peak columns as in docs/phdiv.md, Switch timing):

| corner | wires | a (ps) | b (ps) | c (ps) | d (ps) | last event (ps) | two on | hold ab | hold ob | clk_fab peak | gck low (ps) | stage-2 (vdd) | periods / T | fc 0x0E: c (ps) / b (ps) / two on |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70_25c | 1x | -5.5 | 24.8 | **75.9** | 116.8 | 111.6 | 4.4 % | 0.722 | 0.604 | 0.044 | 112.6 | 1.011 | all 3.0 | 106.4 / 24.7 / 4.0 % |
| ss_0p665_100c | 1x | -0.5 | 27.6 | **47.4** | 97.1 | 140.1 | 3.3 % | 0.708 | 0.597 | 0.065 | 81.0 | 1.009 | all 3.0 | 73.3 / 27.1 / 2.8 % |
| ff_0p735_0c | 1x | -10.4 | 25.0 | **95.0** | 131.6 | 92.5 | 7.0 % | 0.751 | 0.639 | 0.032 | 127.5 | 1.013 | all 3.0 | 126.2 / 24.9 / 5.8 % |
| tt_0p70_25c | 2x | -3.1 | 30.4 | **53.0** | 102.6 | 134.5 | 4.6 % | 0.672 | 0.564 | 0.063 | 92.4 | 1.009 | all 3.0 | 80.9 / 30.1 / 4.1 % |
| ss_0p665_100c | 2x | 3.7 | 38.5 | **14.6** | 80.3 | 172.9 | 4.0 % | 0.671 | 0.558 | 0.188 | 68.8 | 1.007 | all 3.0 | 36.0 / 37.5 / 2.0 % |
| ff_0p735_0c | 2x | -9.6 | 29.2 | **77.4** | 120.7 | 110.1 | 6.6 % | 0.701 | 0.587 | 0.049 | 116.9 | 1.011 | all 3.0 | 108.3 / 29.1 / 5.8 % |

Code load (`python3 sizing/size_phdiv.py --wires W --load CORNER`):

| corner | wires | ld after the mux edge (ps), three loads | last code output after it (ps) | margin to the next mux edge (ps) | latency toggle to the new ratio's first edge (ns) |
|---|---|---|---|---|---|
| tt_0p70_25c | 1x | 68 / 69 / 68 | 95 / 93 / 97 | **92 / 95 / 91** | 1.58 / 1.456 / 1.456 |
| ss_0p665_100c | 1x | 92 / 93 / 92 | 130 / 127 / 131 | **61 / 63 / 58** | 1.612 / 1.488 / 2.805 |
| ff_0p735_0c | 1x | 54 / 55 / 54 | 75 / 73 / 76 | **113 / 114 / 111** | 1.557 / 1.432 / 1.432 |
| tt_0p70_25c | 2x | 82 / 83 / 82 | 116 / 114 / 116 | **72 / 74 / 72** | 1.599 / 1.475 / 1.475 |
| ss_0p665_100c | 2x | 113 / 114 / 113 | 164 / 160 / 163 | **16 / 28 / 23** | nan / 1.575 / 2.898 |
| ff_0p735_0c | 2x | 63 / 64 / 63 | 88 / 86 / 89 | **99 / 101 / 99** | 1.572 / 1.447 / 1.447 |

Schematic, nominal devices, phdiv alone on the bench-only phase source, one ngspice thread a
run (ASROTA_JOBS=1), 2026-12-20 22:20 to 23:06 UTC, at most two of these runs at a time on
the shared machine; the ss 2x switch row is the waves of the run of 22:09 to 22:16 on the
same circuit analysed again by `--reuse` (the deck the script builds now is the same line for
line), and its code-load row, rerun at 22:52 to 22:59, repeats that run's figures.  So at 2x
only ss is short (c 14.6 ps, code load 16 to 28 ps); tt keeps c 53.0 ps and 72 to 74 ps of
code-load margin, ff 77.4 and 99 to 101.  At ss 2x the ratio-4.5 periods alternate 4.5249 /
4.4749 T (6.2 ps either way) against 4.5059 / 4.4941 at ss 1x and within 0.0037 T at tt and
ff, so the latency of the load into 4.5 finds no period within 0.01 T of it (nan); not
traced.  The start from reset on this divider: the block start deck's table in
docs/failures/phdiv-gck-low-phase.md (first three periods within 1 % of ratio 3 at every
corner and load).  No "after" runs: nothing was changed.  Not run: the divider bench (no
block change to check; the 23:00 cut-off for it passed before the block runs were done),
mismatch seeds, the 12 ns 0x3E records.  CPU: 79.2 minutes for the 24 ngspice runs of this
note (the before runs and the trials; each run's deck.cpu.json).


## Third attempt (2026-12-21): the hand-over fix, on the bench at ss 2x (missed)

**Tried.**  The circuits of commit 434a2b2 (docs/failures/phdiv-handover-first-period.md):
the mux's pull-up twice as strong (m settles before its fall after any switch), the rotator's
stage-2 nmos pair two fins, stage-3 pmos four, stage-3 nmos pair two, output nmos four, and the
gck nor's pmos on lb eight (gck rises sooner).  That is this note's next step in part: the new
pull-up comes on sooner after the old phase's edge and m no longer leans on the old pull-up
after a switch; the old pull-up lets go a little sooner (b 31.7 ps at ss 2x against 38.5).
Design run (`ASROTA_JOBS=1 python3 sizing/size_phdiv.py --wires 2 --fc 05 ss_0p665_100c`,
06:08 to 06:10 UTC, 99 s of CPU): a 5.9, b 31.7, **c 16.5** (14.6 before), d 69.4 ps, two on
0.2 %, gck low 116.9 ps (68.8), hold ob 0.535 vdd (0.558); the code load at 2x not rerun (its
path, div23 and syncdiv, is unchanged, but it is timed from m's fall, now 13 ps later after
the phase at 1x).

**The figure.**  `signoff sim signoff/asrota.toml -D wires=2 divider --corner ss_0p665_100c
--out build/signoff/mux-ss-w2` (2026-12-21 06:55 to 07:15 UTC, schematic, nominal; band 9 fine
19, T_dco 250.08 ps): the pre-run start check passed (first clk_out edge 2.8438 ns), but the
bench measured nothing: "code of ratio 3 requested at 1.113e-07 s is not in force before the
next request", every divider figure printed failed.  Read from the four chains' waves with the
bench's edge and ratio functions (measure.edges at vdd/2 on clk_out, divider_measure.ratio_of;
a look at the record, not a figure of the bench): of 37 changes, 16 had a first period off by
more than 3 ps, 14 of them beyond the 0.7 % tolerance: every change into ratio 3 came out 3.245
T_dco (+61 ps, one step of two missing, so no chain's last change is seen: hence the message),
4 -> 4.5 4.7474 T_dco (+62 ps, the same), 17.25 -> 20 +63.7 ps, 11 -> 13.5 +60.4, 16.5 -> 21
+74.1, 21 -> 22 -64.7, 15.75 -> 16.5 -42.3, 7 -> 10 +66 ps (as at 1x), 9 -> 11.25 -27.9, 3 -> 7.5
-30.1, and within the tolerance 3 -> 24 and 3 -> 8 -27.1 ps, 7.5 -> 10.5 -8.2 ps; the other 21
within 3 ps, and every later period whole.

**Why missed.**  The misses are whole steps of the first switches after a load (about 62.5 ps,
a step of two) and a second kind of about 27 ps at the first edge after the load; the first is
this note's: the loaded code reaches div23's rotate enable too late at ss 2x (16 to 28 ps of
margin on 388eb31's circuits, not improved here), so the first switches after a change fall a
mux cycle out.  The switch itself (c 16.5 ps) is not what misses now.  7 -> 10 is torn in the
same way as at 1x (one output edge 66 ps late, docs/failures/phdiv-torn-7-to-10-ss.md).  Next:
the code load's path at ss 2x (c23's and the toggle flop's drive, the code outputs' inverters,
trial M above), then the bench at ss 2x again.
