# phdiv: the first period after a change between a switching and a non-switching ratio off by 6 ps at ss

**Seen.**  At ss_0p665_100c the first clk_fab period after a change between ratio 3 (a step of
two phases on every mux cycle) and a ratio with no switch (24) came out 5.9 ps off: 24.0238
T_dco after 3 -> 24 and 2.9766 after 24 -> 3 in the design run of phdiv alone (below), 2.976
after 23 -> 3 in the divider bench's chain 1 at ss, 0.79 % short, over the bench's 0.7 %
tolerance, so the bench could not tell that period's ratio and failed
(docs/failures/divider-ss-last-change.md).  At tt and ff the same change was under 1 ps off.

**Cause: the mux node m did not settle high before its fall after a switch with a step of
two.**  m = not p<k> through one tristate driver; its falling edge (the phase's rising edge)
times every output edge.  With no switch m rises at the phase's fall and has 125 ps before its
next fall; after a switch with a step of two it rises only once the new pull-up is enabled
(the new slice's pmos enable sb falls about 100 ps after the old phase's rising edge at ss,
while the new phase fell 62.5 ps after it), 87.5 ps before its next fall.  The pull-up (a
one-fin pmos enable on a two-fin input, into m's sixteen enable drains) rose m with a 10-90 %
time of about 95 ps at ss, so m stood at 0.83 vdd at its fall after such a switch and at 0.94
vdd after none, and the fall crossed vdd/2 5.4 ps sooner (mean over the switches; phase to m
27.9 ps against 33.2 ps).  A change's first period starts at an edge of the old code's kind and
ends at one of the new code's, so it carries that difference once; every later period is
whole.  At tt and ff m settles either way.

**Fix (circuits/phmux.sp, circuits/rotator.sp):** a pull-up twice as strong, so that m reaches
the rail in either time: the mux's pmos enables two fins and its pmos inputs four (it adds
eight drain fins to m, so every phase-to-m delay grows, by 13 ps at ss); and a faster switch
that pays the hand-over's share back: the rotator's stage-2 nmos pair two fins, stage-3 pmos
four fins, stage-3 nmos pair two fins, output inverter nmos four fins (the new pull-up on and
the old pull-down off sooner, the order kept), and the clock gate's pmos on lb eight fins
(gck rises sooner: the switch margin c at ss with doubled wire loads 16.5 ps against 14.6 before
the change).  No device added or removed: fins only (phmux 24 more, rotator 68 more).  The
figures before and after, the runs and what was tried: docs/phdiv.md, First period after a
change between a switching and a non-switching ratio.
