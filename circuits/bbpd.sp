* bbpd: bang-bang phase detector of Asrota's loop: a StrongARM sense-amplifier latch clocked by
* ref, comparing fb against fbb, with regeneration devices that finish its decision whatever
* fb and fbb do after the edge, buffered into an SR latch of two NOR gates that holds the
* decision through the reference cycle, and one output inverter on each side.
*
* Operation: while ref is low the precharge pmos hold om, op, x1 and x2 at vdd; the buffers
* dn = not om and upset = not op are low and the NOR latch holds.  On ref's rising edge the
* tail turns on; the input pair discharges x1 (fb side) and x2 (fbb side) at rates set by fb
* and fbb, and the cross-coupled latch regenerates: fb higher than fbb (fb early) pulls om low,
* fbb higher (fb still low: fb late) pulls op low.  About two inverter delays after ref the
* regeneration nmos Nr1/Nr2 (gates on refd, ref through two inverters) tie x1 and x2 to the
* tail, so the latch keeps a pull-down path on both sides after the input pair has swapped
* (fb rises through the evaluation): without them the side that won could lose its input
* device and stay half-resolved for nanoseconds near the flip (docs/failures/
* model-bench-bbpd-half-resolved.md).  op low sets upset, so la = 1, lb = 0 and up = 1 (the
* DCO must speed up); om low sets dn, so up = 0.
*
* Ports:
*   ref   in   reference clock from refbuf (250 MHz); load: Nt (nfin 4), four precharge pmos
*              (nfin 1) and the refd inverter Nrd1 (nfin 1 pair)
*   fb    in   divider output (div16), rising edge compared against ref's rising edge; load:
*              Nbi10 (nfin 1 pair)
*   fbb   in   its complement (div16); load: Nbi20 (nfin 1 pair)
*   up    out  1 when fb was still low at ref's rising edge (fb late: the DCO must speed up)
*   upb   out  complement of up
*   vdd, vss   supply and ground
* Load on up and upb: up drives the logic's input pin through the co-simulation bridge, stated
* as 0.5 fF plus one local wire load (cwire); upb one wire load.  Each is driven by its own
* output inverter (Nou* / Nob*), so the SR latch's two outputs la and lb each carry one inverter
* of the same size whatever hangs on the pins.
*
* Wire loads: every net of the cell, outputs included, carries {wires*cwire*cscale} to vss.
*
* Sizes (nmos_rvt / pmos_rvt, l = 20 nm), from sizing/size_bbpd.py in the loop's drive (the
* model bench's detector deck: refbuf on ref, the real div16 on fb and fbb; dt = fb rising
* through vdd/2 minus ref rising through vdd/2 at the pins; runs of 2026-12-19 in docs/bbpd.md):
*   Input chains Nbi*: nfin 1, two stages a side, kept from the first version (one stage a side
*     flipped at +11 / +17 / +8 ps, three at -5 / -7 / -3 ps at tt / ss / ff: the chain delays
*     the data by about the StrongARM's aperture, docs/failures/bbpd-aperture-offset.md).
*     nfin 1 keeps div16's output load at one fin of gate a side.
*   StrongARM: input pair Ni1/Ni2 nfin 4 and precharge Nc* nfin 1, the first version's.
*     Cross-coupled nmos Nl1/Nl2 nfin 3, pmos Nl3/Nl4 nfin 2, tail Nt nfin 4, swept at
*     ss_0p665_100c for the regeneration near the flip (regeneration nmos nfin 1, buffered NOR
*     latch): nmos nfin 2 flipped at -1.07 / -1.64 ps (after up = 0 / 1) with the slowest
*     om/op split 124 ps within 37 fs of the flip; nfin 3 at -0.61 / -1.14 ps, 115 ps, the
*     smallest offset; a tail of nfin 6 (nmos nfin 2) at -2.65 / -3.16 ps, 123 ps: no faster,
*     further from zero, so the tail stays at nfin 4.
*   Regeneration Nr1/Nr2 nfin 1 with the refd inverters Nrd* nfin 1: without them (the first
*     version) om and op stayed unsplit 1.9 ns after the edge within 0.3 ps of the flip at
*     every corner; with nfin 1 (nmos latch nfin 2) they split within 124 ps at ss 37 fs from
*     the flip; nfin 2 gave 103 ps and -0.81 / -1.34 ps: about the same, so one fin, the
*     smaller load on x1 and x2.  Two inverters of nfin 1 delay refd by about the aperture.
*   Buffers Nbm/Nbp nfin 1: om and op each see one inverter's gate, the same whatever the SR
*     latch holds (the NAND latch of the first version loaded them by its state: 1.2 to 2.1 ps
*     of hysteresis in the loop's drive); now 0.25 to 0.6 ps.
*   NOR SR latch Nsa*/Nsb* nfin 2 and output inverters Nou/Nob nfin 2: nfin 1 for both gave
*     94 / 126 ps clock-to-up (up rising / falling) at ss; nfin 2: 57 / 77 ps at tt, 84 / 112 ps
*     at ss and 41 / 55 ps at ff (blocks.detector, at its first bracket's ends), far inside
*     the 1.9 ns before the logic takes the decision on ref's falling edge.
*   Flip points in the loop's drive (after up = 0 / after up = 1, blocks.detector, docs/bbpd.md):
*     -0.49 / -0.81 ps at tt_0p70_25c, -0.60 / -1.14 ps at ss_0p665_100c, -0.32 / -0.48 ps at
*     ff_0p735_0c (the first version: +2.41 / +0.95, +3.77 / +1.67, +2.06 / +0.87 ps).
*   Device count: 8 (input chains) + 11 (StrongARM) + 6 (regeneration) + 4 (buffers) + 8 (SR
*     latch) + 4 (output inverters) = 41.
* Wire-loaded ports: up upb
.subckt bbpd ref fb fbb up upb vdd vss
* input delay chains, two inverters a side: g1 = fb and g2 = fbb, each delayed by about the
* StrongARM's aperture delay (ref mid-swing to the instant the latch commits)
Nbi10p d1_1 fb vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbi10n d1_1 fb vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbi11p g1 d1_1 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbi11n g1 d1_1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbi20p d2_1 fbb vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbi20n d2_1 fbb vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbi21p g2 d2_1 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbi21n g2 d2_1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* tail: conducts while ref is high (evaluation)
Nt tl ref vss vss nmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
* input pair: g1 (fb) on the om side, g2 (fbb) on the op side
Ni1 x1 g1 tl vss nmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Ni2 x2 g2 tl vss nmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
* cross-coupled latch: nmos over the input pair, pmos to vdd
Nl1 om op x1 vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Nl2 op om x2 vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Nl3 om op vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nl4 op om vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* precharge: om, op, x1, x2 to vdd while ref is low
Nc1 om ref vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc2 op ref vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc3 x1 ref vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc4 x2 ref vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* regeneration: refd = ref through two inverters; Nr1/Nr2 tie x1 and x2 to the tail once
* the input pair has set the first imbalance, whatever fb and fbb do next
Nrd1p refd1 ref vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrd1n refd1 ref vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrd2p refd refd1 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrd2n refd refd1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr1 x1 refd tl vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr2 x2 refd tl vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* buffers: dn = not om (fb early), upset = not op (fb late); each of om, op sees one gate
Nbmp dn om vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbmn dn om vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbpp upset op vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbpn upset op vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* SR latch of two NOR gates: la = nor(dn, lb), lb = nor(upset, la)
Nsa1 sam dn vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsa2 la lb sam vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsa3 la dn vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsa4 la lb vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsb1 sbm upset vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsb2 lb la sbm vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsb3 lb upset vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsb4 lb la vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* output inverters: up = not lb, upb = not la (the latch sees equal loads)
Noup up lb vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Noun up lb vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nobp upb la vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nobn upb la vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* wire loads (local nets)
Cw_d1_1 d1_1 vss {wires*cwire*cscale}
Cw_g1 g1 vss {wires*cwire*cscale}
Cw_d2_1 d2_1 vss {wires*cwire*cscale}
Cw_g2 g2 vss {wires*cwire*cscale}
Cw_tl tl vss {wires*cwire*cscale}
Cw_x1 x1 vss {wires*cwire*cscale}
Cw_x2 x2 vss {wires*cwire*cscale}
Cw_om om vss {wires*cwire*cscale}
Cw_op op vss {wires*cwire*cscale}
Cw_refd1 refd1 vss {wires*cwire*cscale}
Cw_refd refd vss {wires*cwire*cscale}
Cw_dn dn vss {wires*cwire*cscale}
Cw_upset upset vss {wires*cwire*cscale}
Cw_sam sam vss {wires*cwire*cscale}
Cw_sbm sbm vss {wires*cwire*cscale}
Cw_la la vss {wires*cwire*cscale}
Cw_lb lb vss {wires*cwire*cscale}
Cw_up up vss {wires*cwire*cscale}
Cw_upb upb vss {wires*cwire*cscale}
.ends
