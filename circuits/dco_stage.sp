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
* Device groups and sizes (l = 20 nm everywhere; twice the minimum length was not tried).
* The band units are built of cells (docs/dco-band-cells.md: the design study, cut D), sized
* by `python3 sizing/size_dco.py cellbank 0.22 15.6 3,3,3,3,3`; the figures measured with
* these sizes are at the end of this header, the previous sizes in the history paragraph
* after them.
*   Why cells: with one switch node and one wire a band unit (the previous cell), doubling
*   the wire loads took the same capacitance from every unit's step whatever its weight, and
*   the carries into the upper bits opened gaps (docs/failures/dco-band-gaps-at-2x.md).  Here
*   every band unit is built of cells, each with its own capacitor Cb, its own rvt switch and
*   its own switch node with its own wire load and divider: band0..band3 one cell each (1, 2,
*   4, 8 LSB), band4, band5, band6 one, two and four equal cells of 15.6 LSB.  Every cell has
*   the same capacitance in all on its switch-node side at tt and 1x,
*   S' = Cb + Cx + 3 fins x 0.06 fF + 0.15 fF (wire) = 4.065 fF: the 15.6-LSB cells have no
*   node capacitor and set S', the smaller cells a drawn node capacitor Cx to vss.  An off
*   cell adds Cb (S' - Cb) / S' to its ring node and an on cell Cb, so a cell steps Cb^2 / S',
*   Cb^2 / (S' + dw) at a wire load dw more: every cell's share of the whole stays the same
*   at any wire load and any cscale (the fins' 0.18 fF apart), and the carries hold at both
*   wire scales.
*   Band cells (fF, times cscale): Cb0..Cb3 0.9457, 1.3374, 1.8914, 2.6748 with Cx0..Cx3
*   2.7895, 2.3978, 1.8438, 1.0604; the 15.6-LSB cell 3.7352 (no Cx).  LSB 0.22 fF at 1x by
*   the first-order model (2.4 times the previous 0.091 fF): the cells' off capacitance
*   (every ring node carries 13 cells' series capacitance) needs the larger drive below,
*   which raises band 127 at ff, and the larger range brings it back under 3.6 GHz (with
*   0.20 fF, cut C, band 127 at fine 16 ran at 3.745 GHz at ff and 1x).  15.6 rather than
*   16 LSB: a carry into bits 4 to 6 falls 0.4 LSB short of one step (about 0.6 band step by
*   the model; measured 0.22 to 0.57, below), the redundancy the band search uses.
*   Band switches: rvt nfin 3 on every cell, so that every cell's on-state time constant
*   R_on S' is the same and every step loses the same share of its capacitor: with nfin 1
*   on the small cells and 2 on the large ones (cut A) the small cells, whose node capacitor
*   R_on must discharge within an edge, gave 0.4 of their step at ss and the carries into
*   bit 3 rose to 3 to 7 band steps (docs/failures/dco-band-cells-unequal-fins.md); with
*   4 fins (cut B) the steps were exact but the fins' drain, which the off capacitance
*   follows, slowed band 0 by 7 % at ss; 3 fins keep the steps equal and cost less.
*   Switch-node clamps (no resistor): every switch node (band cells, fine units, the dsm unit
*   and its dummy) has one clamp Nc_<node>, an slvt nmos of nfin 1 with its gate at vss, its
*   drain at vdd and its source on the node, drawn in the switch's own active strip so that
*   the two share the node's diffusion (asej = psej = 0 on the clamp: the node's junction is
*   the switch's).  An off node is coupled to its ring node by k = Cb / S' and swings k vdd
*   peak to peak; the clamp conducts only where the node falls towards vss (its gate-source
*   voltage is minus the node's), by its subthreshold slope about ten times for every 60 mV
*   below vss, against the switch's off current (rvt, 16.6 pA a fin at tt, a 27th of the
*   slvt clamp's 1373 pA: sizing/tables/devices.csv), so it holds the node's lowest point at
*   vss and its mean at k vdd / 2: the highest point is k vdd, within the rails for every
*   k < 1 (0.55 to 0.66 V at tt, ss and ff, 1x and 2x, in the design runs below) where the
*   dividers' 2/3 vdd put it at vdd (2/3 + k / 2), 0.9 V at tt.  A switch that opens leaves
*   its node at vss, and the node then follows its ring node from wherever that stood: the
*   first cycles reach k v_ring below vss until the switch and the clamp conduct (-0.33 to
*   -0.38 V), then the clamp pulls the lowest point back up; the period is within 0.03 ps of
*   its settled value 4 ns after band6 turns off at every corner at 1x and 2x (the dividers'
*   time constant was 2.2 ns at ss 2x), and the lowest point creeps on towards vss (-0.08 to
*   -0.01 V 26 ns after the change).  An on node swings about vss by the switch's on
*   resistance times the capacitor's current: +-0.10 V on the 15.6-LSB cells, +-0.02 V on
*   the fine units; twice the switch's fins would halve it and add their drain to every off
*   cell, which band 0 at ss 2x can't afford.  Why a clamp and not a divider: the dividers
*   were 216 resistors of 595 k to 1.19 MOhm, 197 MOhm in all, about 1970 um^2 at 1 kOhm a
*   square, and drew 46 uW at tt (vdd / (3 Rb) off, vdd / Rb on); a clamp draws its leakage
*   alone (pA to nA) and adds one fin, no diffusion.  Tried and not taken (design runs of
*   2026-12-23 at tt, docs/failures/dco-switch-node-bias.md): the dividers re-centred at vdd / 2
*   (794 k either side: within the rails, but the resistors' area stays); a pair of off
*   devices to both rails on each node (slvt or lvt: the pmos's own drain put the period 1.5 %
*   above the clamp's, and the period drifted 0.35 ps over 8 ns after band6 turned off); an
*   rvt clamp with its gate at a bias vgn of 0.1 to 0.2 V from an ideal source (at 0.13 V it
*   behaves as the grounded slvt clamp, and it needs a bias generator, not built); a pmos
*   current source to vdd with its gate at vdd - 0.20 or - 0.26 V (the node's top at vdd, but
*   the period drifted 0.11 and 0.64 ps over 8 ns after the change).  The clamps lengthen
*   the period by 1.2 % at band 48 at tt (239.02 against 236.12 ps): the clamp's own
*   capacitance on its node, not the node's level (the rvt clamp at 0.20 V, whose node sits
*   0.07 V higher, gives 239.10 ps); band 0 at ss with doubled wire loads, the range's binding
*   end, came down from 4.549 to 4.449 GHz (DCO bench, 2026-12-23), 1.1 % over 4.4 GHz.
*   Fine units Cf 0.2281 fF and the dsm half unit Cd 0.1453 fF (and its dummy on outn, gate
*   at vss, so both nodes match), rvt nfin 1, each node with its clamp, no node capacitor:
*   the fine step 0.54 LSB by the model, a fine span of about 2.16 band steps at 1x, so that
*   adjacent bands overlap by about half a band; Cd sized for half the fine unit's change of
*   effective capacitance (sizing/size_dco.py _solve_unit, 0.21 fF node).  A fine unit keeps
*   one wire on a small node, so it loses more at 2x than the band cells do: the fine span
*   falls to 1.7 to 2.0 band steps (measured below).  Half a unit for the dither, not a whole
*   one: the locked loop accumulates the dither's period step over the 16 DCO cycles of a
*   reference cycle (docs/failures/dco-dsm-whole-unit-jitter.md); not a quarter: with one
*   bit its levels and the thermometer's would not be evenly spaced.
*   Main inverters: 13 parallel one-fin slvt devices a side (nfin 13), their series enable
*   devices slvt, 3 parallel devices of nfin 6 a side (18, wider than the main ones: light
*   starving): the drive for band 0 at fine 0 over 4.4 GHz at ss and 2x against the cells'
*   off capacitance (11 fins, cut B, gave 4.19 GHz there).  slvt for the larger overdrive:
*   less delay sensitivity to threshold offsets and to the corner.  Drawn as parallel
*   instances (the fingers of their layout), each drawing its own threshold offset in the
*   mismatch runs: with one instance a side the eight-phase spacing spread was 1.7 ps, with
*   the split 1.1 ps (docs/failures/dco-phase-spacing-first.md).
*   Keepers NPk/NNk: cross-coupled slvt nfin 2, about a sixth of the main inverters as in
*   the previous cell, weaker than the third the dissertation's Section 3.2.1 chooses, so
*   they hold the 180 degree relation without regenerative switching.  Enable inverter Nenb
*   rvt nfin 2 (enb drives 18 fins of enable devices).  Park devices Npark rvt nfin 1 pull
*   outp low and outn high while en is low; the mirrored off devices Ndum put the same drain
*   load on the other node, so outp and outn carry equal capacitance.
*   Band search: every step of one band code measured lies between 0.22 and 1.13 band steps
*   (below), so the code is monotonic and a plain binary search of band[6:0] (successive
*   approximation, MSB first, comparing at fine 16) converges: a bit wrongly kept or dropped
*   leaves a residual that the bits below cover up to a carry's excess over one step (at most
*   0.13 step), which the fine range, about one band step either side of fine 16 at 2x,
*   absorbs.
*   Device count: 138 instances a stage (74 in the inverters, keepers, park and enable
*   devices; 32 switches: 11 band cells, 4 fine and 1 dsm a side; 32 clamps, one on each
*   switch node), 82 once parallel devices are merged; no resistor.
* Measured with these sizes and the clamps (DCO bench, schematic: `signoff sim
* signoff/asrota.toml [-D wires=2] dco --corner C --out build/runs/dco_w<W>_<c>`, ASROTA_JOBS=2,
* 2026-12-23 06:56 to 07:51 UTC, the cell as committed in 826d6cc; tt 1x and ss 2x on 826d6cc,
* the others on 5efb053 (with the supply pushing runs); four to six side by side on a machine
* shared with other runs).  Every row of the DCO bench is met in every run; "end": the gap-free range reaches
* the end of the bands measured; b0: band 0 at fine 0.  Highest and lowest: any node of the
* DCO (node_peak_v, node_min_v); the lowest is in every run a band cell's node in the first
* 25 to 45 ps after a code change turned its switch off (the DCO bench's notes).
*   run    bands   f_min GHz   f_max GHz   overlap  phase error  highest   lowest    lock band, fine
*   tt 1x  34-75   3.239 end   4.918 end   53.4 %   3.02 ps      0.724 V   -0.375 V  53, 8
*   tt 2x  28-71   3.247 end   4.854 end   40.1 %   3.00 ps      0.710 V   -0.403 V  47, 12
*   ss 1x  1-32    3.219 end   4.998 end   58.4 %   3.15 ps      0.684 V   -0.389 V  16, 19
*   ss 2x  0-24    3.268 end   4.449 b0    47.2 %   3.14 ps      0.674 V   -0.353 V  8, 9
*   ff 1x  77-127  3.464 b127  4.839 end   49.8 %   2.87 ps      0.774 V   -0.413 V  104, 12
*   ff 2x  73-127  3.435 b127  4.835 end   38.0 %   2.87 ps      0.761 V   -0.379 V  101, 15
*   The highest node is in every run a net of dco_core's bus dummies or the enable inverter's
*   output (0.7744 V at ff 1x on dd4, as before the clamps); the switch nodes' highest at ff
*   1x: band cells 0.670 V, fine units 0.371 V, dsm units 0.301 V (0.86 to 0.95 V with the
*   dividers).  Fine span 2.32 to 2.41 / 1.79 to 1.90 / 2.48 to 2.91 / 1.90 to 2.20 / 2.16 to
*   2.37 / 1.67 to 1.82 band steps in the same order; supply pushing at the lock code 1.453
*   (tt 2x), 1.526 (ss 1x), 1.275 (ff 1x) and 1.276 (ff 2x) per volt (not in the runs on
*   826d6cc).
* Measured with these sizes and the switch-node dividers that the clamps replaced (DCO bench,
* schematic: `signoff sim signoff/asrota.toml
* [-D wires=2] dco --corner C`, ASROTA_JOBS=1, 2026-12-20; tt 1x, tt 2x, ss 1x, ff 2x: runs of
* 21:03 to 21:48 UTC, folders build/signoff/dcoD_w<W>_<corner>, three or four side by side on
* a machine shared with other benches; ss 2x and ff 1x: the study's runs of 18:12 to 19:06 UTC,
* build/signoff/cellsD_w<W>_<corner>, on these sizes).  Every row of the DCO bench is met in
* every run; "end": the gap-free range reaches the end of the bands measured, which the
* figure then is; b0, b127: band 0 at fine 0, band 127 at fine 32.
*   run    bands   f_min GHz   f_max GHz   overlap  phase error  kband   kfine_unit  lock band, fine
*   tt 1x  36-76   3.235 end   4.881 end   57.6 %   3.22 ps      -40.03  -3.060      54, 10
*   tt 2x  29-71   3.270 end   4.873 end   44.7 %   3.27 ps      -39.05  -2.267      48, 23
*   ss 1x  3-33    3.232 end   4.981 end   60.9 %   3.34 ps      -56.16  -4.892      18, 13
*   ss 2x  0-26    3.244       4.549 b0    49.2 %   3.33 ps      -50.72  -3.331      9, 18
*   ff 1x  78-127  3.464 b127  4.839       54.5 %   2.99 ps      -26.74  -2.018      104, 19
*   ff 2x  74-127  3.436 b127  4.832 end   40.8 %   3.04 ps      -25.14  -1.320      102, 6
*   kband and kfine_unit in MHz a code (plain band steps near the lock band; one fine unit,
*   16 to 17); dsm_unit_share 0.512 / 0.482 / 0.513 / 0.485 / 0.475 / 0.418 in the same
*   order.  Carries into bits 4 to 6 (the period step of 2^k - 1 to 2^k at fine 0 over the
*   run's median plain step, from its band table): 0.48 to 0.53 / 0.44 to 0.54 / 0.22 to
*   0.44 / 0.34 / 0.55 to 0.57 / 0.48 to 0.56 in the same order; the carries into bits 1 to 3
*   0.75 to 1.13, every step measured 0.22 to 1.13.  Fine span (the bench's note, over the
*   median step) 2.44 to 2.53 / 1.84 to 1.97 / 2.55 to 2.98 at tt 1x / tt 2x / ss 1x and
*   1.72 to 1.85 band steps at ff 2x.
*   Run with these sizes since: the whole sign-off, in the CI runs of .ci/run on 2535326
*   (2026-12-20, from 23:52 UTC) and on 01bb967 (2026-12-21 08:22 to 09:50 UTC), schematic:
*   the DCO bench at 1x and 2x at every corner (every DCO row met in both; the README's
*   results table), and the model, loop, divider and power benches at 1x (in the run on
*   01bb967 the DCO core with its phase buffers drew 0.5368 mW at tt, power bench).  Not run
*   with these sizes: mismatch at the band carries (the bench's 30 seeds are at one code).
*   Power of the DCO bench's deck at tt and 2x near 4 GHz (sizing/size_dco.py supply,
*   nominal devices, the study): 584.7 uW, 1.85 times the previous cell's.
* History (previous sizes): one band unit a bit, Cb0..Cb6 0.191, 0.3155, 0.5575, 0.9911, 1.8333,
* 3.5429, 6.9206 fF on rvt switches of nfin 1, 1, 1, 2, 3, 5, 10 (about one fin per 0.8 fF),
* dividers of R_th 220 k to 1 MOhm (at most 2.3 ns at ss), bits 4 to 6 sub-binary for carries of
* 0.6 step at tt (sizing/size_dco.py subbinary; binary weights left carries of up to 1.7 steps
* at ff: docs/failures/dco-band-carries.md); fine unit 0.129 fF, dsm unit 0.0851 fF; main
* inverters nfin 6, enable devices 2 x nfin 4, keepers and enable inverter nfin 1; 66 devices a
* stage (42 merged).  It met every DCO row at 1x (DCO bench, 2026-12-20 09:47 to 10:17 UTC: f_min
* 3.21 to 3.32 GHz, f_max 4.85 to 4.94 GHz, overlap 38.0 % or more, phase error at most 3.21 ps)
* but at 2x its carries grew by up to 5 band steps and opened gaps (overlap -28 to -177 %, band
* 0 at ss 4.387 GHz; docs/dco.md), which no choice of its seven capacitors or their fins avoided
* (docs/failures/dco-band-gaps-at-2x.md).  The study's cuts A to C (docs/dco-band-cells.md) led
* to the sizes above.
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
Nc_mbp6a vdd vss mbp6a vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbp6b outp mbp6b {3.7352f*cscale}
Nbp6b mbp6b band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp6b mbp6b vss {wires*cwire*cscale}
Nc_mbp6b vdd vss mbp6b vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbp6c outp mbp6c {3.7352f*cscale}
Nbp6c mbp6c band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp6c mbp6c vss {wires*cwire*cscale}
Nc_mbp6c vdd vss mbp6c vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbp6d outp mbp6d {3.7352f*cscale}
Nbp6d mbp6d band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp6d mbp6d vss {wires*cwire*cscale}
Nc_mbp6d vdd vss mbp6d vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbp5a outp mbp5a {3.7352f*cscale}
Nbp5a mbp5a band5 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp5a mbp5a vss {wires*cwire*cscale}
Nc_mbp5a vdd vss mbp5a vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbp5b outp mbp5b {3.7352f*cscale}
Nbp5b mbp5b band5 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp5b mbp5b vss {wires*cwire*cscale}
Nc_mbp5b vdd vss mbp5b vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbp4 outp mbp4 {3.7352f*cscale}
Nbp4 mbp4 band4 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp4 mbp4 vss {wires*cwire*cscale}
Nc_mbp4 vdd vss mbp4 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbp3 outp mbp3 {2.6748f*cscale}
Nbp3 mbp3 band3 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp3 mbp3 vss {wires*cwire*cscale}
Cx_mbp3 mbp3 vss {1.0604f*cscale}
Nc_mbp3 vdd vss mbp3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbp2 outp mbp2 {1.8914f*cscale}
Nbp2 mbp2 band2 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp2 mbp2 vss {wires*cwire*cscale}
Cx_mbp2 mbp2 vss {1.8438f*cscale}
Nc_mbp2 vdd vss mbp2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbp1 outp mbp1 {1.3374f*cscale}
Nbp1 mbp1 band1 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp1 mbp1 vss {wires*cwire*cscale}
Cx_mbp1 mbp1 vss {2.3978f*cscale}
Nc_mbp1 vdd vss mbp1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbp0 outp mbp0 {0.9457f*cscale}
Nbp0 mbp0 band0 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbp0 mbp0 vss {wires*cwire*cscale}
Cx_mbp0 mbp0 vss {2.7895f*cscale}
Nc_mbp0 vdd vss mbp0 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cfp3 outp mfp3 {0.2281f*cscale}
Nfp3 mfp3 fp3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp3 mfp3 vss {wires*cwire*cscale}
Nc_mfp3 vdd vss mfp3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cfp2 outp mfp2 {0.2281f*cscale}
Nfp2 mfp2 fp2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp2 mfp2 vss {wires*cwire*cscale}
Nc_mfp2 vdd vss mfp2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cfp1 outp mfp1 {0.2281f*cscale}
Nfp1 mfp1 fp1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp1 mfp1 vss {wires*cwire*cscale}
Nc_mfp1 vdd vss mfp1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cfp0 outp mfp0 {0.2281f*cscale}
Nfp0 mfp0 fp0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfp0 mfp0 vss {wires*cwire*cscale}
Nc_mfp0 vdd vss mfp0 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cdp outp mdp {0.1453f*cscale}
Ndp mdp dsm vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mdp mdp vss {wires*cwire*cscale}
Nc_mdp vdd vss mdp vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
* switched loads on outn: coarse band6..band0 (redundant weights), fine fn3..fn0, dummy dsm half unit
Cbn6a outn mbn6a {3.7352f*cscale}
Nbn6a mbn6a band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6a mbn6a vss {wires*cwire*cscale}
Nc_mbn6a vdd vss mbn6a vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbn6b outn mbn6b {3.7352f*cscale}
Nbn6b mbn6b band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6b mbn6b vss {wires*cwire*cscale}
Nc_mbn6b vdd vss mbn6b vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbn6c outn mbn6c {3.7352f*cscale}
Nbn6c mbn6c band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6c mbn6c vss {wires*cwire*cscale}
Nc_mbn6c vdd vss mbn6c vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbn6d outn mbn6d {3.7352f*cscale}
Nbn6d mbn6d band6 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn6d mbn6d vss {wires*cwire*cscale}
Nc_mbn6d vdd vss mbn6d vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbn5a outn mbn5a {3.7352f*cscale}
Nbn5a mbn5a band5 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn5a mbn5a vss {wires*cwire*cscale}
Nc_mbn5a vdd vss mbn5a vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbn5b outn mbn5b {3.7352f*cscale}
Nbn5b mbn5b band5 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn5b mbn5b vss {wires*cwire*cscale}
Nc_mbn5b vdd vss mbn5b vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbn4 outn mbn4 {3.7352f*cscale}
Nbn4 mbn4 band4 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn4 mbn4 vss {wires*cwire*cscale}
Nc_mbn4 vdd vss mbn4 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbn3 outn mbn3 {2.6748f*cscale}
Nbn3 mbn3 band3 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn3 mbn3 vss {wires*cwire*cscale}
Cx_mbn3 mbn3 vss {1.0604f*cscale}
Nc_mbn3 vdd vss mbn3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbn2 outn mbn2 {1.8914f*cscale}
Nbn2 mbn2 band2 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn2 mbn2 vss {wires*cwire*cscale}
Cx_mbn2 mbn2 vss {1.8438f*cscale}
Nc_mbn2 vdd vss mbn2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbn1 outn mbn1 {1.3374f*cscale}
Nbn1 mbn1 band1 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn1 mbn1 vss {wires*cwire*cscale}
Cx_mbn1 mbn1 vss {2.3978f*cscale}
Nc_mbn1 vdd vss mbn1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cbn0 outn mbn0 {0.9457f*cscale}
Nbn0 mbn0 band0 vss vss nmos_rvt l=20n nfin=3 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw_mbn0 mbn0 vss {wires*cwire*cscale}
Cx_mbn0 mbn0 vss {2.7895f*cscale}
Nc_mbn0 vdd vss mbn0 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cfn3 outn mfn3 {0.2281f*cscale}
Nfn3 mfn3 fn3 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn3 mfn3 vss {wires*cwire*cscale}
Nc_mfn3 vdd vss mfn3 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cfn2 outn mfn2 {0.2281f*cscale}
Nfn2 mfn2 fn2 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn2 mfn2 vss {wires*cwire*cscale}
Nc_mfn2 vdd vss mfn2 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cfn1 outn mfn1 {0.2281f*cscale}
Nfn1 mfn1 fn1 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn1 mfn1 vss {wires*cwire*cscale}
Nc_mfn1 vdd vss mfn1 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cfn0 outn mfn0 {0.2281f*cscale}
Nfn0 mfn0 fn0 vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mfn0 mfn0 vss {wires*cwire*cscale}
Nc_mfn0 vdd vss mfn0 vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
Cdn outn mdn {0.1453f*cscale}
Ndn mdn vss vss vss nmos_rvt l=20n nfin=1 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw_mdn mdn vss {wires*cwire*cscale}
Nc_mdn vdd vss mdn vss nmos_slvt l=20n nfin=1 adej=1.458e-15 asej=0 pdej=1.08e-07 psej=0
.ends dco_stage
