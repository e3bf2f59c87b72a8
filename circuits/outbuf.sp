* outbuf: clock output buffer, two tapered inverters (leaf cell), one cell for clk_4g and
* clk_fab.
*
* Ports: in (in, clock: phase-bus node q0 for clk_4g, the divider output for clk_fab),
* out (out, buffered clock, same polarity), vdd, vss.
* Stated loads (the bench adds them as capacitors, with the 8x cwire clock-output wire):
*   clk_4g: 5 fF clock-tree input; clk_fab: 10 fF.
* Sizes (slvt, l = 20 nm): first inverter nfin 2, so its input is a small load on the bus
* (dco_core mirrors it on q1..q7); second inverter nfin 6, a taper of 3, driving 6.2 fF (clk_4g)
* or 11.2 fF (clk_fab) with edges well under a quarter of the 4 GHz period (first cut).
* Wire-loaded ports: none
.subckt outbuf in out vdd vss
Np1 mid in vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-7 psej=2.16e-7
Nn1 mid in vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-7 psej=2.16e-7
Cw_mid mid vss {wires*cwire*cscale}
Np2 out mid vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-7 psej=6.48e-7
Nn2 out mid vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-7 psej=6.48e-7
.ends outbuf
