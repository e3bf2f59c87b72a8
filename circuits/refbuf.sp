* refbuf: reference input buffer of Asrota: two inverters in series (non-inverting) that
* square up the 250 MHz reference and drive the bbpd's ref input and the logic's clock pin.
*
* Ports:
*   in    in   reference from the chip's clock distribution (benches: 1 kohm * rscale source,
*              30 ps edges)
*   out   out  squared reference: the bbpd's ref (its Nt nfin 4 and four precharge pmos
*              nfin 1) and the logic's clock pin (0.5 fF plus a wire load)
*   vdd, vss   supply and ground
*
* Wire loads: rb and out carry {cwire*cscale} to vss (local nets).
*
* Sizes: first version, being characterised (benches/blocks/bbpd_char.py).
.subckt refbuf in out vdd vss
Nap rb in vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nan rb in vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nbp out rb vdd vdd pmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nbn out rb vss vss nmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Cw_rb rb vss {cwire*cscale}
Cw_out out vss {cwire*cscale}
.ends
