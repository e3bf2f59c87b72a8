* phmux: 8-to-1 tristate-inverter phase multiplexer with one-hot select (leaf of phdiv)
*
* Topology: eight clocked (tristate) inverters on one node m.  Driver k: input pair (pmos and
* nmos gated by phase p<k>, on the rail side) in series with an enable pair (pmos gated by
* sb<k>, nmos gated by s<k>, on the output side).  m = not p<k> for the one enabled driver.
* Only the enable devices load m; the pull-down's enable is one fin, the pull-up's two, and
* the input devices, which carry the switching phase, are twice their enable so that the
* stack is not limited by its rail-side device.
*
* Ports
*   p0..p7   in   phase bus q0..q7 (eight DCO phases, p<k> T/8 later than p<k-1>)
*   s0..s7   in   nmos enables, one-hot (s<k> high selects p<k>)
*   sb0..sb7 in   pmos enables, the complement of s<k>; the rotator makes s<k> fall before and
*                 sb<k> fall after its own edges, so that a switch hands over the pull-down first
*                 and the pull-up second (see circuits/rotator.sp)
*   m        out  mux node, not p<k>; its falling edges (phase rising edges) time the divider
*   vdd vss       supply
*
* Sizes (slvt): pull-down input nmos nfin 2 and enable nmos nfin 1; pull-up input pmos nfin 4
* and enable pmos nfin 2.  Reasons (design runs in docs/phdiv.md, Sizing and First period
* after a change between a switching and a non-switching ratio):
* - m is limited by its own sixteen enable drains (about 0.06 fF a fin, sizing/tables/caps.csv):
*   with 2/2 and 4/4 fins in every device the mux delay at ss_0p665_100c was 36 and 34 ps, so
*   the nmos enables stay one fin and the nmos inputs two.
* - The pull-up sets m's level at its fall.  After a switch with a step of two, m rises only
*   once the new pmos enable is on (about 100 ps after the old phase's rising edge at ss), 87 ps
*   before its next fall, against 125 ps after a cycle with no switch.  With a one-fin pmos
*   enable on a two-fin input, m's rise at ss was too slow to settle in that time (0.83 vdd at
*   the fall after a step-two switch, 0.94 after none) and the fall crossed vdd/2 5.4 ps sooner,
*   which moved the first clk_fab period after a change between such ratios by 5.9 ps
*   (docs/failures/phdiv-handover-first-period.md).  With a
*   two-fin enable on a four-fin input (twice the current) m reaches 0.97 and 1.00 vdd and the
*   first period after 3 -> 24 and 24 -> 3 is within 1.73 ps at every corner (design runs of
*   phdiv alone on ideal phases, schematic, nominal, on d393748's mux, rotator and div23, whose
*   netlists are unchanged since: 24 -> 3 -1.73 ps and 3 -> 24 +1.20 at ss, 2026-12-21 07:29
*   to 07:37 UTC, within 0.10 ps at tt and ff, 07:42 to 07:52; within 1.45 ps on 434a2b2's
*   circuits, 06:08 to 06:24; docs/phdiv.md).  In the divider bench, with the ring and over
*   every change, the worst first period is 0.20 / 3.72 (6 -> 7) / 0.31 ps off at tt / ss / ff
*   (the CI run on b4c6185, 2026-12-22 from 12:27 UTC, schematic, as in the one on ba8b560;
*   0.30 / 3.39 (4 -> 4.5) / 0.25 in the CI run on 01bb967), over the 2 ps goal at ss.  The
*   cost is eight more drain fins on m and a later fall after every phase edge (phase to m
*   46.5 ps at ss against 33.2, 34.2 ps at tt against 26.1, on the ratio-24 edges); the
*   rotator's faster switch pays the hand-over's share of it back (circuits/rotator.sp).  Each
*   phase input carries two more pmos fins of gate load, the same on all eight.
* Wire loads: each stack node carries {wires*cwire*cscale}; m carries {3*wires*cwire*cscale},
* one local wire for each leaf it reaches (this mux, the rotator's clock gate and latch, the
* divide-by-2/3's clock inverter).
* Wire-loaded ports: m
.subckt phmux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 s3 s4 s5 s6 s7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 m vdd vss
* driver 0: input p0, enables s0 and sb0
Npi0 xp0 p0 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Npe0 m sb0 xp0 vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nne0 m s0 xn0 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nni0 xn0 p0 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_xp0 xp0 vss {wires*cwire*cscale}
Cw_xn0 xn0 vss {wires*cwire*cscale}
* driver 1: input p1, enables s1 and sb1
Npi1 xp1 p1 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Npe1 m sb1 xp1 vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nne1 m s1 xn1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nni1 xn1 p1 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_xp1 xp1 vss {wires*cwire*cscale}
Cw_xn1 xn1 vss {wires*cwire*cscale}
* driver 2: input p2, enables s2 and sb2
Npi2 xp2 p2 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Npe2 m sb2 xp2 vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nne2 m s2 xn2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nni2 xn2 p2 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_xp2 xp2 vss {wires*cwire*cscale}
Cw_xn2 xn2 vss {wires*cwire*cscale}
* driver 3: input p3, enables s3 and sb3
Npi3 xp3 p3 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Npe3 m sb3 xp3 vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nne3 m s3 xn3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nni3 xn3 p3 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_xp3 xp3 vss {wires*cwire*cscale}
Cw_xn3 xn3 vss {wires*cwire*cscale}
* driver 4: input p4, enables s4 and sb4
Npi4 xp4 p4 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Npe4 m sb4 xp4 vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nne4 m s4 xn4 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nni4 xn4 p4 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_xp4 xp4 vss {wires*cwire*cscale}
Cw_xn4 xn4 vss {wires*cwire*cscale}
* driver 5: input p5, enables s5 and sb5
Npi5 xp5 p5 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Npe5 m sb5 xp5 vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nne5 m s5 xn5 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nni5 xn5 p5 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_xp5 xp5 vss {wires*cwire*cscale}
Cw_xn5 xn5 vss {wires*cwire*cscale}
* driver 6: input p6, enables s6 and sb6
Npi6 xp6 p6 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Npe6 m sb6 xp6 vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nne6 m s6 xn6 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nni6 xn6 p6 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_xp6 xp6 vss {wires*cwire*cscale}
Cw_xn6 xn6 vss {wires*cwire*cscale}
* driver 7: input p7, enables s7 and sb7
Npi7 xp7 p7 vdd vdd pmos_slvt l=20n nfin=4 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Npe7 m sb7 xp7 vdd pmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nne7 m s7 xn7 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nni7 xn7 p7 vss vss nmos_slvt l=20n nfin=2 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Cw_xp7 xp7 vss {wires*cwire*cscale}
Cw_xn7 xn7 vss {wires*cwire*cscale}
* mux node wire load: it reaches three leaves (phmux, rotator, div23)
Cw_m m vss {3*wires*cwire*cscale}
.ends phmux
