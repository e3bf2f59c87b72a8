* phdiv: open-loop phase-switching divider for the fabric clock (a level above the leaves)
*
* T_fab = T_dco * Nsync * (N23 - nsw*nstep/8), after the cited dissertation, Section 5.1.2,
* Eq. 5.1, with fc[5:4] = Nsync/2 - 1, fc[3] = N23 - 2, fc[2:1] = nsw, fc[0] = nstep - 1
* (docs/architecture.md; 33 ratios 3 to 24, table in docs/phdiv.md and docs/register_map.md).
*
* Topology (leaves, each documented in its own file):
*   phmux   8-to-1 tristate-inverter mux: m = not p<k> for the one-hot select s/sb
*   rotator one-hot TSPC ring on a clock gated by erot, each select held by a keeper fed
*           from its own fast inverter, with a wrap corrector that drops a second hot bit;
*           steps the select 1 or 2 phases earlier, starting at m's falling edge, pull-down
*           enables before pull-up enables
*   div23   divide-by-2/3 on ck = not m (m's falling edges), rotate enable erot for nsw of
*           every N23 cycles, static reset synchronizer (asserted at once, released on c23)
*   syncdiv half-period counter on c23 (Nsync = 2, 4, 6, 8, 50 % duty, static flip-flops),
*           fc_req synchronized by two static flip-flops on the divider's own clock tq and
*           all six fc bits loaded at once into static latches at the start of an output
*           high phase, retiming flop on ck (with a half keeper on its held node) giving
*           clk_fab, and the reset take (rstb into the divider only in clk_fab's low phase)
* Every output edge comes from a mux falling edge (a phase rising edge) through ck and the
* retiming flop, so periods are whole multiples of T/8 of the phase bus.
*
* Ports
*   p0..p7    in   phase bus q0..q7 (p<k> T/8 later than p<k-1>)
*   fc5..fc0  in   ratio code (MSB first), from the reference-clocked logic; steady from one
*                  reference cycle before a toggle of fc_req to 32 ns after it (the logic's
*                  protocol, docs/architecture.md)
*   fc_req    in   load request: each toggle loads all six bits of fc at once, at the
*                  divider's own safe state (the start of an output high phase), after two
*                  static synchronizing flip-flops on the divider's clock, both on tq's
*                  falling edge (a whole output period from the first to the second).
*                  Latency from the toggle to the load: one and a half to two and a half
*                  output periods (15 ns at ratio 24, 6 ns periods) plus gate delays; the
*                  latches close half a new period after the load (18 ns at most after the
*                  toggle, out of ratio 24 into 24), against the logic's 32 ns hold; the new
*                  ratio's first output edge follows the load by one mux cycle.  The
*                  synchronizer's resolution time, tau and MTBF: docs/phdiv.md, synchronizer
*                  resolution.  (Until 2026-12-21 the first flip-flop took fc_req at tq's
*                  rising edge, half a period before the second: one to two periods, 12 ns at
*                  ratio 24; the divider bench's 9.2 ns from a toggle out of ratio 24 to the
*                  new ratio's first edge, docs/phdiv.md, bench figures, is of that divider.)
*   rstb      in   active-low reset from the logic (div_rstb, which div16 shares), taken only
*                  in clk_fab's low phase: it passes into the divider (rstgb, syncdiv's
*                  reset take) only while clk_fab and tq are both low, and once taken holds
*                  until rstb rises, so a reset never cuts a clk_fab phase; a reset shorter
*                  than the rest of a high phase (up to half a period and a mux cycle) is
*                  missed, which an open-loop divider can take.  With no clock (power-up with
*                  rstb low, the ring parked) the take needs no edge, and every state is
*                  defined: the select on p0, the clock gate off, clk_fab low, the request
*                  synchronizer cleared and the code latches open (they take fc, the logic's
*                  reset code).  After release the synchronized reset lets go at the second
*                  c23 edge once the ring runs, and the first output high phase follows within
*                  a few mux cycles
*   clk_fab   out  fabric clock (to an outbuf)
*   vdd vss        supply
*
* Wire loads: a net carries one {wires*cwire*cscale} for each leaf it reaches, put in the leaf that
* drives it: m 3x (phmux, rotator, div23), ck 3x (div23, rotator, syncdiv), s<k> and sb<k>
* 2x (rotator, phmux), erot 2x (div23, rotator), c23 and rsyncb 2x (div23, syncdiv), n3,
* w1b, w0b 2x (syncdiv, div23), st1 and st1b 2x (syncdiv, rotator), rstgb 3x (syncdiv,
* div23, rotator); rstb, an input that reaches syncdiv alone (its reset take), carries 1x
* here (3x until the reset take, when it reached the three leaves); clk_fab, a clock output,
* carries 8x.
* Device count: 572 transistors (phmux 32, rotator 191, div23 92, syncdiv 257); 556 before
* the reset take (14) and FO's half keeper (2), 399 before the rotator's keeper feeds and
* wrap corrector, the static reset synchronizer and the one-word code load.
* Wire-loaded ports: rstb clk_fab
.subckt phdiv p0 p1 p2 p3 p4 p5 p6 p7 fc5 fc4 fc3 fc2 fc1 fc0 fc_req rstb clk_fab vdd vss
Xmux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 m
+ vdd vss phmux
Xrot m ck erot st1 st1b rstgb s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ vdd vss rotator
Xd23 m n3 w1b w0b rstgb ck c23 erot rsyncb vdd vss div23
Xsd c23 ck fc5 fc4 fc3 fc2 fc1 fc0 fc_req rstb rsyncb n3 w1b w0b st1 st1b clk_fab rstgb
+ vdd vss syncdiv
Cw_rstb rstb vss {wires*cwire*cscale}
Cw_clk_fab clk_fab vss {8*wires*cwire*cscale}
.ends phdiv
