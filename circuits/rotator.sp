* rotator: one-hot select of the phase multiplexer, stepping 1 or 2 phases earlier on the
* multiplexer cycles that the divide-by-2/3 enables (leaf of phdiv)
*
* Topology: a ring of eight TSPC flip-flops (true single-phase clock, positive edge) on a gated
* clock gck.  Slice j holds s<j> (selects phase p<j>) on its stage-3 node, with an output
* inverter to sb<j> (the mux's pmos enable) and a static hold: a keeper inverter kb<j> -> s<j>,
* fed by its own fast inverter s<j> -> kb<j>, so that s<j> is static while gck is held low (no
* switching at nsw = 0, for any length of time).  The keeper follows s<j> within one gate
* delay; it is not fed from sb<j>, whose rise is slow by design (see the switch order), since a
* keeper fed from sb<j> pulled a select back up after a short gck pulse at ff and left the ring
* two-hot (docs/failures/phdiv-keeper-two-hot.md).
* Each slice's input is a transmission-gate 2:1 mux: D<j> = sb<j+1> when st1 (step 1),
* sb<j+2> when st1b (step 2), indices mod 8; since the stage-3 node inverts, s<j> takes s<j+1>
* or s<j+2>: the hot bit moves one or two phases earlier.
* Self-correction: the bit that wraps round from slice 0 (into slice 7 at a step of 1, slice 6
* at a step of 2) is not s0 but z = nor(s1..s7), given to those slices as zb = nand(a, b),
* a = nor(s1, s2, s3), b = nor(s4..s7).  With one hot bit z equals s0; a second hot bit is
* dropped when it leaves slice 0 while another is hot, and an empty ring gets a hot bit at its
* next enabled cycle.  At a step of 1 any state becomes one-hot within eight enabled cycles; at
* a step of 2 so does any state holding an even-numbered hot bit, while two hot bits that are
* both odd (which never pass slice 0) stay until a code with a step of 1.  An empty ring with
* nsw = 0 (no enabled cycle) is not corrected; the reset defines the state.  s0 drives an
* inverter to a dummy node so that it carries the same gate load as s1..s7.
* Clock gate: gck = nor(m, lb), lb = not erot held by a clocked-inverter latch that is open
* while m is high (nmos clock m, pmos clock ck, both on the rail side; the erot pair on lb) and
* holds while m is low.  gck rises at the mux
* node's falling edge (the selected phase's rising edge) on an enabled cycle; erot, which the
* divide-by-2/3 changes only after that edge, reaches the latch once it is closed, and m holds
* gck low while the latch is open, so gck cannot glitch.
* Switch order (the switch starts at the old phase's rising edge and must be over before the
* new phase's next rising edge, T - nstep*T/8 later): the old slice (D = 1) pulls s<k> low
* through its stage-3 nmos stack one stage after gck (old pull-down off); the new slice (D = 0)
* raises s<k-n> two stages after gck (new pull-down on) and its output inverter's strong nmos
* drops sb<k-n> one fast stage later (new pull-up on); the old slice's sb<k> rises through a
* weak rvt pmos, later still (old pull-up off).  So the pull-down hands over first and the
* pull-up second, a pull-up is always enabled when m must rise, and no pull-up and pull-down of
* two drivers whose phases differ are on together.  From reset on one s<k> is high outside the
* hand-overs, and the wrap corrector restores that from any other state but the one above;
* this is a measured property, not a proof: the divider bench counts the output cycles with
* more than one select on at a sampled instant away from the switch (two_hot_cycles, every
* corner), and the hand-over design runs (sizing/size_phdiv.py, docs/phdiv.md) measure the
* share of time with one and with two high, nominal at each corner and with mismatch.
* Reset (rstb low, asynchronous, needs no clock): s0 high (pmos on s0), s1..s7 low (nmos on s<j>,
* gate rst = not rstb), lb high (pmos on lb), so gck is low whatever m does; the divide-by-2/3
* holds erot low until its synchronized release, so lb stays high after rstb rises.  Only the
* weak keepers oppose the reset devices, and the latch's pull-down is off (erot low).
*
* Ports
*   m         in   mux node (clock-gate input, latch clock)
*   ck        in   not m (latch clock), from the divide-by-2/3
*   erot      in   rotate enable for the next cycle, from the divide-by-2/3
*   st1 st1b  in   step select: st1 high for a step of 1, st1b high for a step of 2 (static)
*   rstb      in   active-low reset (asynchronous)
*   s0..s7    out  nmos enables of the mux, one high outside the hand-overs
*   sb0..sb7  out  pmos enables of the mux
*   vdd vss        supply
*
* Sizes (design runs in docs/phdiv.md, Sizing, Switch timing and First period after a change
* between a switching and a non-switching ratio; sizing/size_phdiv.py): TSPC devices one fin
* slvt but for the stages that make the switch: stage 2's nmos pair (Nf<j>2a, Nf<j>2b) two fins
* and stage 3's pmos four fins (the new nmos enable up sooner, so the new pmos enable falls
* sooner), stage 3's nmos pair (Nf<j>3c, Nf<j>3a) two fins (the old nmos enable down sooner, so
* that the new pmos enable may fall sooner and still after it), output inverter nmos slvt four fins and pmos rvt one fin (the fast fall and slow rise
* that order the pull-up hand-over).  Until 2026-12-21 these were one, two, one and two fins
* (stage-3 pmos two fins against the runt at the slow corner,
* docs/failures/phdiv-runt-at-slow-corner.md); the stronger mux pull-up that settles m before
* its fall (circuits/phmux.sp) made every phase-to-m delay 13 ps longer at ss, and the switch
* starts at m's fall: with the mux change alone margin c fell from 47.4 to 25.0 ps at ss 1x,
* with these and the clock gate below 48.2 ps, and the order margin a went from -0.5 to 3.2 ps
* (tt -5.5 to 0.7 ps); keeper rvt
* one fin at l = 40n, the lowest on-current per fin of the tabulated devices (28.2 uA nmos and
* 21.1 uA pmos against 49.1 and 44.8 uA for the slvt l = 20n devices of stage 3, tt,
* sizing/tables/devices.csv; the kit's sram devices are not tabulated and not used), so that
* stage 3 overdrives it; keeper feed inverter slvt one fin (it
* must follow s<j> within one gate delay, docs/failures/phdiv-keeper-two-hot.md); detector
* gates one fin slvt (settled within a mux cycle after a switch, measured in the hand-over
* runs); gck nor: pmos 8 fins on lb (Ngp1, rail side) and 4 fins on m (Ngp2), nmos 2 fins on lb and
* 4 fins on m, for 48 fins of clock gates (32 until 2026-12-21, before stage 2's and stage 3's
* clocked nmos went to two fins).  Ngp1 was 4 fins until 2026-12-21: with the stronger mux
* pull-up and the faster switch stages above, margin c at ss with doubled wire loads was
* 7.2 ps against 14.6 before; an 8-fin Ngp1 (its gate on lb, which is settled while m is
* high, so no load on m) brings gck's rise sooner and c to 16.5 ps (design runs of
* sizing/size_phdiv.py at ss 2x, docs/phdiv.md).  The 4-fin pull-down on m:
* gck's low phase after a switch with a step of two is m's short high phase (from the end of
* the hand-over to the new phase's rising edge, about 50 ps at ss with doubled wire loads)
* less gck's fall delay, and in it the slice that has just turned hot must precharge its
* stage-2 node, or it stays hot at the next enabled cycle (two hot bits for a cycle, the first
* output period after reset 1.11 times ratio 3 at ss 2x with a 2-fin pull-down on m: gck low
* for 18 ps after the first switch; 4 fins: 56 ps, docs/failures/phdiv-gck-low-phase.md);
* erot latch two fins in each device, the clock pair at the rails and the erot pair on lb
* (one fin each and the erot pair at the rails until 2026-12-21): on the first cycle after a
* load, erot takes the new code (at state 10 it is the new nsw >= 2) only once the code
* latches settle, 135 ps after that cycle's mux falling edge at ss, and lb must follow before
* the latch closes at the next fall, 187.5 ps after it at a step of two; with the gck nor's
* 8-fin Ngp1 on lb and the slower mux fall, the one-fin latch left lb barely moved at the
* change 7 -> 10 at ss (gck a 0.19 vdd runt, the switch missed, the first period 10.2604 T;
* a two-fin latch alone: 0.17 vdd, 10.2620 T); with div23's faster erot pull-up
* (circuits/div23.sp), two fins in the old order left lb low 9.8 ps before the fall and gck
* 2.9 ps late (10.0105 T), the swapped order (lb discharged straight through the erot device
* into a stack node that the clock device holds low) 19.6 ps before it and gck on time
* (10.0070 T); four-fin nmos in the old order did 22.2 ps but let lb rise late after a fall
* of erot (0.61 vdd while m low).  In the swapped order a change of erot while the latch is
* closed shares lb with a stack node: lb's lowest level while m is low in a disabled cycle
* was 0.777 vdd against 0.778 in the old order (the same ss run), gck at most 0.036 vdd:
* docs/failures/phdiv-torn-7-to-10-ss.md, design runs in docs/phdiv.md, First
* period after a change; reset devices one fin.
* Wire loads: {wires*cwire*cscale} on each local net; s<k> and sb<k>, which reach the phase mux as
* well, one cwire for each of the two leaves (2x); gck, the gated clock, 2x.
* Wire-loaded ports: s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
.subckt rotator m ck erot st1 st1b rstb s0 s1 s2 s3 s4 s5 s6 s7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss
* reset inverter: rst = not rstb
Nrsip rst rstb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrsin rst rstb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_rst rst vss {wires*cwire*cscale}
* erot latch: clocked inverter, transparent while m is high (ck low), output lb = not erot
Nlp1 lb erot xl1 vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nlp2 xl1 ck vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nln2 xl2 m vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nln1 lb erot xl2 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* reset: lb high while rstb is low (gck held low)
Nlr lb rstb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_xl1 xl1 vss {wires*cwire*cscale}
Cw_xl2 xl2 vss {wires*cwire*cscale}
Cw_lb lb vss {wires*cwire*cscale}
* clock gate: gck = nor(m, lb); rises at m falling on an enabled cycle
Ngp1 xg lb vdd vdd pmos_slvt l=20n nfin=8 adej=1.166e-14 asej=1.166e-14 pdej=8.64e-07 psej=8.64e-07
Ngp2 gck m xg vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Ngn1 gck m vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Ngn2 gck lb vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_xg xg vss {wires*cwire*cscale}
Cw_gck gck vss {2*wires*cwire*cscale}
* wrap detector: a = nor(s1, s2, s3), b = nor(s4, s5, s6, s7), zb = nand(a, b) = not nor(s1..s7)
Nda1 da1 s1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nda2 da2 s2 da1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nda3 a s3 da2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nda4 a s1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nda5 a s2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nda6 a s3 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndb1 db1 s4 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndb2 db2 s5 db1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndb3 db3 s6 db2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndb4 b s7 db3 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndb5 b s4 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndb6 b s5 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndb7 b s6 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndb8 b s7 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndz1 zb a vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndz2 zb b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndz3 zb a dz1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ndz4 dz1 b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* s0's matching gate load (the detector loads s1..s7 with one gate pair each)
Nddp sdum s0 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nddn sdum s0 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_da1 da1 vss {wires*cwire*cscale}
Cw_da2 da2 vss {wires*cwire*cscale}
Cw_a a vss {wires*cwire*cscale}
Cw_db1 db1 vss {wires*cwire*cscale}
Cw_db2 db2 vss {wires*cwire*cscale}
Cw_db3 db3 vss {wires*cwire*cscale}
Cw_b b vss {wires*cwire*cscale}
Cw_zb zb vss {wires*cwire*cscale}
Cw_dz1 dz1 vss {wires*cwire*cscale}
Cw_sdum sdum vss {wires*cwire*cscale}
* slice 0: select s0; input sb1 (step 1) or sb2 (step 2)
Nta0 d0 st1 sb1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntap0 d0 st1b sb1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntb0 d0 st1b sb2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntbp0 d0 st1 sb2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_d0 d0 vss {wires*cwire*cscale}
Nf01p f0_x1 d0 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf01c f0_n1 gck f0_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf01n f0_n1 d0 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf02c f0_n2 gck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf02a f0_n2 f0_n1 f0_x2 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf02b f0_x2 gck vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf03p s0 f0_n2 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nf03c s0 gck f0_x3 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf03a f0_x3 f0_n2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_f0_x1 f0_x1 vss {wires*cwire*cscale}
Cw_f0_n1 f0_n1 vss {wires*cwire*cscale}
Cw_f0_n2 f0_n2 vss {wires*cwire*cscale}
Cw_f0_x2 f0_x2 vss {wires*cwire*cscale}
Cw_f0_x3 f0_x3 vss {wires*cwire*cscale}
Nop0 sb0 s0 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Non0 sb0 s0 vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nkip0 kb0 s0 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkin0 kb0 s0 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkp0 s0 kb0 vdd vdd pmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkn0 s0 kb0 vss vss nmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr0 s0 rstb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s0 s0 vss {2*wires*cwire*cscale}
Cw_sb0 sb0 vss {2*wires*cwire*cscale}
Cw_kb0 kb0 vss {wires*cwire*cscale}
* slice 1: select s1; input sb2 (step 1) or sb3 (step 2)
Nta1 d1 st1 sb2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntap1 d1 st1b sb2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntb1 d1 st1b sb3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntbp1 d1 st1 sb3 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_d1 d1 vss {wires*cwire*cscale}
Nf11p f1_x1 d1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf11c f1_n1 gck f1_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf11n f1_n1 d1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf12c f1_n2 gck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf12a f1_n2 f1_n1 f1_x2 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf12b f1_x2 gck vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf13p s1 f1_n2 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nf13c s1 gck f1_x3 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf13a f1_x3 f1_n2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_f1_x1 f1_x1 vss {wires*cwire*cscale}
Cw_f1_n1 f1_n1 vss {wires*cwire*cscale}
Cw_f1_n2 f1_n2 vss {wires*cwire*cscale}
Cw_f1_x2 f1_x2 vss {wires*cwire*cscale}
Cw_f1_x3 f1_x3 vss {wires*cwire*cscale}
Nop1 sb1 s1 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Non1 sb1 s1 vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nkip1 kb1 s1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkin1 kb1 s1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkp1 s1 kb1 vdd vdd pmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkn1 s1 kb1 vss vss nmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr1 s1 rst vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s1 s1 vss {2*wires*cwire*cscale}
Cw_sb1 sb1 vss {2*wires*cwire*cscale}
Cw_kb1 kb1 vss {wires*cwire*cscale}
* slice 2: select s2; input sb3 (step 1) or sb4 (step 2)
Nta2 d2 st1 sb3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntap2 d2 st1b sb3 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntb2 d2 st1b sb4 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntbp2 d2 st1 sb4 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_d2 d2 vss {wires*cwire*cscale}
Nf21p f2_x1 d2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf21c f2_n1 gck f2_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf21n f2_n1 d2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf22c f2_n2 gck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf22a f2_n2 f2_n1 f2_x2 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf22b f2_x2 gck vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf23p s2 f2_n2 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nf23c s2 gck f2_x3 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf23a f2_x3 f2_n2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_f2_x1 f2_x1 vss {wires*cwire*cscale}
Cw_f2_n1 f2_n1 vss {wires*cwire*cscale}
Cw_f2_n2 f2_n2 vss {wires*cwire*cscale}
Cw_f2_x2 f2_x2 vss {wires*cwire*cscale}
Cw_f2_x3 f2_x3 vss {wires*cwire*cscale}
Nop2 sb2 s2 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Non2 sb2 s2 vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nkip2 kb2 s2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkin2 kb2 s2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkp2 s2 kb2 vdd vdd pmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkn2 s2 kb2 vss vss nmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr2 s2 rst vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s2 s2 vss {2*wires*cwire*cscale}
Cw_sb2 sb2 vss {2*wires*cwire*cscale}
Cw_kb2 kb2 vss {wires*cwire*cscale}
* slice 3: select s3; input sb4 (step 1) or sb5 (step 2)
Nta3 d3 st1 sb4 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntap3 d3 st1b sb4 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntb3 d3 st1b sb5 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntbp3 d3 st1 sb5 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_d3 d3 vss {wires*cwire*cscale}
Nf31p f3_x1 d3 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf31c f3_n1 gck f3_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf31n f3_n1 d3 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf32c f3_n2 gck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf32a f3_n2 f3_n1 f3_x2 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf32b f3_x2 gck vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf33p s3 f3_n2 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nf33c s3 gck f3_x3 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf33a f3_x3 f3_n2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_f3_x1 f3_x1 vss {wires*cwire*cscale}
Cw_f3_n1 f3_n1 vss {wires*cwire*cscale}
Cw_f3_n2 f3_n2 vss {wires*cwire*cscale}
Cw_f3_x2 f3_x2 vss {wires*cwire*cscale}
Cw_f3_x3 f3_x3 vss {wires*cwire*cscale}
Nop3 sb3 s3 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Non3 sb3 s3 vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nkip3 kb3 s3 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkin3 kb3 s3 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkp3 s3 kb3 vdd vdd pmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkn3 s3 kb3 vss vss nmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr3 s3 rst vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s3 s3 vss {2*wires*cwire*cscale}
Cw_sb3 sb3 vss {2*wires*cwire*cscale}
Cw_kb3 kb3 vss {wires*cwire*cscale}
* slice 4: select s4; input sb5 (step 1) or sb6 (step 2)
Nta4 d4 st1 sb5 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntap4 d4 st1b sb5 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntb4 d4 st1b sb6 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntbp4 d4 st1 sb6 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_d4 d4 vss {wires*cwire*cscale}
Nf41p f4_x1 d4 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf41c f4_n1 gck f4_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf41n f4_n1 d4 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf42c f4_n2 gck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf42a f4_n2 f4_n1 f4_x2 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf42b f4_x2 gck vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf43p s4 f4_n2 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nf43c s4 gck f4_x3 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf43a f4_x3 f4_n2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_f4_x1 f4_x1 vss {wires*cwire*cscale}
Cw_f4_n1 f4_n1 vss {wires*cwire*cscale}
Cw_f4_n2 f4_n2 vss {wires*cwire*cscale}
Cw_f4_x2 f4_x2 vss {wires*cwire*cscale}
Cw_f4_x3 f4_x3 vss {wires*cwire*cscale}
Nop4 sb4 s4 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Non4 sb4 s4 vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nkip4 kb4 s4 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkin4 kb4 s4 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkp4 s4 kb4 vdd vdd pmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkn4 s4 kb4 vss vss nmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr4 s4 rst vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s4 s4 vss {2*wires*cwire*cscale}
Cw_sb4 sb4 vss {2*wires*cwire*cscale}
Cw_kb4 kb4 vss {wires*cwire*cscale}
* slice 5: select s5; input sb6 (step 1) or sb7 (step 2)
Nta5 d5 st1 sb6 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntap5 d5 st1b sb6 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntb5 d5 st1b sb7 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntbp5 d5 st1 sb7 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_d5 d5 vss {wires*cwire*cscale}
Nf51p f5_x1 d5 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf51c f5_n1 gck f5_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf51n f5_n1 d5 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf52c f5_n2 gck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf52a f5_n2 f5_n1 f5_x2 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf52b f5_x2 gck vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf53p s5 f5_n2 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nf53c s5 gck f5_x3 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf53a f5_x3 f5_n2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_f5_x1 f5_x1 vss {wires*cwire*cscale}
Cw_f5_n1 f5_n1 vss {wires*cwire*cscale}
Cw_f5_n2 f5_n2 vss {wires*cwire*cscale}
Cw_f5_x2 f5_x2 vss {wires*cwire*cscale}
Cw_f5_x3 f5_x3 vss {wires*cwire*cscale}
Nop5 sb5 s5 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Non5 sb5 s5 vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nkip5 kb5 s5 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkin5 kb5 s5 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkp5 s5 kb5 vdd vdd pmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkn5 s5 kb5 vss vss nmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr5 s5 rst vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s5 s5 vss {2*wires*cwire*cscale}
Cw_sb5 sb5 vss {2*wires*cwire*cscale}
Cw_kb5 kb5 vss {wires*cwire*cscale}
* slice 6: select s6; input sb7 (step 1) or zb (step 2)
Nta6 d6 st1 sb7 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntap6 d6 st1b sb7 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntb6 d6 st1b zb vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntbp6 d6 st1 zb vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_d6 d6 vss {wires*cwire*cscale}
Nf61p f6_x1 d6 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf61c f6_n1 gck f6_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf61n f6_n1 d6 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf62c f6_n2 gck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf62a f6_n2 f6_n1 f6_x2 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf62b f6_x2 gck vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf63p s6 f6_n2 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nf63c s6 gck f6_x3 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf63a f6_x3 f6_n2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_f6_x1 f6_x1 vss {wires*cwire*cscale}
Cw_f6_n1 f6_n1 vss {wires*cwire*cscale}
Cw_f6_n2 f6_n2 vss {wires*cwire*cscale}
Cw_f6_x2 f6_x2 vss {wires*cwire*cscale}
Cw_f6_x3 f6_x3 vss {wires*cwire*cscale}
Nop6 sb6 s6 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Non6 sb6 s6 vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nkip6 kb6 s6 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkin6 kb6 s6 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkp6 s6 kb6 vdd vdd pmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkn6 s6 kb6 vss vss nmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr6 s6 rst vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s6 s6 vss {2*wires*cwire*cscale}
Cw_sb6 sb6 vss {2*wires*cwire*cscale}
Cw_kb6 kb6 vss {wires*cwire*cscale}
* slice 7: select s7; input zb (step 1) or sb1 (step 2)
Nta7 d7 st1 zb vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntap7 d7 st1b zb vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntb7 d7 st1b sb1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntbp7 d7 st1 sb1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_d7 d7 vss {wires*cwire*cscale}
Nf71p f7_x1 d7 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf71c f7_n1 gck f7_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf71n f7_n1 d7 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf72c f7_n2 gck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf72a f7_n2 f7_n1 f7_x2 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf72b f7_x2 gck vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf73p s7 f7_n2 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nf73c s7 gck f7_x3 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nf73a f7_x3 f7_n2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_f7_x1 f7_x1 vss {wires*cwire*cscale}
Cw_f7_n1 f7_n1 vss {wires*cwire*cscale}
Cw_f7_n2 f7_n2 vss {wires*cwire*cscale}
Cw_f7_x2 f7_x2 vss {wires*cwire*cscale}
Cw_f7_x3 f7_x3 vss {wires*cwire*cscale}
Nop7 sb7 s7 vdd vdd pmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Non7 sb7 s7 vss vss nmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nkip7 kb7 s7 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkin7 kb7 s7 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkp7 s7 kb7 vdd vdd pmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nkn7 s7 kb7 vss vss nmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nr7 s7 rst vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_s7 s7 vss {2*wires*cwire*cscale}
Cw_sb7 sb7 vss {2*wires*cwire*cscale}
Cw_kb7 kb7 vss {wires*cwire*cscale}
.ends rotator
