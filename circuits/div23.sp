* div23: divide-by-2/3 clocked by the multiplexer, with the rotate enable and the reset
* synchronizer (leaf of phdiv)
*
* Topology: ck = not m, so the two TSPC flip-flops FA, FB step on the mux node's falling edge
* (the selected phase's rising edge, the edge that times every output period).  State (A, B):
* divide by 3 runs 10 -> 01 -> 00 -> 10, divide by 2 runs 10 -> 01 -> 10 (n3 low):
*   A' = not(A + B*n3)  (aoi21),   B' = A.
* FA's stage-3 node is ab = not A; c23 = not ab (the C23 clock of the output divider, rising on
* entry to state 10); FB takes ab, so its stage-3 node is B.  The 11 state leads to 01, so the
* counter starts by itself after power-up, from any state, without a reset.
* Rotate enable (one complex gate): erot = rsync * [w1*(A + B + w0) + w0*B], computed from the
* state of this cycle; the rotator latches it and switches at the next mux falling edge.  Over
* one C23 cycle the states 01, 10, 00 enable nsw >= 1, nsw >= 2 and nsw = 3 in turn, so any
* N23 consecutive cycles hold nsw switches (nsw = 3 with N23 = 2 acts as 2; those codes are
* not valid in the register map).  It is built as erot = not(g + rsyncb) with
*   g = (w1b + ab*bb*w0b) * (w0b + bb),
* so the code latches' static outputs w1b, w0b drive it directly.
* Reset synchronizer: two static flip-flops FR1, FR2 on c23 (transmission-gate master-slave,
* each latch held by a clocked feedback inverter), cleared asynchronously by rstb; FR1 takes vdd,
* FR2 takes FR1, and rsyncb = not FR2 (static, high while reset).  So rsyncb rises at once
* when rstb falls, with no clock (the loop's sequencer holds div_rstb low and releases it while
* the ring is parked: the clock is static then), holds while the clock is static, and falls
* only after the second c23 rising edge after rstb has risen, once the ring runs.  The c23
* edges up to that one, while rsyncb is still high, clear the output divider's counter and
* toggle synchronously (circuits/syncdiv.sp); from any state of A, B the first c23 edge comes
* within three mux cycles (two for the logic's reset code 0x05, N23 = 2, which the code
* latches take in reset).  rsyncb holds erot low and releases on a
* c23 edge, so the rotator's clock gate never sees an asynchronous edge; FR1 may go
* metastable when rstb rises near a c23 edge, and has one C23 cycle (at least two mux
* cycles) to settle before FR2 takes it.
*
* Ports
*   m       in   mux node
*   n3      in   N23 = 3 (registered fc[3], static)
*   w1b w0b in   complement of registered nsw bits fc[2], fc[1] (static)
*   rstb    in   active-low reset (asynchronous; synchronized here); in phdiv syncdiv's rstgb,
*                the logic's reset as taken only in clk_fab's low phase (circuits/syncdiv.sp)
*   ck      out  not m, clock of this block and of the output retiming flop
*   c23     out  C23 clock to the output divider (A)
*   erot    out  rotate enable to the rotator
*   rsyncb  out  synchronized reset, active high (asserted asynchronously, released on c23)
*   vdd vss      supply
*
* Sizes (design runs in docs/phdiv.md, Sizing and Switch timing): TSPC and logic devices one
* fin slvt, but FA's stage-2 nmos pair two fins and its stage 3 with the clock device at the
* bottom: the held high level of ab dips less at a clock edge (its precharged stage-2 node
* falls sooner, and no node under ab is discharged before the edge; the stack node then
* shares charge with ab at the precharge instead: docs/phdiv.md, TSPC holds); ck inverter
* 2 fins (it drives 13 clock gates, 16 fins: FA, FB and syncdiv's retiming flop FO four each,
* FA's and FO's stage-2 clock devices two fins, and the rotator's latch pmos two since
* 2026-12-21); c23 inverter
* 2 fins (18 gates, 20 fins: syncdiv's counter, 12 one-fin gates and its 2-fin c23b inverter,
* this block's c23n inverter and the aoi21); the reset flip-flops one fin slvt with clocked
* feedback (no ratio fight: docs/failures/phdiv-weak-keeper-flop.md), on their own clock pair
* c23n = not c23, c23r = not c23n (1 fin each, 8 one-fin gates each), so that they add one
* inverter's load to c23; rsyncb inverter 2 fins (the erot gate, the counter's three reset
* gates, clk_fab's nor); the erot gate one fin but for the pull-up's path on w1b (Nq1 on
* rsyncb, Nq2 on w1b, Nq3 on ab: two fins each, one until 2026-12-21): on the first cycle
* after a load (state 10, where erot = rsync * w1) erot rises through that three-pmos stack
* once w1b has fallen, late in the cycle, and the rotator's latch must take it before the
* next mux fall (circuits/rotator.sp; docs/failures/phdiv-torn-7-to-10-ss.md): from w1b's
* fall to erot's rise 39.6 ps with one fin and 23.2 ps with two at ss (the 7 -> 10 code-load
* run of sizing/size_phdiv.py, both with the rotator's two-fin latch, docs/phdiv.md).  Each
* adds one pmos fin of gate load on rsyncb, w1b and ab.
* Wire loads: {wires*cwire*cscale} on each local net; the nets that reach other leaves carry one
* cwire for each leaf: ck 3x (this block, the rotator's latch, syncdiv's FO), c23 and rsyncb
* 2x (syncdiv), erot 2x (the rotator).
* Wire-loaded ports: ck c23 erot rsyncb
.subckt div23 m n3 w1b w0b rstb ck c23 erot rsyncb vdd vss
* clock inverter: ck = not m
Nckp ck m vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nckn ck m vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_ck ck vss {3*wires*cwire*cscale}
* FA: D = da, stage-3 node ab = not A
Nfa1p fa_x1 da vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa1c fa_n1 ck fa_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa1n fa_n1 da vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa2c fa_n2 ck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa2a fa_n2 fa_n1 fa_x2 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nfa2b fa_x2 ck vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nfa3p ab fa_n2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa3c ab fa_n2 fa_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa3a fa_x3 ck vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fa_x1 fa_x1 vss {wires*cwire*cscale}
Cw_fa_n1 fa_n1 vss {wires*cwire*cscale}
Cw_fa_n2 fa_n2 vss {wires*cwire*cscale}
Cw_fa_x2 fa_x2 vss {wires*cwire*cscale}
Cw_fa_x3 fa_x3 vss {wires*cwire*cscale}
* FB: D = ab, stage-3 node b = B (one cycle after A)
Nfb1p fb_x1 ab vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfb1c fb_n1 ck fb_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfb1n fb_n1 ab vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfb2c fb_n2 ck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfb2a fb_n2 fb_n1 fb_x2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfb2b fb_x2 ck vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfb3p b fb_n2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfb3c b ck fb_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfb3a fb_x3 fb_n2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fb_x1 fb_x1 vss {wires*cwire*cscale}
Cw_fb_n1 fb_n1 vss {wires*cwire*cscale}
Cw_fb_n2 fb_n2 vss {wires*cwire*cscale}
Cw_fb_x2 fb_x2 vss {wires*cwire*cscale}
Cw_fb_x3 fb_x3 vss {wires*cwire*cscale}
* c23 = A
Ncap c23 ab vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ncan c23 ab vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* bb = not B
Nbip bb b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbin bb b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* aoi21: da = not(A + B*n3)
Nap1 xa c23 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nap2 da b xa vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nap3 da n3 xa vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nan1 da c23 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nan2 da b xna vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nan3 xna n3 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_xa xa vss {wires*cwire*cscale}
Cw_xna xna vss {wires*cwire*cscale}
Cw_da da vss {wires*cwire*cscale}
Cw_ab ab vss {wires*cwire*cscale}
Cw_b b vss {wires*cwire*cscale}
Cw_bb bb vss {wires*cwire*cscale}
Cw_c23 c23 vss {2*wires*cwire*cscale}
* rotate enable: erot = not(g + rsyncb), g = (w1b + ab*bb*w0b)*(w0b + bb)
* pull-down: [w1b || (ab-bb-w0b)] in series with [w0b || bb], in parallel with rsyncb
Ne1 erot w1b ng1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ne2 erot ab ng2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ne3 ng2 bb ng3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ne4 ng3 w0b ng1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ne5 ng1 w0b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ne6 ng1 bb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ne7 erot rsyncb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* pull-up: rsyncb in series with [ (w1b - (ab||bb||w0b)) || (w0b - bb) ]
Nq1 pr rsyncb vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nq2 pa w1b pr vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nq3 erot ab pa vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nq4 erot bb pa vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nq5 erot w0b pa vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nq6 pb w0b pr vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nq7 erot bb pb vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_ng1 ng1 vss {wires*cwire*cscale}
Cw_ng2 ng2 vss {wires*cwire*cscale}
Cw_ng3 ng3 vss {wires*cwire*cscale}
Cw_pr pr vss {wires*cwire*cscale}
Cw_pa pa vss {wires*cwire*cscale}
Cw_pb pb vss {wires*cwire*cscale}
Cw_erot erot vss {2*wires*cwire*cscale}
* reset synchronizer clocks and reset polarity: c23n = not c23, c23r = not c23n, rst = not rstb
Nc2np c23n c23 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc2nn c23n c23 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc2rp c23r c23n vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc2rn c23r c23n vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrsip rst rstb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrsin rst rstb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_c23n c23n vss {2*wires*cwire*cscale}
Cw_c23r c23r vss {2*wires*cwire*cscale}
Cw_rst rst vss {wires*cwire*cscale}
* fr1: static flop, D = vdd, Q = rq1, clock c23r (rising), async clear
Nfr1tmn fr1_mi c23n vdd vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1tmp fr1_mi c23r vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1g1a fr1_mo fr1_mi vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1g1b fr1_mo rstb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1g1c fr1_mo fr1_mi fr1_x1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1g1d fr1_x1 rstb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1fma fr1_x2 fr1_mo vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1fmb fr1_mi c23n fr1_x2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1fmc fr1_mi c23r fr1_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1fmd fr1_x3 fr1_mo vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1tsn fr1_si c23r fr1_mo vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1tsp fr1_si c23n fr1_mo vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1g2a fr1_x4 rst vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1g2b rq1 fr1_si fr1_x4 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1g2c rq1 fr1_si vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1g2d rq1 rst vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1fsa fr1_x5 rq1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1fsb fr1_si c23r fr1_x5 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1fsc fr1_si c23n fr1_x6 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1fsd fr1_x6 rq1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fr1_mi fr1_mi vss {wires*cwire*cscale}
Cw_fr1_mo fr1_mo vss {wires*cwire*cscale}
Cw_fr1_si fr1_si vss {wires*cwire*cscale}
Cw_fr1_x1 fr1_x1 vss {wires*cwire*cscale}
Cw_fr1_x2 fr1_x2 vss {wires*cwire*cscale}
Cw_fr1_x3 fr1_x3 vss {wires*cwire*cscale}
Cw_fr1_x4 fr1_x4 vss {wires*cwire*cscale}
Cw_fr1_x5 fr1_x5 vss {wires*cwire*cscale}
Cw_fr1_x6 fr1_x6 vss {wires*cwire*cscale}
* fr2: static flop, D = rq1, Q = rq2, clock c23r (rising), async clear
Nfr2tmn fr2_mi c23n rq1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2tmp fr2_mi c23r rq1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2g1a fr2_mo fr2_mi vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2g1b fr2_mo rstb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2g1c fr2_mo fr2_mi fr2_x1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2g1d fr2_x1 rstb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2fma fr2_x2 fr2_mo vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2fmb fr2_mi c23n fr2_x2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2fmc fr2_mi c23r fr2_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2fmd fr2_x3 fr2_mo vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2tsn fr2_si c23r fr2_mo vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2tsp fr2_si c23n fr2_mo vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2g2a fr2_x4 rst vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2g2b rq2 fr2_si fr2_x4 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2g2c rq2 fr2_si vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2g2d rq2 rst vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2fsa fr2_x5 rq2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2fsb fr2_si c23r fr2_x5 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2fsc fr2_si c23n fr2_x6 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2fsd fr2_x6 rq2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fr2_mi fr2_mi vss {wires*cwire*cscale}
Cw_fr2_mo fr2_mo vss {wires*cwire*cscale}
Cw_fr2_si fr2_si vss {wires*cwire*cscale}
Cw_fr2_x1 fr2_x1 vss {wires*cwire*cscale}
Cw_fr2_x2 fr2_x2 vss {wires*cwire*cscale}
Cw_fr2_x3 fr2_x3 vss {wires*cwire*cscale}
Cw_fr2_x4 fr2_x4 vss {wires*cwire*cscale}
Cw_fr2_x5 fr2_x5 vss {wires*cwire*cscale}
Cw_fr2_x6 fr2_x6 vss {wires*cwire*cscale}
Cw_rq1 rq1 vss {wires*cwire*cscale}
Cw_rq2 rq2 vss {wires*cwire*cscale}
* rsyncb = not FR2 (static)
Nrsbp rsyncb rq2 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrsbn rsyncb rq2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_rsyncb rsyncb vss {2*wires*cwire*cscale}
.ends div23
