* bbpd: bang-bang phase detector of Asrota's loop: a StrongARM sense-amplifier latch clocked by
* ref, comparing fb against fbb, and an SR latch of two NAND gates that holds the decision
* through the reference cycle.
*
* Operation: while ref is low the precharge pmos hold om, op, x1 and x2 at vdd (the SR latch
* sees both inputs high and holds). On ref's rising edge the tail turns on; the input pair
* discharges x1 (fb side) and x2 (fbb side) at rates set by fb and fbb, and the cross-coupled
* latch regenerates: fb higher than fbb (fb early) pulls om low, fbb higher (fb still low, fb
* late) pulls op low. op low sets up = 1 (the DCO must speed up); om low sets up = 0.
*
* Ports:
*   ref   in   reference clock from refbuf (250 MHz); load: Nt (nfin 4) and four precharge
*              pmos (nfin 1)
*   fb    in   divider output (div16), rising edge compared against ref's rising edge; load: Nbi10 (nfin 1 pair)
*   fbb   in   its complement (div16); load: Nbi20 (nfin 1 pair)
*   up    out  1 when fb was still low at ref's rising edge (fb late: the DCO must speed up)
*   upb   out  complement of up
*   vdd, vss   supply and ground
* Load on up and upb: each drives the logic's input pin through the co-simulation bridge,
* stated as 0.5 fF plus one local wire load (cwire), on top of the wire load inside this cell.
*
* Wire loads: every net of the cell, outputs included, carries {cwire*cscale} to vss.
*
* Sizes (nmos_rvt / pmos_rvt, l = 20 nm), from sizing/size_bbpd.py (bench: the real refbuf, fb
* and fbb from div16-like inverter pairs, decision flip by bisection):
*   Input chains Nbi*: nfin 1, two stages a side (candidate "inv2s"). The flip point (fb time
*     minus ref time at the pins) is +2.65 ps at tt_0p70_25c, +4.19 ps at ss_0p665_100c and
*     +2.11 ps at ff_0p735_0c; fb straight into the pair ("direct") flips at +17.4 ps at tt,
*     one crossed inverter a side ("inv1") at +10.95 / +16.66 / +7.93 ps and three ("inv3") at
*     -5.09 / -7.13 / -3.32 ps (tt / ss / ff). Two stages give the smallest worst offset.
*     nfin 1 also keeps the load on div16's outputs at one fin of gate a side.
*   Tail Nt nfin 4, input pair Ni1/Ni2 nfin 4, latch Nl* nfin 2, precharge Nc* nfin 1, SR
*     latch Nsa*/Nsb* nfin 2: the first version's sizes, kept. With them the clock-to-up delay
*     at 20 ps from the flip is 36.4 ps at tt, 54.1 ps at ss and 26.0 ps at ff (size_bbpd.py,
*     "inv2s"), under 2 % of the 4 ns reference period and far inside the half period before
*     the logic takes the decision on ref's falling edge. Not swept further: the per-device
*     threshold offset of the mismatch model does not shrink with nfin here, so wider
*     input devices would not lower the offset's sigma (docs/bbpd.md).
*   Device count: 8 (input chains) + 11 (StrongARM) + 8 (SR latch) = 27.
.subckt bbpd ref fb fbb up upb vdd vss
* input delay chains, two inverters a side: g1 = fb and g2 = fbb, each delayed by about the
* StrongARM's aperture delay (ref mid-swing to the instant the latch commits), which cancels
* most of the detector's systematic time offset; they also make the input pair's gate edges
* the same whatever drives fb and fbb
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
Nl1 om op x1 vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nl2 op om x2 vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nl3 om op vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nl4 op om vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* precharge: om, op, x1, x2 to vdd while ref is low
Nc1 om ref vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc2 op ref vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc3 x1 ref vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nc4 x2 ref vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* SR latch of two NAND gates: up = nand(op, upb), upb = nand(om, up)
Nsa1 up op vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsa2 up upb vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsa3 up op sam vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsa4 sam upb vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsb1 upb om vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsb2 upb up vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsb3 upb om sbm vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsb4 sbm up vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* wire loads (local nets)
Cw_d1_1 d1_1 vss {cwire*cscale}
Cw_g1 g1 vss {cwire*cscale}
Cw_d2_1 d2_1 vss {cwire*cscale}
Cw_g2 g2 vss {cwire*cscale}
Cw_tl tl vss {cwire*cscale}
Cw_x1 x1 vss {cwire*cscale}
Cw_x2 x2 vss {cwire*cscale}
Cw_om om vss {cwire*cscale}
Cw_op op vss {cwire*cscale}
Cw_sam sam vss {cwire*cscale}
Cw_sbm sbm vss {cwire*cscale}
Cw_up up vss {cwire*cscale}
Cw_upb upb vss {cwire*cscale}
.ends
