* phbuf: phase buffer from a ring node to the phase bus (leaf cell).
*
* Topology: one CMOS inverter (so q(k) is ring node p(k) inverted).  All eight are the same
* cell and dco_core gives every bus node the same load.
* Ports: in (in, ring node p(k)), out (out, phase-bus node q(k)), vdd, vss.
* Sizes: slvt, four parallel one-fin devices a side (nfin 4).  The drive takes the bus (4x
* cwire, the multiplexer input, div16's clock and the clk_4g outbuf, or their dummies) with
* fast edges.  Four instances a side because each instance draws its own threshold offset in
* the mismatch runs and the buffer's input edge is the slow ring node: one instance of nfin 2
* a side added about 1 ps of spacing spread at the bus, four of nfin 1 about 0.6 ps
* (sizing runs in docs/failures/dco-phase-spacing-first.md).  Four fins a side drive the bus
* load of about 1.5 fF (4x cwire, the multiplexer input, div16 or outbuf input or their dummies:
* gate capacitance 0.06 fF a fin at |vgs| = vdd, sizing/tables/caps.csv) at about a fan-out
* of three (sizing/tables/inv_fanout.csv: 9 ps delay and 8 to 10 ps edges at fan-out 3, rvt;
* slvt is faster), so the bus edges stay well under a quarter of the 250 ps period.  With every transistor of the
* bench drawing its offset, the worst spacing of 30 seeds stays under the specification's
* 4 ps (docs/dco.md).
* Its output is the bus, whose 4x wire load is in dco_core.
* Wire-loaded ports: none
.subckt phbuf in out vdd vss
Npa out in vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
Npb out in vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
Npc out in vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
Npd out in vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
Nna out in vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
Nnb out in vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
Nnc out in vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
Nnd out in vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
.ends phbuf
