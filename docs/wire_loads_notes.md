# Wire loads doubled: why each figure moves (hand-written)

## The runs of the table (2026-12-24)

The table's 1x column is the CI run on dcb638c (2026-12-24 19:24 to 21:07 UTC) and its 2x
column the whole sign-off with every wire load doubled on a clean clone of 53fb0e0, the same
circuits, model, logic and benches (`make signoff-w2`, 2026-12-24 21:12 to 22:53 UTC, alone on
the machine, 100.2 min wall, 758.7 CPU core-minutes; **SIGNOFF FAIL**, spec 30 of 39 items, faults 3 of 3).
What moved, schematic unless it says model:
- lock_corners at ff: the loop bench's step run raised its lock flag for good at 521 ns,
  cycle 128 of its 140-cycle cap, and ended at the cap with locked 0 and no ratio change, so
  det_jitter at ff has no figure; the model of the same start also claimed late (cycle 121);
  the run from the resets at ff 2x locked at 266 ns with 1.32 ps p-p.  Not traced
  (asrota-w2:spec:lock_corners).  tt and ss locked; det_jitter 1.74 / 2.53 ps there,
  model_agreement 10.04 / 3.28 / 18.51 % (ff's from the run to the cap).
- model_wake_lock (the project's row, model): 224 / 224 / 144 ns against at most 178, missed
  at tt and ss (first errors after the wake 44.6 / 100.4 / 10.2 ps); not traced.
- The divider at ss: no figure, the known cause (two first periods -8.80 and -9.78 ps off a
  whole count of eighths, 22 -> 3 and 6 -> 7), so its project rows have none either.
- The model: loop_bandwidth 7.86 / 4.27 / 10.51 MHz (12.83 / 8.30 / 14.88 at 1x), lock_time
  0.876 / 0.980 / 0.960 us, jitter_rms 3.85 ps at ss (an estimate; within 5, over the 3.5 ps
  stretch); the DCO rows as the DCO bench at 2x beside the 1x run gave them (below); power
  0.6217 mW (+0.033 in the analog blocks); the logic's and the flow's rows do not scale.
Why each moves was not traced in this run beyond the notes below, which are of the earlier
runs they name.

## The earlier runs (8bf03a3 at 2x, ba8b560 and faa94e0 at 1x)

Hand-written; `python3 benches/wire_loads_table.py` carries this file, below its title, into
docs/wire_loads.md as the section "Why each figure moves".  2x: the whole sign-off with every
wire load doubled, `make signoff-w2` on a clean clone of 8bf03a3 (2026-12-21 18:20 to 19:48
UTC, SIGNOFF OPEN, 21 of 26 rows met), the final design then.  The notes below compare it with
the 1x sign-off run of `.ci/run` on a clean clone of ba8b560 (2026-12-22, started 01:02 UTC),
and their 1x figures are that run's; the table's 1x column is the CI run on faa94e0 since
(2026-12-22 10:58 UTC), where the loop bench starts at the lock word at the tracking gains, the
logic claims lock on its own windows and jitter_rms is the worst over the lock word: those rows'
2x figures are marked not comparable in the table, and their 1x figures and why they moved are
in the README and docs/loop.md, not here.  The other rows' 1x figures are the same to the
printed digit in both 1x runs but loop_bandwidth (14.89 / 8.30 / 22.22 MHz on ba8b560, 15.79 /
8.36 / 21.43 on faa94e0), power_logic and the flow's rows (the logic's two windows).  Between 8bf03a3 and ba8b560 no
circuit and no model changed; three bench changes did.  The power bench's flow stops after
global routing (docs/flow.md), so its logic_mw is the global routes' estimate at 1x (0.2535
mW) and the routed extraction at 2x (0.2421 mW; the flow has no wire scale, and the logic is
the same netlist), and the power rows' totals differ by that 11 uW besides the wires.  Every
transient deck takes the KLU solver (the same time points and iterations, waveforms within
0.3 uV: docs/failures/ci-over-time.md); the loop's and the DCO's figures at 1x are the same to
the printed digit as with Sparse in the CI run on 1f7fba9, the model's noise estimates at ss
moved by under 1 % (jitter_rms 2.268 against 2.249 ps, bandwidth 8.295 against 8.257 MHz).
The divider bench's fc comes 1 ns ahead of its request instead of 4 (benches/divider.py, T_LEAD), so
its chains are shorter and its 1x figures moved within their noise (period error 0.0407 /
0.0750 / 0.0376 % against 0.0409 / 0.0742 / 0.0397 % at tt / ss / ff in the run on 1f7fba9);
the 2x divider figures below are of the 4 ns advance.  Every figure below is the schematic's (transistors) unless it says model; the model's
figures come from its own block runs at the same corner and load, and its jitter is an
estimate from simulated noise.  The two report folders were copied into build/signoff/ from
those runs, the time the table's header gives.

## Ring frequency

The ring runs slower at every code: band 0's period (the model bench's calibration, t0) is
132.0 / 192.4 / 96.8 ps at 1x and 148.7 / 219.9 / 107.2 ps at 2x at tt / ss / ff (+12.6,
+14.3, +10.7 %), and the code nearest 4.0 GHz moves from band 54 / 18 / 104 to 48 / 9 / 101.
Every stage output carries its loop wire (2x cwire) and every phase its bus wire (4x), which
the stages charge each half period, so the period grows by about the wires' share of the node
capacitance.  The band cells keep the range: f_min 3.234 / 3.230 / 3.463 GHz at 1x and 3.269 /
3.243 / 3.435 GHz at 2x (at most 3.6), f_max 4.882 / 4.982 / 4.839 and 4.873 / 4.549 / 4.833
GHz (at least 4.4); at ss 2x the top is 0.149 GHz above the limit, the least margin of the DCO
rows.  The DCO bench at 2x in the CI run judges these five rows at every corner too.

The table's 2x figures of these five DCO rows are not the 8bf03a3 run's: they are the present
DCO cell's (cut F, docs/dco.md), from the DCO bench with every wire load doubled run beside the
table's 1x run in the CI run on 6218edc (2026-12-24; the table's header names the logs), so
both columns of those rows are of one commit and their change is the wire loads' alone.  The
figures of this section and of "DCO gain per code" are of 8bf03a3's cell, before cut F.  On the
present cell at 2x: f_min 3.270 / 3.286 / 3.288 GHz, f_max 4.894 / 4.812 / 4.832 GHz, band
overlap 28.94 / 33.26 / 25.27 % (48.12 / 50.75 / 42.72 % at 1x) and phase spacing 2.960 /
2.926 / 2.832 ps at tt / ss / ff (schematic); as a share of the limit the least margin is
f_min at ff, 8.7 %, and the band overlap at ff keeps 5.27 points (26 %).  Why the present
cell's overlap falls by 17 to 19 points at 2x was not traced here.

## DCO gain per code

Per fine unit -3.09 / -4.91 / -1.93 MHz at 1x, -2.27 / -3.34 / -1.42 MHz at 2x (-27 / -32 /
-26 %); per band step -41.5 / -56.3 / -26.0 and -38.9 / -50.5 / -25.4 MHz (-6 / -10 / -2 %).
A switched unit steps its capacitor in series with its own switch node, and the doubled wire
on that node takes the same capacitance off every unit whatever its size, so the small fine
units lose most; the ring's larger total capacitance makes each step a smaller share too.
Adjacent bands still overlap: 54.8 / 59.8 / 53.6 % at 1x and 41.9 / 48.3 / 39.3 % at 2x (at
least 20).

## Loop bandwidth

Model, at the registers' reset gains: 14.89 / 8.30 / 22.22 MHz at 1x, 8.34 / 4.82 / 11.50 MHz
at 2x (at most 25).  The proportional kick in frequency is KP times the fine unit's gain, which
fell 26 to 32 %, times the band-scheduled factor band + 39, which the lower lock bands cut (93
to 87, 57 to 48, 143 to 140); the rest of the fall is the bang-bang detector's linearised gain
at the smaller jitter, not separated here.  At ss 2x the product of that factor and the fine
step is 0.58 of its 1x value (docs/failures/model-lock-2x.md).

## Lock time

Model (band search included, the worst start): 1.008 / 0.984 / 1.256 us at 1x, 1.444 / 2.020
/ 1.272 us at 2x: ss is over the 2 us limit by 0.02 us.  The slower correction after a pinned
fine word (the gains above) and the band search's resolution against the restart's offset are
the cause; a change of the logic is proposed in docs/failures/model-lock-2x.md, not made
(asrota-w2:spec:lock_time, attempt 1).  Transistor loop (preset codes): the flag's last rise
146.1 / 186.1 / 106.0 ns after enable at 1x and 146.1 / 186.2 / 146.0 ns at 2x (ff a lock
window later); every corner locks and holds (lock_typical, lock_corners met at both loads).
div16's delay grows from 129.5 / 169.6 / 105.0 to 150.7 / 203.6 / 118.3 ps, still inside the
range the loop bench's start aim needs.

## Jitter

Deterministic jitter of the transistor loop (noiseless, the ratio change 3 to 24 inside the
window): 4.10 / 5.52 / 1.90 ps at 1x, 2.01 / 3.90 / 2.09 ps at 2x.  It falls at tt and ss
because the fine step in time falls (0.191 to 0.138 ps a unit at tt, 0.302 to 0.206 at ss):
the locked limit cycle's steps are smaller.  The model's integrated jitter at ss (an estimate
from simulated noise and sensitivities): 2.27 ps at 1x, 2.86 ps at 2x (at most 5; stretch
3.5): with the bandwidth 0.58 times as wide, more of the DCO's own phase noise stays.
model_agreement, the transistor loop's settling after the reference step against the model's:
56.3 / 253.1 / 18.0 % at 1x and 38.2 / 77.4 / 5.2 % at 2x (at most 20), the ill-conditioned
figure of asrota:spec:model_agreement.

## Phase divider

At tt and ff the divider bench meets its rows at 2x: period error 0.0415 / 0.0382 % (0.0407 /
0.0376 % at 1x), 33 ratios, the shortest phase across a change 48.97 / 49.16 %, the first
period after a change within 0.86 / 0.13 ps.  At ss 2x two first periods after a change lie
more than a quarter of an eighth of the DCO period off a whole count (22 -> 3: -8.88 ps, 4 ->
4.5: -9.40 ps; at 1x the worst is 3.72 ps), the mux's hand-over under the doubled load of node
m, so the bench measures no figure there; three attempts are recorded
(asrota-w2:spec:ratio_period and its two companions).

## Power

Power bench at tt, fabric clock 1.33 GHz (schematic): the analog blocks 0.6360 mW at 1x and
0.6651 mW at 2x (+4.6 %): DCO core with phase buffers 0.5368 to 0.5431, phdiv 0.0665 to 0.0837,
clk_4g outbuf 0.0168 to 0.0195, clk_fab outbuf 0.0089 to 0.0098, div16 0.0060 to 0.0076, bbpd
0.0008 to 0.0010, refbuf 0.0004 mW.  The doubled wires are switched capacitance (C V^2 f);
the ring's share grows least because at 4.0 GHz it runs on a lower band code (fewer band units
loaded), the divider's most because its nets carry a wire for each leaf they reach.  Totals:
0.889 mW at 1x (the logic's global-route estimate) and 0.907 mW at 2x (the routed extraction),
against 12 mW.

## What fails at 2x, and the next step

Missed at 2x: the divider at ss (its three rows: no figure), lock_time at ss (2.020 us), and
model_agreement at tt and ss (as at 1x).  Next: syncdiv's load timing so that the code is in
sooner after the mux's fall (the divider), and gains that follow a measured fine step (the
lock time).
