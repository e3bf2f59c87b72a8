# Phase divider repairs: a candidate, measured, not adopted yet

What the candidate mends (all on schematic, runs of 2026-12-19; the patch
docs/failures/phdiv-repairs-candidate.patch holds it, against commit 6781b15, for `patch -p1`):

1. Rotator two-hot at ff with a step of two (docs/failures/phdiv-keeper-two-hot.md): each
   keeper fed by its own fast inverter, and a self-correcting ring of selects (slice 0's
   input is "none of s1..s7 high").  Hand-over with mismatch (seeds 1 and 2 at ff and ss,
   fc 0x05 and 0x3E): one-hot apart from the hand-overs (two selects at most 5.9 % of the
   time).  Open: at a step of two, two odd hot bits stay until a step-1 code.
2. fc, a clock-domain crossing from the reference-clocked logic: two static flip-flops a bit
   on the divider's own clock, and static gates driving the step-select pass gates.  Open:
   the six bits are synchronised one by one.
3. div23's reset: a two-flop synchroniser cleared at once by rstb, so the reset holds while
   the ring is parked (the loop's start order); in a start-order run of phdiv alone clk_out
   stayed at or below 0.07 vdd and the first periods were 4.0 and then 3.0 DCO periods at all
   three corners.
4. TSPC holds (div23 FA, syncdiv FT): clock device moved to the bottom of stage 3, stage 2 at
   two fins; with mismatch at ss (seed 2) the held node dipped to 0.547 vdd, about 30 mV of
   margin: a static FA is the next step.
5. Stale comments, the mux node m's wire load (three leaves), the bench's clk_fab load.

Figures of the candidate (divider bench, schematic, nominal devices): tt, all 33 ratios:
period error 0.0352 %, 33 ratios, shortest phase 48.95 %; ss and ff, 6 of the 33 ratios
only (a short design run): 0.0954 / 0.0075 % and 49.09 / 49.09 %.

Why it is not in circuits/ yet: the full divider bench ran at tt only, not at ss and ff; the
loop and power benches were not run with it; and the candidate grows phdiv from 399 to 659
transistors (the static synchronisers), which makes the divider bench cost about 98
core-minutes a corner (73 before) and would lengthen every transistor loop run by about the
same share, in a CI whose longest path is the loop.  Next: a smaller synchroniser (fc needs
only its step and ratio bits to cross, at one safe state of the divider), then the full
divider bench at three corners and the loop with it.
