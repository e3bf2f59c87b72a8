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

Fix (in circuits/rotator.sp): each slice's keeper is fed by its own fast inverter (s<j> to
kb<j>, slvt one fin), so that it follows s<j> within one gate delay while sb<j> keeps its slow
rise for the hand-over.  The ring also corrects itself now: the bit that wraps round from
slice 0 is nor(s1..s7), so a second hot bit is dropped when it leaves slice 0 while another is
hot (191 devices in the rotator with the detector).

Measured before it went in, on a candidate with the fast keeper feed alone (runs of
2026-12-19, schematic): the same design run one-hot at every corner and both codes; the
divider bench at the three corners met (0.0549 / 0.0811 / 0.0181 %, 33 ratios, 48.71 / 48.42 /
48.98 %); the loop bench at tt with the project's start locked with jitter_pp_ps 8.07 against
7.76 with the old rotator (the limit is 8: the limit cycle's margin was 0.24 ps, det_jitter in
signoff/pending).  The loop bench has not been run with the rotator as it is now.

Measured with it in place: in the candidate of 2026-12-19 (the same rotator, another code
synchronizer; sizing/size_phdiv.py, phdiv alone on the bench-only phase source) one nmos enable
high at least 94.5 % of the time at every corner and code, two only during the hand-overs,
never none, and the same with mismatch at ff and ss.  In the divider of commit 56f4fea and
after (adopted; docs/phdiv.md, Switch timing and Bench figures): with mismatch at ff (seed 1)
two on at most 6.2 % of the time, never none; the divider bench counts the output cycles with
more than one select on at a sampled instant away from the switch (two_hot_cycles) at every
corner.  The loop bench has not been run with this rotator (it is the integrator's: the loop
deck's phdiv line needs fc_req).
