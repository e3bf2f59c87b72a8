* phbuf: phase buffer from a ring node to the phase bus (leaf cell).
*
* Topology: one CMOS inverter (so q(k) is ring node p(k) inverted).  All eight are the same
* cell and dco_core gives every bus node the same load.
* Ports: in (in, ring node p(k)), out (out, phase-bus node q(k)), vdd, vss.
* Sizes: slvt nfin 2 each: drives the bus (4x cwire, the multiplexer input, div16's clock and
* the clk_4g outbuf, or their dummies, about 1.5 fF) with edges near 10 ps while loading the
* ring node with only 4 fins of gate (first cut, sizing/size_dco.py extremes runs with it).
* Its output is the bus, whose 4x wire load is in dco_core.
.subckt phbuf in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-7 psej=2.16e-7
Nn out in vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-7 psej=2.16e-7
.ends phbuf
