* phdiv: open-loop phase-switching divider for the fabric clock (a level above the leaves)
*
* T_fab = T_dco * Nsync * (N23 - nsw*nstep/8), after the cited dissertation, Section 5.1.2,
* Eq. 5.1, with fc[5:4] = Nsync/2 - 1, fc[3] = N23 - 2, fc[2:1] = nsw, fc[0] = nstep - 1
* (docs/architecture.md; 33 ratios 3 to 24, table in docs/phdiv.md and docs/register_map.md).
*
* Topology (leaves, each documented in its own file):
*   phmux   8-to-1 tristate-inverter mux: m = not p<k> for the one-hot select s/sb
*   rotator one-hot TSPC ring on a clock gated by erot; steps the select 1 or 2 phases
*           earlier, starting at m's falling edge, pull-down enables before pull-up enables
*   div23   divide-by-2/3 on ck = not m (m's falling edges), rotate enable erot for nsw of
*           every N23 cycles, reset synchronizer
*   syncdiv half-period counter on c23 (Nsync = 2, 4, 6, 8, 50 % duty), the fc registers
*           taken once per output period at the start of a high phase, retiming flop on ck
*           giving clk_fab
* Every output edge comes from a mux falling edge (a phase rising edge) through ck and the
* retiming flop, so periods are whole multiples of T/8 of the phase bus.
*
* Ports
*   p0..p7    in   phase bus q0..q7 (p<k> T/8 later than p<k-1>)
*   fc5..fc0  in   ratio code (MSB first); a new code is taken at the divider's own safe
*                  state, the start of an output high phase
*   rstb      in   active-low reset: holds the select on p0, clk_fab low, the code registers
*                  at fc = 0; the first output high phase starts a few mux cycles after release
*   clk_fab   out  fabric clock (to an outbuf)
*   vdd vss        supply
*
* Wire loads: nets inside the leaves carry theirs; clk_fab, a clock output, carries 8x.
* Device count: 399 transistors (phmux 32, rotator 154, div23 53, syncdiv 160).
.subckt phdiv p0 p1 p2 p3 p4 p5 p6 p7 fc5 fc4 fc3 fc2 fc1 fc0 rstb clk_fab vdd vss
Xmux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 m
+ vdd vss phmux
Xrot m ck erot st1 st1b rstb s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ vdd vss rotator
Xd23 m n3 w1b w0b rstb ck c23 erot rsyncb vdd vss div23
Xsd c23 ck fc5 fc4 fc3 fc2 fc1 fc0 rstb rsyncb n3 w1b w0b st1 st1b clk_fab vdd vss syncdiv
Cw_clk_fab clk_fab vss {8*cwire*cscale}
.ends phdiv
