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
*   fb    in   divider output (div16), rising edge compared against ref's rising edge
*   fbb   in   its complement (div16)
*   up    out  1 when fb was still low at ref's rising edge (fb late: the DCO must speed up)
*   upb   out  complement of up
*   vdd, vss   supply and ground
* Load on up and upb: each drives the logic's input pin through the co-simulation bridge,
* stated as 0.5 fF plus one local wire load (cwire), on top of the wire load inside this cell.
*
* Wire loads: every net of the cell, outputs included, carries {cwire*cscale} to vss.
*
* Sizes: first version, being characterised (benches/blocks/bbpd_char.py).
.subckt bbpd ref fb fbb up upb vdd vss
* tail: on while ref is high (evaluation)
Nt tl ref vss vss nmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
* input pair: fb on the om side, fbb on the op side
Ni1 x1 fb tl vss nmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Ni2 x2 fbb tl vss nmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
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
