# bbpd: the bang-bang phase detector

Cell: `circuits/bbpd.sp`, ports `ref fb fbb up upb vdd vss` (docs/architecture.md). A StrongARM
sense-amplifier latch clocked by `ref` (precharged while `ref` is low, evaluating on its rising
edge) compares `fb` against `fbb`; two regeneration nmos, switched on by `ref` delayed by two
inverters, finish its decision whatever `fb` and `fbb` do after the edge; one inverter on each
of its outputs feeds an SR latch of two NOR gates that holds the decision through the cycle,
and one inverter on each latch output drives `up` and `upb`. `up` = 1 when `fb` was still low
at `ref`'s rising edge. Unlike the flip-flop detector of the cited dissertation (Section
4.2.1.4), this one has no asynchronous reset loop, so it has no reset dead zone in the sense of
that section: its analogue is the detector's metastable window, measured below, and its
systematic time offset.

Design (41 transistors, all rvt, l = 20 nm; the header of circuits/bbpd.sp gives the reason
for each size):
- input delay chains: two inverters a side, nfin 1 (8 devices), delaying fb and fbb by about
  the StrongARM's aperture delay;
- StrongARM: tail nfin 4, input pair nfin 4, cross-coupled nmos nfin 3 and pmos nfin 2, four
  precharge pmos nfin 1 (11 devices);
- regeneration: two nmos nfin 1 from x1 and x2 to the tail, gates on refd (ref through two
  inverters of nfin 1) (6 devices);
- buffers: one inverter nfin 1 on om and one on op (4 devices);
- SR latch: two NOR gates, nfin 2 (8 devices); output inverters nfin 2 (4 devices).
Loads as in the loop (benches/loop.py): up drives the logic's input pin (0.5 fF) plus a wire,
upb a wire; each through its own output inverter, so the SR latch's two outputs see the same
load.

## Measurement in the loop's drive (schematic)

Bench: the model bench's detector deck (benches/asrota_bench/blocks.py `detector_deck`, used by
`blocks.detector`, which the model bench and the loop bench's block runs call): ref from a PWL
source with 30 ps edges through 1 kOhm * rscale into the real refbuf, with 2x wire and the
logic's 0.5 fF clock pin on ref; fb and fbb from the real div16 (its reset released through
2 kOhm * rscale while q0 is parked high, as in the loop's aligned start), clocked on q0 by a
phase buffer from a 4.000 GHz PWL source with 30 ps edges through 1 kOhm * rscale, q0 with its
4x wire; 2x wire on each of fb and fbb; up into the logic's pin plus a wire, upb a wire. Not in
the bench: the phase multiplexer, outbuf and phdiv on q0 (they load q0, which moves fb's edge
in time, not its shape at the bbpd). dt is the loop bench's detector error
(loop_measure.detector_errors): fb rising through vdd/2 minus ref rising through vdd/2, both at
the bbpd's pins.

Each test is one fb period of div16 (4 ns): the reference's rising edge comes dt before fb's,
stays high 2 ns as in the loop, and the decision is read 1.9 ns after ref's rise at the pins,
where the logic takes it (on ref's falling edge). Before it, a 0.5 ns reference pulse sets the
SR latch: in fb's low half just before the test (latch previously at up = 1), or in fb's high
half one period earlier (up = 0; fb is high only while a test before it still evaluates).
Flip points by bisection on the reference's timing, one test per prior a run, the reference
placed on fb's edges measured in the first run.

Runs: `python3 benches/blocks/bbpd_loopdrive.py --corners C --out build/bbpd_task/NAME` (it
calls blocks.detector at corner C outside signoff, with the header built by
benches/asrota_bench/spice.py from the locked corner table) and `python3 sizing/size_bbpd.py
--only CANDIDATE --corners C --steps N [--meta]`, 2026-12-19, schematic, noiseless.

### First version against the block bench it was measured with

First version: the NAND SR latch on om/op, no regeneration devices, cross-coupled nmos nfin 2
(circuits/bbpd.sp up to commit ed071ec). blocks.detector with 14 bisection steps (4.6 fs) and
probes at 0.3, 0.1, 0.03 and 0.01 ps, runs of 18:59 to 19:15, `--out build/bbpd_task/before`:

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c |
|---|---|---|---|
| flip after up = 0, loop's drive (ps) | +2.41 | +3.77 | +2.06 |
| flip after up = 1, loop's drive (ps) | +0.95 | +1.67 | +0.87 |
| offset / hysteresis (ps) | +1.68 / 1.46 | +2.72 / 2.09 | +1.47 / 1.20 |
| same runs, dt as fb crossing fbb (ps) | +2.01 / +0.55 | +3.23 / +1.13 | +1.77 / +0.57 |
| fbb crossing fb minus fb's mid-swing (ps) | -0.40 | -0.54 | -0.30 |
| old block bench (PWL drive, fb crossing fbb), after up = 0 / 1 (ps) | +2.15 / +0.96 | +3.38 / +1.78 | +1.80 / +0.75 |
| clock-to-up, up rising / falling, at dt -13 to -22 / +53 to +66 ps (ps) | 36.8 / 55.9 | 54.7 / 82.6 | 26.2 / 39.7 |
| largest probe with no valid or a wrong decision at 1.9 ns (ps) | 0.03 | 0.03 | 0.01 |
| om/op not split at 1.9 ns, largest probe (ps) | 0.3 (every probe) | 0.3 (every probe) | 0.3 (every probe) |
| cost (CPU s, 16 runs) | 469 | 464 | 473 |

The old block bench's figures are those of tests/cases/blocks_<corner>.json (model bench block
runs of 2026-12-19 13:56 to 14:04, commit a72c1a1). In the loop's drive the flip points lie
within 0.4 ps of them: the definition (div16's fbb crosses fb before fb's mid-swing) adds 0.3
to 0.5 ps, the drive takes 0.03 to 0.65 ps off (docs/failures/bbpd-block-drive.md). So the
+12 ps error at which the ss loop sat (docs/loop.md) is not this detector's flip point.

### Sizing sweep (loop's drive)

`sizing/size_bbpd.py`, 12 bisection steps (18 fs), runs of 19:08 to 19:34, `--out
build/bbpd_task/size` (candidate names as in the script):

| candidate | corner | after up = 0 / up = 1 (ps) | hysteresis (ps) | slowest om/op split at the last bisection points (ps) | clock-to-up rise / fall (ps) |
|---|---|---|---|---|---|
| buf_reg1 (NOR latch and output inverters nfin 1, regeneration nfin 1), 14 steps | ss | -1.06 / -1.64 | 0.57 | 120 | 93.6 / 125.5 |
| buf_reg1_s2 (latch and output inverters nfin 2) | tt | -0.81 / -1.11 | 0.30 | 90 | 57.2 / 76.7 |
| buf_reg1_s2 | ff | -0.54 / -0.79 | 0.25 | 52 | 40.8 / 55.0 |
| buf_reg1_s2 | ss | -1.07 / -1.64 | 0.57 | 124 | 84.7 / 112.2 |
| s2_latn3 (cross-coupled nmos nfin 3): chosen | ss | -0.61 / -1.14 | 0.52 | 115 | 84.4 / 111.9 |
| s2_tail6 (tail nfin 6) | ss | -2.65 / -3.16 | 0.51 | 123 | 80.0 / 108.0 |
| s2_reg2 (regeneration nfin 2) | ss | -0.81 / -1.34 | 0.53 | 103 | 86.9 / 114.2 |

With --meta (probes 0.1 ps and 0.01 ps either side of each flip): buf_reg1 at ss and
buf_reg1_s2 at tt and ff decided validly at every probe 1.9 ns after the edge, om and op split
within 126 / 66 / 60 ps (ss / tt / ff); one 0.01 ps probe a corner read the other side, which
is the bisection's own resolution (9 to 18 fs), not a missing decision.

### This version (s2_latn3)

blocks.detector with this cell (11 bisection steps, 37 fs; probes at 0.3 and 0.1 ps), runs of
19:34 to 19:47, `python3 benches/blocks/bbpd_loopdrive.py --corners C --out build/bbpd_task/after`:

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c |
|---|---|---|---|
| flip after up = 0 (ps) | -0.49 | -0.60 | -0.32 |
| flip after up = 1 (ps) | -0.81 | -1.14 | -0.48 |
| offset / hysteresis (ps) | -0.65 / 0.32 | -0.87 / 0.53 | -0.40 / 0.17 |
| same runs, dt as fb crossing fbb (ps) | -0.89 / -1.20 | -1.14 / -1.67 | -0.60 / -0.77 |
| fbb crossing fb minus fb's mid-swing (ps) | -0.40 | -0.54 | -0.28 |
| clock-to-up, up rising / falling, at the bracket's ends (ps) | 57.0 / 76.6 | 84.4 / 111.9 | 40.7 / 54.9 |
| resolution of the bisection (fs) | 37 | 37 | 37 |
| largest probe with no valid or a wrong decision at 1.9 ns (ps) | 0.00 | 0.00 | 0.00 |
| om/op not split at 1.9 ns, largest probe (ps) | 0.00 | 0.00 | 0.00 |
| slowest om/op split at the probes (ps) | 76 | 97 | 44 |
| slowest clock-to-up at the probes (ps) | 97 | 148 | 75 |
| bisection stopped (no valid decision) | [] | [] | [] |
| cost (CPU s, runs, points) | 336, 13, 113360 | 326, 13, 113888 | 374, 13, 112986 |

The flip points moved from +0.9 to +3.8 ps to -0.3 to -1.1 ps: the offset is -0.65 / -0.87 /
-0.40 ps (a spread of 0.47 ps over the corners against 1.25 ps before) and the hysteresis
0.17 to 0.53 ps (1.2 to 2.1 before). Clock-to-up is 20 to 30 ps slower than the first
version's (two more gates in the path), 112 ps at most at ss 40 ps or more from the flip and
148 ps at the 0.1 ps probes, against the 1.9 ns before the logic takes the decision.
Clock-to-up here is ref at vdd/2 to up through vdd/2 at the ends of the first bracket (dt of
about -13 to -22 ps for up falling after up = 1, +53 to +66 ps for up rising after up = 0).

## Metastability window

The window is the span of dt around a flip inside which the decision is not valid (both
outputs not at valid levels, or not on the side of the flip) where the logic takes it, 1.9 ns
after ref's edge.

| | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c |
|---|---|---|---|
| tests with no valid decision at 1.9 ns | none | none | none |
| closest tests to the flip (bisection bracket) | 37 fs | 4.6 fs (sizing run) | 37 fs |
| window (no valid decision at 1.9 ns) | below 37 fs | below 5 fs | below 37 fs |
| slowest om/op split seen | 76 ps (0.1 ps probes) | 129 ps (a bisection point within 9 fs) | 44 ps (0.1 ps probes) |

At ss the finer run (`python3 sizing/size_bbpd.py --only s2_latn3 --corners ss_0p665_100c
--steps 14 --meta --out build/bbpd_task/size_final`, 19:40 to 19:47, 375 s CPU) bisected to
4.6 fs and probed 0.1 and 0.01 ps either side of each flip: every decision was valid at
1.9 ns; one probe 0.01 ps before the flip after up = 0 read up, a valid decision on the
other side, which is where the flip itself lies to within about 10 fs between runs (the
bisection's points in separate runs), not a missing decision. At tt and ff this version was
not probed closer than 0.1 ps; no bisection point (within 37 fs) lacked a valid decision.
So the window is below the resolution of these runs at every corner; no run found an
invalid decision at the logic's sampling instant.

The first version had no regeneration once fb had risen: within 0.3 ps of the flip om and op
stayed unsplit for the whole 1.9 ns at every corner (the SR latch read a node at about half
its supply; docs/failures/model-bench-bbpd-half-resolved.md).

A resolving flop in the logic: not needed for this detector. With the regeneration devices the
StrongARM's outputs split within about 0.13 ns at ss even femtoseconds from the flip (the
slowest split seen, 126 ps, a fifteenth of the 1.9 ns the logic already waits by taking up on
ref's falling edge), and the decision is valid at 1.9 ns at every probe. A flop would add a
cycle of loop latency for a window below what these runs resolve. Not simulated: noise,
mismatch, supply noise.

## In the closed loop

This version (commit 63070ec) is the detector of every transistor loop run since: the loop bench
runs on 2d37dfd and 14d2d6e (2026-12-19 and 20) and the sign-off runs of .ci/run on 0168605 and
0b209e2 (2026-12-20), where the loop locked and held lock at all three corners (README, results
table; schematic, noiseless).

## Mismatch

Not rerun on this version. The first version's run (seeds 1..30 at tt_0p70_25c, every bbpd
transistor with delvtrand of sigma sigvt, on the old PWL-driven bench benches/blocks/bbpd_char.py
`--no-corners --mismatch`, 970 s): offset mean +2.55 ps, sigma 0.84 ps, +0.37 to +4.24 ps. The
input pair and the input chains are unchanged; the sigma of this version is not measured.

## Not done
- Mismatch of this version, and of div16's output pair (a skew between fb and fbb) and refbuf.
- Power of this version in a block bench (benches/blocks/bbpd_char.py still measures with its
  PWL-driven bench; its figures in earlier versions of this page were 0.56 to 0.85 uW).  The
  power bench, which runs this version in the loop's drive with a mostly steady decision,
  gives it 0.76 uW at tt (the CI run on 01bb967, schematic; docs/power.md).
- A fb-only comparison (both chains from fb, insensitive to a fb/fbb skew) is in
  sizing/size_bbpd.py (candidate fbo_buf_reg1) but was not run: the skew measured here is
  0.3 to 0.5 ps.
