# phdiv: a late pull-up made a runt on the mux node at the slow corner

What did not work: at ss_0p665_100c ratio 3 (fc 0x05) read 3.5 and ratio 4.5 read 5.25 on the
bench-only phase source, while tt and ff were right.  Waveforms: after a step-2 switch the mux
node rose only to 0.42 V before the new phase pulled it down again, so the clock gate saw no
falling edge and the second switch of each C23 cycle was lost.

Cause: that version delayed the rotator clock by two inverters after the mux node (to keep
the old pull-down on until the mux node was fully low) and used a symmetric output inverter.
From the old phase's rising edge to the new pull-up being enabled took about 165 ps, against
187.5 ps to the new phase's rising edge, so the mux node's high phase was a runt.

Fix: the clock gate takes the mux node directly (gck = nor(m, lb)), the slice's stage-3 pmos
is two fins, and the output inverter has a strong nmos (fast new pull-up on) and a weak rvt
pmos (slow old pull-up off), so a pull-up is always enabled when the mux node must rise.
After the fix ratios 3, 4.5, 24 and 3 again came out exact at ss, tt and ff (transition
periods within 2.5 ps).
