# div16: its delay exceeded one DCO period at ss with doubled wire loads

What: at ss_0p665_100c with every wire load doubled (`-D wires=2`) div16's delay d from its
clock (the phase-bus node q0) to fb's rise was 346 ps, more than the DCO period T = 250 ps
(247 ps at the stated loads; 167 / 120 ps at tt / ff). After the loop's aligned start the first
feedback edge comes eight DCO edges plus d after the release, so the start's error can only lie
in (d - T, d]; the loop bench aims 60 ps above the lower end of that range (the failure note on
the loop's start error that wrapped by one DCO period), so at ss 2x it aimed at about +156 ps,
the start came 192 ps late, the lock flag rose at 306 ns and the loop missed lock_corners and
det_jitter (the 2x sign-off run of 2026-12-20 15:15, schematic).

Cause: every node of the divider was rvt at one fin, where the wire load (cwire on every net)
is about half of each node's capacitance. The delay was spread evenly over the ripple (ss 2x:
ck to q1 61 ps, each later stage 70 to 82 ps, q4 to fb 62 ps; design run of the characterisation
of 2026-12-20 21:09, `python3 benches/blocks/div16_char.py --delay --wires 2`), grew 37 % from
the stated to the doubled loads at ss, and spread 2.9 times from ff at the stated loads to ss
at doubled ones. Doubling the output inverters alone changed nothing (344.8 ps, candidate
"out" of the sweep).

A second bound: the bench's aim is never below +30 ps and must stay 60 ps below the top of the
reachable range, which is d. With the model's parameters of the ff run of 2026-12-20, d = 95 ps
reached 93.8 ps and d = 90 ps only 88.8 ps, where the bench stops ("no start in reach"). So d
must lie between about 91 ps (ff, stated loads) and 220 ps (ss, doubled loads; above it the aim
rises above +30 ps) at every corner at both loads: a window 2.4 times wide, against the
ripple's spread of 2.5 to 2.9 times for rvt sizes (candidates x2, x3, x3n3: ss 2x 224 / 200 /
185 ps with ff 1x 87 / 79 / 75 ps, all under 91).

Fix (circuits/div16.sp, sizing/size_div16.py --delay, candidate "c44"): the ripple's rising path
(Nn2, Nn3, Np4 of each stage) slvt at nfin 2 (Nn3_1 at one fin: it is a ck gate, the bus load
stays four fins; Nn2_4 rvt, since as slvt it leaked stage 4's floating precharged node down by
61 mV over the 4 ns park at ss); the output pair slvt at twice its old sizes; and a delay of two
slvt inverters before the output pair, the first loaded by a gate capacitor of 44 fins a side,
whose delay spreads only 1.4 times from ff to ss since neither the wire scale nor cscale moves a
device capacitor. d: 102.9 / 127.7 / 168.4 ps at ff / tt / ss with the stated loads and
116.6 / 149.3 / 203.0 ps with doubled ones (start count 8 at each); the divider's power at 4 GHz
rose from 4.09 to 5.97 uW at tt (design runs of 2026-12-20 21:28 to 21:30 through the
characterisation's deck, docs/div16.md).  The loop bench at ss 2x with this cell
(`signoff sim signoff/asrota.toml -D wires=2 loop --corner ss_0p665_100c`, 2026-12-20 21:31
to 22:32, commit 9fe48c5, schematic, noiseless): d 203.5 ps in its block run, the start aimed at
+30 ps came +54.5 ps, locked 1, lock flag at 146.1 ns, jitter_pp_ps 2.64 ps; settle_error_pct
51.3 % (the pending model-agreement figure).

Not chosen: a retimed output. A flop on q0 sampling q4 adds a clock load on the phase bus,
whose other nodes carry dco_core's dummies for div16's present four fins; sampled on ck's
rising edge its d is a flop's delay (about 30 to 80 ps), under the 91 ps the start's aim needs;
sampled on a falling edge, q4 must reach it within (T/2, 3T/2) of its launching edge at every
corner, a window as narrow as the one above. See docs/div16.md ("Delay").

Since (2026-12-23, e2f2ac0): the loop bench aims at +20 ps less its start bias, the bounds on d
are about 71 to 173 ps, and the gate capacitor is 8 fins a side (the failure note "div16
without its delay: the loop bench's aim finds no start at ff").
