# div16: the first fb edge came one ck edge after the start, not eight

What: the loop's start was made phase-aligned: the logic releases div16's rstb while the ring
is parked (ck, the phase-bus node q0, static high) and starts the ring on the next falling
reference edge, 4 ns later. The first rising edge of fb should then come at the 8th rising
edge of ck after the start (about 7 DCO periods plus the divider's delay plus the ring's
start-up, close to the reference's next rising edge, 2 ns after the falling one). With the
old reset it came at the first ck rising edge after the start, 7 ck periods early, so the
loop started about 1.6 ns off.

Cause: the old reset parked every stage with q = 0. The ripple chain, each stage clocked by
the rising edge of the q before it, counts down, and fb (q4) rises when the count wraps from
0 to 15: from a reset value v0 the first fb rise comes at ck rising edge v0 + 1, so from 0 at
the first edge. The old characterisation measured "count 1" and recorded it as the aligned
start, since it was then the start the divider was made for (rstb released into a running ck).

Fix: reset to v0 = 7 (q4 q3 q2 q1 = 0 1 1 1), taken with ck high: a pull-down on the
precharged node of stages 1 to 3 (q = 1 through the output pmos) and, on stage 4, a pull-down
on its latch node and a pull-up on its precharged node (q4 = 0, its clock q3 held high by
stage 3's reset). Five reset devices and the rstb inverter replace the old eight, 55 devices
in all instead of 56. benches/blocks/div16_char.py now checks the count with ck static high
for 4 ns after the release: 8 at tt_0p70_25c, ss_0p665_100c and ff_0p735_0c, and the floating
nodes move a few millivolts at most through the 4 ns (docs/div16.md).
