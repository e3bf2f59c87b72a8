* dco_core: Asrota's DCO core: the ring, eight phase buffers to the phase bus, the bus wire
* loads and the dummy loads that give all eight bus nodes the same load (level above the
* leaves; included by decks, not a cell).
*
* Ports: en band6..band0 fine31..fine0 dsm (in, as circuits/dco_ring.sp), q0..q7 (out, phase
* bus: q(k) = phbuf(p(k)), an inverted copy of ring node p(k), so q(k) is spaced T/8 after
* q(k-1) like p(k)), vdd, vss.
*
* q0 drives, besides the phase multiplexer, div16's clock input (four nfin-1 gates of its
* first TSPC stage, circuits/div16.sp) and the clk_4g outbuf's input inverter (nfin 2,
* circuits/outbuf.sp).  q1..q7 carry dummies of both: MOS gate loads, inverters whose outputs
* carry a local wire load, so they track the corners.  The div16 dummy is an inverter of pmos
* nfin 2 and nmos nfin 1: with nfin 2 / 2, q0 ran 0.35 ps early against q1..q7, with 1 / 1
* 0.3 ps late, with 2 / 1 within 0.1 ps (nominal phase-spacing runs at tt, band 50, real
* div16 and phmux on the bus).  Every bus node carries 4x cwire.
* The dummies are transistors like the loads they copy, so in the DCO bench's mismatch runs
* they draw their threshold offsets too (the bench gives this file inline, and every
* transistor of the deck its offset: benches/dco_deck.py mismatch;
* docs/failures/dco-mismatch-parents.md).
* Wire-loaded ports: q0 q1 q2 q3 q4 q5 q6 q7
.subckt dco_core en band6 band5 band4 band3 band2 band1 band0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dsm q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
Xring en band6 band5 band4 band3 band2 band1 band0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dsm p0 p1 p2 p3 p4 p5 p6 p7 vdd vss dco_ring
Xpb0 p0 q0 vdd vss phbuf
Cw_q0 q0 vss {4*wires*cwire*cscale}
Xpb1 p1 q1 vdd vss phbuf
Cw_q1 q1 vss {4*wires*cwire*cscale}
Xpb2 p2 q2 vdd vss phbuf
Cw_q2 q2 vss {4*wires*cwire*cscale}
Xpb3 p3 q3 vdd vss phbuf
Cw_q3 q3 vss {4*wires*cwire*cscale}
Xpb4 p4 q4 vdd vss phbuf
Cw_q4 q4 vss {4*wires*cwire*cscale}
Xpb5 p5 q5 vdd vss phbuf
Cw_q5 q5 vss {4*wires*cwire*cscale}
Xpb6 p6 q6 vdd vss phbuf
Cw_q6 q6 vss {4*wires*cwire*cscale}
Xpb7 p7 q7 vdd vss phbuf
Cw_q7 q7 vss {4*wires*cwire*cscale}
* dummy load on q1: div16 clock input (inverter, pmos nfin 2, nmos nfin 1) and outbuf input inverter (nfin 2)
Ndvp1 dd1 q1 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndvn1 dd1 q1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndop1 do1 q1 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndon1 do1 q1 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_do1 do1 vss {wires*cwire*cscale}
Cw_dd1 dd1 vss {wires*cwire*cscale}
* dummy load on q2: div16 clock input (inverter, pmos nfin 2, nmos nfin 1) and outbuf input inverter (nfin 2)
Ndvp2 dd2 q2 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndvn2 dd2 q2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndop2 do2 q2 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndon2 do2 q2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_do2 do2 vss {wires*cwire*cscale}
Cw_dd2 dd2 vss {wires*cwire*cscale}
* dummy load on q3: div16 clock input (inverter, pmos nfin 2, nmos nfin 1) and outbuf input inverter (nfin 2)
Ndvp3 dd3 q3 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndvn3 dd3 q3 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndop3 do3 q3 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndon3 do3 q3 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_do3 do3 vss {wires*cwire*cscale}
Cw_dd3 dd3 vss {wires*cwire*cscale}
* dummy load on q4: div16 clock input (inverter, pmos nfin 2, nmos nfin 1) and outbuf input inverter (nfin 2)
Ndvp4 dd4 q4 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndvn4 dd4 q4 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndop4 do4 q4 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndon4 do4 q4 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_do4 do4 vss {wires*cwire*cscale}
Cw_dd4 dd4 vss {wires*cwire*cscale}
* dummy load on q5: div16 clock input (inverter, pmos nfin 2, nmos nfin 1) and outbuf input inverter (nfin 2)
Ndvp5 dd5 q5 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndvn5 dd5 q5 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndop5 do5 q5 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndon5 do5 q5 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_do5 do5 vss {wires*cwire*cscale}
Cw_dd5 dd5 vss {wires*cwire*cscale}
* dummy load on q6: div16 clock input (inverter, pmos nfin 2, nmos nfin 1) and outbuf input inverter (nfin 2)
Ndvp6 dd6 q6 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndvn6 dd6 q6 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndop6 do6 q6 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndon6 do6 q6 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_do6 do6 vss {wires*cwire*cscale}
Cw_dd6 dd6 vss {wires*cwire*cscale}
* dummy load on q7: div16 clock input (inverter, pmos nfin 2, nmos nfin 1) and outbuf input inverter (nfin 2)
Ndvp7 dd7 q7 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndvn7 dd7 q7 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndop7 do7 q7 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ndon7 do7 q7 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_do7 do7 vss {wires*cwire*cscale}
Cw_dd7 dd7 vss {wires*cwire*cscale}
.ends dco_core
