# Asrota DCO: ring, phase bus and output buffer

Schematic-level design on the ASAP7 models (BSIM-CMG, ngspice 45).  Every figure below names
the run that made it; figures are from the schematic, not from a layout.

## Topology

```
        en ──┐ (stage 0 only; stages 1..3 tie en to vdd and dsm to vss)
             ▼
   p7 ─►inp ┌──────────┐ outn ─► p4        four equal dco_stage cells; stage k:
   p3 ─►inn │ stage 0  │ outp ─► p0          outn = inv(inp), outp = inv(inn)
            └──────────┘                     keepers: cross-coupled inverters outp <-> outn
   p0 ─►inp ┌──────────┐ outn ─► p5        stage k > 0: inp = p(k-1), inn = p(k+3)
   p4 ─►inn │ stage 1  │ outp ─► p1        stage 0:    inp = p7,     inn = p3   (twist)
            └──────────┘   ... stages 2, 3
   each node p(k):  [Cb_j*cscale]──┤switch nfin├── vss   for band6..band0 (binary)
                    [Cf*cscale]───┤switch├── vss, 1 MOhm to vdd   four fine units (+ dsm on p0)
   p(k) ──►[phbuf]──► q(k)  phase bus, 4x cwire, phmux input on every q, and on q0 also
                            div16's clock and the clk_4g outbuf; q1..q7 carry MOS dummies of those
   q0 ──►[outbuf]──► clk_4g (5 fF clock-tree input + 8x cwire, stated in circuits/outbuf.sp)
```

Files: circuits/dco_stage.sp (leaf), circuits/dco_ring.sp and circuits/dco_core.sp (levels
above the leaves, included by the decks), circuits/phbuf.sp, circuits/outbuf.sp.  Each header
gives the ports, the device groups and the reason for each size.

## Transistors and unit capacitors (all l = 20 nm)

| group | devices | why |
|---|---|---|
| main inverters | slvt, 6 parallel one-fin instances a side (nfin 6) | drive for 7.4 GHz at band 0 (tt) so the slow corner reaches 4.4 GHz; instances for mismatch averaging |
| enable (tristate) devices | slvt, 2 instances of nfin 4 a side (nfin 8) | en low cuts stage 0 off; wider than the main devices: light starving |
| keepers | slvt nfin 1, cross-coupled | a sixth of the main inverters: hold 180 degrees, no regenerative switching |
| park | rvt nfin 1 (outp to vss by enb, outn to vdd by en) + mirrored off dummies | parked state p0..p3 low, p4..p7 high |
| band switches | rvt, nfin 1,1,1,2,3,5,10 | about one fin per 0.8 fF: RC under 5 ps, off capacitance 60 aF a fin |
| band capacitors Cb0..Cb6 | 0.191, 0.314, 0.556, 0.989, 1.866, 3.607, 7.051 fF (x cscale) | calibrated at the major transitions (sizing/size_dco.py majors) |
| fine / dsm unit | 0.1026 fF (x cscale), switch rvt nfin 1, 1 MOhm pull-up | 0.12 ps a unit at every band (tt) |
| phbuf | slvt, 4 one-fin instances a side (nfin 4) | bus edges; instances for mismatch averaging |
| outbuf | slvt nfin 2 then nfin 6 | taper 3 into 5 fF (clk_4g) or 10 fF (clk_fab) |
| q1..q7 dummies | inverter pmos nfin 2 / nmos nfin 1 (div16 clock), inverter nfin 2 (outbuf input) | equal bus loads; q0 within 0.1 ps of the others nominally |

The kit has no mismatch model: the bench gives every transistor instance a threshold offset of
sigma 15 mV (delvtrand), whatever its size.  A device drawn as one wide instance then has the
offset of a one-fin device; the main, enable and buffer devices are drawn as parallel
instances (the fingers of their layout), which brought the phase-spacing spread at the bus
from 1.7 ps to 1.1 ps (docs/failures/dco-phase-spacing-first.md).

How the sizes were found (sizing/size_dco.py, tt unless stated): `drive` and `extremes`
(band 0 and band 127 at the three corners) set the drive and the switch sizing; the fine unit
and every band bit were then sized from measured period steps, first against band 0
(`calibrate`, superseded: it folded at band 63 to 64) and then at every major transition
(`majors`, the file's values).  Design failures met on the way are in docs/failures/dco-*.md.

Not done: twice the minimum length for flicker noise was not tried (the first cut at 20 nm
was kept); no phase trim (none is allowed).

## Bench

benches/dco.py (bench `dco` of signoff/asrota.toml), run by
`signoff sim signoff/asrota.toml dco --corner NAME`.  It builds each deck from the corner's
header, the leaf cells and the levels above (benches/dco_deck.py); codes are PWL sources
with 20 ps edges through 1 kOhm (times rscale), changed inside each transient.  A calibration
run (five bands) gives each band's expected period; four runs then hold every band at fine
0, 16 and 32 for 2.35 periods each and measure the period on all eight bus phases after a
guard of 1.1 periods (50 steps a cycle); beside them 30 mismatch runs (seeds 1..30) at the
band nearest 4.0 GHz by the calibration measure the eight spacings at the bus (200 steps a
cycle, untrimmed); last, two runs sweep every fine code of the lock band, with the dsm unit
as one adjacent step.  Nominal runs merge the parallel instances (exact: same periods to
0.001 ps, 1.5x faster).  The phase multiplexer (circuits/phmux.sp) sits on the bus with q0
selected; div16 (circuits/div16.sp) is on q0 with its reset released after the ring starts.
The bench's cell list in signoff/asrota.toml does not name div16, so the bench adds
circuits/div16.sp to its netlist and says so in its output.  The dummies in dco_core and the
bench's own gate loads carry no offsets in the mismatch runs (they are loads; only the leaf
cells' transistors get delvtrand).

## Results

DCO bench runs of 2026-12-18 (schematic, `signoff sim signoff/asrota.toml dco --corner ...`;
8.8 min at tt with four runs side by side, 9.8 and 10.1 min at ss and ff with two):

| figure | tt_0p70_25c | ss_0p665_100c | ff_0p735_0c | limit |
|---|---|---|---|---|
| f_min_ghz, gap-free range holding 4.0 GHz | 2.67 | 1.38 | 3.98 (missed) | at most 3.6 |
| f_max_ghz | 7.42 | 5.22 | 9.86 | at least 4.4 |
| band_overlap_pct, worst adjacent pair | -4.6 (missed) | 4.7 (missed) | -7.4 (missed) | at least 20 |
| phase_error_ps, 30 seeds, untrimmed | 3.06 | 3.21 | 2.84 | at most 4 |
| kfine_mhz (fit over the lock band's 33 codes) | -1.89 | -3.00 | -1.21 | |
| kdsm_mhz (one step) | -2.31 | -5.06 | -6.87 | |
| kband_mhz | -43.0 | -59.4 | -32.6 | |
| lock band, lock fine | 47, 17 | 15, 14 | 95, 12 | |

The band overlap misses at every corner, worst at the major carry from band 95 to band 96
(tt and ss; at ff the same pair's edge codes differ by about 0.1 ps between the band-table run
and the fine-sweep run, the history of the switched loads); the other worst pairs are the
major carries too (63, 79, 111, 123) at 11 to 18 %.  The binary weights were calibrated at tt
(sizing/size_dco.py majors) and the fine span is only about 1.4 band steps, so the carries'
errors at the other corners eat the overlap; at ff the gap at 95 to 96 is also where the
gap-free range ends (3.98 GHz).  kdsm, one step of one run, reads larger than kfine at ss and
ff: the same history of the switched loads (about 0.05 ps) weighs more against a single step.
Next (not done): sub-binary band weights with margin at every carry over the corners and a
wider fine span.  docs/plots/dco_tuning.png shows the three band tables.
