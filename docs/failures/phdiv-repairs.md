# Phase divider repairs: the candidate of 2026-12-19, adopted

The candidate (measured on schematic, 2026-12-19, recorded then as a patch against 6781b15 that
no longer applied to the benches) mended what the design review had found in the phase
divider.  Its circuits were re-derived into circuits/ and the patch was deleted:

- commit 56f4fea: the rotator's keeper fed by its own fast inverter, the wrap corrector
  (nor(s1..s7) wraps round from slice 0) and the latch's reset device
  (docs/failures/phdiv-keeper-two-hot.md); div23's static reset synchronizer, cleared at once
  by rstb (docs/failures/phdiv-reset-parked-clock.md, phdiv-weak-keeper-flop.md); FA's stage-3
  device order and two-fin stage 2 (docs/failures/phdiv-tspc-hold-dip.md); the mux node m at
  3x wire (three leaves), and one cwire a leaf on every net that reaches several;
- commit 11f24bf: not the candidate's twelve synchronizing flip-flops (240 devices, the bits
  synchronized one by one) but the specification's interface for fc: only fc_req is
  synchronized (two static flip-flops on tq and the request last taken) and all six bits load
  at once into static latches (docs/failures/phdiv-cdc-dynamic-registers.md); the counter's
  flip-flops static, FO's stage-3 order as FA's, clk_fab = nor(ob, rsyncb);
- commit ae9fda7: the divider bench driving fc and fc_req per the protocol, with changes at
  fixed instants, two_hot_cycles and torn_changes (docs/phdiv.md, Bench figures).

phdiv went from 399 to 556 transistors (the candidate: 603).  Why the candidate was not
adopted before: the full divider bench had run at tt only, the loop and power benches not at
all, and its size made the divider bench and the loop dearer.  Of those, this adoption ran
the divider bench at the three corners (docs/phdiv.md); the loop bench (whose deck is the
integrator's and needs the fc_req pin) and the power bench have not been run with it.
