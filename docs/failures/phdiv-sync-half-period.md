# phdiv: the request synchronizer's first flip-flop had half an output period to resolve

What was wrong: syncdiv's S1 took fc_req (asynchronous, from the reference-clocked logic) at
tq's rising edge and S2 took S1 at tq's falling edge, so a metastable capture in S1 had only
half an output period to resolve before S2 sampled it: 375 ps at ratio 3 (1.33 GHz), less
S2's setup and S1's clock-to-q.  The resolution time enters the MTBF exponentially, so half
the period is a factor exp(T/2 / tau) lost, and the figure had not been measured.

Fix (2026-12-21): S1's clock wiring swapped (tq and tqn on its eight clocked gates), so S1,
S2 and S3 all take their inputs at tq's falling edge and S1 -> S2 is a whole period; no device
added.  The load stays whole: en = S2 xor S3 still changes only at tq's falling edges and ld =
tq * en still opens the six latches for one high phase.  The latency grows by half a period
(one and a half to two and a half periods from the toggle to the load, 15 ns at ratio 24;
the latches close 18 ns after the toggle at most), within the logic's 32 ns hold.  S1's
regeneration time constant, its aperture and the MTBF are measured in docs/phdiv.md,
synchronizer resolution (benches/blocks/sync_tau.py).
