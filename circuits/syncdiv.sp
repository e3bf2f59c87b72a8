* syncdiv: synchronous even output divider (Nsync = 2, 4, 6, 8, 50 % duty), the ratio code's
* one-word load with its request synchronizer, and the output retiming flop (leaf of phdiv)
*
* Topology:
* - Half-period counter on c23: toggle FT (tq) and a 2-bit Johnson counter FC1, FC0
*   (00 -> 01 -> 11 -> 10), static master-slave flip-flops (each latch held by a clocked
*   feedback inverter, off while it is written), so no node of the counter is dynamic and
*   none holds over a pre-discharged node.  tc = (c == j), j = K - 1 = fc[5:4] held in Johnson
*   code (j1 = fc5, j0 = fc5 xor fc4).  On tc the counter restarts at 00 and tq toggles, so tq
*   is high for K C23 cycles and low for K: Nsync = 2K with 50 % duty.
* - Code load: fc comes from the reference-clocked logic, which sets fc and then toggles fc_req
*   one reference cycle later, and holds both for 8 reference cycles (32 ns) after the toggle.
*   Only fc_req is synchronized: S1 takes it at tq's falling edge, S2 takes S1 at the next
*   falling edge, a whole output period later (S1 has a full period, at least 750 ps, less
*   S2's setup and its own clock-to-q, to settle from a metastable capture: its master latch
*   for the low half, then its slave), and S3, the request last taken, takes S2 at the same
*   falling edge.  en = S2 xor S3 is static and changes only at tq's falling edges, so it is
*   true for exactly one output period after each toggle; ld = tq * en (or reset) opens six
*   static latches for that period's high phase, which take all six bits of fc at once at
*   tq's rising edge (the start of an output high phase, the divider's safe state) and hold
*   them (clocked feedback) until the next load.  fc has then been steady for at least the
*   synchronizer's latency, and stays steady through the high phase (the logic's hold).
*   Latency from the toggle to the load: from one and a half to two and a half output periods
*   (S1's capture at the first falling edge after the toggle, up to a period; a period to
*   S2; half a period to the next rising edge) plus the gate delays, 15 ns at ratio 24 (6 ns
*   periods); the latches close half a new period later (18 ns at most, out of 24 into 24),
*   against the logic's 32 ns hold; the new ratio's first clk_fab edge comes one mux cycle
*   after the load.  (Until 2026-12-21 S1 took fc_req at tq's rising edge, half a period
*   before S2: docs/failures/phdiv-sync-half-period.md.)
* - The latches hold j1 = fc5, j0 = fc5 xor fc4 (formed from the pins, which are steady while
*   a latch is open), fc3, fc2, fc1, fc0; their outputs are static gates: n3, w1b, w0b, st1
*   (the latches' inverters) and st1b, j1, j0 (inverters after them).  At that edge the counter
*   has just restarted, and its first compare (one C23 cycle later) already uses the new K;
*   both halves of the period use the same K.
* - Output retiming flop FO (TSPC) on ck (the mux node's falling edge) delays tq by one mux
*   cycle: the rotate enables of the cycles after that edge are computed with the new code, so
*   the output period that clk_fab starts there is made with the new code only, and the one it
*   ends with the old code only.  clk_fab = nor(ob, rsyncb), ob FO's stage-3 node, held high
*   between its evaluations by a half keeper (a weak pmos stack from vdd gated by clk_fab,
*   which is low exactly while ob is held high and rsyncb is low): a dip of ob at a ck edge
*   (stage 3's clocked pull-down opening before the precharged stage-2 node has fallen) is
*   restored, and ob no longer holds on charge alone (docs/failures/phdiv-ob-hold-margin.md).
* - Reset, taken only in clk_fab's low phase: the raw rstb passes into the divider as rstgb
*   (out to div23 and the rotator, and to S1..S3 and the latches here) only while clk_fab and
*   tq are both low (ng = nor(clk_fab, tq)), and once taken (rtk high) it holds until rstb
*   rises: the flag rgi = not(not rstb * (rtk + ng)), rtk = not rgi, rstgb = not rtk.  So a
*   reset never cuts a clk_fab high phase or the mux cycle before one (tq high, clk_fab about
*   to rise): it waits for the
*   end of the high phase, at most half a period and a mux cycle (3.25 ns at ratio 24 at
*   4 GHz).  A reset shorter than that wait is missed, which an open-loop divider can take:
*   it runs on with the code it holds, and the next reset that lasts is taken.  With no
*   clock at power-up the take needs no edge: while the supply ramps with rstb low, rst
*   follows the supply, rgi's pull-ups are gated by rst, rtk and ng, which rise with it or
*   stay off, and rtk = not rgi follows the supply from rgi's 0 (rstgb = not rtk is low once
*   rtk is up), so the flag comes up taken whatever clk_fab and tq do (no race of equal
*   nodes: a logic consequence of rstb low).  Taken, rstgb low clears S1, S2, S3 asynchronously and opens
*   the latches (ld high), which take fc (the code at the pins: the ratio the logic holds
*   there through the reset, ratio 3 after the logic's own reset); they close
*   when rstgb rises.  rsyncb (from the divide-by-2/3: high at once when rstgb falls,
*   released at the second c23 edge after it rises) holds clk_fab low with no clock, and
*   forces the counter to 00 and tq low at each c23 edge while it is high.  So tc holds at
*   release for K = 1, clk_fab is still low, and the first tc after the release starts a high
*   phase with the code taken in reset.  The logic clears fc_req where rstb falls and holds fc
*   through the reset and FC_HOLD cycles after the release (rtl/regs.sv), so S3 and the
*   request agree at the release and no reload follows; only a reset too short to be taken
*   meets a cleared request as a toggle, which reloads the same steady fc once.  A take that rstb's fall begins just as tq rises (ng
*   ending within a gate delay) leaves the flag's own node rgi with a short dip; the divider
*   sees the flag only through rtk and an inverter (rstgb), which a dip too short to move rtk
*   past its threshold does not reach; a flag left undecided is the take's own metastability
*   (a window of a few fs to ps, resolving with the loop's tau), not a cut of clk_fab.
* - Pass gates (the compare xnors, the toggle mux, the latches' inputs, fc5 xor fc4) pass
*   static gate outputs or pins only (docs/failures/phdiv-dynamic-pass-gate.md), and are gated
*   by static nodes only; the rotator's step-select pass gates are gated by st1, st1b, static.
*
* Ports
*   c23          in   C23 clock from the divide-by-2/3
*   ck           in   not m, clock of the retiming flop
*   fc5..fc0     in   ratio code (from the logic), loaded as one word at a request
*   fc_req       in   load request: each toggle (either edge) loads fc once; asynchronous,
*                     synchronized here
*   rstb         in   active-low reset from the logic (asynchronous), taken only in clk_fab's
*                     low phase (above)
*   rsyncb       in   synchronized reset, active high
*   n3           out  loaded fc[3] (N23 = 3), static
*   w1b w0b      out  complements of loaded fc[2], fc[1] (nsw), static
*   st1 st1b     out  step select: st1 = not loaded fc[0] (step 1), st1b its complement;
*                     static, they gate the rotator's step-select pass gates (16 gates each)
*   clk_fab      out  fabric clock
*   rstgb        out  the reset as the divider takes it (active low): to div23's and the
*                     rotator's reset inputs
*   vdd vss           supply
*
* Sizes (design runs in docs/phdiv.md, Sizing and Switch timing; sizing/size_phdiv.py):
* counter, synchronizer, latches and logic one fin slvt (static storage: no leakage limit on
* holding a code sets the threshold, which the dynamic lvt registers before needed); FO's
* stage-2 nmos pair two fins with stage 3's clock device at the bottom (ob's held high level
* dips less at a clock edge: docs/phdiv.md, TSPC holds); tq (FT's output inverter) and tqn
* inverters 2 fins (S1..S3 take 12 one-fin gates of each, the toggle mux, FO, the ld gate);
* c23b inverter 2 fins (12 gates of the counter's flip-flops); ld gate and ldb inverter
* 2 fins (12 latch gates each), the ld gate fed from tqb, FT's static slave node, which
* leads tq by an inverter: the loaded code must reach div23's rotate-enable gate and aoi21
* before the next mux falling edge (187.5 ps after the load's at a step of 2; in the design
* runs of docs/phdiv.md, code load, the last bit settled 36 ps before it at ss with the gate
* fed from tqn, two inverters later); st1 (the fc0 latch's inverter) and st1b inverters 2 fins
* (16 rotator pass-gate gates each); clk_fab nor: nmos 2 fins, pmos 4 fins in series (the
* drive of the 2-fin inverter before it, into the outbuf's input).  FO's half keeper: two pmos
* rvt of one fin at twice the minimum length in series (Ion about 21 uA a fin at l = 40 nm
* against 32 at 20 nm and 45 for slvt, sizing/tables/devices.csv, tt; the stack about half
* that, against about 27 uA for stage 3's two one-fin slvt nmos in series: it must lose the
* fight with ob's intended fall, which it slows until clk_fab rises), the project's weak
* device (the rotator's select keepers are rvt at 40 nm); its figures: docs/phdiv.md, TSPC
* holds.  Reset take: ng nor one fin (it drives the oai's two 2-fin ng gates); the flag's oai
* (rgi) 2 fins and its rtk inverter 2 fins (S1..S3's 6 one-fin gates, the oai's 2-fin gate
* and the output inverter's): a fast loop, so that a take begun as tq rises resolves within a
* few ps; the output inverter (rstgb) 2 fins: it drives about 22 fins (div23's reset
* synchronizer 6 one-fin gates and its rst inverter, the rotator's 4, S1..S3's 6, the ld
* gate's two 2-fin gates) and a 3x wire, within a mux cycle of the take (rsyncb must be high
* before FO can take a tq that rose as the reset was taken: docs/phdiv.md, reset in the low
* phase).  The output inverter came in after the tt reset run of 2026-12-21 06:31, where rstb
* fell 19 ps before tq rose and rstgb, then the oai's own output, dipped for 8 ps (a take begun
* and ended: docs/failures/phdiv-reset-take-race.md).
* Wire loads: {wires*cwire*cscale} on each local net; the nets that reach another leaf carry one
* cwire for each leaf: n3, w1b, w0b (div23) and st1, st1b (rotator) 2x; tq 2x (a clock);
* rstgb 3x (div23, the rotator and this block).
* Wire-loaded ports: n3 w1b w0b st1 st1b rstgb
.subckt syncdiv c23 ck fc5 fc4 fc3 fc2 fc1 fc0 fc_req rstb rsyncb n3 w1b w0b st1 st1b
+ clk_fab rstgb vdd vss
* clock complement for the counter's static flip-flops: c23b = not c23
Nc2bp c23b c23 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nc2bn c23b c23 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_c23b c23b vss {wires*cwire*cscale}
* reset polarity: rst = not rstb (the raw reset, into the reset take below)
Nrsip rst rstb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nrsin rst rstb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_rst rst vss {wires*cwire*cscale}
* toggle FT: static flip-flop on c23, D = dt, Q = tq (2-fin output), tqb its slave node
Nfttmn ft_mi c23b dt vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfttmp ft_mi c23 dt vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nftg1p ft_mo ft_mi vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nftg1n ft_mo ft_mi vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nftfma ft_x2 ft_mo vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nftfmb ft_mi c23b ft_x2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nftfmc ft_mi c23 ft_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nftfmd ft_x3 ft_mo vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfttsn tqb c23 ft_mo vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfttsp tqb c23b ft_mo vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nftg2p tq tqb vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nftg2n tq tqb vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nftfsa ft_x5 tq vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nftfsb tqb c23 ft_x5 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nftfsc tqb c23b ft_x6 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nftfsd ft_x6 tq vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_ft_mi ft_mi vss {wires*cwire*cscale}
Cw_ft_mo ft_mo vss {wires*cwire*cscale}
Cw_ft_x2 ft_x2 vss {wires*cwire*cscale}
Cw_ft_x3 ft_x3 vss {wires*cwire*cscale}
Cw_ft_x5 ft_x5 vss {wires*cwire*cscale}
Cw_ft_x6 ft_x6 vss {wires*cwire*cscale}
* tqn = not tq
Ntqip tqn tq vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ntqin tqn tq vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
* Johnson counter FC0 (Q c0, slave node c0b), FC1 (Q c1, slave node c1b): static flip-flops on c23
Nfc0tmn fc0_mi c23b dc0 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0tmp fc0_mi c23 dc0 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0g1p fc0_mo fc0_mi vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0g1n fc0_mo fc0_mi vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0fma fc0_x2 fc0_mo vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0fmb fc0_mi c23b fc0_x2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0fmc fc0_mi c23 fc0_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0fmd fc0_x3 fc0_mo vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0tsn c0b c23 fc0_mo vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0tsp c0b c23b fc0_mo vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0g2p c0 c0b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0g2n c0 c0b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0fsa fc0_x5 c0 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0fsb c0b c23 fc0_x5 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0fsc c0b c23b fc0_x6 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc0fsd fc0_x6 c0 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fc0_mi fc0_mi vss {wires*cwire*cscale}
Cw_fc0_mo fc0_mo vss {wires*cwire*cscale}
Cw_fc0_x2 fc0_x2 vss {wires*cwire*cscale}
Cw_fc0_x3 fc0_x3 vss {wires*cwire*cscale}
Cw_fc0_x5 fc0_x5 vss {wires*cwire*cscale}
Cw_fc0_x6 fc0_x6 vss {wires*cwire*cscale}
Nfc1tmn fc1_mi c23b dc1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1tmp fc1_mi c23 dc1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1g1p fc1_mo fc1_mi vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1g1n fc1_mo fc1_mi vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1fma fc1_x2 fc1_mo vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1fmb fc1_mi c23b fc1_x2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1fmc fc1_mi c23 fc1_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1fmd fc1_x3 fc1_mo vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1tsn c1b c23 fc1_mo vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1tsp c1b c23b fc1_mo vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1g2p c1 c1b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1g2n c1 c1b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1fsa fc1_x5 c1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1fsb c1b c23 fc1_x5 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1fsc c1b c23b fc1_x6 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfc1fsd fc1_x6 c1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fc1_mi fc1_mi vss {wires*cwire*cscale}
Cw_fc1_mo fc1_mo vss {wires*cwire*cscale}
Cw_fc1_x2 fc1_x2 vss {wires*cwire*cscale}
Cw_fc1_x3 fc1_x3 vss {wires*cwire*cscale}
Cw_fc1_x5 fc1_x5 vss {wires*cwire*cscale}
Cw_fc1_x6 fc1_x6 vss {wires*cwire*cscale}
* compare: x1 = xnor(c1, j1) (j1 when c1, j1s = not j1 when not), x0 likewise; tc = x1*x0
Nx1an x1 c1 j1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx1ap x1 c1b j1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx1bn x1 c1b j1s vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx1bp x1 c1 j1s vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx0an x0 c0 j0 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx0ap x0 c0b j0 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx0bn x0 c0b j0s vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nx0bp x0 c0 j0s vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntcnn0 tcn_s0 x1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_tcn_s0 tcn_s0 vss {wires*cwire*cscale}
Ntcnn1 tcb x0 tcn_s0 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntcnp0 tcb x1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntcnp1 tcb x0 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntcip tc tcb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ntcin tc tcb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* next state: dc0 = nor(c1, tc, rsyncb), dc1 = nor(c0b, tc, rsyncb)
Nn0p0 n0_s0 rsyncb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_n0_s0 n0_s0 vss {wires*cwire*cscale}
Nn0p1 n0_s1 tc n0_s0 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_n0_s1 n0_s1 vss {wires*cwire*cscale}
Nn0p2 dc0 c1 n0_s1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn0n0 dc0 rsyncb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn0n1 dc0 tc vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn0n2 dc0 c1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1p0 n1_s0 rsyncb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_n1_s0 n1_s0 vss {wires*cwire*cscale}
Nn1p1 n1_s1 tc n1_s0 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_n1_s1 n1_s1 vss {wires*cwire*cscale}
Nn1p2 dc1 c0b n1_s1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1n0 dc1 rsyncb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1n1 dc1 tc vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn1n2 dc1 c0b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* toggle: mb = tq when tc, tqn = not tq when not; dt = nor(rsyncb, mb)
Nman mb tc tq vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmap mb tcb tq vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmbn mb tcb tqn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmbp mb tc tqn vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nntp0 nt_s0 rsyncb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_nt_s0 nt_s0 vss {wires*cwire*cscale}
Nntp1 dt mb nt_s0 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nntn0 dt rsyncb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nntn1 dt mb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* j0in = fc5 xor fc4 (from the pins, static): fc4 when fc5 low, fc4b when fc5 high
Nf5ip fc5b fc5 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf5in fc5b fc5 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf4ip fc4b fc4 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nf4in fc4b fc4 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nxan j0in fc5b fc4 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nxap j0in fc5 fc4 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nxbn j0in fc5 fc4b vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nxbp j0in fc5b fc4b vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fc5b fc5b vss {wires*cwire*cscale}
Cw_fc4b fc4b vss {wires*cwire*cscale}
Cw_j0in j0in vss {wires*cwire*cscale}
* code latches, transparent while ld is high (X = the code bit, Y = its complement)
Nl5tn j1x ld fc5 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl5tp j1x ldb fc5 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl5ip j1s j1x vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl5in j1s j1x vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl5fa l5_xp j1s vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl5fb j1x ld l5_xp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl5fc j1x ldb l5_xn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl5fd l5_xn j1s vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nj1ip j1 j1s vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nj1in j1 j1s vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_j1x j1x vss {wires*cwire*cscale}
Cw_l5_xp l5_xp vss {wires*cwire*cscale}
Cw_l5_xn l5_xn vss {wires*cwire*cscale}
Cw_j1s j1s vss {wires*cwire*cscale}
Cw_j1 j1 vss {wires*cwire*cscale}
Nl4tn j0x ld j0in vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl4tp j0x ldb j0in vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl4ip j0s j0x vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl4in j0s j0x vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl4fa l4_xp j0s vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl4fb j0x ld l4_xp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl4fc j0x ldb l4_xn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl4fd l4_xn j0s vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nj0ip j0 j0s vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nj0in j0 j0s vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_j0x j0x vss {wires*cwire*cscale}
Cw_l4_xp l4_xp vss {wires*cwire*cscale}
Cw_l4_xn l4_xn vss {wires*cwire*cscale}
Cw_j0s j0s vss {wires*cwire*cscale}
Cw_j0 j0 vss {wires*cwire*cscale}
Nl3tn n3x ld fc3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl3tp n3x ldb fc3 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl3ip n3b n3x vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl3in n3b n3x vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl3fa l3_xp n3b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl3fb n3x ld l3_xp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl3fc n3x ldb l3_xn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl3fd l3_xn n3b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn3ip n3 n3b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nn3in n3 n3b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_n3x n3x vss {wires*cwire*cscale}
Cw_l3_xp l3_xp vss {wires*cwire*cscale}
Cw_l3_xn l3_xn vss {wires*cwire*cscale}
Cw_n3b n3b vss {wires*cwire*cscale}
Cw_n3 n3 vss {2*wires*cwire*cscale}
Nl2tn w1x ld fc2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl2tp w1x ldb fc2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl2ip w1b w1x vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl2in w1b w1x vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl2fa l2_xp w1b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl2fb w1x ld l2_xp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl2fc w1x ldb l2_xn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl2fd l2_xn w1b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_w1x w1x vss {wires*cwire*cscale}
Cw_l2_xp l2_xp vss {wires*cwire*cscale}
Cw_l2_xn l2_xn vss {wires*cwire*cscale}
Cw_w1b w1b vss {2*wires*cwire*cscale}
Nl1tn w0x ld fc1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl1tp w0x ldb fc1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl1ip w0b w0x vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl1in w0b w0x vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl1fa l1_xp w0b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl1fb w0x ld l1_xp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl1fc w0x ldb l1_xn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl1fd l1_xn w0b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_w0x w0x vss {wires*cwire*cscale}
Cw_l1_xp l1_xp vss {wires*cwire*cscale}
Cw_l1_xn l1_xn vss {wires*cwire*cscale}
Cw_w0b w0b vss {2*wires*cwire*cscale}
Nl0tn s1x ld fc0 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl0tp s1x ldb fc0 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl0ip st1 s1x vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nl0in st1 s1x vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nl0fa l0_xp st1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl0fb s1x ld l0_xp vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl0fc s1x ldb l0_xn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nl0fd l0_xn st1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ns1ip st1b st1 vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ns1in st1b st1 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_s1x s1x vss {wires*cwire*cscale}
Cw_l0_xp l0_xp vss {wires*cwire*cscale}
Cw_l0_xn l0_xn vss {wires*cwire*cscale}
Cw_st1 st1 vss {2*wires*cwire*cscale}
Cw_st1b st1b vss {2*wires*cwire*cscale}
* request synchronizer: S1 takes fc_req, S2 takes S1 and S3 takes S2, all at tq's falling edge
* (S1 -> S2 a whole output period); cleared by the reset as taken (rstgb, rtk)
Nsatmn sa_mi tq fc_req vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsatmp sa_mi tqn fc_req vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsag1a sa_mo sa_mi vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsag1b sa_mo rstgb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsag1c sa_mo sa_mi sa_x1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsag1d sa_x1 rstgb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsafma sa_x2 sa_mo vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsafmb sa_mi tq sa_x2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsafmc sa_mi tqn sa_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsafmd sa_x3 sa_mo vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsatsn sa_si tqn sa_mo vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsatsp sa_si tq sa_mo vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsag2a sa_x4 rtk vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsag2b q1 sa_si sa_x4 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsag2c q1 sa_si vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsag2d q1 rtk vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsafsa sa_x5 q1 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsafsb sa_si tqn sa_x5 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsafsc sa_si tq sa_x6 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsafsd sa_x6 q1 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_sa_mi sa_mi vss {wires*cwire*cscale}
Cw_sa_mo sa_mo vss {wires*cwire*cscale}
Cw_sa_x2 sa_x2 vss {wires*cwire*cscale}
Cw_sa_x3 sa_x3 vss {wires*cwire*cscale}
Cw_sa_x5 sa_x5 vss {wires*cwire*cscale}
Cw_sa_x6 sa_x6 vss {wires*cwire*cscale}
Cw_sa_x1 sa_x1 vss {wires*cwire*cscale}
Cw_sa_x4 sa_x4 vss {wires*cwire*cscale}
Cw_sa_si sa_si vss {wires*cwire*cscale}
Cw_q1 q1 vss {wires*cwire*cscale}
Nsbtmn sb_mi tq q1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbtmp sb_mi tqn q1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbg1a sb_mo sb_mi vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbg1b sb_mo rstgb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbg1c sb_mo sb_mi sb_x1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbg1d sb_x1 rstgb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbfma sb_x2 sb_mo vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbfmb sb_mi tq sb_x2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbfmc sb_mi tqn sb_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbfmd sb_x3 sb_mo vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbtsn q2b tqn sb_mo vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbtsp q2b tq sb_mo vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbg2a sb_x4 rtk vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbg2b q2 q2b sb_x4 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbg2c q2 q2b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbg2d q2 rtk vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbfsa sb_x5 q2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbfsb q2b tqn sb_x5 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbfsc q2b tq sb_x6 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsbfsd sb_x6 q2 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_sb_mi sb_mi vss {wires*cwire*cscale}
Cw_sb_mo sb_mo vss {wires*cwire*cscale}
Cw_sb_x2 sb_x2 vss {wires*cwire*cscale}
Cw_sb_x3 sb_x3 vss {wires*cwire*cscale}
Cw_sb_x5 sb_x5 vss {wires*cwire*cscale}
Cw_sb_x6 sb_x6 vss {wires*cwire*cscale}
Cw_sb_x1 sb_x1 vss {wires*cwire*cscale}
Cw_sb_x4 sb_x4 vss {wires*cwire*cscale}
Cw_q2 q2 vss {wires*cwire*cscale}
Cw_q2b q2b vss {wires*cwire*cscale}
Nsctmn sc_mi tq q2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsctmp sc_mi tqn q2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscg1a sc_mo sc_mi vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscg1b sc_mo rstgb vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscg1c sc_mo sc_mi sc_x1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscg1d sc_x1 rstgb vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscfma sc_x2 sc_mo vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscfmb sc_mi tq sc_x2 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscfmc sc_mi tqn sc_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscfmd sc_x3 sc_mo vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsctsn q3b tqn sc_mo vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsctsp q3b tq sc_mo vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscg2a sc_x4 rtk vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscg2b q3 q3b sc_x4 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscg2c q3 q3b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscg2d q3 rtk vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscfsa sc_x5 q3 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscfsb q3b tqn sc_x5 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscfsc q3b tq sc_x6 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nscfsd sc_x6 q3 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_sc_mi sc_mi vss {wires*cwire*cscale}
Cw_sc_mo sc_mo vss {wires*cwire*cscale}
Cw_sc_x2 sc_x2 vss {wires*cwire*cscale}
Cw_sc_x3 sc_x3 vss {wires*cwire*cscale}
Cw_sc_x5 sc_x5 vss {wires*cwire*cscale}
Cw_sc_x6 sc_x6 vss {wires*cwire*cscale}
Cw_sc_x1 sc_x1 vss {wires*cwire*cscale}
Cw_sc_x4 sc_x4 vss {wires*cwire*cscale}
Cw_q3 q3 vss {wires*cwire*cscale}
Cw_q3b q3b vss {wires*cwire*cscale}
* enb = xnor(q2, q3) = not(q2*q3b + q2b*q3) (aoi22)
Nena1 en_a q2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nena2 en_a q3b vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nena3 enb q2b en_a vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nena4 enb q3 en_a vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nenn1 enb q2 en_b vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nenn2 en_b q3b vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nenn3 enb q2b en_c vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nenn4 en_c q3 vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_en_a en_a vss {wires*cwire*cscale}
Cw_en_b en_b vss {wires*cwire*cscale}
Cw_en_c en_c vss {wires*cwire*cscale}
Cw_enb enb vss {wires*cwire*cscale}
* ld = not((tqb + enb) * rstgb) (oai21): tq high (tqb, FT's static slave node, low) and a pending
* request, or reset; ldb = not ld
Nldn1 ld rstgb ld_x vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nldn2 ld_x tqb vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nldn3 ld_x enb vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nldp1 ld rstgb vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nldp2 ld tqb ld_y vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nldp3 ld_y enb vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nldip ldb ld vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nldin ldb ld vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_ld_x ld_x vss {wires*cwire*cscale}
Cw_ld_y ld_y vss {wires*cwire*cscale}
Cw_ld ld vss {wires*cwire*cscale}
Cw_ldb ldb vss {wires*cwire*cscale}
* output retiming flop FO on ck (TSPC, clock device at the bottom of stage 3): D = tq, stage-3 node ob
Nfo1p fo_x1 tq vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo1c fo_n1 ck fo_x1 vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo1n fo_n1 tq vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo2c fo_n2 ck vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo2a fo_n2 fo_n1 fo_x2 vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nfo2b fo_x2 ck vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nfo3p ob fo_n2 vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo3c ob fo_n2 fo_x3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfo3a fo_x3 ck vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fo_x1 fo_x1 vss {wires*cwire*cscale}
Cw_fo_n1 fo_n1 vss {wires*cwire*cscale}
Cw_fo_n2 fo_n2 vss {wires*cwire*cscale}
Cw_fo_x2 fo_x2 vss {wires*cwire*cscale}
Cw_fo_x3 fo_x3 vss {wires*cwire*cscale}
* clk_fab = nor(ob, rsyncb): low while the synchronized reset is high, with or without a clock
Non1 clk_fab ob vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Non2 clk_fab rsyncb vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nop1 o_x rsyncb vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nop2 clk_fab ob o_x vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Cw_o_x o_x vss {wires*cwire*cscale}
Cw_ob ob vss {wires*cwire*cscale}
Cw_tq tq vss {2*wires*cwire*cscale}
Cw_tqb tqb vss {wires*cwire*cscale}
Cw_tqn tqn vss {wires*cwire*cscale}
Cw_c0 c0 vss {wires*cwire*cscale}
Cw_c1 c1 vss {wires*cwire*cscale}
Cw_c0b c0b vss {wires*cwire*cscale}
Cw_c1b c1b vss {wires*cwire*cscale}
Cw_dt dt vss {wires*cwire*cscale}
Cw_dc0 dc0 vss {wires*cwire*cscale}
Cw_dc1 dc1 vss {wires*cwire*cscale}
Cw_x1 x1 vss {wires*cwire*cscale}
Cw_x0 x0 vss {wires*cwire*cscale}
Cw_tcb tcb vss {wires*cwire*cscale}
Cw_tc tc vss {wires*cwire*cscale}
Cw_mb mb vss {wires*cwire*cscale}
* (the reset take and FO's half keeper come last, so that a mismatch run draws the same
* offsets as before for every device that was there: agauss is drawn in netlist order)
* half keeper on ob: a weak pmos stack from vdd, gated by clk_fab (low exactly while ob is
* held high with rsyncb low), so the stage-3 node is restored after a dip at a ck edge
Nfok1 fo_k clk_fab vdd vdd pmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfok2 ob clk_fab fo_k vdd pmos_rvt l=40n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_fo_k fo_k vss {wires*cwire*cscale}
* reset take: the flag rgi = not(rst * (rtk + ng)), rtk = not rgi, ng = nor(clk_fab, tq): rgi
* falls only while clk_fab and tq are both low (or once taken), and rises when rstb rises;
* rstgb = not rtk (the reset as the divider takes it, active low) holds the rest of the divider
* (S1..S3, the latches, div23's reset synchronizer, the rotator)
Nngp1 ng_x clk_fab vdd vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nngp2 ng tq ng_x vdd pmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nngn1 ng clk_fab vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nngn2 ng tq vss vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_ng_x ng_x vss {wires*cwire*cscale}
Cw_ng ng vss {wires*cwire*cscale}
Nrgn1 rgi rst rg_x vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrgn2 rg_x rtk vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrgn3 rg_x ng vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrgp1 rgi rst vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrgp2 rgi rtk rg_y vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrgp3 rg_y ng vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_rg_x rg_x vss {wires*cwire*cscale}
Cw_rg_y rg_y vss {wires*cwire*cscale}
Cw_rgi rgi vss {wires*cwire*cscale}
Nrtp rtk rgi vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrtn rtk rgi vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_rtk rtk vss {wires*cwire*cscale}
* rstgb = not rtk, the flag's decision buffered out to the divider: a dip of rgi too short to
* move rtk past its threshold (a take that rstb's fall began just as tq rose, and ng ended)
* does not reach the divider
Nrbp rstgb rtk vdd vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrbn rstgb rtk vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_rstgb rstgb vss {3*wires*cwire*cscale}
.ends syncdiv
