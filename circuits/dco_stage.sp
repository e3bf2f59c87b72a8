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
* Device groups and sizes (l = 20 nm; twice the minimum length was not tried):
*   Main inverters NPm/NNm: slvt, six parallel one-fin devices a side (nfin 6 in all), and
*   their series enable devices NPen/NNen: slvt, two parallel devices of nfin 4 (nfin 8).
*   The drive puts band 0 near 7.4 GHz and band 127 near 2.2 GHz at tt, so that the slow
*   corner still reaches 4.4 GHz at band 0 and the fast corner comes down below 3.6 GHz at
*   band 127 (sizing/size_dco.py extremes; figures per corner in docs/dco.md).  slvt for the
*   larger overdrive: less delay sensitivity to threshold offsets and to the corner.  The
*   enable devices, wider than the main ones, starve the stage only lightly.  The main and
*   enable devices are drawn as parallel instances (the fingers of their layout) because
*   each instance draws its own threshold offset in the mismatch runs: with one instance a
*   side the eight-phase spacing spread was 1.7 ps at the bus, with this split 1.1 ps
*   (docs/failures/dco-phase-spacing-first.md).
*   Keepers NPk/NNk: slvt nfin 1, a sixth of the main inverters, weaker than the third the
*   dissertation's Section 3.2.1 chooses, so they hold the differential relation without
*   regenerative switching; taking their offsets away did not change the spacing spread.
*   Park devices Npark (rvt, nfin 1) pull outp low and outn high while en is low; the
*   mirrored off devices Ndum put the same drain load on the other node, so outp and outn
*   carry equal capacitance.  Enable inverter Nenb (rvt, nfin 1) makes enb.
*   Switched loads: each an ideal capacitor {C*cscale} in series with an rvt NMOS switch to
*   vss gated by its code bit; the switch-to-capacitor node carries its wire load.  Switch
*   fins about one per 0.8 fF keep the on-resistance time constant near 5 ps or less
*   (5.9 kOhm a fin) while keeping the off capacitance (about 60 aF a fin) small
*   (sizing/size_dco.py: AC run of one switch; docs/failures/dco-first-cut-slow.md).
*   Band units Cb0..Cb6: 0.191, 0.314, 0.556, 0.989, 1.866, 3.607, 7.051 fF, switches nfin
*   1, 1, 1, 2, 3, 5, 10.  Calibrated at tt by measured period steps at every major
*   transition, 2^k - 1 to 2^k against the local LSB (sizing/size_dco.py majors, round 1:
*   every ratio 0.99 to 1.02); LSB 2.2 ps of period at the fast end, 2.6 ps at band 64.
*   Fine units Cf and the dsm unit Cd: 0.1026 fF, switch nfin 1: 0.122 ps of period a unit
*   at band 48 and at band 127 (same run), 32 units spanning 3.9 ps, so adjacent bands
*   overlap by about a third.  Each fine and dsm unit's switch node has a 1 MOhm pull-up Rb
*   to vdd (times rscale): switched off, the node stays near vdd instead of floating below
*   vss, where the switch conducted at each negative peak and made the unit smaller at slow
*   bands (docs/failures/dco-floating-fine-node.md); 1 MOhm is ten times the node's
*   reactance at 4 GHz and settles the node in 0.3 ns.  The band bits have no pull-up: they
*   would need up to 4 ns, and a band change settles within the first period after it.
*   The outn node carries a dummy dsm unit (gate at vss) so both nodes match.
*
* Wire loads: outp and outn are ring loop wires (2x cwire); every other net cwire.
.subckt dco_stage inp inn outp outn en band6 band5 band4 band3 band2 band1 band0
+ fp3 fp2 fp1 fp0 fn3 fn2 fn1 fn0 dsm vdd vss
* enable inverter
Nenbp enb en vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
Nenbn enb en vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
Cw_enb enb vss {cwire*cscale}
* main inverter outn = inv(inp), tristate by en
NPen_na xpn enb vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
NPen_nb xpn enb vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
NPm_na outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nb outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nc outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nd outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_ne outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nf outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_na outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nb outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nc outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nd outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_ne outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nf outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNen_na xnn en vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
NNen_nb xnn en vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Cw_xpn xpn vss {cwire*cscale}
Cw_xnn xnn vss {cwire*cscale}
* main inverter outp = inv(inn), tristate by en
NPen_pa xpp enb vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
NPen_pb xpp enb vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
NPm_pa outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pb outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pc outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pd outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pe outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pf outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pa outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pb outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pc outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pd outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pe outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pf outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNen_pa xnp en vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
NNen_pb xnp en vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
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
Cbp6 outp mbp6 {7.051f*cscale}
Nbp6 mbp6 band6 vss vss nmos_rvt l=20n nfin=10 adej=1.458e-14 asej=1.458e-14 pdej=1.08e-06 psej=1.08e-06
Cw_mbp6 mbp6 vss {cwire*cscale}
Cbp5 outp mbp5 {3.607f*cscale}
Nbp5 mbp5 band5 vss vss nmos_rvt l=20n nfin=5 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Cw_mbp5 mbp5 vss {cwire*cscale}
Cbp4 outp mbp4 {1.866f*cscale}
Nbp4 mbp4 band4 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp4 mbp4 vss {cwire*cscale}
Cbp3 outp mbp3 {0.989f*cscale}
Nbp3 mbp3 band3 vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_mbp3 mbp3 vss {cwire*cscale}
Cbp2 outp mbp2 {0.556f*cscale}
Nbp2 mbp2 band2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbp2 mbp2 vss {cwire*cscale}
Cbp1 outp mbp1 {0.314f*cscale}
Nbp1 mbp1 band1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbp1 mbp1 vss {cwire*cscale}
Cbp0 outp mbp0 {0.191f*cscale}
Nbp0 mbp0 band0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbp0 mbp0 vss {cwire*cscale}
Cfp3 outp mfp3 {0.1026f*cscale}
Nfp3 mfp3 fp3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp3 mfp3 vss {cwire*cscale}
Rb_mfp3 mfp3 vdd {1meg*rscale}
Cfp2 outp mfp2 {0.1026f*cscale}
Nfp2 mfp2 fp2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp2 mfp2 vss {cwire*cscale}
Rb_mfp2 mfp2 vdd {1meg*rscale}
Cfp1 outp mfp1 {0.1026f*cscale}
Nfp1 mfp1 fp1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp1 mfp1 vss {cwire*cscale}
Rb_mfp1 mfp1 vdd {1meg*rscale}
Cfp0 outp mfp0 {0.1026f*cscale}
Nfp0 mfp0 fp0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp0 mfp0 vss {cwire*cscale}
Rb_mfp0 mfp0 vdd {1meg*rscale}
Cdp outp mdp {0.1026f*cscale}
Ndp mdp dsm vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mdp mdp vss {cwire*cscale}
Rb_mdp mdp vdd {1meg*rscale}
* switched loads on outn: coarse band6..band0 (binary), fine fn3..fn0, dsm unit
Cbn6 outn mbn6 {7.051f*cscale}
Nbn6 mbn6 band6 vss vss nmos_rvt l=20n nfin=10 adej=1.458e-14 asej=1.458e-14 pdej=1.08e-06 psej=1.08e-06
Cw_mbn6 mbn6 vss {cwire*cscale}
Cbn5 outn mbn5 {3.607f*cscale}
Nbn5 mbn5 band5 vss vss nmos_rvt l=20n nfin=5 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Cw_mbn5 mbn5 vss {cwire*cscale}
Cbn4 outn mbn4 {1.866f*cscale}
Nbn4 mbn4 band4 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn4 mbn4 vss {cwire*cscale}
Cbn3 outn mbn3 {0.989f*cscale}
Nbn3 mbn3 band3 vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_mbn3 mbn3 vss {cwire*cscale}
Cbn2 outn mbn2 {0.556f*cscale}
Nbn2 mbn2 band2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbn2 mbn2 vss {cwire*cscale}
Cbn1 outn mbn1 {0.314f*cscale}
Nbn1 mbn1 band1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbn1 mbn1 vss {cwire*cscale}
Cbn0 outn mbn0 {0.191f*cscale}
Nbn0 mbn0 band0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mbn0 mbn0 vss {cwire*cscale}
Cfn3 outn mfn3 {0.1026f*cscale}
Nfn3 mfn3 fn3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn3 mfn3 vss {cwire*cscale}
Rb_mfn3 mfn3 vdd {1meg*rscale}
Cfn2 outn mfn2 {0.1026f*cscale}
Nfn2 mfn2 fn2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn2 mfn2 vss {cwire*cscale}
Rb_mfn2 mfn2 vdd {1meg*rscale}
Cfn1 outn mfn1 {0.1026f*cscale}
Nfn1 mfn1 fn1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn1 mfn1 vss {cwire*cscale}
Rb_mfn1 mfn1 vdd {1meg*rscale}
Cfn0 outn mfn0 {0.1026f*cscale}
Nfn0 mfn0 fn0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn0 mfn0 vss {cwire*cscale}
Rb_mfn0 mfn0 vdd {1meg*rscale}
Cdn outn mdn {0.1026f*cscale}
Ndn mdn vss vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mdn mdn vss {cwire*cscale}
Rb_mdn mdn vdd {1meg*rscale}
.ends dco_stage
