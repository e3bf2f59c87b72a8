# phdiv: a reset in clk_fab's high phase cut it (a runt on the router's clock)

What was wrong: div16 and phdiv share the logic's div_rstb (the band search's trials pull it
low for one reference cycle, 4 ns, and the ALIGN step restarts the divider too), and rstb low
cleared div23's reset synchronizer at once, so rsyncb rose and forced clk_fab = nor(ob,
rsyncb) low whatever phase it was in; the rotator jumped to p0 and the code latches opened at
the same instant.  A reset that came in a high phase ended it early: a runt on clk_fab, the
fabric's clock, at every trial that fell there.

Fix (2026-12-21): the reset take in syncdiv.  rstb passes into the divider (rstgb, to div23,
the rotator, S1..S3 and the latches) only while clk_fab and tq are both low, and once taken it
holds until rstb rises: the flag rgi = not(not rstb * (rtk + nor(clk_fab, tq))), rtk = not
rgi, rstgb = not rtk (14 devices; the output inverter since the race of
docs/failures/phdiv-reset-take-race.md).  A reset shorter than the rest of a high phase (at most half a period and a mux
cycle, 3.25 ns at ratio 24 at 4 GHz) is missed; the open-loop divider runs on with its code.
At power-up with rstb low the take needs no clock: every pull-up of the flag rgi is gated by a node
that follows the supply up (rst) or starts at the taken state's level, so the flag comes up
taken.  Figures (reset pulses at instants across the high phase at ratio 3 and 24, tt, ss,
ff; the start in the loop's order): docs/phdiv.md, reset in the low phase.
