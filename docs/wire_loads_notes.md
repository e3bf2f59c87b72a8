# Wire loads doubled: why each figure moves (hand-written)

Hand-written; `python3 benches/wire_loads_table.py` carries this file, below its title, into
docs/wire_loads.md as the section "Why each figure moves".  2x: the whole sign-off run
`make signoff-w2` on a clone of d64f701 (2026-12-20 15:15 to 16:33, on a machine loaded with
other runs), and the model bench at ss rerun alone (`signoff sim signoff/asrota.toml -D wires=2
model --corner ss_0p665_100c`, 16:33 to 16:44) after the sign-off run's one timed out.  1x:
the sign-off run of `.ci/run` on a clean clone of 5116867 (2026-12-20 16:37).  Between d64f701
and 5116867 only the divider's and the power bench's code search changed (the same codes at tt
and ff, a nearer one at ss) and docs; every figure below is the schematic's (transistors)
unless it says model; the model's figures are from its own block runs at the same corner and
load, and its jitter is an estimate from simulated noise.  The two report folders were copied into
build/signoff/ from those runs at 18:01, the time the table's header gives.

## Ring frequency

The ring runs slower at every code: the fastest code (band 0, fine 0, the model bench's
calibration) gives 133.2 / 188.3 / 101.1 ps at 1x and 157.1 / 227.9 / 115.8 ps at 2x at tt /
ss / ff (7.51 to 6.36, 5.31 to 4.39, 9.89 to 8.63 GHz), and the code nearest 4.0 GHz moves from
band 48 / 16 / 96 to 41 / 7 / 91.  Every stage output carries its loop wire (2x cwire) and
every phase its bus wire (4x), which the stages charge each half period, so the frequency falls
by about the wires' share of the node capacitance (13 to 17 %).  At ss the fastest code is
4.39 GHz, below the 4.4 GHz the range must reach.

## DCO gain per code

The DCO's gain per fine unit falls from -2.74 / -4.36 / -1.67 MHz to -1.81 / -2.80 / -1.17
MHz (30 to 36 %), and per band step from -42.4 / -63.2 / -25.9 to -32.3 / -44.6 / -20.0 MHz
(DCO bench).  A switched unit steps its capacitor in series with its own switch node, C^2 /
(C + C_node), and doubling the node's wire takes the same capacitance off every unit whatever
its size, so the small units (fine, dsm, the low band bits) lose most; the ring's larger total
capacitance also makes each step a smaller share.  The band code's upper carries, sized at 1x,
then no longer sum down: they open gaps (band_overlap -100.5 / -27.7 / -177.2 %), and the
gap-free range around 4 GHz shrinks to 3.78 to 4.06 GHz at tt (docs/failures/dco-band-gaps-at-2x.md).

## Loop bandwidth

Model, at the reset gains KP 5, KI 4: 16.1 / 8.74 / 22.4 MHz at 1x, 7.30 / 3.77 / 11.8 MHz at
2x (ss from the model bench rerun alone).  The loop's proportional kick in frequency is KP
times the fine unit's gain, which fell 30 to 36 %, times the band-scheduled gain factor (band
+ 39), which the lower lock bands cut by 8 / 16 / 4 %; the rest of the fall comes from the
bang-bang detector's linearised gain in the model's jitter transfer, not separated here.

## Lock time

Model (band search included, worst of 24 starts): 1.444 / 1.20 / 1.272 us at 1x, 1.48 / none /
1.32 us at 2x: at ss no start locks (the model bench rerun alone, whose block parameters give
inf in all 24 starts; its band search runs over the 2x band table, with gaps at its carries
and its fastest code at 4.39 GHz).  Transistor loop (preset codes): the flag rises 146.1 /
186.2 / 146.0 ns after enable at 1x and 186.1 / 306.2 / 146.1 ns at 2x; at ss it comes too late
to hold the last 32 cycles (lock_corners 0).  There div16's delay is 346 ps (253 at 1x), more
than a DCO period, so the bench's aim of +70 ps at the first comparison lies outside what the
start can reach (the first feedback edge comes in (d - T_dco, d]); the start came 192 ps late
and the acquisition took longer.

## Jitter

Deterministic jitter of the transistor loop (noiseless): 1.79 / 3.68 / 2.32 ps at 1x, 2.70 /
17.3 / 1.39 ps at 2x; at ss the loop had not settled into lock inside the window (above).  The
model's integrated jitter (an estimate from simulated noise): 1.75 / 2.92 / 1.31 ps at 1x,
2.36 / 4.84 / 1.45 ps at 2x (ss from the rerun alone: met at 5 ps, the 3.5 ps stretch missed).
With the bandwidth halved the loop leaves more of the DCO's own phase noise in place (its
noise at 1 MHz offset is about the same at both loads, -82.9 / -80.6 / -84.5 dBc at 1x and
-83.1 / -80.9 / -85.1 dBc at 2x), so the integrated jitter rises most where the bandwidth
fell most.

## Power

Power bench at tt, fabric clock 1.33 GHz (schematic): 0.3634 mW at 1x, 0.3947 mW at 2x (+8.6 %):
DCO core with phase buffers 0.2728 to 0.2820, phdiv 0.0597 to 0.0765, clk_4g outbuf 0.0168 to
0.0195, clk_fab outbuf 0.0089 to 0.0098, div16 0.0041 to 0.0056 mW.  The doubled wires are
switched capacitance (C V^2 f); the ring's share grows least because at 4.0 GHz it runs on a
lower band code (fewer band units loaded), and the divider's most because its nets carry a
wire for each leaf they reach.

## What fails at 2x, and the next step

Missed at 2x: the DCO's range and band overlap at every corner, and at ss the loop's lock (and
its jitter window) and the divider bench, whose pre-run stopped on the first clk_fab period
after reset release (1.110 times ratio 3; its start check allows 1 %); lock_time at ss has no
figure.  The model bench at ss timed out in the sign-off run (45 min, with the machine loaded
by some 20 runs on 8 cores) and was rerun alone.  Attempt 1 on the DCO (its weights, unit and
switch sizes) showed that no sizing of one-unit-one-switch-node loads holds both scales
(docs/failures/dco-band-gaps-at-2x.md).  Next: band units built of unit cells, each with its
own switch node and wire, so that a unit's parasitic scales with its weight (the upper bits as
two or four cells), with the ring's drive raised for 4.4 GHz at ss 2x; div16 retimed on the
4 GHz clock (its 346 ps at ss 2x); the divider's start check on the first period after reset;
then every bench at both loads.
