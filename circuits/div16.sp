* div16: TSPC divide-by-16 of Asrota's feedback path (4.0 GHz phase-bus node q0 in,
* 250 MHz fb/fbb out to the bang-bang detector).
*
* Topology: four true-single-phase-clock (TSPC) divide-by-2 stages in a ripple chain. Each
* stage is a 9-transistor TSPC flip-flop (input p-latch, precharged stage, output n-latch)
* whose output q feeds its own data input, so q toggles on every rising edge of its clock;
* stage 1 is clocked by ck, stage k+1 by q(k). q4 feeds an output pair: fb through two
* inverters, fbb through an always-on transmission gate and one inverter, and two weak
* cross-coupled inverters between fb and fbb, so that fb's rising edge and fbb's falling
* edge cross together at the detector (fbb is the complement of fb).
*
* Ports:
*   ck    in   clock, the phase-bus node q0 (4.0 GHz), driven by a phbuf. Load: the gates of
*              Np2_1, Np3_1 (pmos nfin 1) and Nn3_1, Nn4_1 (nmos nfin 1), four fins of gate
*              in all, less than two inverter inputs of nfin 2 (a dummy of one nmos and one
*              pmos of nfin 2, gates on the bus, mirrors it).
*   rstb  in   active-low reset from the logic. While low, every stage is parked with q = 0
*              (fb low, fbb high) and stage 1's latch node s1a is held low. After rstb rises,
*              the first rising edge of ck that follows it (setup about one gate delay)
*              makes fb's first rising edge, after the ripple delay of the four stages and
*              the output pair (165 ps at tt). Then fb rises every 16 ck periods, falling 8
*              periods after each rise: the aligned start is "first ck rising edge after
*              rstb rises, count 1".
*   fb    out  divided clock, 250 MHz at 4.0 GHz in, near 50 % duty, to the bbpd's fb input
*   fbb   out  its complement, to the bbpd's fbb input
*   vdd, vss   supply and ground
*
* Device groups and sizes (nmos_rvt / pmos_rvt, l = 20 nm):
*   All divider devices nfin 1. The sizing sweep (sizing/size_div16.py, candidate "min",
*   every stage at nfin 1) divides correctly up to 11 GHz at ss_0p665_100c and fails at
*   12 GHz, against the 4.4 GHz top of the DCO range, so no stage needs more than one fin;
*   one fin everywhere also keeps the ck load at four fins of gate.
*   The reset devices (Nrs*) are nfin 1: they only hold static nodes. Nrs1c (series pmos in
*   stage 1's latch pull-up) at nfin 1 still passes the 11 GHz point above.
*   Output inverters No2/No3 nfin 2 drive the bbpd's inputs (one nfin-1 inverter a side, see
*   circuits/bbpd.sp) and the wire; No1 and the transmission gate nfin 1 are matched to each other so that
*   the two paths from q4 have equal delay; the keepers Nk1/Nk2 nfin 1 are half of No2/No3,
*   weak enough not to slow the edges and strong enough to align them. Measured at tt,
*   4 GHz (sizing/size_div16.py, candidate "min"): fb's rising edge and fbb's falling edge
*   cross within 0.3 ps, duty 49.7 %.
*
* Wire loads: every internal net and each output carries {cwire*cscale} to vss (local nets).
* The input ck is the phase bus, whose 4x wire load is the dco_core's.
.subckt div16 ck rstb fb fbb vdd vss
* reset inverter: rst = not rstb
Nrip rst rstb vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrin rst rstb vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_rst rst vss {cwire*cscale}
* stage 1: q1 toggles on each rising edge of ck
* input p-latch (transparent while ck is low: s1a = not q1); reset: Nrs1a pulls s1a low, Nrs1c cuts its pull-up
Nrs1c s1r rst vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Np1_1 s1pa q1 s1r vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrs1a s1a rst vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Np2_1 s1a ck s1pa vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1_1 s1a q1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* precharged stage (s1b high while ck is low; discharges while ck is high if s1a is high)
Np3_1 s1b ck vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn2_1 s1b s1a s1nb vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn3_1 s1nb ck vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* output n-latch (q1 = not s1b while ck is high, held while low); reset: Nrs1q holds q1 low
Np4_1 q1 s1b vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn4_1 q1 ck s1nq vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn5_1 s1nq s1b vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrs1q q1 rst vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s1a s1a vss {cwire*cscale}
Cw_s1pa s1pa vss {cwire*cscale}
Cw_s1b s1b vss {cwire*cscale}
Cw_s1nb s1nb vss {cwire*cscale}
Cw_q1 q1 vss {cwire*cscale}
Cw_s1nq s1nq vss {cwire*cscale}
Cw_s1r s1r vss {cwire*cscale}
* stage 2: q2 toggles on each rising edge of q1
* input p-latch (transparent while q1 is low: s2a = not q2)
Np1_2 s2pa q2 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Np2_2 s2a q1 s2pa vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1_2 s2a q2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* precharged stage (s2b high while q1 is low; discharges while q1 is high if s2a is high)
Np3_2 s2b q1 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn2_2 s2b s2a s2nb vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn3_2 s2nb q1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* output n-latch (q2 = not s2b while q1 is high, held while low); reset: Nrs2q holds q2 low
Np4_2 q2 s2b vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn4_2 q2 q1 s2nq vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn5_2 s2nq s2b vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrs2q q2 rst vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s2a s2a vss {cwire*cscale}
Cw_s2pa s2pa vss {cwire*cscale}
Cw_s2b s2b vss {cwire*cscale}
Cw_s2nb s2nb vss {cwire*cscale}
Cw_q2 q2 vss {cwire*cscale}
Cw_s2nq s2nq vss {cwire*cscale}
* stage 3: q3 toggles on each rising edge of q2
* input p-latch (transparent while q2 is low: s3a = not q3)
Np1_3 s3pa q3 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Np2_3 s3a q2 s3pa vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1_3 s3a q3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* precharged stage (s3b high while q2 is low; discharges while q2 is high if s3a is high)
Np3_3 s3b q2 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn2_3 s3b s3a s3nb vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn3_3 s3nb q2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* output n-latch (q3 = not s3b while q2 is high, held while low); reset: Nrs3q holds q3 low
Np4_3 q3 s3b vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn4_3 q3 q2 s3nq vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn5_3 s3nq s3b vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrs3q q3 rst vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s3a s3a vss {cwire*cscale}
Cw_s3pa s3pa vss {cwire*cscale}
Cw_s3b s3b vss {cwire*cscale}
Cw_s3nb s3nb vss {cwire*cscale}
Cw_q3 q3 vss {cwire*cscale}
Cw_s3nq s3nq vss {cwire*cscale}
* stage 4: q4 toggles on each rising edge of q3
* input p-latch (transparent while q3 is low: s4a = not q4)
Np1_4 s4pa q4 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Np2_4 s4a q3 s4pa vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1_4 s4a q4 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* precharged stage (s4b high while q3 is low; discharges while q3 is high if s4a is high)
Np3_4 s4b q3 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn2_4 s4b s4a s4nb vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn3_4 s4nb q3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* output n-latch (q4 = not s4b while q3 is high, held while low); reset: Nrs4q holds q4 low
Np4_4 q4 s4b vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn4_4 q4 q3 s4nq vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn5_4 s4nq s4b vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrs4q q4 rst vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s4a s4a vss {cwire*cscale}
Cw_s4pa s4pa vss {cwire*cscale}
Cw_s4b s4b vss {cwire*cscale}
Cw_s4nb s4nb vss {cwire*cscale}
Cw_q4 q4 vss {cwire*cscale}
Cw_s4nq s4nq vss {cwire*cscale}
* output pair: fb = q4 through two inverters (No1, No2); fbb = not q4 through an always-on
* transmission gate (Ntg, standing in for No1's delay) and one inverter (No3)
No1p x q4 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
No1n x q4 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
No2p fb x vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
No2n fb x vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ntgn y vdd q4 vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntgp y vss q4 vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
No3p fbb y vdd vdd pmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
No3n fbb y vss vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* weak cross-coupled inverters: pull fb and fbb into crossing together
Nk1p fb fbb vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk1n fb fbb vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk2p fbb fb vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nk2n fbb fb vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_x x vss {cwire*cscale}
Cw_y y vss {cwire*cscale}
Cw_fb fb vss {cwire*cscale}
Cw_fbb fbb vss {cwire*cscale}
.ends
