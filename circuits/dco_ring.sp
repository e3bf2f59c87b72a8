* dco_ring: Asrota's four-stage pseudo-differential ring DCO, eight phases (level above the
* leaves; included by decks, not a cell).
*
* Stage k (circuits/dco_stage.sp): outp = p(k), outn = p(k+4).  Stage k > 0 takes
* inp = p(k-1), inn = p(k+3); stage 0 takes inp = p7, inn = p3 (the twist).  Phases p0..p7 are
* then spaced T/8 in order.  Stage 0 gets en and dsm; stages 1..3 get en = vdd, dsm = vss.
* fine[i] loads node p(i mod 8) as its unit i div 8 (stage k's fp_j = fine[8j + k] on p(k),
* fn_j = fine[8j + k + 4] on p(k+4)).
*
* Ports: en (in, high runs), band6..band0 (in, coarse, redundant (slightly sub-binary)
* weights: every step of one code, carries included, lies between 0.22 and 1.13 plain band
* steps at the three corners and both wire loads in the DCO bench runs of 2026-12-20 on the
* band cells (schematic; circuits/dco_stage.sp, "Measured with these sizes"; not 0 to 1: some
* carries into bits 1 to 3 exceed one plain step; the previous cell, one band unit a bit:
* 0.46 to 1.34), so the code is monotonic and a plain binary search of it converges with the
* fine range absorbing a carry's excess), fine31..fine0 (in, fine thermometer, 32 units
* spanning 2.4 to 3.0 band steps at tt and ss 1x and 1.7 to 2.0 at tt and ff 2x in the same
* runs), dsm (in, dithered half unit on p0: half a fine unit's step, circuits/dco_stage.sp),
* p0..p7 (out, ring nodes), vdd, vss.
* Sizes: none of its own; every device and unit is in the stage (circuits/dco_stage.sp), and
* the stage's sizes are chosen on this ring in the DCO bench's deck (sizing/size_dco.py).
* The fine units are spread over all eight nodes (unit i on p(i mod 8)), so a fine step loads
* the eight phases in turn and the phase spacing moves by at most one unit's delay on one node.
* Wire loads of the ring nodes (2x cwire) are in the stage, on its outputs.
* Wire-loaded ports: p0 p1 p2 p3 p4 p5 p6 p7
.subckt dco_ring en band6 band5 band4 band3 band2 band1 band0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dsm p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
Xs0 p7 p3 p0 p4 en band6 band5 band4 band3 band2 band1 band0
+ fine24 fine16 fine8 fine0 fine28 fine20 fine12 fine4 dsm vdd vss dco_stage
Xs1 p0 p4 p1 p5 vdd band6 band5 band4 band3 band2 band1 band0
+ fine25 fine17 fine9 fine1 fine29 fine21 fine13 fine5 vss vdd vss dco_stage
Xs2 p1 p5 p2 p6 vdd band6 band5 band4 band3 band2 band1 band0
+ fine26 fine18 fine10 fine2 fine30 fine22 fine14 fine6 vss vdd vss dco_stage
Xs3 p2 p6 p3 p7 vdd band6 band5 band4 band3 band2 band1 band0
+ fine27 fine19 fine11 fine3 fine31 fine23 fine15 fine7 vss vdd vss dco_stage
.ends dco_ring
