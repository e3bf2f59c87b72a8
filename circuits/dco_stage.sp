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
*   band6..band0    in   coarse code: seven redundant (slightly sub-binary) switched loads on
*                        both outputs; band 0 fastest, band 127 slowest, every step of one
*                        code a step down in frequency at every corner
*   fp3..fp0        in   fine thermometer units on outp (one unit each)
*   fn3..fn0        in   fine thermometer units on outn
*   dsm             in   the dithered half unit on outp (tied to vss on stages 1..3)
*   vdd, vss             supply and ground
*   A code bit high connects its capacitor: a higher code means a lower frequency.
*
* Device groups and sizes: a DESIGN STUDY of band units built of cells (not signed off; the
* sizes of this block replace those of the paragraphs after it, which give the history of the
* previous sizes and why they were chosen; docs/dco-band-cells.md has the runs).
*   Why: with one switch node and one wire a unit, doubling the wire loads took the same
*   capacitance from every unit's step whatever its weight, and the upper carries opened gaps
*   (docs/failures/dco-band-gaps-at-2x.md).  Here every band unit is built of cells, each with
*   its own capacitor Cb, its own rvt switch and its own switch node with its own wire load
*   (and its own divider): band0..band3 one cell each, band4, band5, band6 one, two and four
*   equal cells of 15.6 LSB.  Every cell has the same capacitance in all on its ring node's
*   side at tt and 1x, S' = Cb + Cx + 3 fins x 0.06 fF + 0.15 fF = 4.065 fF: the 15.6-LSB cells
*   have no node capacitor and set S', the smaller cells a drawn node capacitor Cx to vss.
*   A cell steps Cb^2 / (S' + dw) when its switch turns on, so every cell's share of the
*   whole stays the same at any wire load dw (and any cscale, the fins' 0.18 fF apart), and
*   the carries hold at both scales (sizing/size_dco.py cellbank 0.22 15.6 3,3,3,3,3).
*   All switches have the same fins (3) so that every cell's on-state time constant
*   R_on S' is the same: with nfin 1 on the small cells and 2 on the large ones (a first cut)
*   the small cells, whose node capacitor R_on must discharge within an edge, gave 0.4 of
*   their step at ss and the carries into bit 3 rose to 3 to 7 band steps
*   (docs/failures/dco-band-cells-unequal-fins.md).  With 4 fins (the second cut) the steps
*   were exact but the fins' drain, which the large cells' off capacitance follows, slowed
*   band 0 by 7 % at ss; 3 fins keep the steps equal and cost less.
*   Band cells (fF, times cscale): Cb0..Cb3 0.9457, 1.3374, 1.8914, 2.6748 with Cx 2.7895,
*   2.3978, 1.8438, 1.0604; the 15.6-LSB cell 3.7352 (no Cx); switches nfin 3 each.  LSB step
*   0.22 fF at 1x by the first-order model (the file's previous 0.091 fF times 2.4): the drive
*   below raises band 127 at ff, which a larger range brings back under 3.6 GHz (with 0.20 fF,
*   cut C, band 127 at fine 16 ran at 3.745 GHz at ff and 1x).  Carries into
*   bits 4 to 6: 16 - 15.6 = 0.4 LSB short of one step, so 0.6 step, as before.
*   Dividers: every cell Rb 595 k to vdd and Rd 1.19 MOhm to vss (R_th 397 k, 2/3 vdd): tau
*   R_th S' = 2.2 ns at ss and 2x (sizing/size_dco.py cellbank).
*   Fine units Cf 0.2281 fF and the dsm half unit Cd 0.1453 fF (and its dummy on outn), nfin 1,
*   1 MOhm pull-ups, no node capacitor, as before: the fine step 0.54 LSB (a fine span of
*   about 2.16 band steps at 1x), the dsm unit half of it (_solve_unit with the 0.21 fF node).
*   Main inverters: 13 parallel one-fin slvt devices a side (nfin 13, 2.17 times the previous
*   6), enable devices 3 x nfin 6 (18), keepers nfin 2, enable inverter nfin 2: the larger
*   off capacitance of the cells (every ring node carries 13 cells' series capacitance)
*   needs more drive for 4.4 GHz at ss and 2x (band 0, fine 0).
*   Device count: 106 instances a stage (74 in the inverters, keepers, park and enable
*   devices; 32 switches: 11 band cells, 4 fine and 1 dsm a side), 50 once parallel devices
*   are merged; the previous cell had 66 and 42.
* Previous sizes (history; l = 20 nm; twice the minimum length was not tried):
*   Main inverters NPm/NNm: slvt, six parallel one-fin devices a side (nfin 6 in all), and
*   their series enable devices NPen/NNen: slvt, two parallel devices of nfin 4 (nfin 8).
*   The drive puts band 0 near 7.4 GHz and band 127 near 2.2 GHz at tt, so that the slow
*   corner still reaches 4.4 GHz at band 0 (5.2 GHz, DCO bench 2026-12-18) and the fast
*   corner comes down below 3.6 GHz at band 127 (3.32 GHz with the present bank, DCO bench
*   2026-12-19) (sizing/size_dco.py extremes; figures per corner in docs/dco.md).  slvt for the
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
*   vss gated by its code bit; the switch-to-capacitor node carries its wire load and its
*   resistors (times rscale): a band unit's a divider, Rb to vdd and Rd to vss; a fine or dsm
*   unit's a 1 MOhm pull-up Rb to vdd.  Switch fins about one per 0.8 fF keep the
*   on-resistance time constant near 5 ps or less (5.9 kOhm a fin) while keeping the off
*   capacitance small: 0.057 to 0.066 fF a fin of drain capacitance at vgs 0 (the kit table
*   sizing/tables/caps.csv, nmos_rvt cdd; sizing/size_dco.py: AC run of one switch;
*   docs/failures/dco-first-cut-slow.md).
*   Switch-node resistors: switched off, a node without any floats, swings below vss through
*   its capacitor and the switch conducts at each negative peak, which adds capacitance that
*   depends on the period and drifts for nanoseconds after a code change
*   (docs/failures/dco-floating-fine-node.md, docs/failures/dco-band-switch-nodes.md).  Held
*   at a DC level, the off node swings about it by k vdd / 2 (k = C / (C + C_node), 0.48 for
*   band0 to 0.9 for band6, C_node the switch's drain and the wire) and stays above vss.
*   Band units: dividers Rb to vdd and Rd = 2 Rb to vss, so the off node sits at 2/3 vdd
*   and swings between about 0.16 V and a peak of 0.78 / 0.75 / 0.82 V at tt / ss / ff (band6,
*   sizing/size_dco.py bandnode runs of 2026-12-20: switch node means 0.465 / 0.443 V at tt /
*   ss);
*   with 1 MOhm pull-ups to vdd they swung about vdd, to 0.94 to 0.97 V settled at ss and
*   1.02 / 1.07 V at tt / ff by vdd (1 + k / 2), over the 0.7 V devices' rating, and
*   settled with up to 10 ns (the period drifted by 1.9 to 2.1 ps over 15 to 40 ns after a
*   band change: docs/failures/dco-band-node-drift.md).  The divider's Thevenin resistance R_th sets the
*   node's time constant R_th (C + C_node) once its switch turns off: R_th 220 k, 400 k,
*   800 k for band6, band5, band4 (Rb 330 k, 600 k, 1.2 MOhm) and 1 MOhm for band3..band0
*   (Rb 1.5 MOhm) give 2.2 / 2.1 / 2.3 ns and 1.65 to 0.52 ns at ss (sizing/size_dco.py
*   pullups: the R_th for 2.2 ns at ss, rounded, capped at the fine units' 1 MOhm), 0.72 of
*   that at ff; R_th stays 4.9 (band6) to 8.5 times the node's reactance at 4 GHz, so the off
*   unit stays the series capacitance (the fine units' 1 MOhm is 5 times their 0.21 fF's).
*   Measured after band6 turns off (the same runs; ss, band 79 to 15, fine 16): the period
*   is 0.60 ps above its settled value 1 ns after the change, 0.14 ps after 4 ns and within
*   0.03 ps from 8 ns on; at tt (band 112 to 48) 0.46, 0.08 and 0.03 ps; at ff (band 96 to
*   32) 0.29 ps at 1 ns and within 0.02 ps from 4 ns on.  A band-search comparison
*   (2 to 16 reference cycles of 4 ns after the divider's restart) so sees a phase of about
*   5 ps summed over the drift, against about 46 ps a reference cycle for one band step at ss.
*   A pull-up device gated by the code bit was not used: on when the bit is low, a PMOS of
*   one fin (about 10 kOhm) would hold the node at an ac ground and leave the capacitor
*   connected.  Every bench deck starts each node at its settled level for the first code
*   (benches/dco_deck.py switch_ic).  A divider draws vdd / (3 Rb) with its switch off and
*   vdd / Rb with it on: 8 nodes of band6 on, 17 uA; a fine or dsm pull-up on, 0.7 uA.
*   Band units Cb0..Cb6: 0.191, 0.3155, 0.5575, 0.9911, 1.8333, 3.5429, 6.9206 fF, switches
*   nfin 1, 1, 1, 2, 3, 5, 10.  Redundant weights: bits 1 to 3 binary, bits 4 to 6 each a
*   little under the sum of the bits below plus one LSB, so that the carry from 2^k - 1 to
*   2^k steps 0.6 local band step at tt (sizing/size_dco.py subbinary, from the carry
*   steps that majors measured at tt with the previous binary weights).  A binary
*   calibration at tt left carries of 1.05 to 1.22 steps at ff and up to about 1.7 at the
*   carry 95 to 96 (docs/failures/dco-band-carries.md).  Measured with these weights (DCO
*   bench under signoff sim, runs of 2026-12-20 09:47 to 10:17 UTC, schematic, folders
*   build/signoff/dco_<corner>, ss the second run) the carries into bits 4 to 6 step 0.46 to
*   0.68 band step at tt, 0.50 at ss and 0.77 to 1.02 at ff, and every step of one code lies
*   between 0.46 and 1.34 band steps, the largest a carry into bit 2 at ff.  So the code is
*   monotonic at every corner; adjacent bands overlap by 44.7 / 51.1 / 38.0 % or more at tt /
*   ss / ff (the same runs).  Band
*   search: with every step between 0 and 1.35 band steps, a plain binary search of the band
*   code (successive approximation, MSB first, the detector comparing at fine 16, keeping a
*   bit while the DCO is still too fast) converges: a bit wrongly kept or dropped leaves a
*   residual that the bits below it cover up to the carry's excess over one step (at most
*   0.35 step), which the fine range (about one band step either side of fine 16) absorbs.
*   The redundancy costs 2 % of the range (124.2 LSB in all).
*   These weights hold at the stated wire loads only.  At twice the wire loads (the layout
*   step) every unit's switch node gains the same 0.15 fF, which takes k^2 x 0.15 fF from its
*   step, far more of a small unit's than of a large one's, so each carry grows by
*   0.15 fF x (sum of k_i^2 below it - its own k^2) against a plain step 0.73 times as large:
*   design runs at tt (sizing/size_dco.py carries at 1x and 2x, 2026-12-20 15:36 to 15:39,
*   schematic) measured the carries into bits 1 to 6 at 1.04, 0.96, 0.96, 0.52, 0.59, 0.56
*   band steps at 1x and 1.13, 1.52, 2.23, 2.80, 4.11, 5.53 at 2x (the first-order model,
*   sizing/size_dco.py swing, within 0.2 step of every change), and the DCO bench at 2x has
*   gaps at those carries.  No choice of the seven capacitors or their fins holds both
*   scales (docs/failures/dco-band-gaps-at-2x.md).  A design study of band units built of
*   equal cells, each with its own switch node, wire and a drawn node capacitor, with the
*   main inverters at 13 fins, holds both (docs/dco-band-cells.md: met at ss 2x and ff 1x,
*   1.85 times the ring's power); it is not adopted here yet, so the weights are unchanged.
*   Fine units Cf: 0.129 fF, switch nfin 1: a fine span of about two
*   band steps at every corner (2.12 to 2.22 at tt, 2.13 to 2.30 at ss, 2.03 to 2.21 at ff
*   over the bands measured, the same runs), so that adjacent bands overlap by half a band
*   where the carries are exact and by a third or more where they are not; 0.129 fF is the
*   0.1026 fF of the previous unit (1.4 band steps) scaled by 1.45 in effective capacitance
*   (cf^2 / (cf + cx), cx = 0.21 fF: sizing/size_dco.py _eff).
*   The dsm unit Cd: half a fine unit, 0.0851 fF with the fine unit's switch (nfin 1), wire
*   and 1 MOhm pull-up, on p0: its change of effective capacitance is half the fine unit's
*   (0.502 / 0.498 of it at ss / ff, the wire scaled and the drain not: sizing/size_dco.py
*   dsmunit 0.5).  Half, not a whole unit: the dither's period step is what the locked loop
*   accumulates over the 16 DCO cycles of a reference cycle (a whole unit at ss, 0.276 ps,
*   made 4.4 ps of phase a dithered cycle and most of the 7.05 ps peak-to-peak deterministic
*   jitter of the transistor loop at ss); half of it halves that phase step and the
*   dither's quantisation noise by four in power.  Not a quarter: with one bit, the levels
*   a quarter unit and the thermometer can make (n, n + 1/4, n + 1, ...) are not evenly
*   spaced, so no modulator could spread the word's fraction on them with a quarter's step;
*   a half unit with the thermometer makes every half unit, and the modulator (rtl/dsm.sv)
*   dithers the word in half units, thermometer L >> 1 and dsm L & 1.  Measured (the same
*   runs, at the lock band, fine 16): the dsm step is 0.503 / 0.502 / 0.464 of one fine
*   unit's at tt / ss / ff (0.086 / 0.138 / 0.048 ps of period against 0.170 / 0.274 /
*   0.104 ps).
*   The outn node carries a dummy dsm unit (the same 0.0851 fF, gate at vss) so both nodes
*   match.
*
* Wire loads: outp and outn are ring loop wires (2x cwire); every other net cwire.
* Wire-loaded ports: outp outn
.subckt dco_stage inp inn outp outn en band6 band5 band4 band3 band2 band1 band0
+ fp3 fp2 fp1 fp0 fn3 fn2 fn1 fn0 dsm vdd vss
* enable inverter
Nenbp enb en vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nenbn enb en vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_enb enb vss {wires*cwire*cscale}
* main inverter outn = inv(inp), tristate by en
NPen_na xpn enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPen_nb xpn enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPen_nc xpn enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPm_na outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nb outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nc outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nd outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_ne outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nf outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_ng outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nh outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_ni outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nj outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nk outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nl outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_nm outn inp xpn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_na outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nb outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nc outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nd outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_ne outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nf outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_ng outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nh outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_ni outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nj outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nk outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nl outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_nm outn inp xnn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNen_na xnn en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNen_nb xnn en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNen_nc xnn en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
Cw_xpn xpn vss {wires*cwire*cscale}
Cw_xnn xnn vss {wires*cwire*cscale}
* main inverter outp = inv(inn), tristate by en
NPen_pa xpp enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPen_pb xpp enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPen_pc xpp enb vdd vdd pmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NPm_pa outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pb outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pc outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pd outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pe outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pf outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pg outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_ph outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pi outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pj outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pk outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pl outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NPm_pm outp inn xpp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pa outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pb outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pc outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pd outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pe outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pf outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pg outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_ph outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pi outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pj outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pk outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pl outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNm_pm outp inn xnp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
NNen_pa xnp en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNen_pb xnp en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
NNen_pc xnp en vss vss nmos_slvt l=20n nfin=6 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07
Cw_xpp xpp vss {wires*cwire*cscale}
Cw_xnp xnp vss {wires*cwire*cscale}
* keepers: cross-coupled inverters
NPk_n outn outp vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
NNk_n outn outp vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
NPk_p outp outn vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
NNk_p outp outn vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* park: en low pulls outp to vss and outn to vdd; mirrored off devices keep both nodes equal
NNpark outp enb vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NPpark outn en vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NPdum outp vdd vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
NNdum outn vss vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-7 psej=1.08e-7
* loop wire loads (2x)
Cw_outp outp vss {2*wires*cwire*cscale}
Cw_outn outn vss {2*wires*cwire*cscale}
* switched loads on outp: coarse band6..band0 (redundant weights), fine fp3..fp0, dsm half unit
Cbp6a outp mbp6a {3.7352f*cscale}
Nbp6a mbp6a band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp6a mbp6a vss {wires*cwire*cscale}
Rb_mbp6a mbp6a vdd {595k*rscale}
Rd_mbp6a mbp6a vss {1.19meg*rscale}
Cbp6b outp mbp6b {3.7352f*cscale}
Nbp6b mbp6b band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp6b mbp6b vss {wires*cwire*cscale}
Rb_mbp6b mbp6b vdd {595k*rscale}
Rd_mbp6b mbp6b vss {1.19meg*rscale}
Cbp6c outp mbp6c {3.7352f*cscale}
Nbp6c mbp6c band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp6c mbp6c vss {wires*cwire*cscale}
Rb_mbp6c mbp6c vdd {595k*rscale}
Rd_mbp6c mbp6c vss {1.19meg*rscale}
Cbp6d outp mbp6d {3.7352f*cscale}
Nbp6d mbp6d band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp6d mbp6d vss {wires*cwire*cscale}
Rb_mbp6d mbp6d vdd {595k*rscale}
Rd_mbp6d mbp6d vss {1.19meg*rscale}
Cbp5a outp mbp5a {3.7352f*cscale}
Nbp5a mbp5a band5 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp5a mbp5a vss {wires*cwire*cscale}
Rb_mbp5a mbp5a vdd {595k*rscale}
Rd_mbp5a mbp5a vss {1.19meg*rscale}
Cbp5b outp mbp5b {3.7352f*cscale}
Nbp5b mbp5b band5 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp5b mbp5b vss {wires*cwire*cscale}
Rb_mbp5b mbp5b vdd {595k*rscale}
Rd_mbp5b mbp5b vss {1.19meg*rscale}
Cbp4 outp mbp4 {3.7352f*cscale}
Nbp4 mbp4 band4 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp4 mbp4 vss {wires*cwire*cscale}
Rb_mbp4 mbp4 vdd {595k*rscale}
Rd_mbp4 mbp4 vss {1.19meg*rscale}
Cbp3 outp mbp3 {2.6748f*cscale}
Nbp3 mbp3 band3 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp3 mbp3 vss {wires*cwire*cscale}
Cx_mbp3 mbp3 vss {1.0604f*cscale}
Rb_mbp3 mbp3 vdd {595k*rscale}
Rd_mbp3 mbp3 vss {1.19meg*rscale}
Cbp2 outp mbp2 {1.8914f*cscale}
Nbp2 mbp2 band2 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp2 mbp2 vss {wires*cwire*cscale}
Cx_mbp2 mbp2 vss {1.8438f*cscale}
Rb_mbp2 mbp2 vdd {595k*rscale}
Rd_mbp2 mbp2 vss {1.19meg*rscale}
Cbp1 outp mbp1 {1.3374f*cscale}
Nbp1 mbp1 band1 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp1 mbp1 vss {wires*cwire*cscale}
Cx_mbp1 mbp1 vss {2.3978f*cscale}
Rb_mbp1 mbp1 vdd {595k*rscale}
Rd_mbp1 mbp1 vss {1.19meg*rscale}
Cbp0 outp mbp0 {0.9457f*cscale}
Nbp0 mbp0 band0 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp0 mbp0 vss {wires*cwire*cscale}
Cx_mbp0 mbp0 vss {2.7895f*cscale}
Rb_mbp0 mbp0 vdd {595k*rscale}
Rd_mbp0 mbp0 vss {1.19meg*rscale}
Cfp3 outp mfp3 {0.2281f*cscale}
Nfp3 mfp3 fp3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp3 mfp3 vss {wires*cwire*cscale}
Rb_mfp3 mfp3 vdd {1meg*rscale}
Cfp2 outp mfp2 {0.2281f*cscale}
Nfp2 mfp2 fp2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp2 mfp2 vss {wires*cwire*cscale}
Rb_mfp2 mfp2 vdd {1meg*rscale}
Cfp1 outp mfp1 {0.2281f*cscale}
Nfp1 mfp1 fp1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp1 mfp1 vss {wires*cwire*cscale}
Rb_mfp1 mfp1 vdd {1meg*rscale}
Cfp0 outp mfp0 {0.2281f*cscale}
Nfp0 mfp0 fp0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp0 mfp0 vss {wires*cwire*cscale}
Rb_mfp0 mfp0 vdd {1meg*rscale}
Cdp outp mdp {0.1453f*cscale}
Ndp mdp dsm vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mdp mdp vss {wires*cwire*cscale}
Rb_mdp mdp vdd {1meg*rscale}
* switched loads on outn: coarse band6..band0 (redundant weights), fine fn3..fn0, dummy dsm half unit
Cbn6a outn mbn6a {3.7352f*cscale}
Nbn6a mbn6a band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6a mbn6a vss {wires*cwire*cscale}
Rb_mbn6a mbn6a vdd {595k*rscale}
Rd_mbn6a mbn6a vss {1.19meg*rscale}
Cbn6b outn mbn6b {3.7352f*cscale}
Nbn6b mbn6b band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6b mbn6b vss {wires*cwire*cscale}
Rb_mbn6b mbn6b vdd {595k*rscale}
Rd_mbn6b mbn6b vss {1.19meg*rscale}
Cbn6c outn mbn6c {3.7352f*cscale}
Nbn6c mbn6c band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6c mbn6c vss {wires*cwire*cscale}
Rb_mbn6c mbn6c vdd {595k*rscale}
Rd_mbn6c mbn6c vss {1.19meg*rscale}
Cbn6d outn mbn6d {3.7352f*cscale}
Nbn6d mbn6d band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6d mbn6d vss {wires*cwire*cscale}
Rb_mbn6d mbn6d vdd {595k*rscale}
Rd_mbn6d mbn6d vss {1.19meg*rscale}
Cbn5a outn mbn5a {3.7352f*cscale}
Nbn5a mbn5a band5 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn5a mbn5a vss {wires*cwire*cscale}
Rb_mbn5a mbn5a vdd {595k*rscale}
Rd_mbn5a mbn5a vss {1.19meg*rscale}
Cbn5b outn mbn5b {3.7352f*cscale}
Nbn5b mbn5b band5 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn5b mbn5b vss {wires*cwire*cscale}
Rb_mbn5b mbn5b vdd {595k*rscale}
Rd_mbn5b mbn5b vss {1.19meg*rscale}
Cbn4 outn mbn4 {3.7352f*cscale}
Nbn4 mbn4 band4 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn4 mbn4 vss {wires*cwire*cscale}
Rb_mbn4 mbn4 vdd {595k*rscale}
Rd_mbn4 mbn4 vss {1.19meg*rscale}
Cbn3 outn mbn3 {2.6748f*cscale}
Nbn3 mbn3 band3 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn3 mbn3 vss {wires*cwire*cscale}
Cx_mbn3 mbn3 vss {1.0604f*cscale}
Rb_mbn3 mbn3 vdd {595k*rscale}
Rd_mbn3 mbn3 vss {1.19meg*rscale}
Cbn2 outn mbn2 {1.8914f*cscale}
Nbn2 mbn2 band2 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn2 mbn2 vss {wires*cwire*cscale}
Cx_mbn2 mbn2 vss {1.8438f*cscale}
Rb_mbn2 mbn2 vdd {595k*rscale}
Rd_mbn2 mbn2 vss {1.19meg*rscale}
Cbn1 outn mbn1 {1.3374f*cscale}
Nbn1 mbn1 band1 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn1 mbn1 vss {wires*cwire*cscale}
Cx_mbn1 mbn1 vss {2.3978f*cscale}
Rb_mbn1 mbn1 vdd {595k*rscale}
Rd_mbn1 mbn1 vss {1.19meg*rscale}
Cbn0 outn mbn0 {0.9457f*cscale}
Nbn0 mbn0 band0 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn0 mbn0 vss {wires*cwire*cscale}
Cx_mbn0 mbn0 vss {2.7895f*cscale}
Rb_mbn0 mbn0 vdd {595k*rscale}
Rd_mbn0 mbn0 vss {1.19meg*rscale}
Cfn3 outn mfn3 {0.2281f*cscale}
Nfn3 mfn3 fn3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn3 mfn3 vss {wires*cwire*cscale}
Rb_mfn3 mfn3 vdd {1meg*rscale}
Cfn2 outn mfn2 {0.2281f*cscale}
Nfn2 mfn2 fn2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn2 mfn2 vss {wires*cwire*cscale}
Rb_mfn2 mfn2 vdd {1meg*rscale}
Cfn1 outn mfn1 {0.2281f*cscale}
Nfn1 mfn1 fn1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn1 mfn1 vss {wires*cwire*cscale}
Rb_mfn1 mfn1 vdd {1meg*rscale}
Cfn0 outn mfn0 {0.2281f*cscale}
Nfn0 mfn0 fn0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn0 mfn0 vss {wires*cwire*cscale}
Rb_mfn0 mfn0 vdd {1meg*rscale}
Cdn outn mdn {0.1453f*cscale}
Ndn mdn vss vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mdn mdn vss {wires*cwire*cscale}
Rb_mdn mdn vdd {1meg*rscale}
.ends dco_stage
