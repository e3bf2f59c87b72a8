* div16: TSPC divide-by-16 of Asrota's feedback path (4.0 GHz phase-bus node q0 in,
* 250 MHz fb/fbb out to the bang-bang detector).
*
* Topology: four true-single-phase-clock (TSPC) divide-by-2 stages in a ripple chain. Each
* stage is a 9-transistor TSPC flip-flop (input p-latch, precharged stage, output n-latch)
* whose output q feeds its own data input, so q toggles on every rising edge of its clock;
* stage 1 is clocked by ck, stage k+1 by q(k). Clocked by the rising edges of the q before it,
* the chain counts down: with q1 the LSB, the count q4 q3 q2 q1 falls by one at each rising
* edge of ck, and q4 rises when the count wraps from 0 to 15. q4 goes through a delay of two
* inverters (the first loaded by a gate capacitor) to q4d, which feeds an output pair: fb
* through two inverters, fbb through an always-on transmission gate and one inverter, and two
* cross-coupled inverters between fb and fbb, so that fb's rising edge and fbb's falling
* edge cross together at the detector (fbb is the complement of fb).
*
* The delay d from the launching ck edge to fb's rise: the loop's aligned start puts its first
* feedback edge d after the 8th ck edge, so the start's error can only lie in (d - T, d]
* (T = 250 ps, the DCO period). The loop bench aims the model's first error at its start error
* (+20 ps) less its start bias (the transistors' first error less the model's: 21.5 / 25.8 /
* 19.7 ps at tt / ss / ff) and keeps the aim 60 ps (its start margin) inside the range it finds
* over 24 ring phases, T/24 = 10.4 ps apart, whose top lies up to 10.4 ps under d as the ring's
* start delay falls against that grid. So d needs at least 80 ps less the start bias plus that
* sampling loss: 71.2 / 69.7 / 63.6 ps at ff / tt / ss for the worst phase (the ff loop run's
* grid lost 9.5 of the 10.4 ps); and, for the aim to stay at +20 ps, at most one period less
* the margin, the grid step and the bias, +20 ps: 180.3 / 178.9 / 172.7 ps (model terms; the
* loop deck's d is 1.2 to 2.1 ps above the characterisation's). The ripple's delay spreads
* 2.3 times from ff at the stated wire loads to ss at doubled ones even in slvt, against a
* window of 2.4, so a small delay of low spread (below) puts d inside it at every corner at
* both loads (the divider's design notes, "Delay"; the delay sweep's candidate "c8").
*
* Ports:
*   ck    in   clock, the phase-bus node q0 (4.0 GHz), driven by a phbuf. High while the ring
*              is parked (the parked ring holds p0 low, the phase buffer inverts it). Load: the
*              gates of Np2_1, Np3_1 (pmos rvt nfin 1), Nn4_1 (nmos rvt nfin 1) and Nn3_1
*              (nmos slvt nfin 1), four fins of gate in all (two pmos, two nmos; the kit's gate
*              capacitance is the same for every threshold flavour within 3 %,
*              sizing/tables/caps.csv). dco_core's dummy for it on q1..q7 is an inverter of pmos
*              nfin 2 and nmos nfin 1 (three fins: one nmos fin short of this load; the
*              phase-spacing row is measured with it). The reset adds no gate on ck.
*   rstb  in   active-low reset from the logic, taken while ck is high (the ring parked).
*              Reset state: q4 q3 q2 q1 = 0 1 1 1, count 7, fb low and fbb high.
*              Stages 1 to 3 (q = 1): Nrs1b, Nrs2b, Nrs3b pull the precharged node s(k)b
*              low, so that q(k) = 1 through Np4 and s(k)a = 0 through Nn1 (q(k) = 1), a
*              state the stage also reaches in counting (ck high after the edge that set q).
*              Stage 4 (q = 0): Nrs4a pulls s4a low and Nrs4b (pmos, gate rstb) pulls s4b
*              high, so that q4 = 0 through Nn4 and Nn5, its clock q3 being held high by
*              stage 3's reset. With stage 1's clock ck high, Np3_1 is off and nothing fights
*              Nrs1b; stages 2 to 4 get their clocks high from the reset itself. If ck runs
*              while rstb is low, Nrs1b fights Np3_1 in each low half of ck (a supply current
*              only): the reset state is set once ck parks high, before rstb rises
*              (start_count_tt_after_run, docs/div16.md).
*              The aligned start: rstb rises while ck is parked high; ck stays high for a
*              reference cycle (4 ns), then runs, its first transition a fall. The count falls
*              from 7 at each ck rising edge and fb's first rising edge follows the 8th ck
*              rising edge after the start by d (count 8 at all three corners at both wire
*              loads, benches/blocks/div16_char.py start_count_*; d in docs/div16.md). Then fb
*              rises every 16 ck periods, falling 8 periods after each rise.
*              Held state while ck is parked after the release: s1b, s2b, s3b (low), s4a (low)
*              and s4b (high) float on their own capacitance (each q and every other internal
*              node is driven). Each floating low node has one off pmos (rvt) pulling it up
*              against off nmos pulling it down, s4b the reverse (Np3_4, Nrs4b off against
*              Nn2_4), so leakage pulls each towards the rail it holds. Nn2_4 stays rvt for
*              that reason: as slvt (a candidate of the sweep) it leaked s4b down by 61 mV over
*              the 4 ns at ss_0p665_100c; the measured drifts are in docs/div16.md. A longer
*              park than one reference cycle was not simulated.
*   fb    out  divided clock, 250 MHz at 4.0 GHz in, near 50 % duty, to the bbpd's fb input
*   fbb   out  its complement, to the bbpd's fbb input
*   vdd, vss   supply and ground
*
* Device groups and sizes (l = 20 nm), 61 devices. Sizes from the delay sweep of
* sizing/size_div16.py (--delay, run through the characterisation's aligned start with the
* loop's drive and loads, docs/div16.md):
*   The ripple's rising path (at the wrap every q rises: s(k)b falls through Nn2 and Nn3, then
*   q(k) rises through Np4) is slvt, nfin 2 (Nn3_1 nfin 1, it is a ck gate): with rvt and
*   nfin 1 the wire loads set each stage's delay (the delay grew 37 % from the stated to the
*   doubled loads at ss) and the rvt devices' current spreads most between ss and ff; slvt
*   at nfin 2 took d at ss with doubled loads from 345 to 147 ps (candidate x2slvt) with the
*   smallest spread of the sweep. Nn2_4 is rvt nfin 2 (the hold of s4b, above).
*   The rest of each stage is rvt nfin 1: the clocked Np2, Np3, Nn4 of stage 1 are ck's load;
*   the p-latch (Np1, Np2, Nn1) has half a stage period to settle and Nn4, Nn5 (q falling) do
*   not set fb's rising edge, and both load q and s(k)b. Reset: the inverter Nrip/Nrin (rst =
*   not rstb) and the five reset devices, all rvt nfin 1: they only set nodes that nothing
*   else drives while ck is high, so they fight nothing when reset is taken with ck high,
*   and their one-fin drains are the least load added to the nodes they hold.
*   Delay: Nd1 (slvt nfin 1) drives the gate capacitor Ncn/Ncp (rvt nmos and pmos, nfin 8
*   each, source, drain and bulk on their rail) and Nd2 (slvt nfin 2) restores the edge.
*   Without it (q4 straight into the output pair, candidate "nopad") d at ff with the stated
*   loads is 59.9 ps (about 62 ps in the loop's deck), 9 ps under the 71.2 ps the start's
*   aim needs for the worst phase of its grid; in the ff loop run, whose grid lost 9.5 ps,
*   the aim finds no start for it (the model's range tops out at 52.1 ps); slower
*   ripple devices (lvt on the rising path, "nlvt") reach 69.2 ps at ff but 166.5 ps at ss
*   with doubled loads, the wider spread of lvt. A device capacitor is moved by neither the
*   wire scale nor cscale, so this delay spreads least between the corners (1.4 times from
*   ff to ss). 8 fins: d 74.5 ps at ff with the stated loads (about 5 ps above 71.2 in the
*   loop's deck) and 164.2 ps at ss with doubled loads (about 7 ps under 172.7); 12 fins gave
*   77.9 / 168.8 ps, and the 44 fins sized for the earlier aim 102.9 / 203.0 ps, above the
*   present upper bound at ss with doubled loads.
*   Output pair, slvt: No2/No3 nfin 4 drive the bbpd's inputs (one nfin-1 inverter a side, see
*   circuits/bbpd.sp), the logic's pin or its dummy and three wire loads (the cell's and the
*   loop's 2x); No1 and the transmission gate nfin 2 are matched to each other so that the
*   two paths from q4d have equal delay; the cross-coupled Nk1/Nk2 nfin 2 are half of No2/No3,
*   weak enough not to slow the edges and strong enough to align them.
*
* Wire loads: every internal net and each output carries {wires*cwire*cscale} to vss (local nets).
* The input ck is the phase bus, whose 4x wire load is the dco_core's.
* Wire-loaded ports: fb fbb
.subckt div16 ck rstb fb fbb vdd vss
* reset inverter: rst = not rstb (gates the reset nmos)
Nrip rst rstb vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrin rst rstb vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_rst rst vss {wires*cwire*cscale}
* stage 1: q1 toggles on each rising edge of ck; reset to q1 = 1
* input p-latch (transparent while ck is low: s1a = not q1)
Np1_1 s1pa q1 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Np2_1 s1a ck s1pa vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1_1 s1a q1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* precharged stage (s1b high while ck is low; discharges while ck is high if s1a is high);
* reset: Nrs1b pulls s1b low (q1 = 1)
Np3_1 s1b ck vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn2_1 s1b s1a s1nb vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nn3_1 s1nb ck vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrs1b s1b rst vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* output n-latch (q1 = not s1b while ck is high, held while low)
Np4_1 q1 s1b vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nn4_1 q1 ck s1nq vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn5_1 s1nq s1b vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s1a s1a vss {wires*cwire*cscale}
Cw_s1pa s1pa vss {wires*cwire*cscale}
Cw_s1b s1b vss {wires*cwire*cscale}
Cw_s1nb s1nb vss {wires*cwire*cscale}
Cw_q1 q1 vss {wires*cwire*cscale}
Cw_s1nq s1nq vss {wires*cwire*cscale}
* stage 2: q2 toggles on each rising edge of q1; reset to q2 = 1
* input p-latch (transparent while q1 is low: s2a = not q2)
Np1_2 s2pa q2 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Np2_2 s2a q1 s2pa vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1_2 s2a q2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* precharged stage (s2b high while q1 is low; discharges while q1 is high if s2a is high);
* reset: Nrs2b pulls s2b low (q2 = 1)
Np3_2 s2b q1 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn2_2 s2b s2a s2nb vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nn3_2 s2nb q1 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrs2b s2b rst vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* output n-latch (q2 = not s2b while q1 is high, held while low)
Np4_2 q2 s2b vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nn4_2 q2 q1 s2nq vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn5_2 s2nq s2b vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s2a s2a vss {wires*cwire*cscale}
Cw_s2pa s2pa vss {wires*cwire*cscale}
Cw_s2b s2b vss {wires*cwire*cscale}
Cw_s2nb s2nb vss {wires*cwire*cscale}
Cw_q2 q2 vss {wires*cwire*cscale}
Cw_s2nq s2nq vss {wires*cwire*cscale}
* stage 3: q3 toggles on each rising edge of q2; reset to q3 = 1
* input p-latch (transparent while q2 is low: s3a = not q3)
Np1_3 s3pa q3 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Np2_3 s3a q2 s3pa vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1_3 s3a q3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* precharged stage (s3b high while q2 is low; discharges while q2 is high if s3a is high);
* reset: Nrs3b pulls s3b low (q3 = 1)
Np3_3 s3b q2 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn2_3 s3b s3a s3nb vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nn3_3 s3nb q2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrs3b s3b rst vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* output n-latch (q3 = not s3b while q2 is high, held while low)
Np4_3 q3 s3b vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nn4_3 q3 q2 s3nq vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn5_3 s3nq s3b vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s3a s3a vss {wires*cwire*cscale}
Cw_s3pa s3pa vss {wires*cwire*cscale}
Cw_s3b s3b vss {wires*cwire*cscale}
Cw_s3nb s3nb vss {wires*cwire*cscale}
Cw_q3 q3 vss {wires*cwire*cscale}
Cw_s3nq s3nq vss {wires*cwire*cscale}
* stage 4: q4 toggles on each rising edge of q3; reset to q4 = 0
* input p-latch (transparent while q3 is low: s4a = not q4); reset: Nrs4a pulls s4a low
Np1_4 s4pa q4 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Np2_4 s4a q3 s4pa vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1_4 s4a q4 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrs4a s4a rst vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* precharged stage (s4b high while q3 is low; discharges while q3 is high if s4a is high);
* reset: Nrs4b (pmos, gate rstb) pulls s4b high (q4 = 0 while q3 is held high)
Np3_4 s4b q3 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn2_4 s4b s4a s4nb vss nmos_rvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nn3_4 s4nb q3 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrs4b s4b rstb vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* output n-latch (q4 = not s4b while q3 is high, held while low)
Np4_4 q4 s4b vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nn4_4 q4 q3 s4nq vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn5_4 s4nq s4b vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s4a s4a vss {wires*cwire*cscale}
Cw_s4pa s4pa vss {wires*cwire*cscale}
Cw_s4b s4b vss {wires*cwire*cscale}
Cw_s4nb s4nb vss {wires*cwire*cscale}
Cw_q4 q4 vss {wires*cwire*cscale}
Cw_s4nq s4nq vss {wires*cwire*cscale}
* delay: q4d = q4 through two inverters, the first (Nd1) loaded by a gate capacitor
* (Ncn, Ncp) that neither the wire scale nor cscale moves
Nd1p qd q4 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nd1n qd q4 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_qd qd vss {wires*cwire*cscale}
Ncn vss qd vss vss nmos_rvt l=20n nfin=8 adej=1.166e-14 asej=1.166e-14 pdej=8.64e-07 psej=8.64e-07
Ncp vdd qd vdd vdd pmos_rvt l=20n nfin=8 adej=1.166e-14 asej=1.166e-14 pdej=8.64e-07 psej=8.64e-07
Nd2p q4d qd vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nd2n q4d qd vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_q4d q4d vss {wires*cwire*cscale}
* output pair: fb = q4d through two inverters (No1, No2); fbb = not q4d through an always-on
* transmission gate (Ntg, standing in for No1's delay) and one inverter (No3)
No1p x q4d vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
No1n x q4d vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
No2p fb x vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
No2n fb x vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Ntgn y vdd q4d vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ntgp y vss q4d vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
No3p fbb y vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
No3n fbb y vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
* cross-coupled inverters: pull fb and fbb into crossing together
Nk1p fb fbb vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nk1n fb fbb vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nk2p fbb fb vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nk2n fbb fb vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_x x vss {wires*cwire*cscale}
Cw_y y vss {wires*cwire*cscale}
Cw_fb fb vss {wires*cwire*cscale}
Cw_fbb fbb vss {wires*cwire*cscale}
.ends
