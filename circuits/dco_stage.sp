* dco_stage: one pseudo-differential stage of Asrota's four-stage ring DCO (leaf cell).
*
* Topology (the cited dissertation, Section 3.2.1, pseudo-differential ring with cross-coupled
* inverters; Section 3.1, tuning of ring DCOs by switched load capacitance): two main
* inverters, outn = inv(inp) and outp = inv(inn), each a tristate inverter whose series
* devices are switched by en; two cross-coupled keeper inverters between outp and outn that
* hold the 180 degree relation; switched-capacitor loads on both outputs.
*
* Ports:
*   inp, inn        in   the previous stage's outputs (see circuits/dco_ring.sp for the twist)
*   outp, outn      out  ring nodes p(k) and p(k+4)
*   en              in   high: run.  Low: the main inverters are cut off, outp is pulled to vss
*                        and outn to vdd, so the ring parks in a defined differential state;
*                        on en rising the parked stage switches at once.  Tied to vdd on
*                        stages 1..3 of the ring (the cell stays one cell for all four).
*   band6..band0    in   coarse code, binary weighted switched loads on both outputs
*   fp3..fp0        in   fine thermometer units on outp (one unit each)
*   fn3..fn0        in   fine thermometer units on outn
*   dsm             in   the delta-sigma unit on outp (tied to vss on stages 1..3)
*   vdd, vss             supply and ground
*   A code bit high connects its capacitor: a higher code means a lower frequency.
*
* Device groups and sizes (l = 20 nm; first cut):
*   Main inverters Nm (slvt, nfin 6) and their series enable devices Nen (slvt, nfin 8):
*   the drive that puts band 0 at about 8.2 GHz and band 127 at about 2.2 GHz at tt, so that
*   ss still reaches 5.7 GHz at band 0 and ff comes down to 3.35 GHz at band 127
*   (sizing/size_dco.py extremes).  slvt for the larger overdrive: less delay sensitivity to
*   threshold offsets and to the corner.  The series devices starve the stage lightly.
*   Keepers Nk (slvt, nfin 1): weaker than the main inverters, as the dissertation's
*   Section 3.2.1 chooses (a third), so they set the differential relation without
*   regenerative switching.
*   Park devices Npark (rvt, nfin 1) pull outp low and outn high while en is low; the
*   mirrored off devices Ndum put the same drain load on the other node, so outp and outn
*   carry equal capacitance.  Enable inverter Nenb (rvt, nfin 1) makes enb.
*   Switched loads: each an ideal capacitor {C*cscale} in series with an rvt NMOS switch to
*   vss gated by its code bit; the switch-to-capacitor node carries its wire load.  Off, a
*   unit leaves the series value of C with the wire load and the switch's drain; the caps are
*   sized so that the change of effective capacitance follows the binary weights.  Switch fins
*   about one per fF keep the on-resistance time constant near 5 ps or less (5.9 kOhm a fin,
*   sizing/size_dco.py) while keeping the off capacitance (about 60 aF a fin) small.
*   Band units Cb: 0.213, 0.342, 0.573, 1.005, 1.892, 3.656, 7.179 fF (nfin 1,1,1,1,2,4,8):
*   about 2.55 ps of period per band LSB at tt (sizing/size_dco.py extremes).
*   Fine units Cf and the dsm unit Cd: 0.109 fF, nfin 1: about 0.11 ps per unit at tt near
*   4 GHz.  The outn node carries a dummy dsm unit (gate at vss) so both nodes match.
*
* Wire loads: outp and outn are ring loop wires (2x cwire); every other net cwire.
.subckt dco_stage inp inn outp outn en band6 band5 band4 band3 band2 band1 band0
+ fp3 fp2 fp1 fp0 fn3 fn2 fn1 fn0 dsm vdd vss
* enable inverter
Nenbp enb en vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
Nenbn enb en vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
Cw_enb enb vss {cwire*cscale}
* main inverter outn = inv(inp), tristate by en
NPen_n xpn enb vdd vdd pmos_slvt l=20n nfin=8 adej=1.1664e-14 asej=1.1664e-14 pdej=8.64e-07 psej=8.64e-07
NPm_n outn inp xpn vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNm_n outn inp xnn vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNen_n xnn en vss vss nmos_slvt l=20n nfin=8 adej=1.1664e-14 asej=1.1664e-14 pdej=8.64e-07 psej=8.64e-07
Cw_xpn xpn vss {cwire*cscale}
Cw_xnn xnn vss {cwire*cscale}
* main inverter outp = inv(inn), tristate by en
NPen_p xpp enb vdd vdd pmos_slvt l=20n nfin=8 adej=1.1664e-14 asej=1.1664e-14 pdej=8.64e-07 psej=8.64e-07
NPm_p outp inn xpp vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNm_p outp inn xnp vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNen_p xnp en vss vss nmos_slvt l=20n nfin=8 adej=1.1664e-14 asej=1.1664e-14 pdej=8.64e-07 psej=8.64e-07
Cw_xpp xpp vss {cwire*cscale}
Cw_xnp xnp vss {cwire*cscale}
* keepers: cross-coupled inverters
NPk_n outn outp vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NNk_n outn outp vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NPk_p outp outn vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NNk_p outp outn vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
* park: en low pulls outp to vss and outn to vdd; mirrored off devices keep both nodes equal
NNpark outp enb vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NPpark outn en vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NPdum outp vdd vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NNdum outn vss vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
* loop wire loads (2x)
Cw_outp outp vss {2*cwire*cscale}
Cw_outn outn vss {2*cwire*cscale}
* switched loads on outp: coarse band6..band0 (binary), fine fp3..fp0, dsm unit
Cbp6 outp mbp6 {7.179f*cscale}
Nbp6 mbp6 band6 vss vss nmos_rvt l=20n nfin=8 adej=1.1664e-14 asej=1.1664e-14 pdej=8.64e-07 psej=8.64e-07
Cw_mbp6 mbp6 vss {cwire*cscale}
Cbp5 outp mbp5 {3.656f*cscale}
Nbp5 mbp5 band5 vss vss nmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Cw_mbp5 mbp5 vss {cwire*cscale}
Cbp4 outp mbp4 {1.892f*cscale}
Nbp4 mbp4 band4 vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_mbp4 mbp4 vss {cwire*cscale}
Cbp3 outp mbp3 {1.005f*cscale}
Nbp3 mbp3 band3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbp3 mbp3 vss {cwire*cscale}
Cbp2 outp mbp2 {0.573f*cscale}
Nbp2 mbp2 band2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbp2 mbp2 vss {cwire*cscale}
Cbp1 outp mbp1 {0.342f*cscale}
Nbp1 mbp1 band1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbp1 mbp1 vss {cwire*cscale}
Cbp0 outp mbp0 {0.213f*cscale}
Nbp0 mbp0 band0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbp0 mbp0 vss {cwire*cscale}
Cfp3 outp mfp3 {0.109f*cscale}
Nfp3 mfp3 fp3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp3 mfp3 vss {cwire*cscale}
Cfp2 outp mfp2 {0.109f*cscale}
Nfp2 mfp2 fp2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp2 mfp2 vss {cwire*cscale}
Cfp1 outp mfp1 {0.109f*cscale}
Nfp1 mfp1 fp1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp1 mfp1 vss {cwire*cscale}
Cfp0 outp mfp0 {0.109f*cscale}
Nfp0 mfp0 fp0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp0 mfp0 vss {cwire*cscale}
Cdp outp mdp {0.109f*cscale}
Ndp mdp dsm vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mdp mdp vss {cwire*cscale}
* switched loads on outn: coarse band6..band0 (binary), fine fn3..fn0, dsm unit
Cbn6 outn mbn6 {7.179f*cscale}
Nbn6 mbn6 band6 vss vss nmos_rvt l=20n nfin=8 adej=1.1664e-14 asej=1.1664e-14 pdej=8.64e-07 psej=8.64e-07
Cw_mbn6 mbn6 vss {cwire*cscale}
Cbn5 outn mbn5 {3.656f*cscale}
Nbn5 mbn5 band5 vss vss nmos_rvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Cw_mbn5 mbn5 vss {cwire*cscale}
Cbn4 outn mbn4 {1.892f*cscale}
Nbn4 mbn4 band4 vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_mbn4 mbn4 vss {cwire*cscale}
Cbn3 outn mbn3 {1.005f*cscale}
Nbn3 mbn3 band3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbn3 mbn3 vss {cwire*cscale}
Cbn2 outn mbn2 {0.573f*cscale}
Nbn2 mbn2 band2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbn2 mbn2 vss {cwire*cscale}
Cbn1 outn mbn1 {0.342f*cscale}
Nbn1 mbn1 band1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbn1 mbn1 vss {cwire*cscale}
Cbn0 outn mbn0 {0.213f*cscale}
Nbn0 mbn0 band0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbn0 mbn0 vss {cwire*cscale}
Cfn3 outn mfn3 {0.109f*cscale}
Nfn3 mfn3 fn3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn3 mfn3 vss {cwire*cscale}
Cfn2 outn mfn2 {0.109f*cscale}
Nfn2 mfn2 fn2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn2 mfn2 vss {cwire*cscale}
Cfn1 outn mfn1 {0.109f*cscale}
Nfn1 mfn1 fn1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn1 mfn1 vss {cwire*cscale}
Cfn0 outn mfn0 {0.109f*cscale}
Nfn0 mfn0 fn0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn0 mfn0 vss {cwire*cscale}
Cdn outn mdn {0.109f*cscale}
Ndn mdn vss vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mdn mdn vss {cwire*cscale}
.ends dco_stage
