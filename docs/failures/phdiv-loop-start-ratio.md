# Fabric clock at ratio 4 in the loop: the phase divider got code 0x00, not 0x05

**Seen.** In the closed transistor loop (loop bench run `loop_r1_tt_0p70_25c`, 2026-12-19
18:53 to 20:12, schematic, tt_0p70_25c, the only corner of that run with figures), clk_fab ran at 4.001 DCO
periods from the ring's start and 3.9999 just before the ratio change, although code 0x05
(ratio 3, the RATIO register's reset value) was meant to be applied from reset; the later
change to 0x38 gave 24.0003.  This was put down to the phase divider's reset path
(the parked-ring release, a note of its own in docs/failures) and the sequencer was given a
restart with the ring running (ALIGN, div_rstb low at +5 and high at +6); the ratio stayed 4.

**Not the phase divider.**  benches/blocks/phdiv_start.py runs dco_core and phdiv alone in
the loop's order (supply ramp 0 -> vdd in 1 ns from all nodes at 0, uic; rstb rising at
19.0 ns with the ring parked, en_dco at 23.0 ns, rstb low at 31.0 ns and high at 35.0 ns, the
loop's times; fc static).  With fc = 0x05 at the pins the first clk_fab periods after the
release at +6 are 3.000 DCO periods at every corner (table below), and so are the periods after
the parked release.  The DC supply, the ramp, the loop's 2 kohm drive of fc at a level fixed
from t = 0, a 2.5 ps step: all gave 3.000.  With fc = 0x00 the same deck gives ratio 4 (4.0000 3.9999 4.0000 4.0000
DCO periods after the release at +6, tt, 2026-12-19 20:44 to 20:48, 226 s of CPU), the loop's
figure, with the select held on p0 throughout, as the loop's own run shows below.

**Cause: the pins held 0x00.**  The first 42 ns of the loop run's own deck
(build/phdiv_task/loopcopy, the bench's loop.sp with more nodes saved and a shorter stop,
2026-12-19 20:31 to 20:38, 2.5 ps step, 16965 points, 46934 iterations) showed fc5..fc0 at
0 V from t = 0 to 41.5 ns, and the divider doing what code 0x00 asks (ratio 4, no rotate
enable, select held on p0).  The logic never left its power-up state: every flip-flop of the
RTL is `always_ff @(negedge clk or negedge rst_n)` with its reset value in the reset branch;
in the loop deck rst_n is low from t = 0 (no falling edge of rst_n in the simulation) and
rises at 2.5 ns, before the first falling reference edge (3.04 ns).  Neither event of the
sensitivity list comes while rst_n is low, so the reset branch never runs and every register
keeps Verilator's zero initial value: RATIO fc = 0x00 (not 0x05), and also BAND preset 0 (not
64), SCHED b0 = 0 (not 39), SEARCH rmax/ss/sw = 0 (not 1/0/16), and the other blocks' reset
values.  Shown on the logic alone (build/phdiv_task/logiconly, the loop deck's bridges and
d_cosim with sources only, 2026-12-19 20:40, seconds): with rst_n rising at 2.5 ns, d_fc2,
d_fc0 and d_band6 stay 0 throughout; with rst_n rising at 11 ns (as the cosim smoke deck does),
they rise at the first falling clock edge in reset (3.03 ns).  The smoke deck passes for that
reason: its reset covers two falling clock edges.  The registers the loop writes (BAND, FINE,
CTRL, GAIN, GAINACQ, LOCKWIN) hide the rest; the ratio change is a write, so it was taken.

**Fix (not in the phase divider; owners of the loop bench and the RTL).**  Either keep rst_n
low over at least one falling reference edge in the loop deck (T_RSTN after the edge at
3 ns, say 5 ns; the cycle count and the model follow T_RSTN), or make the logic's reset take
at time 0 (a reset synchronizer on clk_ref, or the cosim wrapper holding rst_n low for its
first clock cycles).  Either way the loop should show ratio 3 from +6.  Not done here: the
files are not this block's.

**Phase divider figures in the loop's order** (benches/blocks/phdiv_start.py, schematic,
nominal devices, fc from 2 kohm at a fixed level, supply ramp, 5 ps step, 2026-12-19
20:25 to 20:48, one ngspice thread each):

| corner | band / fine | T_dco (ps) | first clk_fab periods after release at +6 (T_dco) | first edge after release | CPU |
|---|---|---|---|---|---|
| tt_0p70_25c | 48 / 15 | 249.865 | 2.9996 3.0000 2.9999 2.9999 2.9999 3.0000 | 0.510 ns | 241 s |
| ss_0p665_100c | 15 / 20 | 251.165 | 2.9927 3.0000 3.0000 2.9999 3.0000 3.0000 | 0.365 ns | 216 s |
| ff_0p735_0c | 96 / 15 | 249.411 | 2.9997 2.9996 3.0008 2.9995 2.9999 3.0006 | 0.460 ns | 231 s |

At ss the first period is 1.8 ps short (2.9927 T) against T_dco, the mean DCO period over the
10 ns after the release; not looked into further.  Other runs at tt, each 3.000 T to within
0.0005 T from the first period on: DC supply and supply ramp with fc from 1 kohm following the
supply, with every time 8.5 ns earlier (release at 26.5 ns); the loop's fc drive with a
2.5 ps step.

Rerun on the divider with the code latches and fc_req (fc_req tied to 0 through the same 2
kohm as fc; band and fine the DCO's lock codes of 2026-12-20; the loop's times; 2026-12-20
15:33 to 15:42): first periods after the release at +6 2.9988 to 3.0001 DCO periods at every
corner (ss 2.9988, 0.3 ps short, against the 2.9927 above), and 3.0000 to 3.0013 after the
parked release; table and notes in docs/phdiv.md (start in the loop's order).
