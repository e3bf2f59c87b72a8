# phdiv: a switch launched at the start of the both-low window is too slow at the slow corner

What did not work: the classic scheme, with the rotator clocked on the mux node's rising edge
(the old phase's falling edge, the start of the window where old and new phases are both low),
must finish the switch within 2/8 T = 62.5 ps for a step of 2 at 4 GHz.  Design runs at
ss_0p665_100c (bench-only phase source, eight one-hot tristate drivers, 2/2 and 4/4 fins)
measured 36 ps from a phase edge to the mux node and 32 ps more through a NAND/inverter clock
gate into eight TSPC clock loads, before any flip-flop delay.

Cause: the mux node carries sixteen enable-device drains (about 0.06 fF a fin); its delay does
not fall with wider drivers (36 ps at 2 fins, 34 ps at 4), so the window cannot be met with
margin by sizing.

Fix: the switch starts at the old phase's rising edge (mux node falling), T/2 earlier, and is
ordered so that it is glitch-free in every part of the cycle: old pull-down off, new pull-down
on, new pull-up on, old pull-up off (circuits/rotator.sp).  It must be over before the new
phase's next rising edge, T - nstep*T/8 after its start (187.5 ps for a step of 2).  The
hand-over of the pull-up then still takes place while m is high; the hand-over of the
pull-down takes place while both phases are high.  This departs from "every switch inside the
both-low window" and is recorded as such in docs/phdiv.md.
