# bbpd: the bang-bang phase detector

Cell: `circuits/bbpd.sp`, ports `ref fb fbb up upb vdd vss` (docs/architecture.md). A StrongARM
sense-amplifier latch clocked by `ref` (precharged while `ref` is low, evaluating on its rising
edge) compares `fb` against `fbb`; an SR latch of two NAND gates holds the decision through the
cycle; `up` = 1 when `fb` was still low at `ref`'s rising edge. Unlike the flip-flop detector of
the cited dissertation (Section 4.2.1.4), this one has no asynchronous reset loop, so it has no
reset dead zone in the sense of that section: its analogue is the detector's metastable window,
measured below, and its systematic time offset.

Design (27 transistors, all rvt, l = 20 nm):
- input delay chains: two inverters a side, nfin 1 (8 devices), feeding the input pair with fb
  and fbb delayed by about the StrongARM's aperture delay;
- StrongARM: tail nfin 4, input pair nfin 4, cross-coupled nmos nfin 2 and pmos nfin 2, four
  precharge pmos nfin 1 (11 devices);
- SR latch: two NAND gates, nfin 2 (8 devices).
Load stated in the header: up and upb each drive the logic's input pin, 0.5 fF plus a wire load,
through the co-simulation bridge.

## Figures (schematic, design-time bench; not a signed-off bench)

Bench (benches/blocks/bbpd_char.py): ref from a pulse source with 30 ps edges through
1 kohm * rscale into the real refbuf, which also carries the logic's clock-pin load; fb and fbb
from pulse sources through 1 kohm * rscale into inverter pairs of div16's output sizes with
div16's weak cross-coupled pair between them (fb rises in 11.6 ps 10-90 % at tt); up and upb
loaded by 0.5 fF * cscale plus a wire each. Each point runs two reference cycles at 250 MHz: the
first sets the SR latch (fb 150 ps early or late), the second has fb's edge at the offset under
test; the decision is read 0.1 ns before ref's falling edge, where the logic takes it. dt is
measured at the detector's pins: fb crossing fbb minus ref crossing vdd/2. Flip points by
bisection to 24 ps / 2^12 = 6 fs.

Command: `python3 benches/blocks/bbpd_char.py` (the `bbpd-char` make target adds the mismatch
run), run once on this schematic.

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c |
|---|---|---|---|
| offset, latch previously at up = 0 (ps) | +2.66 | +4.22 | +2.12 |
| offset, latch previously at up = 1 (ps) | +1.47 | +2.67 | +1.09 |
| hysteresis between the two (ps) | 1.19 | 1.55 | 1.04 |
| clock-to-up, up rising, dt 20 ps past the flip (ps) | 36.4 | 54.1 | 26.1 |
| clock-to-up, up falling, dt 20 ps before the flip (ps) | 59.7 | 93.6 | 41.5 |
| power at 250 MHz, decision toggling every cycle (uW) | 0.78 | 0.72 | 0.85 |
| power at 250 MHz, steady decision (uW) | 0.56 | 0.51 | 0.62 |

The offset is positive: fb must cross fbb that long after ref's mid-swing to read as late. With
fb fed straight to the input pair the offset was +17.4 ps at tt (docs/failures/bbpd-aperture-offset.md);
the input chains cancel most of it. The offset depends on the SR latch's previous state by
1.0 to 1.6 ps: the latch's NAND inputs load om and op unequally when up and upb differ. In the
loop this is a small hysteresis, below the 1.6 ps phase step of one proportional kick (docs/architecture.md).

Clock-to-up near the flip (dt - offset, decades from 1 fs to 3 ps, both sides), from the same run:
- tt: 55 / 74 ps at +-3 ps, 93 / 101 ps at +-1 ps, 165 / 484 ps at +-0.1 ps, 181 / 1670 ps at
  +-0.01 ps; every decision valid at the logic's sampling instant.
- ss: 91 / 124 ps at +-3 ps, 133 / 200 ps at +-1 ps, 181 / 1429 ps at +-0.1 ps; at +-0.01 ps and
  +-0.001 ps no valid decision 1.9 ns after the edge (both outputs not at valid levels).
- ff: 33 / 49 ps at +-3 ps, 53 / 64 ps at +-1 ps, 102 / 483 ps at +-0.1 ps, 114 / 1794 ps at
  +-0.01 ps; every decision valid at the sampling instant.

Metastable window, defined as the span of dt around the flip inside which clock-to-up exceeds
twice its 20 ps value: between 0.2 and 2 ps wide at tt and ff, between 2 and 6 ps wide at ss (the
grid is in decades, so these are bounds; the script prints 0.2, 2 and 0.2 ps, the width of the
largest tested distance that was slow). The span with no valid decision at the logic's sampling
instant is narrower than 0.2 ps at ss and was not hit at tt and ff. The script's `tau_ps` line
(a fit of delay against ln|dt - offset| over both sides) is not a clean regeneration time
constant, because the two sides differ; it is not quoted as one.

## Mismatch

Seeds 1..30 at tt_0p70_25c, every bbpd transistor with delvtrand of sigma sigvt (15 mV)
(spice.with_mismatch on the bbpd cell only; drivers and refbuf nominal), header_text(seed=k);
offset with the latch previously at up = 0, bisected within +-6 ps of the nominal flip to 0.05 ps.
Command: `python3 benches/blocks/bbpd_char.py --no-corners --mismatch`.
Run once (970 s, one ngspice at a time):

| figure | value |
|---|---|
| seeds | 30 (1..30) |
| nominal offset (same bench, no mismatch) | +2.66 ps |
| mean offset over the seeds | +2.55 ps |
| sigma of the offset | 0.84 ps |
| largest offset | +4.24 ps (seed 15); smallest +0.37 ps (seed 16) |

All 30 offsets are positive, between +0.37 and +4.24 ps; with the systematic part they stay
inside the +-20 ps lock window by a wide margin. Not included: the mismatch of div16's output
pair (a skew between fb and fbb) and of refbuf, and mismatch at ss and ff.

## Not done
- The tail, input pair, latch and SR-latch sizes were not swept; they are the first version's.
- The detector was not run with the real div16 driving it (the bench uses div16-like inverter
  pairs), nor inside the loop.
- The metastable window is bounded on a decade grid, not resolved finer.
- No improvement of regeneration was tried (for example inverters between the StrongARM and
  the SR latch), though at ss a dt within 0.01 ps of the flip gave no valid decision at the
  logic's sampling instant.
