# Rotator: two selects on at once at ff (keeper fed from the slow output)

What failed: the hand-over design run (sizing/size_phdiv.py, 2026-12-19) at ff_0p735_0c with
fc 0x05 (ratio 3, a step of two phases on every mux cycle) printed switch margins that made
no sense (an order margin of 558 ps and a gap of -509 ps).  Its waveforms showed the rotator
two-hot: two nmos enables high 91 % of the time, the pair rotating together, so that two
tristate drivers whose phases are two eighths apart drove the mux node at once.  The output
periods were still right (3.000 T), which is why neither the divider bench's period and phase
rows nor the loop bench's fabric ratio showed it.  Typical and slow corners were one-hot.

Cause: on the first switch after the code registers took the step of two, slice 0's stage 3
pulled s0 low during a gck pulse of 72 ps (a step of two shortens the mux node's low phase to
67 ps), but s0's keeper was the weak inverter from sb0 back to s0, and sb0 rises slowly by
design (a one-fin rvt pmos, which orders the pull-up hand-over).  When gck fell, stage 3 let
go before sb0 had risen, and the keeper, still seeing sb0 low, pulled s0 back up (at 745 ps):
a second hot bit, which the one-hot ring then kept.

Fix (found, not yet in circuits/rotator.sp): each slice's keeper fed by its own fast inverter
(s<j> to kb<j>, slvt one fin), so that it follows s<j> within one gate delay while sb<j> keeps
its slow rise for the hand-over (16 devices more, 170 in the rotator).  Measured on that
candidate (runs of 2026-12-19, schematic):
- the same design run: at every corner and both codes one nmos enable high at least 94.7 % of
  the time and never none, two only during the hand-overs (at most 5.3 %, ff at a step of 2);
  switch margins in docs/phdiv.md;
- the divider bench at the three corners (four chains each): period_error_pct 0.0549 / 0.0811
  / 0.0181 %, 33 ratios, min_phase_pct 48.71 / 48.42 / 48.98 % (tt / ss / ff), all met;
- the loop bench at the three corners, but with another start as well (a stored lock point
  as the fine preset, docs/failures/loop-gear-exit-lock-lost.md), so those runs judge the
  start and not the rotator alone;
- the loop bench at tt with this project's start (run of 2026-12-19 07:21, beside the CI run):
  locked 1, lock flag 182 ns after enable, hold error 6.89 ps p-p, jitter_pp_ps 8.07 (the
  present rotator gives 7.76 with the same start), fabric ratio 3.00 to 24.00.
Why not applied yet: with the candidate the deterministic jitter at tt comes out 0.07 ps over
its 8 ps (the limit cycle's margin was 0.24 ps), and the loop bench at ss and ff has not been
run with it and this start; applying it needs the jitter margin first (a smaller kick or a
corner-stable fine unit, det_jitter in signoff/pending), then the loop at three corners and a
CI run.  It stands in signoff/pending (phdiv_two_hot) until then.
