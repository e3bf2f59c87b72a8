# Fabric clock at ratio 4 in the loop: first blamed on the parked release, then found in the reset

Seen (loop bench runs of 2026-12-19 14:31 to 15:33 and 18:49 to 20:16, schematic, every
corner): the fabric clock ran at ratio 4 (first clk_fab periods 4.00 DCO periods) although
RATIO's reset value is code 0x05 (ratio 3), until the first code change; the run's ratio
change was 4 to 24, not 3 to 24, and the bench printed the jitter figure as failed.

First diagnosis, wrong: the sequencer released div_rstb while the ring was parked, and the
phase divider's reset acts on clock edges.  The sequencer was changed (rtl/sequencer.sv,
model/logic_twin.py) so that a preset start restarts the divider once with the ring running,
as every band-search trial does: div_rstb falls at +5 (state ALIGN, 7) and rises at +6, where
the loop closes.  The loop run of 18:49 to 20:16 at tt with it still gave 4.001 DCO periods.

Cause found (a design-time replay of the loop deck's first 42 ns and a start-order deck of
phdiv alone, benches/blocks/phdiv_start.py, 2026-12-19 evening): fc5..fc0 sat at 0 V, code
0x00, whose ratio is 4; phdiv itself gives 3.000 DCO periods at code 0x05 in the loop's start
order, with the ring parked or running at the release, at tt, ss and ff.  The logic had never
been reset: docs/failures/loop-logic-never-reset.md.

The ALIGN restart is kept: the preset start's first feedback edge now comes from a running
ring, as after every search trial, set by the ring's phase at the release and div16's delay
rather than by the ring's start transient.
