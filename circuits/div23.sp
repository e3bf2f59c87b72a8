* div23: divide-by-2/3 clocked by the multiplexer, with the rotate enable and the reset
* synchronizer (leaf of phdiv)
*
* Topology: ck = not m, so the two TSPC flip-flops FA, FB step on the mux node's falling edge
* (the selected phase's rising edge, the edge that times every output period).  State (A, B):
* divide by 3 runs 10 -> 01 -> 00 -> 10, divide by 2 runs 10 -> 01 -> 10 (n3 low):
*   A' = not(A + B*n3)  (aoi21),   B' = A.
* FA's stage-3 node is ab = not A; c23 = not ab (the C23 clock of the output divider, rising on
* entry to state 10); FB takes ab, so its stage-3 node is B.  The 11 state leads to 01, so the
* counter starts by itself after power-up.
* Rotate enable (one complex gate): erot = rsync * [w1*(A + B + w0) + w0*B], computed from the
* state of this cycle; the rotator latches it and switches at the next mux falling edge.  Over
* one C23 cycle the states 01, 10, 00 enable nsw >= 1, nsw >= 2 and nsw = 3 in turn, so any
* N23 consecutive cycles hold nsw switches (nsw = 3 with N23 = 2 acts as 2; those codes are
* not valid in the register map).  It is built as erot = not(g + rsyncb) with
*   g = (w1b + ab*bb*w0b) * (w0b + bb),
* so the registers' stage-3 outputs w1b, w0b drive it directly.
* Reset synchronizer: FR samples rstb on ck; its stage-3 node rsyncb (high while reset) holds
* erot low and resets the output divider synchronously, and it releases only on a clock edge,
* so the rotator's clock gate never sees an asynchronous edge.
*
* Ports
*   m       in   mux node
*   n3      in   N23 = 3 (registered fc[3])
*   w1b w0b in   complement of registered nsw bits fc[2], fc[1]
*   rstb    in   active-low reset (asynchronous; synchronized here)
*   ck      out  not m, clock of this block and of the output retiming flop
*   c23     out  C23 clock to the output divider (A)
*   erot    out  rotate enable to the rotator
*   rsyncb  out  synchronized reset, active high
*   vdd vss      supply
*
* Sizes (design runs in docs/phdiv.md, Sizing): TSPC and logic devices one fin slvt; ck inverter
* 2 fins (it drives 13 one-fin clock gates); c23 inverter 2 fins (12 clock gates of the output
* divider plus logic).
.subckt div23 m n3 w1b w0b rstb ck c23 erot rsyncb vdd vss
* clock inverter: ck = not m
Nckp ck m vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nckn ck m vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_ck ck vss {2*cwire*cscale}
* FA: D = da, stage-3 node ab = not A
Nfa1p fa_x1 da vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa1c fa_n1 ck fa_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa1n fa_n1 da vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa2c fa_n2 ck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa2a fa_n2 fa_n1 fa_x2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa2b fa_x2 ck vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa3p ab fa_n2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa3c ab ck fa_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfa3a fa_x3 fa_n2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fa_x1 fa_x1 vss {cwire*cscale}
Cw_fa_n1 fa_n1 vss {cwire*cscale}
Cw_fa_n2 fa_n2 vss {cwire*cscale}
Cw_fa_x2 fa_x2 vss {cwire*cscale}
Cw_fa_x3 fa_x3 vss {cwire*cscale}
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
Cw_fb_x1 fb_x1 vss {cwire*cscale}
Cw_fb_n1 fb_n1 vss {cwire*cscale}
Cw_fb_n2 fb_n2 vss {cwire*cscale}
Cw_fb_x2 fb_x2 vss {cwire*cscale}
Cw_fb_x3 fb_x3 vss {cwire*cscale}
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
Cw_xa xa vss {cwire*cscale}
Cw_xna xna vss {cwire*cscale}
Cw_da da vss {cwire*cscale}
Cw_ab ab vss {cwire*cscale}
Cw_b b vss {cwire*cscale}
Cw_bb bb vss {cwire*cscale}
Cw_c23 c23 vss {cwire*cscale}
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
Nq1 pr rsyncb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nq2 pa w1b pr vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nq3 erot ab pa vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nq4 erot bb pa vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nq5 erot w0b pa vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nq6 pb w0b pr vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nq7 erot bb pb vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_ng1 ng1 vss {cwire*cscale}
Cw_ng2 ng2 vss {cwire*cscale}
Cw_ng3 ng3 vss {cwire*cscale}
Cw_pr pr vss {cwire*cscale}
Cw_pa pa vss {cwire*cscale}
Cw_pb pb vss {cwire*cscale}
Cw_erot erot vss {cwire*cscale}
* reset synchronizer: D = rstb, stage-3 node rsyncb
Nfr1p fr_x1 rstb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1c fr_n1 ck fr_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr1n fr_n1 rstb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2c fr_n2 ck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2a fr_n2 fr_n1 fr_x2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr2b fr_x2 ck vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr3p rsyncb fr_n2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr3c rsyncb ck fr_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfr3a fr_x3 fr_n2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fr_x1 fr_x1 vss {cwire*cscale}
Cw_fr_n1 fr_n1 vss {cwire*cscale}
Cw_fr_n2 fr_n2 vss {cwire*cscale}
Cw_fr_x2 fr_x2 vss {cwire*cscale}
Cw_fr_x3 fr_x3 vss {cwire*cscale}
Cw_rsyncb rsyncb vss {cwire*cscale}
.ends div23
