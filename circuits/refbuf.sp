* refbuf: reference input buffer of Asrota: two inverters in series (non-inverting) that
* square up the 250 MHz reference and drive the bbpd's ref input and the logic's clock pin.
*
* Ports:
*   in    in   reference from the chip's clock distribution (benches: 1 kohm * rscale source,
*              30 ps edges)
*   out   out  squared reference: the bbpd's ref (10 fins of gate: its tail Nt nfin 4, four
*              precharge pmos nfin 1 and the first inverter of its regeneration delay, n and p
*              nfin 1) and the logic's clock pin (0.5 fF plus a wire load)
*   vdd, vss   supply and ground
*
* Wire loads: rb and out carry {wires*cwire*cscale} to vss (local nets).
*
* Source assumed by the benches: 1 kohm * rscale with 30 ps edges, the output of an on-chip
* reference distribution's last inverter of about ten fins (rvt Ion is about 36 uA a fin at vdd,
* sizing/tables/devices.csv, so ten fins pull about vdd / 1 kohm); a 50 ohm source would be
* an off-chip driver, which this IP does not face.
*
* Sizes (nmos_rvt / pmos_rvt, l = 20 nm; equal nfin for n and p because their Ion per fin is
* 35.9 and 31.9 uA at tt, sizing/tables/devices.csv):
*   Na* nfin 2: its input is 4 fins of gate, so the 1 kohm source's RC is a fraction of a
*     picosecond against its 30 ps edge.
*   Nb* nfin 4, fan-out 2 from Na*: drives the bbpd's 10 fins of gate, the logic's 0.5 fF pin and
*     the wires. ref rises in 12.5 ps (10-90 %) at tt at the bbpd (benches/blocks/bbpd_char.py
*     bench, run recorded in docs/bbpd.md), well under the source's 30 ps. Not swept: no
*     figure of the loop depends on ref's edge beyond the detector's offset, which that
*     bench measures with this buffer in place.
*   Device count: 4.
* Wire-loaded ports: out
.subckt refbuf in out vdd vss
* first inverter: squares up the slow input edge
Nap rb in vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nan rb in vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* second inverter: drives ref
Nbp out rb vdd vdd pmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nbn out rb vss vss nmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
* wire loads (local nets)
Cw_rb rb vss {wires*cwire*cscale}
Cw_out out vss {wires*cwire*cscale}
.ends
