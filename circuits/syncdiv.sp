* syncdiv: synchronous even output divider (Nsync = 2, 4, 6, 8, 50 % duty) with the control
* synchronizer and the output retiming flop (leaf of phdiv)
*
* Topology, all TSPC positive-edge flip-flops (stage-3 node = not D) and static gates:
* - Half-period counter on c23: toggle FT (tq) and a 2-bit Johnson counter FC1, FC0
*   (00 -> 01 -> 11 -> 10).  tc = (c == j), j = K - 1 = fc[5:4] held in the K registers in
*   Johnson code (j1 = fc5, j0 = fc5 xor fc4).  On tc the counter restarts at 00 and tq
*   toggles, so tq is high for K C23 cycles and low for K: Nsync = 2K with 50 % duty.
* - Control synchronizer: the six code registers (FK1, FK0 for fc[5:4]; FR3..FR0 for fc[3:0])
*   are clocked by tq's rising edge, once per output period, so a new fc is taken at one
*   instant, at the start of a high phase, and every field holds for the whole period.  At
*   that edge the counter has just restarted, and its first compare (one C23 cycle later)
*   already uses the new K; both halves of the period use the same K.
* - Output retiming flop FO on ck (the mux node's falling edge) delays tq by one mux cycle:
*   the rotate enables of the cycles after that edge are computed with the new code, so the
*   output period that clk_fab starts there is made with the new code only, and the one it
*   ends with the old code only.  clk_fab = not(FO's stage-3 node).
* - Reset: rsyncb (synchronized, active high) forces the counter to 00 and tq low at each
*   c23 edge; rstb low sets the code registers to fc = 0 through one device on each stage-3
*   node (tq is low then, so stage 3 is off), so tc is true at release and the first c23 edge
*   after it starts a high phase and takes fc.
* - Pass gates (the compare xnors, the toggle mux, fc5 xor fc4) pass static inverter outputs
*   only: a dynamic stage-3 node must never drive one (docs/failures/phdiv-dynamic-pass-gate.md).
*
* Ports
*   c23          in   C23 clock from the divide-by-2/3
*   ck           in   not m, clock of the retiming flop
*   fc5..fc0     in   ratio code (bench or logic), sampled at tq rising
*   rstb         in   active-low reset (asynchronous, for the code registers)
*   rsyncb       in   synchronized reset, active high
*   n3           out  registered fc[3] (N23 = 3)
*   w1b w0b      out  complements of registered fc[2], fc[1] (nsw)
*   st1 st1b     out  step select: st1 = not registered fc[0] (step 1), st1b its complement
*   clk_fab      out  fabric clock
*   vdd vss           supply
*
* Sizes (design runs in docs/phdiv.md, Sizing): counter and logic one fin slvt; registers one
* fin lvt (they hold a code for up to one output period, 6 ns at ratio 24, on dynamic stage-3
* nodes: lvt leaks about ten times less than slvt, sizing/tables/devices.csv); tq inverter
* 2 fins (six register clocks); clk_fab inverter 2 fins (the outbuf's input).
.subckt syncdiv c23 ck fc5 fc4 fc3 fc2 fc1 fc0 rstb rsyncb n3 w1b w0b st1 st1b clk_fab
+ vdd vss
* toggle FT: D = dt, stage-3 node tqb; tq = not tqb
Nft1p ft_x1 dt vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nft1c ft_n1 c23 ft_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nft1n ft_n1 dt vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nft2c ft_n2 c23 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nft2a ft_n2 ft_n1 ft_x2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nft2b ft_x2 c23 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nft3p tqb ft_n2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nft3c tqb c23 ft_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nft3a ft_x3 ft_n2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_ft_x1 ft_x1 vss {cwire*cscale}
Cw_ft_n1 ft_n1 vss {cwire*cscale}
Cw_ft_n2 ft_n2 vss {cwire*cscale}
Cw_ft_x2 ft_x2 vss {cwire*cscale}
Cw_ft_x3 ft_x3 vss {cwire*cscale}
Ntqip tq tqb vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ntqin tq tqb vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* Johnson counter FC0 (node c0b), FC1 (node c1b)
Nf01p f0_x1 dc0 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf01c f0_n1 c23 f0_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf01n f0_n1 dc0 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf02c f0_n2 c23 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf02a f0_n2 f0_n1 f0_x2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf02b f0_x2 c23 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf03p c0b f0_n2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf03c c0b c23 f0_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf03a f0_x3 f0_n2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_f0_x1 f0_x1 vss {cwire*cscale}
Cw_f0_n1 f0_n1 vss {cwire*cscale}
Cw_f0_n2 f0_n2 vss {cwire*cscale}
Cw_f0_x2 f0_x2 vss {cwire*cscale}
Cw_f0_x3 f0_x3 vss {cwire*cscale}
Nf11p f1_x1 dc1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf11c f1_n1 c23 f1_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf11n f1_n1 dc1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf12c f1_n2 c23 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf12a f1_n2 f1_n1 f1_x2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf12b f1_x2 c23 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf13p c1b f1_n2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf13c c1b c23 f1_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf13a f1_x3 f1_n2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_f1_x1 f1_x1 vss {cwire*cscale}
Cw_f1_n1 f1_n1 vss {cwire*cscale}
Cw_f1_n2 f1_n2 vss {cwire*cscale}
Cw_f1_x2 f1_x2 vss {cwire*cscale}
Cw_f1_x3 f1_x3 vss {cwire*cscale}
Nc0ip c0 c0b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc0in c0 c0b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc1ip c1 c1b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc1in c1 c1b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* K registers on tq: FK1 takes fc5 (j1), FK0 takes fc5 xor fc4 (j0)
Nf5ip fc5b fc5 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf5in fc5b fc5 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf4ip fc4b fc4 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf4in fc4b fc4 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* j0in = fc5 xor fc4: fc4 when fc5 low, fc4b when fc5 high
Nxan j0in fc5b fc4 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nxap j0in fc5 fc4 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nxbn j0in fc5 fc4b vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nxbp j0in fc5b fc4b vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk11p k1_x1 fc5 vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk11c k1_n1 tq k1_x1 vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk11n k1_n1 fc5 vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk12c k1_n2 tq vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk12a k1_n2 k1_n1 k1_x2 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk12b k1_x2 tq vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk13p j1b k1_n2 vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk13c j1b tq k1_x3 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk13a k1_x3 k1_n2 vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_k1_x1 k1_x1 vss {cwire*cscale}
Cw_k1_n1 k1_n1 vss {cwire*cscale}
Cw_k1_n2 k1_n2 vss {cwire*cscale}
Cw_k1_x2 k1_x2 vss {cwire*cscale}
Cw_k1_x3 k1_x3 vss {cwire*cscale}
Nk01p k0_x1 j0in vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk01c k0_n1 tq k0_x1 vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk01n k0_n1 j0in vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk02c k0_n2 tq vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk02a k0_n2 k0_n1 k0_x2 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk02b k0_x2 tq vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk03p j0b k0_n2 vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk03c j0b tq k0_x3 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk03a k0_x3 k0_n2 vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_k0_x1 k0_x1 vss {cwire*cscale}
Cw_k0_n1 k0_n1 vss {cwire*cscale}
Cw_k0_n2 k0_n2 vss {cwire*cscale}
Cw_k0_x2 k0_x2 vss {cwire*cscale}
Cw_k0_x3 k0_x3 vss {cwire*cscale}
Nk1r j1b rstb vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk0r j0b rstb vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nj1ip j1 j1b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nj1in j1 j1b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nj0ip j0 j0b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nj0in j0 j0b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* static complements for the pass gates (a dynamic stage-3 node must not drive a pass gate)
Nj1np j1s j1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nj1nn j1s j1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nj0np j0s j0 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nj0nn j0s j0 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntqnp tqs tq vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntqnn tqs tq vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* compare: x1 = xnor(c1, j1) (j1 when c1, j1s = not j1 when not), x0 likewise; tc = x1*x0
Nx1an x1 c1 j1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx1ap x1 c1b j1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx1bn x1 c1b j1s vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx1bp x1 c1 j1s vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx0an x0 c0 j0 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx0ap x0 c0b j0 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx0bn x0 c0b j0s vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx0bp x0 c0 j0s vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntcnn0 tcn_s0 x1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_tcn_s0 tcn_s0 vss {cwire*cscale}
Ntcnn1 tcb x0 tcn_s0 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntcnp0 tcb x1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntcnp1 tcb x0 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntcip tc tcb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntcin tc tcb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* next state: dc0 = nor(c1, tc, rsyncb), dc1 = nor(c0b, tc, rsyncb)
Nn0p0 n0_s0 rsyncb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_n0_s0 n0_s0 vss {cwire*cscale}
Nn0p1 n0_s1 tc n0_s0 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_n0_s1 n0_s1 vss {cwire*cscale}
Nn0p2 dc0 c1 n0_s1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn0n0 dc0 rsyncb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn0n1 dc0 tc vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn0n2 dc0 c1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1p0 n1_s0 rsyncb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_n1_s0 n1_s0 vss {cwire*cscale}
Nn1p1 n1_s1 tc n1_s0 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_n1_s1 n1_s1 vss {cwire*cscale}
Nn1p2 dc1 c0b n1_s1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1n0 dc1 rsyncb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1n1 dc1 tc vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1n2 dc1 c0b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* toggle: mb = tq when tc, tqs = not tq when not; dt = nor(rsyncb, mb)
Nman mb tc tq vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmap mb tcb tq vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmbn mb tcb tqs vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmbp mb tc tqs vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nntp0 nt_s0 rsyncb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_nt_s0 nt_s0 vss {cwire*cscale}
Nntp1 dt mb nt_s0 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nntn0 dt rsyncb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nntn1 dt mb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* code registers on tq (stage-3 node = not fc bit), reset to fc = 0
Nr01p r0_x1 fc0 vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr01c r0_n1 tq r0_x1 vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr01n r0_n1 fc0 vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr02c r0_n2 tq vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr02a r0_n2 r0_n1 r0_x2 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr02b r0_x2 tq vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr03p st1 r0_n2 vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr03c st1 tq r0_x3 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr03a r0_x3 r0_n2 vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_r0_x1 r0_x1 vss {cwire*cscale}
Cw_r0_n1 r0_n1 vss {cwire*cscale}
Cw_r0_n2 r0_n2 vss {cwire*cscale}
Cw_r0_x2 r0_x2 vss {cwire*cscale}
Cw_r0_x3 r0_x3 vss {cwire*cscale}
Nr0r st1 rstb vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr11p r1_x1 fc1 vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr11c r1_n1 tq r1_x1 vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr11n r1_n1 fc1 vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr12c r1_n2 tq vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr12a r1_n2 r1_n1 r1_x2 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr12b r1_x2 tq vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr13p w0b r1_n2 vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr13c w0b tq r1_x3 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr13a r1_x3 r1_n2 vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_r1_x1 r1_x1 vss {cwire*cscale}
Cw_r1_n1 r1_n1 vss {cwire*cscale}
Cw_r1_n2 r1_n2 vss {cwire*cscale}
Cw_r1_x2 r1_x2 vss {cwire*cscale}
Cw_r1_x3 r1_x3 vss {cwire*cscale}
Nr1r w0b rstb vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr21p r2_x1 fc2 vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr21c r2_n1 tq r2_x1 vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr21n r2_n1 fc2 vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr22c r2_n2 tq vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr22a r2_n2 r2_n1 r2_x2 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr22b r2_x2 tq vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr23p w1b r2_n2 vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr23c w1b tq r2_x3 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr23a r2_x3 r2_n2 vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_r2_x1 r2_x1 vss {cwire*cscale}
Cw_r2_n1 r2_n1 vss {cwire*cscale}
Cw_r2_n2 r2_n2 vss {cwire*cscale}
Cw_r2_x2 r2_x2 vss {cwire*cscale}
Cw_r2_x3 r2_x3 vss {cwire*cscale}
Nr2r w1b rstb vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr31p r3_x1 fc3 vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr31c r3_n1 tq r3_x1 vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr31n r3_n1 fc3 vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr32c r3_n2 tq vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr32a r3_n2 r3_n1 r3_x2 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr32b r3_x2 tq vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr33p n3b r3_n2 vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr33c n3b tq r3_x3 vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr33a r3_x3 r3_n2 vss vss nmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_r3_x1 r3_x1 vss {cwire*cscale}
Cw_r3_n1 r3_n1 vss {cwire*cscale}
Cw_r3_n2 r3_n2 vss {cwire*cscale}
Cw_r3_x2 r3_x2 vss {cwire*cscale}
Cw_r3_x3 r3_x3 vss {cwire*cscale}
Nr3r n3b rstb vdd vdd pmos_lvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn3ip n3 n3b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn3in n3 n3b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ns1ip st1b st1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ns1in st1b st1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* output retiming flop FO on ck: D = tq, stage-3 node ob; clk_fab = not ob
Nfo1p fo_x1 tq vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo1c fo_n1 ck fo_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo1n fo_n1 tq vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo2c fo_n2 ck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo2a fo_n2 fo_n1 fo_x2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo2b fo_x2 ck vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo3p ob fo_n2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo3c ob ck fo_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo3a fo_x3 fo_n2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fo_x1 fo_x1 vss {cwire*cscale}
Cw_fo_n1 fo_n1 vss {cwire*cscale}
Cw_fo_n2 fo_n2 vss {cwire*cscale}
Cw_fo_x2 fo_x2 vss {cwire*cscale}
Cw_fo_x3 fo_x3 vss {cwire*cscale}
Noip clk_fab ob vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Noin clk_fab ob vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_dt dt vss {cwire*cscale}
Cw_tqb tqb vss {cwire*cscale}
Cw_dc0 dc0 vss {cwire*cscale}
Cw_dc1 dc1 vss {cwire*cscale}
Cw_c0b c0b vss {cwire*cscale}
Cw_c1b c1b vss {cwire*cscale}
Cw_c0 c0 vss {cwire*cscale}
Cw_c1 c1 vss {cwire*cscale}
Cw_fc5b fc5b vss {cwire*cscale}
Cw_fc4b fc4b vss {cwire*cscale}
Cw_j0in j0in vss {cwire*cscale}
Cw_j1b j1b vss {cwire*cscale}
Cw_j0b j0b vss {cwire*cscale}
Cw_j1 j1 vss {cwire*cscale}
Cw_j0 j0 vss {cwire*cscale}
Cw_j1s j1s vss {cwire*cscale}
Cw_j0s j0s vss {cwire*cscale}
Cw_tqs tqs vss {cwire*cscale}
Cw_x1 x1 vss {cwire*cscale}
Cw_x0 x0 vss {cwire*cscale}
Cw_tcb tcb vss {cwire*cscale}
Cw_tc tc vss {cwire*cscale}
Cw_mb mb vss {cwire*cscale}
Cw_st1 st1 vss {cwire*cscale}
Cw_w0b w0b vss {cwire*cscale}
Cw_w1b w1b vss {cwire*cscale}
Cw_n3b n3b vss {cwire*cscale}
Cw_n3 n3 vss {cwire*cscale}
Cw_st1b st1b vss {cwire*cscale}
Cw_ob ob vss {cwire*cscale}
Cw_tq tq vss {2*cwire*cscale}
.ends syncdiv
