# Phase divider: released while the ring was parked, it kept its power-up ratio

Seen (loop bench runs of 2026-12-19 14:31 to 15:33, schematic, every corner): after the
preset start the fabric clock ran at ratio 4 (first clk_fab periods 4.00 DCO periods) although
RATIO held code 0x05 (ratio 3) from reset, until the first code change; the run's ratio change
was 4 to 24, not 3 to 24, and the bench printed the jitter figure as failed.

Cause: the sequencer released div_rstb while the ring was parked (en_dco low) and started the
ring one edge later, so that the feedback divider counts from the ring's first edge.  The phase
divider's reset flop (div23) and its code synchroniser (syncdiv) act only on clock edges: with
no clock during the reset, the power-up state stayed, and the divider never loaded code 0x05.
The divider bench never showed it: it releases the reset with the ring running.

Fix (rtl/sequencer.sv, model/logic_twin.py): a preset start now restarts the divider once
with the ring running, as every band-search trial does: div_rstb falls at +5 (state ALIGN, 7)
and rises at +6, where the loop closes; the first filter update moves from +6 to +7.  The
first feedback edge then comes a fixed time after the release edge, set by the DCO period and
div16's delay, which the model computes as for a search trial.  The circuits' own reset path
(a synchroniser that holds the reset while the clock is parked) stays open work with the rest
of the phase divider's repairs (docs/failures/phdiv-repairs.md).
